* ==============================================================================
* cgm_bias_two_points.spice  Stand-in for cgm_bias with two working points
* ==============================================================================
* Made of ideal sources and resistors for the tests of the operating-point proof
* only. VBNO has three equilibria, 0.32, 0.36 and 0.40 V, of which the middle one
* is unstable, so a nodeset at 0.32 V and one at 0.40 V find different answers.
* Every sink carries 10 uA x V(VBNO) / 0.32 V and every source 10 uA.
* ==============================================================================

.subckt cgm_bias VDD VSS PD ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2 ISRC3 ISRC4

* VBNO: 1 uA x (x^3 - x) out of the node, x = (V - 0.36 V) / 40 mV, as a product, since
* pow() of a negative base did not keep its sign in a first try
Bbno    VBNO   VSS    I = 1u * (V(VBNO,VSS) - 0.32) * (V(VBNO,VSS) - 0.36) * (V(VBNO,VSS) - 0.40) / 64u

* the other nets that the benches' nodesets and replicas name, each tied to VSS
Rbn     VBN    VSS    1meg
Rns     NS     VSS    1meg
Rnd1    ND1    VSS    1meg
Rnd2    ND2    VSS    1meg
Rpd3    PD3    VSS    1meg
Rpd4    PD4    VSS    1meg
Rbnc    VBNC   VSS    1meg
Rsu     SU     VSS    1meg
Rbp     VBP    VSS    1meg
Rbpc    VBPC   VSS    1meg
Rbpo    VBPO   VSS    1meg
Rpdb    PDB    VSS    1meg
Rc1s    C1S    VSS    1meg
Rc2s    C2S    VSS    1meg
Rm3s    M3S    VSS    1meg
Rm4s    M4S    VSS    1meg
Rrsb    RSB    VSS    1meg
Rrst    RST    VSS    1meg
Rpcd    PCD    VSS    1meg
Rrla    RLA    VSS    1meg
Rrlb    RLB    VSS    1meg
Rsks    SKS    VSS    1meg
Rsqr    SQR    VSS    1meg

* outputs
Bsnk1   ISNK1  VSS    I = 10u * V(VBNO,VSS) / 0.32
Bsnk2   ISNK2  VSS    I = 10u * V(VBNO,VSS) / 0.32
Bsnk3   ISNK3  VSS    I = 10u * V(VBNO,VSS) / 0.32
Bsnk4   ISNK4  VSS    I = 10u * V(VBNO,VSS) / 0.32
Isrc1   VDD    ISRC1  10u
Isrc2   VDD    ISRC2  10u
Isrc3   VDD    ISRC3  10u
Isrc4   VDD    ISRC4  10u

.ends cgm_bias
