* mc.sp  Output currents of cgm_bias for one mismatch sample, outputs at 0.6 V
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
op
let isnk1 = -1e6 * i(Vsnk1)
let isnk2 = -1e6 * i(Vsnk2)
let isnk3 = -1e6 * i(Vsnk3)
let isnk4 = -1e6 * i(Vsnk4)
let isrc1 = 1e6 * i(Vsrc1)
let isrc2 = 1e6 * i(Vsrc2)
let isrc3 = 1e6 * i(Vsrc3)
let isrc4 = 1e6 * i(Vsrc4)
echo "isnk1_ua = $&isnk1"
echo "isnk2_ua = $&isnk2"
echo "isnk3_ua = $&isnk3"
echo "isnk4_ua = $&isnk4"
echo "isrc1_ua = $&isrc1"
echo "isrc2_ua = $&isrc2"
echo "isrc3_ua = $&isrc3"
echo "isrc4_ua = $&isrc4"
.endc

.end
