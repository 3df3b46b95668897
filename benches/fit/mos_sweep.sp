* mos_sweep.sp  Gate sweeps of the lv devices for the sizing fit
* ==============================================================================
* Each device sits alone on its own drain source. The gate runs from 0 to 1.2 V
* (vgs for nMOS, vsg for pMOS) at |VDS| = {vds}, which the control block steps
* from 0.6 to 0.65 V for the output conductance.
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.param vds = 0.6

* supplies
Vdd     vdd  0    1.2
Vgs     gn   0    0
Vsg     vdd  gp   0

* nMOS at the lengths of the cell
Xn1     dn1  gn   0    0    sg13_lv_nmos w=4u  l=1u   ng=1
Vn1     dn1  0    {vds}
Xn2     dn2  gn   0    0    sg13_lv_nmos w=8u  l=2u   ng=1
Vn2     dn2  0    {vds}
Xn3     dn3  gn   0    0    sg13_lv_nmos w=16u l=7.5u ng=2
Vn3     dn3  0    {vds}

* pMOS at the lengths of the cell
Xp1     dp1  gp   vdd  vdd  sg13_lv_pmos w=8u  l=1u   ng=1
Vp1     vdd  dp1  {vds}
Xp2     dp2  gp   vdd  vdd  sg13_lv_pmos w=16u l=2u   ng=1
Vp2     vdd  dp2  {vds}
Xp3     dp3  gp   vdd  vdd  sg13_lv_pmos w=55u l=5.5u ng=5
Vp3     vdd  dp3  {vds}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
dc Vgs 0 1.2 0.005
wrdata nmos_600.txt i(Vn1) i(Vn2) i(Vn3)
dc Vsg 0 1.2 0.005
wrdata pmos_600.txt i(Vp1) i(Vp2) i(Vp3)
alterparam vds = 0.65
reset
dc Vgs 0 1.2 0.005
wrdata nmos_650.txt i(Vn1) i(Vn2) i(Vn3)
dc Vsg 0 1.2 0.005
wrdata pmos_650.txt i(Vp1) i(Vp2) i(Vp3)
quit
.endc

.end
