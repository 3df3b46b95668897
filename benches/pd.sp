* pd.sp  Currents of cgm_bias with PD at VDD
* ==============================================================================
* iq_ua is the whole current into the VDD pin, the sources' leakage included, and
* ipd_ua the current into PD from its own source, which the rows leave out.
* iout_max_ua is the greatest magnitude of the eight outputs, each printed with
* the signs of the op bench, so that a reversed leak counts at its size.
* ==============================================================================

.param vsink   = 0.95
.param vsource = 0.25

* The held nets float in power-down, and at -40 C only femtoamps reach them, so the
* operating point did not converge without a path for each node: rshunt ties every node
* to VSS through 1e12 ohm, which adds picoamps to currents of nanoamps and more.
.option rshunt=1e12

* supply, PD and loads
Vdd     vdd    0      {vdd}
Vpd     pd     0      {vdd}
Xdut    vdd    0      pd     snk1 snk2 snk3 snk4 src1 src2 src3 src4 cgm_bias
Vsnk1   snk1   0      {vsink}
Vsnk2   snk2   0      {vsink}
Vsnk3   snk3   0      {vsink}
Vsnk4   snk4   0      {vsink}
Vsrc1   src1   0      {vsource}
Vsrc2   src2   0      {vsource}
Vsrc3   src3   0      {vsource}
Vsrc4   src4   0      {vsource}

.control
option numdgt=8
op
let iq    = -1e6 * i(Vdd)
let ipd   = -1e6 * i(Vpd)
let isnk1 = -1e6 * i(Vsnk1)
let isnk2 = -1e6 * i(Vsnk2)
let isnk3 = -1e6 * i(Vsnk3)
let isnk4 = -1e6 * i(Vsnk4)
let isrc1 = 1e6 * i(Vsrc1)
let isrc2 = 1e6 * i(Vsrc2)
let isrc3 = 1e6 * i(Vsrc3)
let isrc4 = 1e6 * i(Vsrc4)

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
