* wake.sp  Release of cgm_bias after pd_us of power-down
* ==============================================================================
* The reference of every output is its working point from this deck's own .op
* with PD at VSS, found from the .nodeset below, and the transient starts there.
* PD rises over 1 ns from pd_start_us, stays at VDD for pd_us, and falls over
* 1 ns from pd_end_us to release_us. The transient writes wake.txt for
* benches/wake_post.py.
* ==============================================================================

.param vout = 0.6

* Gear integration and reltol as in the startup bench.
.option method=gear reltol=1e-4

.param pd_us       = 10
.param window_us   = 5
.param pd_start_us = 1
.param edge_ns     = 1
.param grid_ns     = 10
.param step_ns     = 1000

.param pd_start    = {pd_start_us * 1u}
.param edge        = {edge_ns * 1n}
.param grid        = {grid_ns * 1n}
.param pd_end      = {pd_start + edge + pd_us * 1u}
.param release     = {pd_end + edge}
.param entry_grid  = {pd_start - 5 * grid}
.param wake_grid   = {pd_end - 5 * grid}
.param stop        = {release + window_us * 1u}
.param largest     = {step_ns * 1n}

.csparam hold_us     = {pd_us}
.csparam pd_start_us = {pd_start_us}
.csparam pd_end_us   = {pd_start_us + edge_ns * 1e-3 + pd_us}
.csparam release_us  = {pd_start_us + 2 * edge_ns * 1e-3 + pd_us}
.csparam window_us   = {window_us}

* supply, PD and loads; the .op takes PD's DC value
Vdd     vdd    0      {vdd}
Vpd     pd     0      DC 0 PWL(0 0 {pd_start} 0 {pd_start + edge} {vdd} {pd_end} {vdd} {release} 0)
Xdut    vdd    0      pd     snk1 snk2 snk3 snk4 src1 src2 src3 src4 cgm_bias
Vsnk1   snk1   0      {vout}
Vsnk2   snk2   0      {vout}
Vsnk3   snk3   0      {vout}
Vsnk4   snk4   0      {vout}
Vsrc1   src1   0      {vout}
Vsrc2   src2   0      {vout}
Vsrc3   src3   0      {vout}
Vsrc4   src4   0      {vout}

* working point of tt 27 C for the .op and the start of the transient
.nodeset v(xdut.VBN)=0.28 v(xdut.VBNC)=0.50 v(xdut.VBNO)=0.30 v(xdut.SU)=0.06
.nodeset v(xdut.VBP)=0.78 v(xdut.VBPC)=0.60 v(xdut.VBPO)=0.76
.nodeset v(xdut.PDB)={vdd} v(xdut.C1S)=0.27 v(xdut.C2S)=0.33 v(xdut.M3S)={vdd - 0.25} v(xdut.M4S)={vdd - 0.25}
.nodeset v(xdut.RSB)=0 v(xdut.RST)={vdd - 0.06} v(xdut.PCD)=0.52 v(xdut.RLA)=0.52 v(xdut.RLB)=0.61
.nodeset v(xdut.SKS)=0 v(xdut.SQR)=0.78

* time grids
* The largest step is step_ns, so that the hold costs little. The held nets drift
* over tens of microseconds there, and 1 us in place of 500 ns moved wake_us and
* settle_us by at most 0.005 us at tt 27 C and at the rows' tightest points.
* ngspice lands on every corner of a PWL and shortens its step after each, so these
* idle sources keep the step under grid_ns from 50 ns before the entry to 0.4 us
* after it, and from 50 ns before the release to the end of the window.
Ventry  entry  0      PWL(0 0
+ {entry_grid +  0 * grid} 0 {entry_grid +  1 * grid} 0 {entry_grid +  2 * grid} 0 {entry_grid +  3 * grid} 0
+ {entry_grid +  4 * grid} 0 {entry_grid +  5 * grid} 0 {entry_grid +  6 * grid} 0 {entry_grid +  7 * grid} 0
+ {entry_grid +  8 * grid} 0 {entry_grid +  9 * grid} 0 {entry_grid + 10 * grid} 0 {entry_grid + 11 * grid} 0
+ {entry_grid + 12 * grid} 0 {entry_grid + 13 * grid} 0 {entry_grid + 14 * grid} 0 {entry_grid + 15 * grid} 0
+ {entry_grid + 16 * grid} 0 {entry_grid + 17 * grid} 0 {entry_grid + 18 * grid} 0 {entry_grid + 19 * grid} 0
+ {entry_grid + 20 * grid} 0 {entry_grid + 21 * grid} 0 {entry_grid + 22 * grid} 0 {entry_grid + 23 * grid} 0
+ {entry_grid + 24 * grid} 0 {entry_grid + 25 * grid} 0 {entry_grid + 26 * grid} 0 {entry_grid + 27 * grid} 0
+ {entry_grid + 28 * grid} 0 {entry_grid + 29 * grid} 0 {entry_grid + 30 * grid} 0 {entry_grid + 31 * grid} 0
+ {entry_grid + 32 * grid} 0 {entry_grid + 33 * grid} 0 {entry_grid + 34 * grid} 0 {entry_grid + 35 * grid} 0
+ {entry_grid + 36 * grid} 0 {entry_grid + 37 * grid} 0 {entry_grid + 38 * grid} 0 {entry_grid + 39 * grid} 0
+ {entry_grid + 40 * grid} 0 {entry_grid + 41 * grid} 0 {entry_grid + 42 * grid} 0 {entry_grid + 43 * grid} 0
+ {entry_grid + 44 * grid} 0 {entry_grid + 45 * grid} 0)
Rentry  entry  0      1meg
Vwake   wake   0      PWL(0 0 {grid} 0) r=0 td={wake_grid}
Rwake   wake   0      1meg

* The transient is a dot command that the block runs, since tran given $&stop
* would cut the stop time to six digits.
.tran {grid} {stop} 0 {largest}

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
* print, since echo keeps six digits and a release at 1001.002 us needs seven
print pd_start_us
print pd_end_us
print release_us
print window_us
run
let isnk1 = -1e6 * i(Vsnk1)
let isnk2 = -1e6 * i(Vsnk2)
let isnk3 = -1e6 * i(Vsnk3)
let isnk4 = -1e6 * i(Vsnk4)
let isrc1 = 1e6 * i(Vsrc1)
let isrc2 = 1e6 * i(Vsrc2)
let isrc3 = 1e6 * i(Vsrc3)
let isrc4 = 1e6 * i(Vsrc4)
let vbn   = v(xdut.VBN)
let vbp   = v(xdut.VBP)
let vbnc  = v(xdut.VBNC)
let vbno  = v(xdut.VBNO)
let vbpc  = v(xdut.VBPC)
let vbpo  = v(xdut.VBPO)
wrdata wake.txt isnk1 isnk2 isnk3 isnk4 isrc1 isrc2 isrc3 isrc4 vbn vbp vbnc vbno vbpc vbpo
.endc

.end
