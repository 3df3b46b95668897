* knee.sp  Sink 1 and source 1 swept over the whole supply, for the model's knee
* ==============================================================================
* The compliance bench stops at its edges, so the knee of each output below them
* is read here. ribstrand/views/vafit.py runs this deck and reads sink.txt and
* source.txt, each the swept output's current in uA against its pin voltage.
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
.nodeset v(xdut.VBP)=0.78 v(xdut.VBPC)=0.60 v(xdut.VBPO)=0.78
.nodeset v(xdut.PDB)={vdd} v(xdut.C1S)=0.27 v(xdut.C2S)=0.33 v(xdut.M3S)={vdd - 0.25} v(xdut.M4S)={vdd - 0.25}
.nodeset v(xdut.RSB)=0 v(xdut.RST)={vdd - 0.06} v(xdut.PCD)=0.52 v(xdut.RLA)=0.52 v(xdut.RLB)=0.61
.nodeset v(xdut.SKS)=0 v(xdut.SQR)=0.78

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
dc Vsnk1 0 1.2 0.01
let isnk = -1e6 * i(Vsnk1)
wrdata sink.txt isnk
dc Vsrc1 0 1.2 0.01
let isrc = 1e6 * i(Vsrc1)
wrdata source.txt isrc
.endc

.end
