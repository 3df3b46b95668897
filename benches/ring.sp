* ring.sp  Five-stage current-starved ring, its mirrors and its frequency measures
* ==============================================================================
* benches/ring.py puts a feed (ring_handoff.sp or ring_fixed.sp) and one
* corner's models ahead of this text. The feed pulls its current out of node
* feed, which Vfeed joins to the ring's pMOS diode. The ring starts from the kick
* of .ic and stops once every measure has its value, so the run's length is
* counted in periods; 400 ns at 50 ps steps is only the bound.
* ==============================================================================

.param half = {vdd / 2}
.param high = {0.8 * vdd}
.param low  = {0.2 * vdd}

* one stage, starved on both sides, with a 10 fF kit MIM load
.subckt ring_stage VDD VSS IN OUT VBP VBN
Xmps    p      VBP    VDD    VDD    sg13_lv_pmos w=4u   l=1u    ng=1 m=1
Xmpi    OUT    IN     p      VDD    sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
Xmni    OUT    IN     n      VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xmns    n      VBN    VSS    VSS    sg13_lv_nmos w=2u   l=1u    ng=1 m=1
Xcl     OUT    VSS    cap_cmim w=2.53u l=2.53u
.ends

* pMOS diode on the feed, its copy into the nMOS diode, and the five stages
.subckt ring_osc VDD VSS VBP
Xmpd    VBP    VBP    VDD    VDD    sg13_lv_pmos w=4u   l=1u    ng=1 m=1
Xmpc    VBN    VBP    VDD    VDD    sg13_lv_pmos w=4u   l=1u    ng=1 m=1
Xmnd    VBN    VBN    VSS    VSS    sg13_lv_nmos w=2u   l=1u    ng=1 m=1
X1      VDD    VSS    o5     o1     VBP    VBN    ring_stage
X2      VDD    VSS    o1     o2     VBP    VBN    ring_stage
X3      VDD    VSS    o2     o3     VBP    VBN    ring_stage
X4      VDD    VSS    o3     o4     VBP    VBN    ring_stage
X5      VDD    VSS    o4     o5     VBP    VBN    ring_stage
.ends

* supply, feed sense and ring
Vdd     vdd    0      {vdd}
Vfeed   vbp    feed   0
Xring   vdd    0      vbp    ring_osc
.ic v(xring.o1)=0

* rising edges 3, 8 and 13 at VDD/2; the 12th edges past 80 % and 20 % show a full swing
.option autostop
.meas tran t_first  when v(xring.o1)=half rise=3
.meas tran t_middle when v(xring.o1)=half rise=8
.meas tran t_last   when v(xring.o1)=half rise=13
.meas tran t_high   when v(xring.o1)=high rise=12
.meas tran t_low    when v(xring.o1)=low  fall=12

.control
op
let feed = 1e6 * i(Vfeed)
let diode = v(vbp)
echo "feed_ua = $&feed"
echo "feed_v = $&diode"
tran 50p 400n
quit
.endc

.end
