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
N -900 -360 -400 -360 {lab=VIN}
N -400 -360 20 -360 {lab=VIN}
N 20 -360 240 -360 {lab=VIN}
N 240 -360 780 -360 {lab=VIN}
N 780 -360 1040 -360 {lab=VIN}
N 1040 -360 1380 -360 {lab=VIN}
N 1380 -360 1580 -360 {lab=VIN}
N -900 340 -660 340 {lab=VSS}
N -660 340 20 340 {lab=VSS}
N 20 340 240 340 {lab=VSS}
N 240 340 580 340 {lab=VSS}
N 580 340 780 340 {lab=VSS}
N 780 340 1040 340 {lab=VSS}
N 1040 340 1160 340 {lab=VSS}
N 1160 340 1380 340 {lab=VSS}
N 1380 340 1560 340 {lab=VSS}
N 1560 340 1580 340 {lab=VSS}
N -400 -360 -400 -190 {lab=VIN}
N -400 -190 -400 -160 {lab=VIN}
N -900 -160 -660 -160 {lab=G}
N -660 -160 -440 -160 {lab=G}
N -400 -130 -400 -60 {lab=VOUT}
N -400 -60 -240 -60 {lab=VOUT}
N -660 -160 -660 40 {lab=G}
N 20 -360 20 -190 {lab=VIN}
N 20 -190 20 -160 {lab=VIN}
N -660 40 -80 40 {lab=G}
N -80 -160 -80 40 {lab=G}
N -80 -160 -20 -160 {lab=G}
N 20 190 20 340 {lab=VSS}
N 20 160 20 190 {lab=VSS}
N 20 -130 20 20 {lab=SD}
N 20 20 20 90 {lab=SD}
N 20 90 20 130 {lab=SD}
N 20 90 100 90 {lab=SD}
N 100 90 100 160 {lab=SD}
N 240 190 240 340 {lab=VSS}
N 240 160 240 190 {lab=VSS}
N 60 160 100 160 {lab=SD}
N 100 160 200 160 {lab=SD}
N 240 -360 240 -190 {lab=VIN}
N 240 -190 240 -160 {lab=VIN}
N 240 -130 240 -90 {lab=P}
N 240 -90 240 20 {lab=P}
N 240 20 240 130 {lab=P}
N 240 -90 310 -90 {lab=P}
N 310 -160 310 -90 {lab=P}
N 280 -160 310 -160 {lab=P}
N 780 -360 780 -190 {lab=VIN}
N 780 -190 780 -160 {lab=VIN}
N 1040 -360 1040 -190 {lab=VIN}
N 1040 -190 1040 -160 {lab=VIN}
N 1380 -360 1380 -190 {lab=VIN}
N 1380 -190 1380 -160 {lab=VIN}
N 310 -160 700 -160 {lab=P}
N 700 -160 740 -160 {lab=P}
N 700 -160 700 -80 {lab=P}
N 700 -80 960 -80 {lab=P}
N 960 -80 1300 -80 {lab=P}
N 1300 -160 1300 -80 {lab=P}
N 1300 -160 1340 -160 {lab=P}
N 960 -160 960 -80 {lab=P}
N 960 -160 1000 -160 {lab=P}
N 580 190 580 340 {lab=VSS}
N 580 160 580 190 {lab=VSS}
N 780 190 780 340 {lab=VSS}
N 780 160 780 190 {lab=VSS}
N 1040 190 1040 340 {lab=VSS}
N 1040 160 1040 190 {lab=VSS}
N 1380 190 1380 340 {lab=VSS}
N 1380 160 1380 190 {lab=VSS}
N 580 90 580 130 {lab=ILIM}
N 580 90 650 90 {lab=ILIM}
N 650 90 650 160 {lab=ILIM}
N 620 160 650 160 {lab=ILIM}
N 650 160 650 250 {lab=ILIM}
N 650 250 720 250 {lab=ILIM}
N 720 250 980 250 {lab=ILIM}
N 980 250 1320 250 {lab=ILIM}
N 1320 160 1320 250 {lab=ILIM}
N 1320 160 1340 160 {lab=ILIM}
N 720 160 720 250 {lab=ILIM}
N 720 160 740 160 {lab=ILIM}
N 980 160 980 250 {lab=ILIM}
N 980 160 1000 160 {lab=ILIM}
N 540 90 580 90 {lab=ILIM}
N 780 -130 780 20 {lab=NEAR}
N 780 20 780 130 {lab=NEAR}
N 1040 -130 1040 -20 {lab=Q}
N 1040 -20 1040 20 {lab=Q}
N 1040 20 1040 130 {lab=Q}
N 1380 -130 1380 -40 {lab=LIM}
N 1380 -40 1380 20 {lab=LIM}
N 1380 20 1380 130 {lab=LIM}
N 1040 20 1100 20 {lab=Q}
N 1100 20 1130 20 {lab=Q}
N 1160 -50 1160 -20 {lab=Q}
N 1100 -50 1160 -50 {lab=Q}
N 1100 -50 1100 20 {lab=Q}
N 1190 20 1380 20 {lab=LIM}
N 1160 20 1160 340 {lab=VSS}
N 1380 -40 1560 -40 {lab=LIM}
N 1560 -40 1560 -10 {lab=LIM}
N 1560 50 1560 110 {lab=LZ}
N 1560 110 1560 130 {lab=LZ}
N 1560 190 1560 340 {lab=VSS}
N 1560 -40 1960 -40 {lab=LIM}
T {4.4 mm at 0.5 um: 25 mA at VSD 0.6 V, slow_cold} -390 -300 0 0 0.2 0.2 {}
T {0.5 um is the shortest hv PMOS rated for 3.3 V} -390 -285 0 0 0.2 0.2 {}
T {10 um fingers, 11 blocks of 40} -390 -270 0 0 0.2 0.2 {}
T {one whole finger of M1, 1/440} 30 -270 0 0 0.2 0.2 {}
T {sense diode, 2 um against
drain-induced lowering} -150 205 0 0 0.2 0.2 {}
T {one finger of MD1, 1/22} 235 205 0 0 0.2 0.2 {}
T {ten fingers of 2 um} 160 -120 0 0 0.2 0.2 {}
T {copy of MPS} 790 -270 0 0 0.2 0.2 {}
T {fast path, 2 x MPS; a 10 x copy
rang the limit at slow_cold} 1050 -270 0 0 0.2 0.2 {}
T {1/10 of MPD, sense current into LIM} 1390 -270 0 0 0.2 0.2 {}
T {2 uA from VREF over rppd} 420 205 0 0 0.2 0.2 {}
T {0.75 x MREF, NEAR rises at 0.75 I_LIM
and throttles the ramp} 795 205 0 0 0.2 0.2 {}
T {2.5 x MREF, Q rises above 1.25 I_LIM} 1055 205 0 0 0.2 0.2 {}
T {0.89 uA: I_LIM 88 mA at typical, 79 to 96 mA
over the corners at VIN 3.3 V (startup,
CI run of commit ba063a7)} 1395 205 0 0 0.2 0.2 {}
T {one way into LIM,
only above 1.25 I_LIM} 1210 35 0 0 0.2 0.2 {}
T {50 kOhm, zero of the limit
loop near 0.8 MHz} 1700 -10 0 0 0.2 0.2 {}
T {4 pF, integrates the excess sense current,
slow enough that the released limit
leads the SA} 1700 125 0 0 0.2 0.2 {}
C {iopin.sym} -900 -360 0 1 {name=p1 lab=VIN}
C {ipin.sym} -900 -160 0 0 {name=p2 lab=G}
C {iopin.sym} -240 -60 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -900 340 0 1 {name=p4 lab=VSS}
C {iopin.sym} -900 220 0 1 {name=p11 lab=ILIM}
C {opin.sym} 1960 -40 0 0 {name=p12 lab=LIM}
C {opin.sym} 1960 0 0 0 {name=p13 lab=NEAR}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -160 0 0 {name=M1 l=0.5u w=400u ng=40 m=11 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=MSNS l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 160 0 1 {name=MD1 l=2u w=110u ng=22 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 160 0 0 {name=MD2 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -160 0 1 {name=MPD l=2u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -160 0 0 {name=MPS l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 160 0 1 {name=MNR l=2u w=4.5u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 160 0 0 {name=MREF l=2u w=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1560 20 0 0 {name=RZ w=1e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1560 160 0 0 {name=CS model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -160 0 0 {name=MPS2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 160 0 0 {name=MREF2 l=2u w=1.5u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -160 0 0 {name=MPS3 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 160 0 0 {name=MREF3 l=2u w=5u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 0 3 1 {name=MQ l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 20 20 0 1 {name=l1 lab=SD}
C {lab_wire.sym} 240 20 0 1 {name=l2 lab=P}
C {lab_pin.sym} 540 90 0 0 {name=l3 lab=ILIM}
C {lab_wire.sym} 780 20 0 1 {name=l4 lab=NEAR}
C {lab_wire.sym} 1040 -20 0 1 {name=l5 lab=Q}
C {lab_wire.sym} 1560 110 0 1 {name=l6 lab=LZ}
