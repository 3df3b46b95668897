* supply.sp  DC sweep of VDD from 1.08 to 1.32 V, every output held at 0.6 V
* ==============================================================================
* Writes supply.txt, one row per VDD step: the eight output currents and the
* current in Rs from a replica of MN2, in uA. benches/sweep_post.py reads it.
* ==============================================================================

.param vout = 0.6

* supply and loads
Vdd     vdd    0      {vdd}
Xdut    vdd    0      snk1 snk2 snk3 snk4 src1 src2 src3 src4 cgm_bias
Vsnk1   snk1   0      {vout}
Vsnk2   snk2   0      {vout}
Vsnk3   snk3   0      {vout}
Vsnk4   snk4   0      {vout}
Vsrc1   src1   0      {vout}
Vsrc2   src2   0      {vout}
Vsrc3   src3   0      {vout}
Vsrc4   src4   0      {vout}

* replica of MN2, four units, for the core's own shift
Ebn     rbn    0      xdut.VBN  0   1
Ens     rns    0      xdut.NS   0   1
End2    rnd2   0      xdut.ND2  0   1
Vmn2    rnd2   rd2    0
Xmn2a   rd2    rbn    rns    0    sg13_lv_nmos w=47u l=14u ng=4
Xmn2b   rd2    rbn    rns    0    sg13_lv_nmos w=47u l=14u ng=4
Xmn2c   rd2    rbn    rns    0    sg13_lv_nmos w=47u l=14u ng=4
Xmn2d   rd2    rbn    rns    0    sg13_lv_nmos w=47u l=14u ng=4

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
dc Vdd 1.08 1.32 0.01
let isnk1 = -1e6 * i(Vsnk1)
let isnk2 = -1e6 * i(Vsnk2)
let isnk3 = -1e6 * i(Vsnk3)
let isnk4 = -1e6 * i(Vsnk4)
let isrc1 = 1e6 * i(Vsrc1)
let isrc2 = 1e6 * i(Vsrc2)
let isrc3 = 1e6 * i(Vsrc3)
let isrc4 = 1e6 * i(Vsrc4)
let ibias = 1e6 * i(Vmn2)
wrdata supply.txt isnk1 isnk2 isnk3 isnk4 isrc1 isrc2 isrc3 isrc4 ibias
.endc

.end
