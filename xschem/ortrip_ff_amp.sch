v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* ortrip_ff_amp.sch  Feed-forward amplifier for the ripple copy
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 180 90 180 60 {lab=VIN}
N 180 60 180 0 {lab=VIN}
N 340 90 340 60 {lab=VIN}
N 340 60 340 0 {lab=VIN}
N 540 90 540 60 {lab=VIN}
N 540 60 540 0 {lab=VIN}
N 720 90 720 60 {lab=VIN}
N 720 60 720 0 {lab=VIN}
N 920 90 920 60 {lab=VIN}
N 920 60 920 0 {lab=VIN}
N 1100 90 1100 60 {lab=VIN}
N 1100 60 1100 0 {lab=VIN}
N 1270 90 1270 60 {lab=VIN}
N 1270 60 1270 0 {lab=VIN}
N 1440 90 1440 60 {lab=VIN}
N 1440 60 1440 0 {lab=VIN}
N 340 480 340 510 {lab=VSS}
N 340 510 340 560 {lab=VSS}
N 540 480 540 510 {lab=VSS}
N 540 510 540 560 {lab=VSS}
N 1100 480 1100 510 {lab=VSS}
N 1100 510 1100 560 {lab=VSS}
N 1440 480 1440 510 {lab=VSS}
N 1440 510 1440 560 {lab=VSS}
N 820 380 820 410 {lab=VSS}
N 820 410 820 430 {lab=VSS}
N 720 250 920 250 {lab=VSS}
N 180 120 180 150 {lab=IB}
N 180 150 260 150 {lab=IB}
N 260 150 260 90 {lab=IB}
N 80 150 180 150 {lab=IB}
N 340 430 260 430 {lab=NB}
N 260 430 260 480 {lab=NB}
N 260 480 300 480 {lab=NB}
N 720 150 640 150 {lab=P1}
N 640 150 640 90 {lab=P1}
N 920 150 1000 150 {lab=P2}
N 1000 150 1000 90 {lab=P2}
N 720 280 720 310 {lab=TAIL}
N 920 310 920 280 {lab=TAIL}
N 820 350 820 310 {lab=TAIL}
N 540 430 620 430 {lab=NM}
N 620 430 620 480 {lab=NM}
N 1100 200 1270 200 {lab=Y}
N 1270 200 1270 120 {lab=Y}
N 1270 200 1270 220 {lab=Y}
N 1100 430 1380 430 {lab=Y}
N 1380 430 1380 480 {lab=Y}
N 1380 480 1400 480 {lab=Y}
N 1270 280 1270 310 {lab=CZ}
N 1270 370 1270 400 {lab=F}
N 1270 400 1440 400 {lab=F}
N 1440 300 1580 300 {lab=F}
N 80 640 110 640 {lab=VINFF}
N 110 640 140 640 {lab=VINFF}
N 140 640 140 660 {lab=VINFF}
N 110 640 110 820 {lab=VINFF}
N 110 820 140 820 {lab=VINFF}
N 140 820 140 840 {lab=VINFF}
N 140 720 140 740 {lab=ZL}
N 140 740 380 740 {lab=ZL}
N 380 740 380 720 {lab=ZL}
N 380 660 380 640 {lab=FN}
N 380 640 890 640 {lab=FN}
N 890 640 890 920 {lab=FN}
N 140 900 140 920 {lab=A1}
N 140 920 290 920 {lab=A1}
N 290 920 290 900 {lab=A1}
N 290 840 290 820 {lab=A2}
N 290 820 440 820 {lab=A2}
N 440 820 440 840 {lab=A2}
N 440 900 440 920 {lab=A3}
N 440 920 590 920 {lab=A3}
N 590 920 590 900 {lab=A3}
N 590 840 590 820 {lab=A4}
N 590 820 740 820 {lab=A4}
N 740 820 740 840 {lab=A4}
N 740 900 740 920 {lab=FN}
N 740 920 890 920 {lab=FN}
N 890 920 940 920 {lab=FN}
N 940 920 940 900 {lab=FN}
N 940 840 940 820 {lab=B1}
N 940 820 1090 820 {lab=B1}
N 1090 820 1090 840 {lab=B1}
N 1090 900 1090 920 {lab=FFB}
N 1090 920 1130 920 {lab=FFB}
N 80 0 180 0 {lab=VIN}
N 1100 560 1440 560 {lab=VSS}
N 220 90 260 90 {lab=IB}
N 260 90 300 90 {lab=IB}
N 340 120 340 430 {lab=NB}
N 340 430 340 450 {lab=NB}
N 580 90 640 90 {lab=P1}
N 640 90 680 90 {lab=P1}
N 720 120 720 150 {lab=P1}
N 720 150 720 220 {lab=P1}
N 960 90 1000 90 {lab=P2}
N 1000 90 1060 90 {lab=P2}
N 920 120 920 150 {lab=P2}
N 920 150 920 220 {lab=P2}
N 720 310 820 310 {lab=TAIL}
N 820 310 920 310 {lab=TAIL}
N 540 120 540 430 {lab=NM}
N 540 430 540 450 {lab=NM}
N 580 480 620 480 {lab=NM}
N 620 480 1060 480 {lab=NM}
N 1100 430 1100 450 {lab=Y}
N 1440 400 1440 450 {lab=F}
N 80 560 340 560 {lab=VSS}
N 1100 120 1100 200 {lab=Y}
N 1100 200 1100 430 {lab=Y}
N 1440 120 1440 300 {lab=F}
N 1440 300 1440 400 {lab=F}
N 1100 0 1270 0 {lab=VIN}
N 1270 0 1440 0 {lab=VIN}
N 340 560 540 560 {lab=VSS}
N 540 560 1100 560 {lab=VSS}
N 180 0 340 0 {lab=VIN}
N 720 0 920 0 {lab=VIN}
N 920 0 1100 0 {lab=VIN}
N 340 0 540 0 {lab=VIN}
N 540 0 720 0 {lab=VIN}
C {iopin.sym} 80 0 0 1 {name=p1 lab=VIN}
C {iopin.sym} 80 560 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 250 0 0 {name=p3 lab=VSNS}
C {ipin.sym} 80 640 0 0 {name=p4 lab=VINFF}
C {opin.sym} 1580 300 0 0 {name=p5 lab=F}
C {ipin.sym} 80 1000 0 0 {name=p6 lab=FFB}
C {iopin.sym} 80 150 0 1 {name=p7 lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 90 0 1 {name=MB l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 90 0 0 {name=MB2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 480 0 0 {name=MB3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 380 0 0 {name=MT l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 250 0 0 {name=M1 l=0.6u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 250 0 1 {name=M2 l=0.6u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 90 0 0 {name=M3 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 90 0 1 {name=M4 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 90 0 1 {name=M5 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 90 0 0 {name=M6 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 480 0 1 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 480 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 90 0 0 {name=MS l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 90 0 0 {name=M10 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 480 0 0 {name=M9 l=1u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1270 250 0 0 {name=RC w=1e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1270 340 0 0 {name=CC model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 140 870 0 0 {name=RF1a w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 290 870 2 1 {name=RF1b w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 870 0 0 {name=RF1c w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 590 870 2 1 {name=RF1d w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 740 870 0 0 {name=RF1e w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 940 870 2 1 {name=RF2a w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1090 870 0 0 {name=RF2b w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 140 690 0 0 {name=RZ w=1e-6 l=192.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 380 690 2 1 {name=CFF model=cap_cmim w=20.7e-6 l=20.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 820 250 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 340 300 0 0 {name=l3 sig_type=std_logic lab=NB}
C {lab_pin.sym} 780 380 0 0 {name=l4 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1230 90 0 0 {name=l5 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1400 90 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_wire.sym} 680 150 0 1 {name=l7 sig_type=std_logic lab=P1}
C {lab_wire.sym} 960 150 0 1 {name=l8 sig_type=std_logic lab=P2}
C {lab_wire.sym} 770 310 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 680 250 0 0 {name=l10 sig_type=std_logic lab=VSNS}
C {lab_pin.sym} 960 250 0 1 {name=l11 sig_type=std_logic lab=FN}
C {lab_wire.sym} 840 480 0 1 {name=l12 sig_type=std_logic lab=NM}
C {lab_wire.sym} 1180 200 0 1 {name=l13 sig_type=std_logic lab=Y}
C {lab_wire.sym} 1270 295 0 0 {name=l14 sig_type=std_logic lab=CZ}
C {lab_wire.sym} 260 740 0 1 {name=l15 sig_type=std_logic lab=ZL}
C {lab_wire.sym} 215 920 0 1 {name=l16 sig_type=std_logic lab=A1}
C {lab_wire.sym} 365 820 0 1 {name=l17 sig_type=std_logic lab=A2}
C {lab_wire.sym} 515 920 0 1 {name=l18 sig_type=std_logic lab=A3}
C {lab_wire.sym} 665 820 0 1 {name=l19 sig_type=std_logic lab=A4}
C {lab_wire.sym} 640 640 0 1 {name=l20 sig_type=std_logic lab=FN}
C {lab_wire.sym} 1015 820 0 1 {name=l21 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1130 920 0 1 {name=l22 sig_type=std_logic lab=FFB}
T {bias 5 uA per 10u/1u PMOS,
tail 10 uA} 130 172 0 0 0.2 0.2 {}
T {10/0.6 keeps FN light,
its pole near 100 MHz} 830 316 0 0 0.2 0.2 {}
T {short mirrors keep their
poles above 100 MHz} 735 165 0 0 0.2 0.2 {}
T {0.5 uA holds Y high
while VSNS is near 0 V} 1285 135 0 0 0.2 0.2 {}
T {25 uA exceeds the 10 uA
that F sources into Rs3} 1460 130 0 0 0.2 0.2 {}
T {NMOS sink takes the VINFF current
at 3.3 V, 50/1 stays saturated
at 92 uA} 1460 520 0 0 0.2 0.2 {}
T {6 k above 1/gm9 keeps
the zero in the left
half plane} 1115 230 0 0 0.2 0.2 {}
T {0.38 pF sets fc near
13 MHz at noise gain 1.4} 1115 312 0 0 0.2 0.2 {}
T {10 k units of w 1 um, k = Rff2/Rff1 = 0.4} 140 950 0 0 0.2 0.2 {}
T {Rz = Rff1 bounds the high-frequency noise gain
at 1.8 and the boost above 5 MHz at 2} 150 752 0 0 0.2 0.2 {}
T {0.64 pF, zero 2.5 MHz, pole 5 MHz, centres
the 1 MHz phase within 1 degree} 510 666 0 0 0.2 0.2 {}
