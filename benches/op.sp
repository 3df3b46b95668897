* op.sp  Operating point of cgm_bias, every output held at 0.6 V
* ==============================================================================
* Replicas of MN1, MN2 (all its units), S3 and one unit each of MP3 and MP4 sit
* on copies of the cell's labelled nets, so that gm_rs, startup_pct and the core
* margins read the same on an extracted netlist, whose devices are renumbered.
* Their sizes and MN2's unit count come from DESIGN through replicas.sp beside
* this deck, which make cells writes with python -m ribstrand.replicas.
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
* The figures come from the working point of tt 27 C. An operating point
* from the other guess, which moves VBNO and VBPO, the nets of the two bank references,
* must put the six bias nets within apart_mv of it, or the run prints an error and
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

* copies of the labelled nets
Ebn     rbn    0      xdut.VBN  0   1
Ens     rns    0      xdut.NS   0   1
End1    rnd1   0      xdut.ND1  0   1
End2    rnd2   0      xdut.ND2  0   1
Esu     rsu    0      xdut.SU   0   1
Ebp     rbp    0      xdut.VBP  0   1
Epd3    rpd3   0      xdut.PD3  0   1
Epd4    rpd4   0      xdut.PD4  0   1

* replicas of MN1, MN2, S3, MP3 and MP4
.include replicas.sp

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

* the working point of tt 27 C
alterparam guess_vbno = 0.32
alterparam guess_vbpo = 0.78
reset
op
let gm1     = @n.xmn1.nsg13_lv_nmos[gm]
let ibias   = i(Vmn2)
let ibias_ua = 1e6 * ibias
let gm_rs   = gm1 * v(rns) / ibias
let startup = 100 * @n.xs3.nsg13_lv_nmos[ids] / ibias
let isnk1   = -1e6 * i(Vsnk1)
let isnk2   = -1e6 * i(Vsnk2)
let isnk3   = -1e6 * i(Vsnk3)
let isnk4   = -1e6 * i(Vsnk4)
let isrc1   = 1e6 * i(Vsrc1)
let isrc2   = 1e6 * i(Vsrc2)
let isrc3   = 1e6 * i(Vsrc3)
let isrc4   = 1e6 * i(Vsrc4)
let iq      = -1e6 * i(Vdd) - isrc1 - isrc2 - isrc3 - isrc4
* The kit's PSP model gives a pMOS's vds and vdss as magnitudes, as for an nMOS.
let margin_mn1 = 1000 * (@n.xmn1.nsg13_lv_nmos[vds] - @n.xmn1.nsg13_lv_nmos[vdss])
let margin_mn2 = 1000 * (@n.xmn2a.nsg13_lv_nmos[vds] - @n.xmn2a.nsg13_lv_nmos[vdss])
let margin_mp3 = 1000 * (@n.xmp3.nsg13_lv_pmos[vds] - @n.xmp3.nsg13_lv_pmos[vdss])
let margin_mp4 = 1000 * (@n.xmp4.nsg13_lv_pmos[vds] - @n.xmp4.nsg13_lv_pmos[vdss])

* both answers agree, or the run fails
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
  echo "gm_rs = $&gm_rs"
  echo "startup_pct = $&startup"
  echo "ibias_ua = $&ibias_ua"
  echo "iq_ua = $&iq"
  echo "isnk1_ua = $&isnk1"
  echo "isnk2_ua = $&isnk2"
  echo "isnk3_ua = $&isnk3"
  echo "isnk4_ua = $&isnk4"
  echo "isrc1_ua = $&isrc1"
  echo "isrc2_ua = $&isrc2"
  echo "isrc3_ua = $&isrc3"
  echo "isrc4_ua = $&isrc4"
  echo "margin_mn1_mv = $&margin_mn1"
  echo "margin_mn2_mv = $&margin_mn2"
  echo "margin_mp3_mv = $&margin_mp3"
  echo "margin_mp4_mv = $&margin_mp4"
end
.endc

.end
