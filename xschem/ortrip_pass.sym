v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* ortrip_pass.sym  Pass device symbol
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
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VIN dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=G dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=VOUT dir=inout}
B 5 37.5 37.5 42.5 42.5 {name=VSS dir=inout}
B 5 -42.5 27.5 -37.5 32.5 {name=ILIM dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=LIM dir=out}
B 5 37.5 17.5 42.5 22.5 {name=NEAR dir=out}
T {VIN} 5 -35 0 0 0.15 0.15 {}
T {G} -35 -5 0 0 0.15 0.15 {}
T {VOUT} 5 25 0 0 0.15 0.15 {}
T {VSS} 20 25 0 0 0.15 0.15 {}
T {ILIM} -35 20 0 0 0.15 0.15 {}
T {LIM} 35 -5 0 1 0.15 0.15 {}
T {NEAR} 35 15 0 1 0.15 0.15 {}
T {@symname} -30 -15 0 0 0.2 0.2 {}
T {@name} -30 5 0 0 0.2 0.2 {}
