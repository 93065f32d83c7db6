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
C {iopin.sym} -700 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -700 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -240 0 0 {name=p3 lab=VSNS}
C {ipin.sym} -700 -210 0 0 {name=p4 lab=VINFF}
C {opin.sym} -700 -180 0 0 {name=p5 lab=F}
C {ipin.sym} -700 -150 0 0 {name=p6 lab=FFB}
C {iopin.sym} -700 -120 0 0 {name=p7 lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 0 0 0 {name=MB l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 30 0 1 {name=l8 lab=IB}
C {lab_pin.sym} -520 0 0 0 {name=l9 lab=IB}
C {lab_pin.sym} -480 -30 0 1 {name=l10 lab=VIN}
C {lab_pin.sym} -480 0 0 1 {name=l11 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} -350 0 0 0 {name=MB2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -330 30 0 1 {name=l12 lab=NB}
C {lab_pin.sym} -370 0 0 0 {name=l13 lab=IB}
C {lab_pin.sym} -330 -30 0 1 {name=l14 lab=VIN}
C {lab_pin.sym} -330 0 0 1 {name=l15 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} -350 250 0 0 {name=MB3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -330 220 0 1 {name=l16 lab=NB}
C {lab_pin.sym} -370 250 0 0 {name=l17 lab=NB}
C {lab_pin.sym} -330 280 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -330 250 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 250 0 0 {name=MT l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 220 0 1 {name=l20 lab=TAIL}
C {lab_pin.sym} -220 250 0 0 {name=l21 lab=NB}
C {lab_pin.sym} -180 280 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -180 250 0 1 {name=l23 lab=VSS}
T {bias 5 uA per 10u/1u PMOS, tail 10 uA} -560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -50 250 0 0 {name=M1 l=0.6u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -30 220 0 1 {name=l24 lab=P1}
C {lab_pin.sym} -70 250 0 0 {name=l25 lab=VSNS}
C {lab_pin.sym} -30 280 0 1 {name=l26 lab=TAIL}
C {lab_pin.sym} -30 250 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 250 0 0 {name=M2 l=0.6u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l28 lab=P2}
C {lab_pin.sym} 80 250 0 0 {name=l29 lab=FN}
C {lab_pin.sym} 120 280 0 1 {name=l30 lab=TAIL}
C {lab_pin.sym} 120 250 0 1 {name=l31 lab=VSS}
T {10/0.6 keeps FN light, its pole near 100 MHz} -110 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -50 0 0 0 {name=M3 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -30 30 0 1 {name=l32 lab=P1}
C {lab_pin.sym} -70 0 0 0 {name=l33 lab=P1}
C {lab_pin.sym} -30 -30 0 1 {name=l34 lab=VIN}
C {lab_pin.sym} -30 0 0 1 {name=l35 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=M4 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l36 lab=P2}
C {lab_pin.sym} 80 0 0 0 {name=l37 lab=P2}
C {lab_pin.sym} 120 -30 0 1 {name=l38 lab=VIN}
C {lab_pin.sym} 120 0 0 1 {name=l39 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 0 0 0 {name=M5 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 30 0 1 {name=l40 lab=NM}
C {lab_pin.sym} 230 0 0 0 {name=l41 lab=P1}
C {lab_pin.sym} 270 -30 0 1 {name=l42 lab=VIN}
C {lab_pin.sym} 270 0 0 1 {name=l43 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M6 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l44 lab=Y}
C {lab_pin.sym} 380 0 0 0 {name=l45 lab=P2}
C {lab_pin.sym} 420 -30 0 1 {name=l46 lab=VIN}
C {lab_pin.sym} 420 0 0 1 {name=l47 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 250 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 220 0 1 {name=l48 lab=NM}
C {lab_pin.sym} 230 250 0 0 {name=l49 lab=NM}
C {lab_pin.sym} 270 280 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 270 250 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l52 lab=Y}
C {lab_pin.sym} 380 250 0 0 {name=l53 lab=NM}
C {lab_pin.sym} 420 280 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l55 lab=VSS}
T {short mirrors keep their poles above 100 MHz} 190 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 0 0 0 {name=MS l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 570 30 0 1 {name=l56 lab=Y}
C {lab_pin.sym} 530 0 0 0 {name=l57 lab=IB}
C {lab_pin.sym} 570 -30 0 1 {name=l58 lab=VIN}
C {lab_pin.sym} 570 0 0 1 {name=l59 lab=VIN}
T {0.5 uA holds Y high while VSNS is near 0 V} 610 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 0 0 0 {name=M10 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 30 0 1 {name=l60 lab=F}
C {lab_pin.sym} 730 0 0 0 {name=l61 lab=IB}
C {lab_pin.sym} 770 -30 0 1 {name=l62 lab=VIN}
C {lab_pin.sym} 770 0 0 1 {name=l63 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 250 0 0 {name=M9 l=1u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 220 0 1 {name=l64 lab=F}
C {lab_pin.sym} 730 250 0 0 {name=l65 lab=Y}
C {lab_pin.sym} 770 280 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 770 250 0 1 {name=l67 lab=VSS}
T {25 uA exceeds the 10 uA that F sources into Rs3} 810 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 950 100 0 0 {name=RC w=1e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 70 0 0 {name=l68 lab=Y}
C {lab_pin.sym} 950 130 0 0 {name=l69 lab=CZ}
C {sg13g2_pr/cap_cmim.sym} 950 250 0 0 {name=CC model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 950 220 0 0 {name=l70 lab=CZ}
C {lab_pin.sym} 950 280 0 0 {name=l71 lab=F}
T {6 k above 1/gm9 keeps the zero in the left half plane} 1000 90 0 0 0.2 0.2 {}
T {0.38 pF sets fc near 13 MHz at noise gain 1.4} 1000 240 0 0 0.2 0.2 {}
T {NMOS sink takes the VINFF current at 3.3 V, 50/1 stays saturated at 92 uA} 810 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RF1a w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l72 lab=VINFF}
C {lab_pin.sym} 1200 30 0 0 {name=l73 lab=A1}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=RF1b w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l74 lab=A1}
C {lab_pin.sym} 1280 30 0 0 {name=l75 lab=A2}
C {sg13g2_pr/rppd.sym} 1360 0 0 0 {name=RF1c w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -30 0 0 {name=l76 lab=A2}
C {lab_pin.sym} 1360 30 0 0 {name=l77 lab=A3}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=RF1d w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l78 lab=A3}
C {lab_pin.sym} 1440 30 0 0 {name=l79 lab=A4}
C {sg13g2_pr/rppd.sym} 1520 0 0 0 {name=RF1e w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l80 lab=A4}
C {lab_pin.sym} 1520 30 0 0 {name=l81 lab=FN}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RF2a w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l82 lab=FN}
C {lab_pin.sym} 1200 230 0 0 {name=l83 lab=B1}
C {sg13g2_pr/rppd.sym} 1280 200 0 0 {name=RF2b w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 170 0 0 {name=l84 lab=B1}
C {lab_pin.sym} 1280 230 0 0 {name=l85 lab=FFB}
T {10 k units of w 1 um, k = Rff2/Rff1 = 0.4} 1200 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RZ w=1e-6 l=192.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l86 lab=VINFF}
C {lab_pin.sym} 1200 430 0 0 {name=l87 lab=ZL}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=CFF model=cap_cmim w=20.7e-6 l=20.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l88 lab=ZL}
C {lab_pin.sym} 1300 430 0 0 {name=l89 lab=FN}
T {Rz = Rff1 bounds the high-frequency noise gain at 1.8 and the boost above 5 MHz at 2} 1200 450 0 0 0.2 0.2 {}
T {0.64 pF, zero 2.5 MHz, pole 5 MHz, centres the 1 MHz phase within 1 degree} 1200 470 0 0 0.2 0.2 {}
