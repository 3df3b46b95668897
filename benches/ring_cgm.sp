* ring_cgm.sp  Ring feed from ISNK1 of cgm_bias, the other outputs held at 0.6 V
* ==============================================================================

.param vout = 0.6

Xdut    vdd    0      0      feed snk2 snk3 snk4 src1 src2 src3 src4 cgm_bias
Vsnk2   snk2   0      {vout}
Vsnk3   snk3   0      {vout}
Vsnk4   snk4   0      {vout}
Vsrc1   src1   0      {vout}
Vsrc2   src2   0      {vout}
Vsrc3   src3   0      {vout}
Vsrc4   src4   0      {vout}
