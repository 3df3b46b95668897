* startup.sp  VDD ramp from 0 to its value over ramp_us, outputs held at 0.6 V
* ==============================================================================
* The reference of every output is its working point from this deck's own .op at
* the full supply, found from the .nodeset below. The transient runs window_us past
* the end of the ramp and writes startup.txt for benches/settle_post.py.
* ==============================================================================

.param vout = 0.6

* Gear integration, since the trapezoidal rule left the output currents ringing
* step to step without decay after the release. reltol is tightened because the
* 10 us ramp at fs and -40 C stopped on a timestep too small at the default.
.option method=gear reltol=1e-4
.param window_us = 60
.csparam ramp = {ramp_us}
.csparam window = {window_us}

* time steps
* The step is held to fine_ns wherever the cell moves, because the extracted cell at
* ss_wcs and -40 C stopped on MN2's drain during the 10 us ramp with 200 ns, and with
* power-down at sf and -40 C during the 100 us ramp with 500 ns. In the body of the
* 100 us and 1 ms ramps the cell follows VDD quasi-statically, so there the largest
* step is a thousandth of the ramp, 1.2 mV of VDD. With 1 us on the 100 us ramp the
* cell at sf and at ss_bcs, -40 C, stopped on a time step too small as it started.
* From 10 grid periods before the end of the ramp to the end of the window an idle
* source with a corner every grid_ns holds the step under fine_ns. ngspice cuts its
* step to a tenth of the grid after each corner and may double it three times, so
* grid_ns is 2.5 times fine_ns.
.param fine_ns   = 50
.param grid_ns   = {2.5 * fine_ns}
.param slow      = {ramp_us >= 100}
.param largest   = {slow ? ramp_us * 1n : fine_ns * 1n}
.param grid      = {grid_ns * 1n}
.param stop      = {(ramp_us + window_us) * 1u}
.param grid_from = {slow ? ramp_us * 1u - 10 * grid : stop + grid}

* supply ramp; the .op takes the DC value
Vdd     vdd    0      DC {vdd} PWL(0 0 {ramp_us * 1u} {vdd})
Xdut    vdd    0      0      snk1 snk2 snk3 snk4 src1 src2 src3 src4 cgm_bias
Vsnk1   snk1   0      {vout}
Vsnk2   snk2   0      {vout}
Vsnk3   snk3   0      {vout}
Vsnk4   snk4   0      {vout}
Vsrc1   src1   0      {vout}
Vsrc2   src2   0      {vout}
Vsrc3   src3   0      {vout}
Vsrc4   src4   0      {vout}

* fine time grid from the end of a slow ramp
Vgrid   grid   0      PWL(0 0 {grid} 0) r=0 td={grid_from}
Rgrid   grid   0      1meg

* working point of tt 27 C, so that the .op does not settle in the zero-current state
.nodeset v(xdut.VBN)=0.28 v(xdut.VBNC)=0.50 v(xdut.VBNO)=0.30 v(xdut.SU)=0.06
.nodeset v(xdut.VBP)=0.78 v(xdut.VBPC)=0.60 v(xdut.VBPO)=0.76
.nodeset v(xdut.PDB)={vdd} v(xdut.C1S)=0.27 v(xdut.C2S)=0.33 v(xdut.M3S)={vdd - 0.25} v(xdut.M4S)={vdd - 0.25}
.nodeset v(xdut.RSB)=0 v(xdut.RST)={vdd - 0.06} v(xdut.PCD)=0.52 v(xdut.RLA)=0.52 v(xdut.RLB)=0.61
.nodeset v(xdut.SKS)=0 v(xdut.SQR)=0.78

* The transient is a dot command that the block runs, so that its times keep every digit.
.tran {fine_ns * 1n} {stop} 0 {largest}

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
echo "release_us = $&ramp"
echo "window_us = $&window"
run
let isnk1 = -1e6 * i(Vsnk1)
let isnk2 = -1e6 * i(Vsnk2)
let isnk3 = -1e6 * i(Vsnk3)
let isnk4 = -1e6 * i(Vsnk4)
let isrc1 = 1e6 * i(Vsrc1)
let isrc2 = 1e6 * i(Vsrc2)
let isrc3 = 1e6 * i(Vsrc3)
let isrc4 = 1e6 * i(Vsrc4)
wrdata startup.txt isnk1 isnk2 isnk3 isnk4 isrc1 isrc2 isrc3 isrc4
.endc

.end
