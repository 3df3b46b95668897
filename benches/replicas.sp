* replicas.sp  Replicas of cgm_bias devices for the benches
* ==============================================================================
* Written by ribstrand.replicas from DESIGN in ribstrand/design.py; do not edit.
* benches/op.sp and benches/supply.sp include it, and make cells rewrites it.
* ==============================================================================

* replica of MN1
Vmn1    rnd1   rd1    0
Xmn1    rd1    rbn    0      0    sg13_lv_nmos w=47u l=14u ng=4

* replica of MN2, 4 units
Vmn2    rnd2   rd2    0
Xmn2a   rd2    rbn    rns    0    sg13_lv_nmos w=47u l=14u ng=4
Xmn2b   rd2    rbn    rns    0    sg13_lv_nmos w=47u l=14u ng=4
Xmn2c   rd2    rbn    rns    0    sg13_lv_nmos w=47u l=14u ng=4
Xmn2d   rd2    rbn    rns    0    sg13_lv_nmos w=47u l=14u ng=4

* replica of S3, read by its channel current, since its junctions leak more than it conducts
Xs3     vdd    rsu    rbn    0    sg13_lv_nmos w=4u l=1u ng=1

* replicas of one unit of MP3 and of MP4
* They draw from a supply of their own, so that iq_ua counts the cell alone.
Vrep    rvdd   0      {vdd}
Xmp3    rpd3   rbp    rvdd   rvdd sg13_lv_pmos w=36u l=5u ng=2
Xmp4    rpd4   rbp    rvdd   rvdd sg13_lv_pmos w=36u l=5u ng=2
