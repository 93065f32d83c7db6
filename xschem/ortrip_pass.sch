v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* ortrip_pass.sch  hv PMOS pass device and current limit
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
C {iopin.sym} -300 -20 0 0 {name=p11 lab=ILIM}
C {opin.sym} -300 10 0 0 {name=p12 lab=LIM}
C {opin.sym} -300 40 0 0 {name=p13 lab=NEAR}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=400u ng=40 m=11 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p5 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=p6 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=p7 lab=VOUT}
C {lab_pin.sym} 20 0 0 1 {name=p8 lab=VIN}
C {sg13g2_pr/cap_cpara.sym} 0 120 0 0 {name=C1 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 0 90 0 0 {name=p9 lab=G}
C {lab_pin.sym} 0 150 0 0 {name=p10 lab=VSS}
T {1/1000 of M1, same source and gate} 60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MSNS l=0.5u w=4.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=p101 lab=SD}
C {lab_pin.sym} -20 250 0 0 {name=p102 lab=G}
C {lab_pin.sym} 20 220 0 1 {name=p103 lab=VIN}
C {lab_pin.sym} 20 250 0 1 {name=p104 lab=VIN}
T {sense diode, 2 um against drain-induced lowering} 360 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=MD1 l=2u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=p105 lab=SD}
C {lab_pin.sym} 280 250 0 0 {name=p106 lab=SD}
C {lab_pin.sym} 320 280 0 1 {name=p107 lab=VSS}
C {lab_pin.sym} 320 250 0 1 {name=p108 lab=VSS}
T {one finger of MD1, 1/10} 660 170 0 0 0.2 0.2 {}
T {ten fingers} 960 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=MD2 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=p109 lab=P}
C {lab_pin.sym} 580 250 0 0 {name=p110 lab=SD}
C {lab_pin.sym} 620 280 0 1 {name=p111 lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=p112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=MPD l=2u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 280 0 1 {name=p113 lab=P}
C {lab_pin.sym} 880 250 0 0 {name=p114 lab=P}
C {lab_pin.sym} 920 220 0 1 {name=p115 lab=VIN}
C {lab_pin.sym} 920 250 0 1 {name=p116 lab=VIN}
T {1/10 of MPD, sense current into LIM} 1260 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=MPS l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 280 0 1 {name=p117 lab=LIM}
C {lab_pin.sym} 1180 250 0 0 {name=p118 lab=P}
C {lab_pin.sym} 1220 220 0 1 {name=p119 lab=VIN}
C {lab_pin.sym} 1220 250 0 1 {name=p120 lab=VIN}
T {2 uA from VREF over rppd} 60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MNR l=2u w=4.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=p121 lab=ILIM}
C {lab_pin.sym} -20 500 0 0 {name=p122 lab=ILIM}
C {lab_pin.sym} 20 530 0 1 {name=p123 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=p124 lab=VSS}
T {0.89 uA, sets I_LIM near 90 mA} 360 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=MREF l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=p125 lab=LIM}
C {lab_pin.sym} 280 500 0 0 {name=p126 lab=ILIM}
C {lab_pin.sym} 320 530 0 1 {name=p127 lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=p128 lab=VSS}
T {50 kOhm, zero of the limit loop near 0.8 MHz} 660 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=RZ w=1e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 0 {name=p129 lab=LIM}
C {lab_pin.sym} 600 530 0 0 {name=p130 lab=LZ}
T {4 pF, integrates the excess sense current, slow enough that the released limit leads the SA} 960 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=CS model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=p131 lab=LZ}
C {lab_pin.sym} 900 530 0 0 {name=p132 lab=VSS}
T {copy of MPS} 60 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MPS2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=p201 lab=NEAR}
C {lab_pin.sym} -20 750 0 0 {name=p202 lab=P}
C {lab_pin.sym} 20 720 0 1 {name=p203 lab=VIN}
C {lab_pin.sym} 20 750 0 1 {name=p204 lab=VIN}
T {0.7 x MREF, NEAR rises at 0.7 I_LIM and throttles the ramp} 360 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 750 0 0 {name=MREF2 l=2u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=p205 lab=NEAR}
C {lab_pin.sym} 280 750 0 0 {name=p206 lab=ILIM}
C {lab_pin.sym} 320 780 0 1 {name=p207 lab=VSS}
C {lab_pin.sym} 320 750 0 1 {name=p208 lab=VSS}
T {fast path, 2.5 x MPS; a 10 x copy rang the limit at slow_cold} 60 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MPS3 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=p301 lab=Q}
C {lab_pin.sym} -20 1000 0 0 {name=p302 lab=P}
C {lab_pin.sym} 20 970 0 1 {name=p303 lab=VIN}
C {lab_pin.sym} 20 1000 0 1 {name=p304 lab=VIN}
T {3.125 x MREF, Q rises above 1.25 I_LIM} 360 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MREF3 l=2u w=6.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=p305 lab=Q}
C {lab_pin.sym} 280 1000 0 0 {name=p306 lab=ILIM}
C {lab_pin.sym} 320 1030 0 1 {name=p307 lab=VSS}
C {lab_pin.sym} 320 1000 0 1 {name=p308 lab=VSS}
T {one way into LIM, only above 1.25 I_LIM} 660 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MQ l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=p309 lab=Q}
C {lab_pin.sym} 580 1000 0 0 {name=p310 lab=Q}
C {lab_pin.sym} 620 1030 0 1 {name=p311 lab=LIM}
C {lab_pin.sym} 620 1000 0 1 {name=p312 lab=VSS}
