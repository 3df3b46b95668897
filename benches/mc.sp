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

* two guesses of the operating point
* The sample's figures come from the working point of tt 27 C. A second operating
* point from the other guess must agree with it within apart_pct, or the sample
* prints no figure and fails. At ss_bcs and -40 C one sample's operating point from
* the working point read ISNK3 9.197 uA, and 8.338 uA from VBNO at 0.25 or 0.40 V or
* after a transient from it, and which one came out moved with the extraction.
* The other guess moves VBNO and VBPO, the nets of the two bank references, where the
* false solution was seen. A guess that moved every bias net fell back on ngspice's
* transient op at tt and at fs, -40 C, for two samples of a study, and its answer lay
* 1 to 2 % off the working point, which this guess found within 3e-5 %.
* reltol is tightened so that two answers of one working point agree far within
* apart_pct; at the default, one working point read 0.025 % apart at sf and 27 C, and
* at 1e-4 one found by gmin stepping still read 0.06 % apart on the schematic. A false
* solution lay 10 % away.
.option reltol=1e-4
.param apart_pct  = 0.2
.param guess_vbno = 0.40
.param guess_vbpo = 0.72
.csparam apart_pct = {apart_pct}
.nodeset v(xdut.VBN)=0.28 v(xdut.VBNC)=0.52 v(xdut.VBNO)={guess_vbno} v(xdut.SU)=0.06
.nodeset v(xdut.VBP)=0.73 v(xdut.VBPC)=0.63 v(xdut.VBPO)={guess_vbpo}
.nodeset v(xdut.PDB)={vdd} v(xdut.C1S)=0.27 v(xdut.C2S)=0.33 v(xdut.M3S)={vdd - 0.22} v(xdut.M4S)={vdd - 0.22}
.nodeset v(xdut.RSB)=0 v(xdut.RST)={vdd - 0.06} v(xdut.PCD)=0.52 v(xdut.RLA)=0.52 v(xdut.RLB)=0.63
.nodeset v(xdut.SKS)=0 v(xdut.SQR)=0.78

.control

* operating point from the other guess
op
let other = vector(8)
let other[0] = -1e6 * i(Vsnk1)
let other[1] = -1e6 * i(Vsnk2)
let other[2] = -1e6 * i(Vsnk3)
let other[3] = -1e6 * i(Vsnk4)
let other[4] = 1e6 * i(Vsrc1)
let other[5] = 1e6 * i(Vsrc2)
let other[6] = 1e6 * i(Vsrc3)
let other[7] = 1e6 * i(Vsrc4)
setplot const
let other = op1.other

* operating point from the working point of tt 27 C
alterparam guess_vbno = 0.32
alterparam guess_vbpo = 0.78
reset
op
let isnk1 = -1e6 * i(Vsnk1)
let isnk2 = -1e6 * i(Vsnk2)
let isnk3 = -1e6 * i(Vsnk3)
let isnk4 = -1e6 * i(Vsnk4)
let isrc1 = 1e6 * i(Vsrc1)
let isrc2 = 1e6 * i(Vsrc2)
let isrc3 = 1e6 * i(Vsrc3)
let isrc4 = 1e6 * i(Vsrc4)

* both answers agree, or the sample fails
let found = vector(8)
let found[0] = isnk1
let found[1] = isnk2
let found[2] = isnk3
let found[3] = isnk4
let found[4] = isrc1
let found[5] = isrc2
let found[6] = isrc3
let found[7] = isrc4
let apart = 100 * vecmax(abs(found - const.other) / abs(const.other))
echo "op_apart_pct = $&apart"
if apart > const.apart_pct
  echo "Error: the operating points from the two guesses lie $&apart % apart, so neither is proven"
else
  echo "isnk1_ua = $&isnk1"
  echo "isnk2_ua = $&isnk2"
  echo "isnk3_ua = $&isnk3"
  echo "isnk4_ua = $&isnk4"
  echo "isrc1_ua = $&isrc1"
  echo "isrc2_ua = $&isrc2"
  echo "isrc3_ua = $&isrc3"
  echo "isrc4_ua = $&isrc4"
end
.endc

.end
