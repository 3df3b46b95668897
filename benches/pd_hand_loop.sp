* pd_hand_loop.sp  Admittance of each bias net at the working point
* ==============================================================================
* PD is at VSS and the outputs at vout, and the operating point is found from the
* working point of the wake bench. An AC current into each of the six nets in turn,
* with every other node free, gives the net's admittance at 1 kHz. g_<net>_us is
* its real part and cap_<net>_pf its imaginary part over omega.
* benches/pd_hand.py adds device probes of the diodes after the block.
* ==============================================================================

.param vout = 0.6

* supply, PD and loads
Vdd     vdd    0      {vdd}
Vpd     pd     0      0
Xdut    vdd    0      pd     snk1 snk2 snk3 snk4 src1 src2 src3 src4 cgm_bias
Vsnk1   snk1   0      {vout}
Vsnk2   snk2   0      {vout}
Vsnk3   snk3   0      {vout}
Vsnk4   snk4   0      {vout}
Vsrc1   src1   0      {vout}
Vsrc2   src2   0      {vout}
Vsrc3   src3   0      {vout}
Vsrc4   src4   0      {vout}

* working point of tt 27 C, as in the wake bench
.nodeset v(xdut.VBN)=0.28 v(xdut.VBNC)=0.50 v(xdut.VBNO)=0.30 v(xdut.SU)=0.06
.nodeset v(xdut.VBP)=0.78 v(xdut.VBPC)=0.60 v(xdut.VBPO)=0.76
.nodeset v(xdut.PDB)={vdd} v(xdut.C1S)=0.27 v(xdut.C2S)=0.33 v(xdut.M3S)={vdd - 0.25} v(xdut.M4S)={vdd - 0.25}
.nodeset v(xdut.RSB)=0 v(xdut.RST)={vdd - 0.06} v(xdut.PCD)=0.52 v(xdut.RLA)=0.52 v(xdut.RLB)=0.61
.nodeset v(xdut.SKS)=0 v(xdut.SQR)=0.78

* injected currents, into each net
Ivbn    0      xdut.VBN   DC 0 AC 0
Ivbp    0      xdut.VBP   DC 0 AC 0
Ivbnc   0      xdut.VBNC  DC 0 AC 0
Ivbno   0      xdut.VBNO  DC 0 AC 0
Ivbpc   0      xdut.VBPC  DC 0 AC 0
Ivbpo   0      xdut.VBPO  DC 0 AC 0

.control
option numdgt=8
op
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

* admittance of each net
alter @Ivbn[acmag] = 1
ac lin 1 1k 1k
let admittance = 1 / v(xdut.VBN)
let g = 1e6 * real(admittance)
let cap = 1e12 * imag(admittance) / (2 * pi * real(frequency))
echo "g_vbn_us = $&g"
echo "cap_vbn_pf = $&cap"
alter @Ivbn[acmag] = 0
alter @Ivbp[acmag] = 1
ac lin 1 1k 1k
let admittance = 1 / v(xdut.VBP)
let g = 1e6 * real(admittance)
let cap = 1e12 * imag(admittance) / (2 * pi * real(frequency))
echo "g_vbp_us = $&g"
echo "cap_vbp_pf = $&cap"
alter @Ivbp[acmag] = 0
alter @Ivbnc[acmag] = 1
ac lin 1 1k 1k
let admittance = 1 / v(xdut.VBNC)
let g = 1e6 * real(admittance)
let cap = 1e12 * imag(admittance) / (2 * pi * real(frequency))
echo "g_vbnc_us = $&g"
echo "cap_vbnc_pf = $&cap"
alter @Ivbnc[acmag] = 0
alter @Ivbno[acmag] = 1
ac lin 1 1k 1k
let admittance = 1 / v(xdut.VBNO)
let g = 1e6 * real(admittance)
let cap = 1e12 * imag(admittance) / (2 * pi * real(frequency))
echo "g_vbno_us = $&g"
echo "cap_vbno_pf = $&cap"
alter @Ivbno[acmag] = 0
alter @Ivbpc[acmag] = 1
ac lin 1 1k 1k
let admittance = 1 / v(xdut.VBPC)
let g = 1e6 * real(admittance)
let cap = 1e12 * imag(admittance) / (2 * pi * real(frequency))
echo "g_vbpc_us = $&g"
echo "cap_vbpc_pf = $&cap"
alter @Ivbpc[acmag] = 0
alter @Ivbpo[acmag] = 1
ac lin 1 1k 1k
let admittance = 1 / v(xdut.VBPO)
let g = 1e6 * real(admittance)
let cap = 1e12 * imag(admittance) / (2 * pi * real(frequency))
echo "g_vbpo_us = $&g"
echo "cap_vbpo_pf = $&cap"
.endc

.end
