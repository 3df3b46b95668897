v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* tests/cases/cgm_bias_tb.sch  cgm_bias symbol on the op bench's nets
* ==============================================================================
* No script writes this file. Each label sits on one pin of cells/cgm_bias.sym and carries
* the net that benches/op.sp gives that port, so that xschem's instance line can
* stand in for the bench's own. PD sits on 0 with VSS, as in every first-release
* bench. A label off its pin leaves the pin on a net of xschem's naming, which the
* test takes as a failure.
}
G {}
K {}
V {}
S {}
E {}
C {cgm_bias.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 0 -120 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 120 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 -70 0 0 {name=l11 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 -70 0 1 {name=l3 sig_type=std_logic lab=snk1}
C {lab_pin.sym} 100 -50 0 1 {name=l4 sig_type=std_logic lab=snk2}
C {lab_pin.sym} 100 -30 0 1 {name=l5 sig_type=std_logic lab=snk3}
C {lab_pin.sym} 100 -10 0 1 {name=l6 sig_type=std_logic lab=snk4}
C {lab_pin.sym} 100 10 0 1 {name=l7 sig_type=std_logic lab=src1}
C {lab_pin.sym} 100 30 0 1 {name=l8 sig_type=std_logic lab=src2}
C {lab_pin.sym} 100 50 0 1 {name=l9 sig_type=std_logic lab=src3}
C {lab_pin.sym} 100 70 0 1 {name=l10 sig_type=std_logic lab=src4}
