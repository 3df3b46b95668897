* ring_gm.sp  Four-stage differential ring whose delay is C / gm
* ==============================================================================
* benches/ring.py --ring benches/ring_gm.sp puts a feed and one corner's models
* ahead of this text, as for ring.sp. The stage is a pMOS pair on a tail copied
* 1:1 from the feed, loaded on each side by an nMOS diode, an nMOS of a fifth of
* its width cross-coupled from the other side, and a 100 fF kit MIM. Four
* stages, each without inversion, and one crossing close the ring.
* ==============================================================================

* At balance the diode and its cross-coupled device share half the tail, 5 uA on
* 3.36 um over 2 um, the W/L per current of MN1 (47 um over 14 um at about 10 uA)
* within the spread of ISNK1 about I_BIAS. With a cross-coupled device of half
* the diode's width, as first tried, the stage switched its tail in full and the
* delay followed the current, spreading more on cgm_bias than on the resistor at
* the three points tried (tt 27 C, ss_wcs -40 C, ff_bcs 125 C).
.param load_width  = 2.8u
.param cross_width = 0.56u
.param load_length = 2u
.param pair_width  = 8u
.param pair_length = 0.5u
.param mim_side    = 8.1u

* one stage, outputs OP and ON following inputs IP and IN
.subckt gm_stage VDD VSS IP IN OP ON VBP
Xmt     tail   VBP    VDD    VDD    sg13_lv_pmos w=4u           l=1u            ng=1 m=1
Xmp1    ON     IP     tail   VDD    sg13_lv_pmos w={pair_width}  l={pair_length} ng=1 m=1
Xmp2    OP     IN     tail   VDD    sg13_lv_pmos w={pair_width}  l={pair_length} ng=1 m=1
Xmd1    ON     ON     VSS    VSS    sg13_lv_nmos w={load_width}  l={load_length} ng=1 m=1
Xmx1    ON     OP     VSS    VSS    sg13_lv_nmos w={cross_width} l={load_length} ng=1 m=1
Xmd2    OP     OP     VSS    VSS    sg13_lv_nmos w={load_width}  l={load_length} ng=1 m=1
Xmx2    OP     ON     VSS    VSS    sg13_lv_nmos w={cross_width} l={load_length} ng=1 m=1
Xcn     ON     VSS    cap_cmim w={mim_side} l={mim_side}
Xcp     OP     VSS    cap_cmim w={mim_side} l={mim_side}
.ends

* pMOS diode on the feed and the four stages, the first crossed
.subckt ring_osc VDD VSS VBP
Xmpd    VBP    VBP    VDD    VDD    sg13_lv_pmos w=4u   l=1u    ng=1 m=1
X1      VDD    VSS    o4n    o4p    o1p    o1n    VBP    gm_stage
X2      VDD    VSS    o1p    o1n    o2p    o2n    VBP    gm_stage
X3      VDD    VSS    o2p    o2n    o3p    o3n    VBP    gm_stage
X4      VDD    VSS    o3p    o3n    o4p    o4n    VBP    gm_stage
.ends

* supply, feed sense, ring and its first output as one voltage
Vdd     vdd    0      {vdd}
Vfeed   vbp    feed   0
Xring   vdd    0      vbp    ring_osc
Bdiff   diff   0      V = v(xring.o1p) - v(xring.o1n)
.ic v(xring.o1p)=0.3 v(xring.o1n)=0.1

* rising edges 3, 8 and 13 through zero; the 12th edges past +-0.1 V show a grown swing
.option autostop
.meas tran t_first  when v(diff)=0    rise=3
.meas tran t_middle when v(diff)=0    rise=8
.meas tran t_last   when v(diff)=0    rise=13
.meas tran t_high   when v(diff)=0.1  rise=12
.meas tran t_low    when v(diff)=-0.1 fall=12

* The stage's figures at balance are printed for the hand check.
.control
op
let feed = 1e6 * i(Vfeed)
let diode = v(vbp)
echo "feed_ua = $&feed"
echo "feed_v = $&diode"
let gm_load   = 1e6 * @n.xring.x1.xmd2.nsg13_lv_nmos[gm]
let gds_load  = 1e6 * @n.xring.x1.xmd2.nsg13_lv_nmos[gds]
let gm_cross  = 1e6 * @n.xring.x1.xmx2.nsg13_lv_nmos[gm]
let gds_cross = 1e6 * @n.xring.x1.xmx2.nsg13_lv_nmos[gds]
let gds_pair  = 1e6 * @n.xring.x1.xmp2.nsg13_lv_pmos[gds]
let gm_pair   = 1e6 * @n.xring.x1.xmp2.nsg13_lv_pmos[gm]
let i_load    = 1e6 * @n.xring.x1.xmd2.nsg13_lv_nmos[ids]
echo "gm_load_us = $&gm_load"
echo "gds_load_us = $&gds_load"
echo "gm_cross_us = $&gm_cross"
echo "gds_cross_us = $&gds_cross"
echo "gds_pair_us = $&gds_pair"
echo "gm_pair_us = $&gm_pair"
echo "i_load_ua = $&i_load"
tran 0.1n 4u
quit
.endc

.end
