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
* The sample's figures come from the working point of tt 27 C. An operating point
* from the other guess, which moves VBNO and VBPO, the nets of the two bank references,
* must put the six bias nets within apart_mv of it, or the sample prints no figure and
* fails. At ss_bcs and -40 C one sample's operating point from the working
* point read ISNK3 9.197 uA, and 8.338 uA from VBNO at 0.25 or 0.40 V or after a
* transient from it. The nets are compared and not the currents, since an operating
* point that falls back on ngspice's transient op at the cold ss corners puts its nets
* within a few uV of the working point but its currents up to 1 % off, with the
* charging currents of its last step. reltol is tightened so that two answers of one
* working point agree far within apart_mv. The deck solves with Sparse 1.3, since with
* KLU a candidate of the mismatch repair fell back on the transient op at ss_wcs and
* -40 C where Sparse found its operating point by gmin stepping.
.option reltol=1e-4 sparse
.param apart_mv   = 0.2
.param guess_vbno = 0.40
.param guess_vbpo = 0.72
.csparam apart_mv = {apart_mv}
.nodeset v(xdut.VBN)=0.28 v(xdut.VBNC)=0.52 v(xdut.VBNO)={guess_vbno} v(xdut.SU)=0.06
.nodeset v(xdut.VBP)=0.78 v(xdut.VBPC)=0.60 v(xdut.VBPO)={guess_vbpo}
.nodeset v(xdut.PDB)={vdd} v(xdut.C1S)=0.27 v(xdut.C2S)=0.33 v(xdut.M3S)={vdd - 0.25} v(xdut.M4S)={vdd - 0.25}
.nodeset v(xdut.RSB)=0 v(xdut.RST)={vdd - 0.06} v(xdut.PCD)=0.52 v(xdut.RLA)=0.52 v(xdut.RLB)=0.61
.nodeset v(xdut.SKS)=0 v(xdut.SQR)=0.78

.control

* operating point from the other guess
op
let other = vector(6)
let other[0] = v(xdut.VBN)
let other[1] = v(xdut.VBNC)
let other[2] = v(xdut.VBNO)
let other[3] = v(xdut.VBP)
let other[4] = v(xdut.VBPC)
let other[5] = v(xdut.VBPO)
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
let found = vector(6)
let found[0] = v(xdut.VBN)
let found[1] = v(xdut.VBNC)
let found[2] = v(xdut.VBNO)
let found[3] = v(xdut.VBP)
let found[4] = v(xdut.VBPC)
let found[5] = v(xdut.VBPO)
let apart = 1000 * vecmax(abs(found - const.other))
echo "op_apart_mv = $&apart"
if apart > const.apart_mv
  echo "Error: the operating points from the two guesses lie $&apart mV apart on the bias nets, so neither is proven"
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
