* supply.sp  DC sweep of VDD from 1.08 to 1.32 V, every output held at 0.6 V
* ==============================================================================
* Writes supply.txt, one row per VDD step: the eight output currents and the
* current in Rs from a replica of MN2, in uA. benches/sweep_post.py reads it.
* ==============================================================================

.param vout = 0.6
.csparam vdd = {vdd}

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
* The sweep starts from the working point of tt 27 C. An operating point
* from the other guess, which moves VBNO and VBPO, the nets of the two bank references,
* must put the six bias nets within apart_mv of the sweep's at VDD, or the run prints
* an error and fails. At ss_bcs and -40 C one sample's operating point from the working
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

* the working point of tt 27 C
alterparam guess_vbno = 0.32
alterparam guess_vbpo = 0.78
reset

* sweep from the working point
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

* the sweep at VDD agrees with the other guess, or the run fails
let at = floor((const.vdd - 1.08) / 0.01 + 0.5)
let found = vector(6)
let found[0] = v(xdut.VBN)[at]
let found[1] = v(xdut.VBNC)[at]
let found[2] = v(xdut.VBNO)[at]
let found[3] = v(xdut.VBP)[at]
let found[4] = v(xdut.VBPC)[at]
let found[5] = v(xdut.VBPO)[at]
let apart = 1000 * vecmax(abs(found - const.other))
echo "op_apart_mv = $&apart"
if apart > const.apart_mv
  echo "Error: the sweep and the operating point from the other guess lie $&apart mV apart on the bias nets at VDD, so neither is proven"
else
  wrdata supply.txt isnk1 isnk2 isnk3 isnk4 isrc1 isrc2 isrc3 isrc4 ibias
end
.endc

.end
