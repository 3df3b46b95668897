* pd.sp  Currents of cgm_bias with PD at VDD
* ==============================================================================
* iq_ua is the whole current into the VDD pin, the sources' leakage included, and
* ipd_ua the current into PD from its own source, which the rows leave out.
* iout_max_ua is the greatest magnitude of the eight outputs, each printed with
* the signs of the op bench, so that a reversed leak counts at its size.
* ==============================================================================

.param vsink   = 0.95
.param vsource = 0.25

* The cell enters power-down from its working point, and the currents are read 50 us
* later. A plain operating point with PD at VDD did not converge at the cold ss corners,
* with rshunt or a small gmin, since the held nets float and only femtoamps reach them:
* ngspice's fallbacks ended at states that drew microamps into PD's gates.
.option method=gear reltol=1e-4
.param hold_us = 50

* The largest step is 500 ns, which the hold reaches once only leakage settles, and
* ngspice shortens its step at the corners of PD's edge. 200 ns and 500 ns gave the
* same currents within 0.15 % at tt 27 C and at ff_wcs 125 C 1.32 V.
.csparam hold  = {hold_us}

* supply, PD and loads
Vdd     vdd    0      {vdd}
Vpd     pd     0      DC 0 PWL(0 0 1u 0 1.001u {vdd})
Xdut    vdd    0      pd     snk1 snk2 snk3 snk4 src1 src2 src3 src4 cgm_bias
Vsnk1   snk1   0      {vsink}
Vsnk2   snk2   0      {vsink}
Vsnk3   snk3   0      {vsink}
Vsnk4   snk4   0      {vsink}
Vsrc1   src1   0      {vsource}
Vsrc2   src2   0      {vsource}
Vsrc3   src3   0      {vsource}
Vsrc4   src4   0      {vsource}

* working point of tt 27 C for the operating point before the entry
.nodeset v(xdut.VBN)=0.28 v(xdut.VBNC)=0.52 v(xdut.VBNO)=0.32 v(xdut.SU)=0.06
.nodeset v(xdut.VBP)=0.78 v(xdut.VBPC)=0.60 v(xdut.VBPO)=0.78
.nodeset v(xdut.PDB)={vdd} v(xdut.C1S)=0.27 v(xdut.C2S)=0.33 v(xdut.M3S)={vdd - 0.25} v(xdut.M4S)={vdd - 0.25}
.nodeset v(xdut.RSB)=0 v(xdut.RST)={vdd - 0.06} v(xdut.PCD)=0.52 v(xdut.RLA)=0.52 v(xdut.RLB)=0.61
.nodeset v(xdut.SKS)=0 v(xdut.SQR)=0.78

.control
option numdgt=8
let stop = (1 + hold) * 1e-6
tran 10n $&stop 0 500n
let last  = length(time) - 1
let iq    = -1e6 * i(Vdd)[last]
let ipd   = -1e6 * i(Vpd)[last]
let isnk1 = -1e6 * i(Vsnk1)[last]
let isnk2 = -1e6 * i(Vsnk2)[last]
let isnk3 = -1e6 * i(Vsnk3)[last]
let isnk4 = -1e6 * i(Vsnk4)[last]
let isrc1 = 1e6 * i(Vsrc1)[last]
let isrc2 = 1e6 * i(Vsrc2)[last]
let isrc3 = 1e6 * i(Vsrc3)[last]
let isrc4 = 1e6 * i(Vsrc4)[last]

* greatest magnitude
let outputs    = vector(8)
let outputs[0] = isnk1
let outputs[1] = isnk2
let outputs[2] = isnk3
let outputs[3] = isnk4
let outputs[4] = isrc1
let outputs[5] = isrc2
let outputs[6] = isrc3
let outputs[7] = isrc4
let iout_max   = vecmax(abs(outputs))

echo "iq_ua = $&iq"
echo "iout_max_ua = $&iout_max"
echo "ipd_ua = $&ipd"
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
