* restart.sp  Release of cgm_bias from a forced zero-current state at full supply
* ==============================================================================
* Bench switches hold every bias net where the cell carries nothing until the
* release: VBN, VBNC and VBNO at VSS, VBP, VBPC, VBPO and SU at VDD. They act
* through sources and not through .ic, so that every extracted piece of a net
* follows its labelled piece through the wiring resistance. The reference is the
* working point of this deck's own .op, found from the .nodeset below, with the
* switches open. The transient writes restart.txt for benches/settle_post.py.
* ==============================================================================

.param vout = 0.6

* Gear integration, since the trapezoidal rule left the output currents ringing
* step to step without decay after the release. reltol is tightened because the
* rc-extracted cell under startup_open stopped on a time step too small at 50 us
* (tt, 27 C) at the default, with the KLU solver.
.option method=gear reltol=1e-4
.param window_us  = 60
.param release_ns = 1
.csparam window     = {window_us}
.csparam release_ns = {release_ns}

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

* working point of tt 27 C for the .op
.nodeset v(xdut.VBN)=0.28 v(xdut.VBNC)=0.50 v(xdut.VBNO)=0.30 v(xdut.SU)=0.06
.nodeset v(xdut.VBP)=0.78 v(xdut.VBPC)=0.60 v(xdut.VBPO)=0.76
.nodeset v(xdut.PDB)={vdd} v(xdut.C1S)=0.27 v(xdut.C2S)=0.33 v(xdut.M3S)={vdd - 0.25} v(xdut.M4S)={vdd - 0.25}
.nodeset v(xdut.RSB)=0 v(xdut.RST)={vdd - 0.06} v(xdut.PCD)=0.52 v(xdut.RLA)=0.52 v(xdut.RLB)=0.61
.nodeset v(xdut.SKS)=0 v(xdut.SQR)=0.78

* zero-current state until the release
* The .op takes the control's DC value of 0, so the switches stay open there, and
* the transient starts from its PWL value of 1 with every switch closed.
Vhold   hold   0      DC 0 PWL(0 1 {release_ns * 1n} 1 {release_ns * 1n + 1n} 0)
.model  force  sw     vt=0.5 vh=0.1 ron=10 roff=1e15
Sbn     xdut.VBN   0      hold  0  force
Sbnc    xdut.VBNC  0      hold  0  force
Sbno    xdut.VBNO  0      hold  0  force
Sbp     xdut.VBP   vdd    hold  0  force
Sbpc    xdut.VBPC  vdd    hold  0  force
Sbpo    xdut.VBPO  vdd    hold  0  force
Ssu     xdut.SU    vdd    hold  0  force

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
op
let ref = -1e6 * i(Vsnk1)
echo "ref_isnk1_ua = $&ref"
let ref = -1e6 * i(Vsnk2)
echo "ref_isnk2_ua = $&ref"
let ref = -1e6 * i(Vsnk3)
echo "ref_isnk3_ua = $&ref"
let ref = -1e6 * i(Vsnk4)
echo "ref_isnk4_ua = $&ref"
let ref = 1e6 * i(Vsrc1)
echo "ref_isrc1_ua = $&ref"
let ref = 1e6 * i(Vsrc2)
echo "ref_isrc2_ua = $&ref"
let ref = 1e6 * i(Vsrc3)
echo "ref_isrc3_ua = $&ref"
let ref = 1e6 * i(Vsrc4)
echo "ref_isrc4_ua = $&ref"
let release = (release_ns + 1) * 1e-3
echo "release_us = $&release"
echo "window_us = $&window"
let stop = (release + window) * 1e-6
let step = 0.2e-6
tran $&step $&stop 0 $&step
let isnk1 = -1e6 * i(Vsnk1)
let isnk2 = -1e6 * i(Vsnk2)
let isnk3 = -1e6 * i(Vsnk3)
let isnk4 = -1e6 * i(Vsnk4)
let isrc1 = 1e6 * i(Vsrc1)
let isrc2 = 1e6 * i(Vsrc2)
let isrc3 = 1e6 * i(Vsrc3)
let isrc4 = 1e6 * i(Vsrc4)
wrdata restart.txt isnk1 isnk2 isnk3 isnk4 isrc1 isrc2 isrc3 isrc4
.endc

.end
