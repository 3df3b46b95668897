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
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
L 4 0 -130 0 -110 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout pinnumber=1}
L 4 0 130 0 110 {}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout pinnumber=2}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=PD dir=out pinnumber=3}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=ISNK1 dir=out pinnumber=4}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ISNK2 dir=out pinnumber=5}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ISNK3 dir=out pinnumber=6}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=ISNK4 dir=out pinnumber=7}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=ISRC1 dir=out pinnumber=8}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=ISRC2 dir=out pinnumber=9}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=ISRC3 dir=out pinnumber=10}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=ISRC4 dir=out pinnumber=11}
T {VDD} 0 -106 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 96 0 0 0.2 0.2 {hcenter=true}
T {PD} 75 -85 0 1 0.2 0.2 {}
T {ISNK1} 75 -65 0 1 0.2 0.2 {}
T {ISNK2} 75 -45 0 1 0.2 0.2 {}
T {ISNK3} 75 -25 0 1 0.2 0.2 {}
T {ISNK4} 75 -5 0 1 0.2 0.2 {}
T {ISRC1} 75 15 0 1 0.2 0.2 {}
T {ISRC2} 75 35 0 1 0.2 0.2 {}
T {ISRC3} 75 55 0 1 0.2 0.2 {}
T {ISRC4} 75 75 0 1 0.2 0.2 {}
T {@symname} -75 -5 0 0 0.2 0.2 {}
T {@name} -80 -130 0 0 0.2 0.2 {}
