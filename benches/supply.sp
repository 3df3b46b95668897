* supply.sp  DC sweep of VDD from 1.08 to 1.32 V, every output held at 0.6 V
* ==============================================================================
* Writes supply.txt, one row per VDD step: the eight output currents and the
* current in Rs from a replica of MN2, in uA. benches/sweep_post.py reads it.
* ==============================================================================

.param vout = 0.6

* supply and loads
Vdd     vdd    0      {vdd}
Xdut    vdd    0      0      snk1 snk2 snk3 snk4 src1 src2 src3 src4 cgm_bias
Vsnk1   snk1   0      {vout}
Vsnk2   snk2   0      {vout}
Vsnk3   snk3   0      {vout}
Vsnk4   snk4   0      {vout}
Vsrc1   src1   0      {vout}
Vsrc2   src2   0      {vout}
Vsrc3   src3   0      {vout}
Vsrc4   src4   0      {vout}

* working point of tt 27 C, so that the operating point starts in it
.nodeset v(xdut.VBN)=0.28 v(xdut.VBNC)=0.52 v(xdut.VBNO)=0.32 v(xdut.SU)=0.06
.nodeset v(xdut.VBP)=0.73 v(xdut.VBPC)=0.63 v(xdut.VBPO)=0.78
.nodeset v(xdut.PDB)={vdd} v(xdut.C1S)=0.27 v(xdut.C2S)=0.33 v(xdut.M3S)={vdd - 0.22} v(xdut.M4S)={vdd - 0.22}
.nodeset v(xdut.RSB)=0 v(xdut.RST)={vdd - 0.06} v(xdut.PCD)=0.52 v(xdut.RLA)=0.52 v(xdut.RLB)=0.63
.nodeset v(xdut.SKS)=0 v(xdut.SQR)=0.78

* copies of the labelled nets
Ebn     rbn    0      xdut.VBN  0   1
Ens     rns    0      xdut.NS   0   1
End1    rnd1   0      xdut.ND1  0   1
End2    rnd2   0      xdut.ND2  0   1
Esu     rsu    0      xdut.SU   0   1
Ebp     rbp    0      xdut.VBP  0   1
Epd3    rpd3   0      xdut.PD3  0   1
Epd4    rpd4   0      xdut.PD4  0   1

* replicas of the op bench, of which MN2's current gives the core's own shift
.include replicas.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
dc Vdd 1.08 1.32 0.01
let isnk1 = -1e6 * i(Vsnk1)
let isnk2 = -1e6 * i(Vsnk2)
let isnk3 = -1e6 * i(Vsnk3)
let isnk4 = -1e6 * i(Vsnk4)
let isrc1 = 1e6 * i(Vsrc1)
let isrc2 = 1e6 * i(Vsrc2)
let isrc3 = 1e6 * i(Vsrc3)
let isrc4 = 1e6 * i(Vsrc4)
let ibias = 1e6 * i(Vmn2)
wrdata supply.txt isnk1 isnk2 isnk3 isnk4 isrc1 isrc2 isrc3 isrc4 ibias
.endc

.end
