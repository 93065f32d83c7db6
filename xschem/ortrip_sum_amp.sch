v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* ortrip_sum_amp.sch  Summing amplifier driving the pass gate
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
N 1120 90 1120 60 {lab=VIN}
N 1120 60 1120 0 {lab=VIN}
N 240 420 240 450 {lab=VSS}
N 240 450 240 510 {lab=VSS}
N 440 420 440 450 {lab=VSS}
N 440 450 440 510 {lab=VSS}
N 640 420 640 450 {lab=VSS}
N 640 450 640 510 {lab=VSS}
N 1120 420 1120 450 {lab=VSS}
N 1120 450 1120 510 {lab=VSS}
N 240 240 240 210 {lab=TAIL}
N 440 240 440 210 {lab=TAIL}
N 590 540 590 510 {lab=VSS}
N 180 120 180 150 {lab=IB}
N 180 150 260 150 {lab=IB}
N 260 150 260 90 {lab=IB}
N 80 150 180 150 {lab=IB}
N 340 120 340 170 {lab=TAIL}
N 240 210 240 170 {lab=TAIL}
N 440 210 440 170 {lab=TAIL}
N 240 350 340 350 {lab=XD}
N 340 350 340 420 {lab=XD}
N 1060 360 1060 420 {lab=Y}
N 1060 420 1080 420 {lab=Y}
N 640 390 640 360 {lab=Y}
N 780 340 780 360 {lab=Y}
N 780 280 780 250 {lab=CZ}
N 780 190 780 170 {lab=G}
N 780 170 1120 170 {lab=G}
N 1120 270 1240 270 {lab=G}
N 80 600 140 600 {lab=VFF}
N 140 600 140 620 {lab=VFF}
N 140 680 140 700 {lab=C1}
N 140 700 290 700 {lab=C1}
N 290 700 290 680 {lab=C1}
N 290 620 290 600 {lab=C2}
N 290 600 440 600 {lab=C2}
N 440 600 440 620 {lab=C2}
N 440 680 440 700 {lab=SN}
N 440 700 590 700 {lab=SN}
N 590 700 590 680 {lab=SN}
N 590 700 890 700 {lab=SN}
N 890 700 890 800 {lab=SN}
N 590 620 590 600 {lab=B1}
N 80 780 140 780 {lab=GFB}
N 140 780 140 800 {lab=GFB}
N 140 860 140 880 {lab=A1}
N 140 880 290 880 {lab=A1}
N 290 880 290 860 {lab=A1}
N 290 800 290 780 {lab=A2}
N 290 780 440 780 {lab=A2}
N 440 780 440 800 {lab=A2}
N 440 860 440 880 {lab=A3}
N 440 880 590 880 {lab=A3}
N 590 880 590 860 {lab=A3}
N 590 800 590 780 {lab=A4}
N 590 780 740 780 {lab=A4}
N 740 780 740 800 {lab=A4}
N 740 860 740 880 {lab=A5}
N 740 880 890 880 {lab=A5}
N 890 880 890 860 {lab=A5}
N 80 0 180 0 {lab=VIN}
N 220 90 260 90 {lab=IB}
N 260 90 300 90 {lab=IB}
N 240 170 340 170 {lab=TAIL}
N 340 170 440 170 {lab=TAIL}
N 240 270 240 350 {lab=XD}
N 240 350 240 390 {lab=XD}
N 280 420 340 420 {lab=XD}
N 340 420 400 420 {lab=XD}
N 440 270 440 360 {lab=Y}
N 440 360 440 390 {lab=Y}
N 780 360 1060 360 {lab=Y}
N 1120 120 1120 170 {lab=G}
N 180 0 340 0 {lab=VIN}
N 340 0 1120 0 {lab=VIN}
N 440 510 590 510 {lab=VSS}
N 590 510 640 510 {lab=VSS}
N 640 510 1120 510 {lab=VSS}
N 440 360 640 360 {lab=Y}
N 640 360 780 360 {lab=Y}
N 1120 170 1120 270 {lab=G}
N 1120 270 1120 390 {lab=G}
N 80 510 240 510 {lab=VSS}
N 240 510 440 510 {lab=VSS}
C {iopin.sym} 80 0 0 1 {name=p1 lab=VIN}
C {iopin.sym} 80 510 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 240 0 0 {name=p3 lab=VE}
C {ipin.sym} 80 600 0 0 {name=p4 lab=VFF}
C {opin.sym} 1240 270 0 0 {name=p5 lab=G}
C {ipin.sym} 80 780 0 0 {name=p6 lab=GFB}
C {iopin.sym} 80 150 0 1 {name=p7 lab=IB}
C {ipin.sym} 40 420 0 0 {name=p8 lab=LIM}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 90 0 1 {name=MB l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 90 0 0 {name=MT l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 240 0 1 {name=M1 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 240 0 0 {name=M2 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 420 0 0 {name=M3 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 420 0 1 {name=M4 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 90 0 0 {name=M6 l=1u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 420 0 0 {name=M5 l=0.6u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 420 0 0 {name=MLIM l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 780 310 2 1 {name=RC w=1e-6 l=16e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 780 220 2 1 {name=CC model=cap_cmim w=15.5e-6 l=15.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 140 830 0 0 {name=RS1a w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 290 830 2 1 {name=RS1b w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 830 0 0 {name=RS1c w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 590 830 2 1 {name=RS1d w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 740 830 0 0 {name=RS1e w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 890 830 2 1 {name=RS1f w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 590 650 2 1 {name=RS2a w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 590 570 2 1 {name=RS2b w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 140 650 0 0 {name=RS3a w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 290 650 2 1 {name=RS3b w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 650 0 0 {name=RS3t w=1e-6 l=13.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 90 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_wire.sym} 390 170 0 1 {name=l2 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 200 240 0 0 {name=l3 sig_type=std_logic lab=SN}
C {lab_pin.sym} 480 240 0 1 {name=l4 sig_type=std_logic lab=VE}
C {lab_wire.sym} 300 350 0 1 {name=l5 sig_type=std_logic lab=XD}
C {lab_wire.sym} 500 360 0 1 {name=l6 sig_type=std_logic lab=Y}
C {lab_pin.sym} 600 420 0 0 {name=l7 sig_type=std_logic lab=LIM}
C {lab_wire.sym} 780 265 0 0 {name=l8 sig_type=std_logic lab=CZ}
C {lab_wire.sym} 215 700 0 1 {name=l9 sig_type=std_logic lab=C1}
C {lab_wire.sym} 365 600 0 1 {name=l10 sig_type=std_logic lab=C2}
C {lab_wire.sym} 700 700 0 1 {name=l11 sig_type=std_logic lab=SN}
C {lab_wire.sym} 590 610 0 0 {name=l12 sig_type=std_logic lab=B1}
C {lab_wire.sym} 215 880 0 1 {name=l13 sig_type=std_logic lab=A1}
C {lab_wire.sym} 365 780 0 1 {name=l14 sig_type=std_logic lab=A2}
C {lab_wire.sym} 515 880 0 1 {name=l15 sig_type=std_logic lab=A3}
C {lab_wire.sym} 665 780 0 1 {name=l16 sig_type=std_logic lab=A4}
C {lab_wire.sym} 815 880 0 1 {name=l17 sig_type=std_logic lab=A5}
T {bias unit 10u/1u per 2.5 uA,
tail 20 uA} 450 66 0 0 0.2 0.2 {}
T {40/0.5 weak inversion,
VE + VSG below VIN - 0.25 V
at slow_cold} 256 282 0 0 0.2 0.2 {}
T {100 uA at low density,
G reaches VIN - 0.1 V} 1140 128 0 0 0.2 0.2 {}
T {current limit lets the sink go, off at LIM = 0,
2/2 for a low limit loop gain} 656 462 0 0 0.2 0.2 {}
T {0.6 um keeps Y light,
second pole past 2 fc at 7 pF} 1140 458 0 0 0.2 0.2 {}
T {4.2 k above 1/gm5 moves the zero
into the left half plane} 910 290 0 0 0.2 0.2 {}
T {0.36 pF sets fc near 8 MHz
at noise gain 6.55} 910 200 0 0 0.2 0.2 {}
T {10 k units of w 1 um, a = Rs1/Rs2 = 3} 140 910 0 0 0.2 0.2 {}
T {trim segment sets b = 2.55, 0.9 um of length per 1 % of b} 400 730 0 0 0.2 0.2 {}
