* compliance.sp  Each output swept over its range, the others held at 0.6 V
* ==============================================================================
* Sinks run from 0.35 to 0.95 V and sources from 0.25 to 0.85 V, which is VDD less
* 0.35 V at the 1.2 V of every corner. Each sweep writes its own table, sink1.txt
* to source4.txt, of the swept output's current in uA for benches/sweep_post.py.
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

* working point of tt 27 C, so that each sweep starts in it
.nodeset v(xdut.VBN)=0.28 v(xdut.VBNC)=0.52 v(xdut.VBNO)=0.32 v(xdut.SU)=0.06
.nodeset v(xdut.VBP)=0.73 v(xdut.VBPC)=0.63 v(xdut.VBPO)=0.78
.nodeset v(xdut.PDB)={vdd} v(xdut.C1S)=0.27 v(xdut.C2S)=0.33 v(xdut.M3S)={vdd - 0.22} v(xdut.M4S)={vdd - 0.22}
.nodeset v(xdut.RSB)=0 v(xdut.RST)={vdd - 0.06} v(xdut.PCD)=0.52 v(xdut.RLA)=0.52 v(xdut.RLB)=0.63
.nodeset v(xdut.SKS)=0 v(xdut.SQR)=0.78

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
dc Vsnk1 0.35 0.95 0.01
let isnk = -1e6 * i(Vsnk1)
wrdata sink1.txt isnk
dc Vsnk2 0.35 0.95 0.01
let isnk = -1e6 * i(Vsnk2)
wrdata sink2.txt isnk
dc Vsnk3 0.35 0.95 0.01
let isnk = -1e6 * i(Vsnk3)
wrdata sink3.txt isnk
dc Vsnk4 0.35 0.95 0.01
let isnk = -1e6 * i(Vsnk4)
wrdata sink4.txt isnk
dc Vsrc1 0.25 0.85 0.01
let isrc = 1e6 * i(Vsrc1)
wrdata source1.txt isrc
dc Vsrc2 0.25 0.85 0.01
let isrc = 1e6 * i(Vsrc2)
wrdata source2.txt isrc
dc Vsrc3 0.25 0.85 0.01
let isrc = 1e6 * i(Vsrc3)
wrdata source3.txt isrc
dc Vsrc4 0.25 0.85 0.01
let isrc = 1e6 * i(Vsrc4)
wrdata source4.txt isrc
.endc

.end
