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
