v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* ortrip_sum_amp.sym  Summing amplifier symbol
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
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VIN dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VE dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VFF dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=G dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=GFB dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=IB dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=LIM dir=in}
T {VIN} -35 -75 0 0 0.15 0.15 {}
T {VSS} -35 65 0 0 0.15 0.15 {}
T {VE} -75 -65 0 0 0.15 0.15 {}
T {VFF} -75 -25 0 0 0.15 0.15 {}
T {G} 75 -65 0 1 0.15 0.15 {}
T {GFB} 75 -25 0 1 0.15 0.15 {}
T {IB} -75 15 0 0 0.15 0.15 {}
T {LIM} 75 15 0 1 0.15 0.15 {}
T {@symname} -60 -15 0 0 0.2 0.2 {}
T {@name} -60 5 0 0 0.2 0.2 {}
