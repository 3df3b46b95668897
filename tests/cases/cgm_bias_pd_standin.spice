* ==============================================================================
* cgm_bias_pd_standin.spice  Ideal stand-in for cgm_bias with its PD input
* ==============================================================================
* Made of ideal switches, resistors and controlled sources for the tests of the
* pd and wake benches only, so that their mechanics run before the cell has PD.
* Every sink carries 10 uA x V(VBN) / 0.28 V and every source 10 uA x V(VDD,
* VBP) / 0.46 V, times 1 - V(PD) / V(VDD), beside a fixed leak resistor.
* ==============================================================================

.subckt cgm_bias VDD VSS PD ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2 ISRC3 ISRC4

* switches: run closes with PD at VSS, rest closes with PD at VDD
.model run  sw vt=-0.6 vh=0.05 ron=10k    roff=1e15
.model rest sw vt=0.6  vh=0.05 ron=144.27k roff=1e15
.model prun sw vt=-0.6 vh=0.05 ron=5k     roff=1e15
.model prest sw vt=0.6 vh=0.05 ron=100k   roff=1e15

* VBN: 1 us to its level through run, 14.427 us to VSS through rest, so half of it after 10 us
Vnref   NREF   VSS    0.28
Snrun   VBN    NREF   VSS    PD     run
Snrest  VBN    VSS    PD     VSS    rest
Cbn     VBN    VSS    100p

* VBP: 0.5 us to VDD - 0.46 V through prun, 10 us to VDD through prest
Vpref   VDD    PREF   0.46
Sprun   VBP    PREF   VSS    PD     prun
Sprest  VBP    VDD    PD     VSS    prest
Cbp     VBP    VDD    100p

* the other labelled nets, held
Vsu     SU     VSS    0.06
Vbnc    VBNC   VSS    0.50
Vbno    VBNO   VSS    0.30
Vbpc    VBPC   VSS    0.60
Vbpo    VBPO   VSS    0.76

* the switched nets that the benches' nodesets name, each tied to VSS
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
Bsnk1   ISNK1  VSS    I = 10u * V(VBN,VSS) / 0.28 * (1 - V(PD,VSS) / V(VDD,VSS))
Bsnk2   ISNK2  VSS    I = 10u * V(VBN,VSS) / 0.28 * (1 - V(PD,VSS) / V(VDD,VSS))
Bsnk3   ISNK3  VSS    I = 10u * V(VBN,VSS) / 0.28 * (1 - V(PD,VSS) / V(VDD,VSS))
Bsnk4   ISNK4  VSS    I = 10u * V(VBN,VSS) / 0.28 * (1 - V(PD,VSS) / V(VDD,VSS))
Bsrc1   VDD    ISRC1  I = 10u * V(VDD,VBP) / 0.46 * (1 - V(PD,VSS) / V(VDD,VSS))
Bsrc2   VDD    ISRC2  I = 10u * V(VDD,VBP) / 0.46 * (1 - V(PD,VSS) / V(VDD,VSS))
Bsrc3   VDD    ISRC3  I = 10u * V(VDD,VBP) / 0.46 * (1 - V(PD,VSS) / V(VDD,VSS))
Bsrc4   VDD    ISRC4  I = 10u * V(VDD,VBP) / 0.46 * (1 - V(PD,VSS) / V(VDD,VSS))

* leaks; ISNK4's runs to VDD, so that its current reverses in power-down
Rsupply VDD    VSS    12meg
Rsnk1   ISNK1  VSS    19meg
Rsnk2   ISNK2  VSS    19meg
Rsnk3   ISNK3  VSS    9.5meg
Rsnk4   ISNK4  VDD    1.25meg
Rsrc1   ISRC1  VDD    95meg
Rsrc2   ISRC2  VDD    95meg
Rsrc3   ISRC3  VDD    95meg
Rsrc4   ISRC4  VDD    95meg

.ends cgm_bias
