v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* ortrip_error_amp.sym  Error amplifier symbol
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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VIN dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -62.5 -32.5 -57.5 -27.5 {name=VREF dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=RAMP dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=VSNS dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=VE dir=out}
B 5 27.5 -62.5 32.5 -57.5 {name=IB dir=inout}
B 5 57.5 27.5 62.5 32.5 {name=FB dir=out}
T {VIN} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {VREF} -55 -35 0 0 0.15 0.15 {}
T {RAMP} -55 -5 0 0 0.15 0.15 {}
T {VSNS} -55 25 0 0 0.15 0.15 {}
T {VE} 40 -5 0 0 0.15 0.15 {}
T {IB} 25 -55 0 0 0.15 0.15 {}
T {FB} 40 25 0 0 0.15 0.15 {}
T {@symname} -50 -80 0 0 0.2 0.2 {}
T {@name} -50 65 0 0 0.2 0.2 {}
