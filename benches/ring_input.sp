* ring_input.sp  ISNK1 of cgm_bias on the ring's input, operating point only
* ==============================================================================
* benches/ring.py puts one corner's models, cgm_bias and ring_cgm.sp ahead of
* this text. ISNK1 sinks the current of the ring's pMOS diode through Vfeed, as
* in ring.sp; the ring's other devices on VBP are gates and draw nothing at DC.
* ring.py holds this diode to the ring deck's by the voltage that both give at
* the handed current.
* ==============================================================================

Vdd     vdd    0      {vdd}
Vfeed   vbp    feed   0
Xmpd    vbp    vbp    vdd    vdd    sg13_lv_pmos w=4u   l=1u    ng=1 m=1

.control
op
let feed = 1e6 * i(Vfeed)
let diode = v(vbp)
echo "feed_ua = $&feed"
echo "feed_v = $&diode"
quit
.endc

.end
