v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* cgm_bias.sym  xschem symbol of the constant-gm bias cell
* ==============================================================================
* Written by ribstrand.views.symbol from the .SUBCKT cgm_bias of the cell's
* netlist; do not edit. Its pins follow the netlist's port order.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout pinnumber=1}
L 4 0 120 0 100 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout pinnumber=2}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=PD dir=in pinnumber=3}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=ISNK1 dir=out pinnumber=4}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=ISNK2 dir=out pinnumber=5}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=ISNK3 dir=out pinnumber=6}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=ISNK4 dir=out pinnumber=7}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=ISRC1 dir=out pinnumber=8}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=ISRC2 dir=out pinnumber=9}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=ISRC3 dir=out pinnumber=10}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=ISRC4 dir=out pinnumber=11}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 86 0 0 0.2 0.2 {hcenter=true}
T {PD} -75 -75 0 0 0.2 0.2 {}
T {ISNK1} 75 -75 0 1 0.2 0.2 {}
T {ISNK2} 75 -55 0 1 0.2 0.2 {}
T {ISNK3} 75 -35 0 1 0.2 0.2 {}
T {ISNK4} 75 -15 0 1 0.2 0.2 {}
T {ISRC1} 75 5 0 1 0.2 0.2 {}
T {ISRC2} 75 25 0 1 0.2 0.2 {}
T {ISRC3} 75 45 0 1 0.2 0.2 {}
T {ISRC4} 75 65 0 1 0.2 0.2 {}
T {@symname} -75 -5 0 0 0.2 0.2 {}
T {@name} -80 -120 0 0 0.2 0.2 {}
