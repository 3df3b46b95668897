* mn1_op.sp  Gate voltage of one MN1 unit, diode-connected at 10 uA
* ==============================================================================

.lib cornerMOSlv.lib mos_tt

Iref    0    g    10u
Xmn1    g    g    0    0    sg13_lv_nmos w=16u l=7.5u ng=2

.control
op
echo "vgs1 = $&v(g)"
quit
.endc

.end
