v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* ortrip_pass.sch  hv PMOS pass device
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {4.4 mm at 0.5 um: 25 mA at VSD 0.6 V, slow_cold} 60 -70 0 0 0.2 0.2 {}
T {0.5 um is the shortest hv PMOS rated for 3.3 V} 60 -50 0 0 0.2 0.2 {}
T {10 um fingers, 11 blocks of 40} 60 -30 0 0 0.2 0.2 {}
T {gate wire across the array} 60 90 0 0 0.2 0.2 {}
C {iopin.sym} -300 -140 0 0 {name=p1 lab=VIN}
C {ipin.sym} -300 -110 0 0 {name=p2 lab=G}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -300 -50 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=400u ng=40 m=11 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p5 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=p6 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=p7 lab=VOUT}
C {lab_pin.sym} 20 0 0 1 {name=p8 lab=VIN}
C {sg13g2_pr/cap_cpara.sym} 0 120 0 0 {name=C1 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 0 90 0 0 {name=p9 lab=G}
C {lab_pin.sym} 0 150 0 0 {name=p10 lab=VSS}
