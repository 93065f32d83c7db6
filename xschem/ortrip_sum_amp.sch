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
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=VE}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=VFF}
C {opin.sym} -600 -180 0 0 {name=p5 lab=G}
C {ipin.sym} -600 -150 0 0 {name=p6 lab=GFB}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=IB}
C {ipin.sym} -600 -90 0 0 {name=p8 lab=LIM}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 0 0 0 {name=MB l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 30 0 1 {name=l8 lab=IB}
C {lab_pin.sym} -420 0 0 0 {name=l9 lab=IB}
C {lab_pin.sym} -380 -30 0 1 {name=l10 lab=VIN}
C {lab_pin.sym} -380 0 0 1 {name=l11 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} -250 0 0 0 {name=MT l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -230 30 0 1 {name=l12 lab=TAIL}
C {lab_pin.sym} -270 0 0 0 {name=l13 lab=IB}
C {lab_pin.sym} -230 -30 0 1 {name=l14 lab=VIN}
C {lab_pin.sym} -230 0 0 1 {name=l15 lab=VIN}
T {bias unit 10u/1u per 2.5 uA, tail 20 uA} -460 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 100 0 0 {name=M1 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 130 0 1 {name=l16 lab=Y}
C {lab_pin.sym} -120 100 0 0 {name=l17 lab=VE}
C {lab_pin.sym} -80 70 0 1 {name=l18 lab=TAIL}
C {lab_pin.sym} -80 100 0 1 {name=l19 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 50 100 0 0 {name=M2 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 70 130 0 1 {name=l20 lab=XD}
C {lab_pin.sym} 30 100 0 0 {name=l21 lab=SN}
C {lab_pin.sym} 70 70 0 1 {name=l22 lab=TAIL}
C {lab_pin.sym} 70 100 0 1 {name=l23 lab=TAIL}
T {40/0.5 weak inversion, VE + VSG below VIN - 0.25 V at slow_cold} -160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 250 0 0 {name=M3 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 220 0 1 {name=l24 lab=Y}
C {lab_pin.sym} -120 250 0 0 {name=l25 lab=XD}
C {lab_pin.sym} -80 280 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -80 250 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 250 0 0 {name=M4 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 70 220 0 1 {name=l28 lab=XD}
C {lab_pin.sym} 30 250 0 0 {name=l29 lab=XD}
C {lab_pin.sym} 70 280 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 70 250 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 0 0 0 {name=M6 l=1u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 30 0 1 {name=l32 lab=G}
C {lab_pin.sym} 230 0 0 0 {name=l33 lab=IB}
C {lab_pin.sym} 270 -30 0 1 {name=l34 lab=VIN}
C {lab_pin.sym} 270 0 0 1 {name=l35 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 250 0 0 {name=M5 l=0.6u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 220 0 1 {name=l36 lab=G}
C {lab_pin.sym} 230 250 0 0 {name=l37 lab=Y}
C {lab_pin.sym} 270 280 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 270 250 0 1 {name=l39 lab=VSS}
T {100 uA at low density, G reaches VIN - 0.1 V} 310 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=MLIM l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l70 lab=Y}
C {lab_pin.sym} 380 250 0 0 {name=l71 lab=LIM}
C {lab_pin.sym} 420 280 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l73 lab=VSS}
T {current limit lets the sink go, off at LIM = 0, 2/2 for a low limit loop gain} 450 300 0 0 0.2 0.2 {}
T {0.6 um keeps Y light, second pole past 2 fc at 7 pF} 310 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 100 0 0 {name=RC w=1e-6 l=16e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 70 0 0 {name=l40 lab=Y}
C {lab_pin.sym} 450 130 0 0 {name=l41 lab=CZ}
C {sg13g2_pr/cap_cmim.sym} 450 250 0 0 {name=CC model=cap_cmim w=15.5e-6 l=15.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 220 0 0 {name=l42 lab=CZ}
C {lab_pin.sym} 450 280 0 0 {name=l43 lab=G}
T {4.2 k above 1/gm5 moves the zero into the left half plane} 500 90 0 0 0.2 0.2 {}
T {0.36 pF sets fc near 8 MHz at noise gain 6.55} 500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RS1a w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l44 lab=GFB}
C {lab_pin.sym} 700 30 0 0 {name=l45 lab=A1}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RS1b w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l46 lab=A1}
C {lab_pin.sym} 780 30 0 0 {name=l47 lab=A2}
C {sg13g2_pr/rppd.sym} 860 0 0 0 {name=RS1c w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 -30 0 0 {name=l48 lab=A2}
C {lab_pin.sym} 860 30 0 0 {name=l49 lab=A3}
C {sg13g2_pr/rppd.sym} 940 0 0 0 {name=RS1d w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 -30 0 0 {name=l50 lab=A3}
C {lab_pin.sym} 940 30 0 0 {name=l51 lab=A4}
C {sg13g2_pr/rppd.sym} 1020 0 0 0 {name=RS1e w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l52 lab=A4}
C {lab_pin.sym} 1020 30 0 0 {name=l53 lab=A5}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=RS1f w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l54 lab=A5}
C {lab_pin.sym} 1100 30 0 0 {name=l55 lab=SN}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=RS2a w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 170 0 0 {name=l56 lab=SN}
C {lab_pin.sym} 700 230 0 0 {name=l57 lab=B1}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=RS2b w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 170 0 0 {name=l58 lab=B1}
C {lab_pin.sym} 780 230 0 0 {name=l59 lab=VSS}
C {sg13g2_pr/rppd.sym} 700 400 0 0 {name=RS3a w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 370 0 0 {name=l60 lab=VFF}
C {lab_pin.sym} 700 430 0 0 {name=l61 lab=C1}
C {sg13g2_pr/rppd.sym} 780 400 0 0 {name=RS3b w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 370 0 0 {name=l62 lab=C1}
C {lab_pin.sym} 780 430 0 0 {name=l63 lab=C2}
C {sg13g2_pr/rppd.sym} 860 400 0 0 {name=RS3t w=1e-6 l=13.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 370 0 0 {name=l64 lab=C2}
C {lab_pin.sym} 860 430 0 0 {name=l65 lab=SN}
T {10 k units of w 1 um, a = Rs1/Rs2 = 3} 700 -80 0 0 0.2 0.2 {}
T {trim segment sets b = 2.55, 0.9 um of length per 1 % of b} 700 450 0 0 0.2 0.2 {}
