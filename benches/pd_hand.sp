* pd_hand.sp  Leakage and capacitance of the held nets in power-down
* ==============================================================================
* PD is at VDD and the outputs at vout, as in the wake bench. Each of the six held
* nets is forced at held_<net> by its own source, so that every net sees the
* others where a hold left them. leak_<net>_na is the current that the cell drives
* into the net, positive where it would raise a floating net. cap_<net>_pf is the
* imaginary part of the net's admittance over omega at 1 kHz, from an AC analysis
* of its source alone, with the other five held by theirs.
* benches/pd_hand.py sets the held levels from the wake bench's waves.
* ==============================================================================

.param vout = 0.6

* held levels; the working point of tt 27 C until set
.param held_vbn  = 0.28
.param held_vbp  = 0.74
.param held_vbnc = 0.50
.param held_vbno = 0.30
.param held_vbpc = 0.60
.param held_vbpo = 0.76

* supply, PD and loads
Vdd     vdd        0      {vdd}
Vpd     pd         0      {vdd}
Xdut    vdd        0      pd     snk1 snk2 snk3 snk4 src1 src2 src3 src4 cgm_bias
Vsnk1   snk1       0      {vout}
Vsnk2   snk2       0      {vout}
Vsnk3   snk3       0      {vout}
Vsnk4   snk4       0      {vout}
Vsrc1   src1       0      {vout}
Vsrc2   src2       0      {vout}
Vsrc3   src3       0      {vout}
Vsrc4   src4       0      {vout}

* held nets
Vvbn    xdut.VBN   0      DC {held_vbn}  AC 0
Vvbp    xdut.VBP   0      DC {held_vbp}  AC 0
Vvbnc   xdut.VBNC  0      DC {held_vbnc} AC 0
Vvbno   xdut.VBNO  0      DC {held_vbno} AC 0
Vvbpc   xdut.VBPC  0      DC {held_vbpc} AC 0
Vvbpo   xdut.VBPO  0      DC {held_vbpo} AC 0

.control
option numdgt=8
op

* levels held, as a check of the parameters
let level = v(xdut.VBN)
echo "level_vbn_v = $&level"
let level = v(xdut.VBP)
echo "level_vbp_v = $&level"
let level = v(xdut.VBNC)
echo "level_vbnc_v = $&level"
let level = v(xdut.VBNO)
echo "level_vbno_v = $&level"
let level = v(xdut.VBPC)
echo "level_vbpc_v = $&level"
let level = v(xdut.VBPO)
echo "level_vbpo_v = $&level"

* leakage into each net
let leak = 1e9 * i(Vvbn)
echo "leak_vbn_na = $&leak"
let leak = 1e9 * i(Vvbp)
echo "leak_vbp_na = $&leak"
let leak = 1e9 * i(Vvbnc)
echo "leak_vbnc_na = $&leak"
let leak = 1e9 * i(Vvbno)
echo "leak_vbno_na = $&leak"
let leak = 1e9 * i(Vvbpc)
echo "leak_vbpc_na = $&leak"
let leak = 1e9 * i(Vvbpo)
echo "leak_vbpo_na = $&leak"

* capacitance of each net
* The source's current flows from the net into the source, so the net's admittance
* is its negative. The imaginary part alone gives C, whatever the leakage adds.
alter @Vvbn[acmag] = 1
ac lin 1 1k 1k
let cap = -1e12 * imag(i(Vvbn)) / (2 * pi * real(frequency))
echo "cap_vbn_pf = $&cap"
alter @Vvbn[acmag] = 0
alter @Vvbp[acmag] = 1
ac lin 1 1k 1k
let cap = -1e12 * imag(i(Vvbp)) / (2 * pi * real(frequency))
echo "cap_vbp_pf = $&cap"
alter @Vvbp[acmag] = 0
alter @Vvbnc[acmag] = 1
ac lin 1 1k 1k
let cap = -1e12 * imag(i(Vvbnc)) / (2 * pi * real(frequency))
echo "cap_vbnc_pf = $&cap"
alter @Vvbnc[acmag] = 0
alter @Vvbno[acmag] = 1
ac lin 1 1k 1k
let cap = -1e12 * imag(i(Vvbno)) / (2 * pi * real(frequency))
echo "cap_vbno_pf = $&cap"
alter @Vvbno[acmag] = 0
alter @Vvbpc[acmag] = 1
ac lin 1 1k 1k
let cap = -1e12 * imag(i(Vvbpc)) / (2 * pi * real(frequency))
echo "cap_vbpc_pf = $&cap"
alter @Vvbpc[acmag] = 0
alter @Vvbpo[acmag] = 1
ac lin 1 1k 1k
let cap = -1e12 * imag(i(Vvbpo)) / (2 * pi * real(frequency))
echo "cap_vbpo_pf = $&cap"
.endc

.end
