* compliance.sp  Each output swept over its range, the others held at 0.6 V
* ==============================================================================
* Sinks run from 0.35 to 0.95 V and sources from 0.25 to 0.85 V, which is VDD less
* 0.35 V at the 1.2 V of every corner. Each sweep writes its own table, sink1.txt
* to source4.txt, of the swept output's current in uA for benches/sweep_post.py.
* ==============================================================================

.param vout = 0.6
.csparam vout = {vout}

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
* Each sweep starts from the working point of tt 27 C. An operating point from the
* other guess with every output at vout must agree with each sweep there within
* apart_pct, or the run prints an error and fails.
* The other guess moves VBNO and VBPO, the nets of the two bank references, where the
* false solution was seen. A guess that moved every bias net fell back on ngspice's
* transient op at tt and at fs, -40 C, for two samples of a study, and its answer lay
* 1 to 2 % off the working point, which this guess found within 3e-5 %.
* reltol is tightened so that two answers of one working point agree far within
* apart_pct; at the default, one working point read 0.025 % apart at sf and 27 C, and
* at 1e-4 one found by gmin stepping still read 0.06 % apart on the schematic. A false
* solution lay 10 % away.
.option reltol=1e-4
.param apart_pct  = 0.2
.param guess_vbno = 0.40
.param guess_vbpo = 0.72
.csparam apart_pct = {apart_pct}
.nodeset v(xdut.VBN)=0.28 v(xdut.VBNC)=0.52 v(xdut.VBNO)={guess_vbno} v(xdut.SU)=0.06
.nodeset v(xdut.VBP)=0.73 v(xdut.VBPC)=0.63 v(xdut.VBPO)={guess_vbpo}
.nodeset v(xdut.PDB)={vdd} v(xdut.C1S)=0.27 v(xdut.C2S)=0.33 v(xdut.M3S)={vdd - 0.22} v(xdut.M4S)={vdd - 0.22}
.nodeset v(xdut.RSB)=0 v(xdut.RST)={vdd - 0.06} v(xdut.PCD)=0.52 v(xdut.RLA)=0.52 v(xdut.RLB)=0.63
.nodeset v(xdut.SKS)=0 v(xdut.SQR)=0.78

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* operating point from the other guess
op
let other = vector(8)
let other[0] = -1e6 * i(Vsnk1)
let other[1] = -1e6 * i(Vsnk2)
let other[2] = -1e6 * i(Vsnk3)
let other[3] = -1e6 * i(Vsnk4)
let other[4] = 1e6 * i(Vsrc1)
let other[5] = 1e6 * i(Vsrc2)
let other[6] = 1e6 * i(Vsrc3)
let other[7] = 1e6 * i(Vsrc4)
setplot const
let other = op1.other

* the working point of tt 27 C
alterparam guess_vbno = 0.32
alterparam guess_vbpo = 0.78
reset

* sweeps from the working point, each held to the other guess at vout
dc Vsnk1 0.35 0.95 0.01
let isnk = -1e6 * i(Vsnk1)
let apart = 100 * abs(isnk[floor((const.vout - 0.35) / 0.01 + 0.5)] - const.other[0]) / abs(const.other[0])
echo "sink1_apart_pct = $&apart"
if apart > const.apart_pct
  echo "Error: sink1's sweep and the operating point from the other guess lie $&apart % apart at vout"
end
wrdata sink1.txt isnk
dc Vsnk2 0.35 0.95 0.01
let isnk = -1e6 * i(Vsnk2)
let apart = 100 * abs(isnk[floor((const.vout - 0.35) / 0.01 + 0.5)] - const.other[1]) / abs(const.other[1])
echo "sink2_apart_pct = $&apart"
if apart > const.apart_pct
  echo "Error: sink2's sweep and the operating point from the other guess lie $&apart % apart at vout"
end
wrdata sink2.txt isnk
dc Vsnk3 0.35 0.95 0.01
let isnk = -1e6 * i(Vsnk3)
let apart = 100 * abs(isnk[floor((const.vout - 0.35) / 0.01 + 0.5)] - const.other[2]) / abs(const.other[2])
echo "sink3_apart_pct = $&apart"
if apart > const.apart_pct
  echo "Error: sink3's sweep and the operating point from the other guess lie $&apart % apart at vout"
end
wrdata sink3.txt isnk
dc Vsnk4 0.35 0.95 0.01
let isnk = -1e6 * i(Vsnk4)
let apart = 100 * abs(isnk[floor((const.vout - 0.35) / 0.01 + 0.5)] - const.other[3]) / abs(const.other[3])
echo "sink4_apart_pct = $&apart"
if apart > const.apart_pct
  echo "Error: sink4's sweep and the operating point from the other guess lie $&apart % apart at vout"
end
wrdata sink4.txt isnk
dc Vsrc1 0.25 0.85 0.01
let isrc = 1e6 * i(Vsrc1)
let apart = 100 * abs(isrc[floor((const.vout - 0.25) / 0.01 + 0.5)] - const.other[4]) / abs(const.other[4])
echo "source1_apart_pct = $&apart"
if apart > const.apart_pct
  echo "Error: source1's sweep and the operating point from the other guess lie $&apart % apart at vout"
end
wrdata source1.txt isrc
dc Vsrc2 0.25 0.85 0.01
let isrc = 1e6 * i(Vsrc2)
let apart = 100 * abs(isrc[floor((const.vout - 0.25) / 0.01 + 0.5)] - const.other[5]) / abs(const.other[5])
echo "source2_apart_pct = $&apart"
if apart > const.apart_pct
  echo "Error: source2's sweep and the operating point from the other guess lie $&apart % apart at vout"
end
wrdata source2.txt isrc
dc Vsrc3 0.25 0.85 0.01
let isrc = 1e6 * i(Vsrc3)
let apart = 100 * abs(isrc[floor((const.vout - 0.25) / 0.01 + 0.5)] - const.other[6]) / abs(const.other[6])
echo "source3_apart_pct = $&apart"
if apart > const.apart_pct
  echo "Error: source3's sweep and the operating point from the other guess lie $&apart % apart at vout"
end
wrdata source3.txt isrc
dc Vsrc4 0.25 0.85 0.01
let isrc = 1e6 * i(Vsrc4)
let apart = 100 * abs(isrc[floor((const.vout - 0.25) / 0.01 + 0.5)] - const.other[7]) / abs(const.other[7])
echo "source4_apart_pct = $&apart"
if apart > const.apart_pct
  echo "Error: source4's sweep and the operating point from the other guess lie $&apart % apart at vout"
end
wrdata source4.txt isrc
.endc

.end
