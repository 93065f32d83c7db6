v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* ortrip_bias.sym  Bias generator symbol
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VIN dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=VSS dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=IB_EA dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=IB_SA dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=IB_FA dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=RAMP dir=out}
B 5 77.5 77.5 82.5 82.5 {name=G dir=out}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VREF dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=FB dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=LIM dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=ILIM dir=inout}
B 5 37.5 97.5 42.5 102.5 {name=NEAR dir=in}
T {VIN} -75 -85 0 0 0.15 0.15 {}
T {VSS} -75 75 0 0 0.15 0.15 {}
T {IB_EA} 75 -85 0 1 0.15 0.15 {}
T {IB_SA} 75 -45 0 1 0.15 0.15 {}
T {IB_FA} 75 -5 0 1 0.15 0.15 {}
T {RAMP} 75 35 0 1 0.15 0.15 {}
T {G} 75 75 0 1 0.15 0.15 {}
T {VREF} -75 -45 0 0 0.15 0.15 {}
T {FB} -75 -5 0 0 0.15 0.15 {}
T {LIM} -75 35 0 0 0.15 0.15 {}
T {ILIM} 5 85 0 0 0.15 0.15 {}
T {NEAR} 45 85 0 0 0.15 0.15 {}
T {@symname} -40 -25 0 0 0.2 0.2 {}
T {@name} -40 -5 0 0 0.2 0.2 {}
