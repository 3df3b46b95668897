* ring_fixed.sp  Ring feed from one rppd into an nMOS diode, copied 1:1
* ==============================================================================
* The resistor is sized so that the feed is 10 uA at tt and 27 C.
* ==============================================================================

Xrfix   vdd    rfix   0      rppd w=1u l=328u b=0 m=1
Xmnf    rfix   rfix   0      0      sg13_lv_nmos w=2u l=1u ng=1 m=1
Xmnc    feed   rfix   0      0      sg13_lv_nmos w=2u l=1u ng=1 m=1
