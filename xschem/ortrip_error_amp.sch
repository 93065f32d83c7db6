v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* ortrip_error_amp.sch  Folded-cascode error amplifier with soft start
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -800 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -770 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -740 0 0 {name=p3 lab=VREF}
C {ipin.sym} -300 -710 0 0 {name=p4 lab=RAMP}
C {ipin.sym} -300 -680 0 0 {name=p5 lab=VSNS}
C {opin.sym} -300 -650 0 0 {name=p6 lab=VE}
C {iopin.sym} -300 -620 0 0 {name=p7 lab=IB}
C {opin.sym} -300 -590 0 0 {name=p8 lab=FB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=MB1 l=2u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -770 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -830 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=VIN}
T {4 units of 20/2, IB diode; wide units keep every mirror near 0.1 V VDSAT} -60 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -800 0 0 {name=MB2 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -770 0 1 {name=l5 lab=VBN}
C {lab_pin.sym} 230 -800 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 270 -830 0 1 {name=l7 lab=VIN}
C {lab_pin.sym} 270 -800 0 1 {name=l8 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -800 0 0 {name=MB3 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -770 0 1 {name=l9 lab=VCN}
C {lab_pin.sym} 480 -800 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 520 -830 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} 520 -800 0 1 {name=l12 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -800 0 0 {name=MT l=2u w=280u ng=56 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -770 0 1 {name=l13 lab=TM}
C {lab_pin.sym} 730 -800 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 770 -830 0 1 {name=l15 lab=VIN}
C {lab_pin.sym} 770 -800 0 1 {name=l16 lab=VIN}
T {14 units, 24 to 53 uA tail} 690 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -650 0 0 {name=MT2 l=1u w=140u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -620 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 730 -650 0 0 {name=l18 lab=VCP}
C {lab_pin.sym} 770 -680 0 1 {name=l19 lab=TM}
C {lab_pin.sym} 770 -650 0 1 {name=l20 lab=TM}
T {tail cascode at the density of MB8, keeps VIN ripple off TAIL} 690 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -550 0 0 {name=MB4 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -580 0 1 {name=l21 lab=VBN}
C {lab_pin.sym} 230 -550 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 270 -520 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 270 -550 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -550 0 0 {name=MB5 l=1u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -580 0 1 {name=l25 lab=VCN}
C {lab_pin.sym} 480 -550 0 0 {name=l26 lab=VCN}
C {lab_pin.sym} 520 -520 0 1 {name=l27 lab=NX}
C {lab_pin.sym} 520 -550 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -400 0 0 {name=MB6 l=2.7u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l29 lab=NX}
C {lab_pin.sym} 480 -400 0 0 {name=l30 lab=VCN}
C {lab_pin.sym} 520 -370 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 520 -400 0 1 {name=l32 lab=VSS}
T {triode, fold nodes 0.17 V at slow_cold, 0.29 V at fast_hot} 440 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MB7 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l33 lab=PX}
C {lab_pin.sym} -20 -400 0 0 {name=l34 lab=VCP}
C {lab_pin.sym} 20 -430 0 1 {name=l35 lab=VIN}
C {lab_pin.sym} 20 -400 0 1 {name=l36 lab=VIN}
T {triode, sets top source and tail VSD near 0.25 V at slow_cold} -60 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MB8 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -220 0 1 {name=l37 lab=VCP}
C {lab_pin.sym} -20 -250 0 0 {name=l38 lab=VCP}
C {lab_pin.sym} 20 -280 0 1 {name=l39 lab=PX}
C {lab_pin.sym} 20 -250 0 1 {name=l40 lab=PX}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MB9 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l41 lab=VCP}
C {lab_pin.sym} -20 -100 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 20 -70 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -500 0 0 {name=M1 l=0.6u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -470 0 1 {name=l45 lab=FOLDL}
C {lab_pin.sym} 780 -500 0 0 {name=l46 lab=FB}
C {lab_pin.sym} 820 -530 0 1 {name=l47 lab=TAIL}
C {lab_pin.sym} 820 -500 0 1 {name=l48 lab=TAIL}
T {240/0.6 each, 0.5 mV sigma; well on TAIL keeps VIN off the inputs} 740 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -500 0 0 {name=M2 l=0.6u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -470 0 1 {name=l49 lab=FOLDR}
C {lab_pin.sym} 1080 -500 0 0 {name=l50 lab=VREFG}
C {lab_pin.sym} 1120 -530 0 1 {name=l51 lab=TAIL}
C {lab_pin.sym} 1120 -500 0 1 {name=l52 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -500 0 0 {name=M3 l=0.6u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -470 0 1 {name=l53 lab=FOLDR}
C {lab_pin.sym} 1380 -500 0 0 {name=l54 lab=RAMP}
C {lab_pin.sym} 1420 -530 0 1 {name=l55 lab=TAIL}
C {lab_pin.sym} 1420 -500 0 1 {name=l56 lab=TAIL}
T {RAMP device, same size so start-up gain matches} 1340 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=M4 l=1.6u w=160u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l57 lab=FOLDL}
C {lab_pin.sym} 780 -100 0 0 {name=l58 lab=MIRROR}
C {lab_pin.sym} 820 -70 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l60 lab=VSS}
T {160/1.6 weak inversion for headroom; a larger gate slows the mirror and lets VIN ripple reach VE} 740 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=M5 l=1.6u w=160u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l61 lab=FOLDR}
C {lab_pin.sym} 1080 -100 0 0 {name=l62 lab=MIRROR}
C {lab_pin.sym} 1120 -70 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1120 -100 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -250 0 0 {name=M6 l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l65 lab=MIRROR}
C {lab_pin.sym} 780 -250 0 0 {name=l66 lab=VCN}
C {lab_pin.sym} 820 -220 0 1 {name=l67 lab=FOLDL}
C {lab_pin.sym} 820 -250 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -250 0 0 {name=M7 l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 1 {name=l69 lab=VE}
C {lab_pin.sym} 1080 -250 0 0 {name=l70 lab=VCN}
C {lab_pin.sym} 1120 -220 0 1 {name=l71 lab=FOLDR}
C {lab_pin.sym} 1120 -250 0 1 {name=l72 lab=VSS}
T {Mirror on VSS side: VIN injections in both branches cancel at VE} 760 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -800 0 0 {name=M8 l=2u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -770 0 1 {name=l73 lab=PL}
C {lab_pin.sym} 1680 -800 0 0 {name=l74 lab=IB}
C {lab_pin.sym} 1720 -830 0 1 {name=l75 lab=VIN}
C {lab_pin.sym} 1720 -800 0 1 {name=l76 lab=VIN}
T {3 units, 5.3 uA folded at slow_cold} 1640 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -800 0 0 {name=M9 l=2u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -770 0 1 {name=l77 lab=PR}
C {lab_pin.sym} 1980 -800 0 0 {name=l78 lab=IB}
C {lab_pin.sym} 2020 -830 0 1 {name=l79 lab=VIN}
C {lab_pin.sym} 2020 -800 0 1 {name=l80 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -650 0 0 {name=M10 l=1u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -620 0 1 {name=l81 lab=MIRROR}
C {lab_pin.sym} 1680 -650 0 0 {name=l82 lab=VCP}
C {lab_pin.sym} 1720 -680 0 1 {name=l83 lab=PL}
C {lab_pin.sym} 1720 -650 0 1 {name=l84 lab=PL}
T {wells on PL and PR, never VIN, for PSR at VE} 1640 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -650 0 0 {name=M11 l=1u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -620 0 1 {name=l85 lab=VE}
C {lab_pin.sym} 1980 -650 0 0 {name=l86 lab=VCP}
C {lab_pin.sym} 2020 -680 0 1 {name=l87 lab=PR}
C {lab_pin.sym} 2020 -650 0 1 {name=l88 lab=PR}
C {sg13g2_pr/rppd.sym} 1700 -350 0 0 {name=R1 w=1e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -380 0 0 {name=l89 lab=VSNS}
C {lab_pin.sym} 1700 -320 0 0 {name=l90 lab=RFA}
C {sg13g2_pr/rppd.sym} 1800 -350 0 0 {name=R2 w=1e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -380 0 0 {name=l91 lab=RFA}
C {lab_pin.sym} 1800 -320 0 0 {name=l92 lab=FB}
C {sg13g2_pr/rppd.sym} 1900 -350 0 0 {name=R3 w=1e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -380 0 0 {name=l93 lab=VSNS}
C {lab_pin.sym} 1900 -320 0 0 {name=l94 lab=RFB}
C {sg13g2_pr/rppd.sym} 2000 -350 0 0 {name=R4 w=1e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -380 0 0 {name=l95 lab=RFB}
C {lab_pin.sym} 2000 -320 0 0 {name=l96 lab=FB}
C {sg13g2_pr/rppd.sym} 2100 -350 0 0 {name=R5 w=1e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -380 0 0 {name=l97 lab=FB}
C {lab_pin.sym} 2100 -320 0 0 {name=l98 lab=RFC}
C {sg13g2_pr/rppd.sym} 2200 -350 0 0 {name=R6 w=1e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -380 0 0 {name=l99 lab=RFC}
C {lab_pin.sym} 2200 -320 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/rppd.sym} 2300 -350 0 0 {name=R7 w=1e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -380 0 0 {name=l101 lab=FB}
C {lab_pin.sym} 2300 -320 0 0 {name=l102 lab=RFD}
C {sg13g2_pr/rppd.sym} 2400 -350 0 0 {name=R8 w=1e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -380 0 0 {name=l103 lab=RFD}
C {lab_pin.sym} 2400 -320 0 0 {name=l104 lab=VSS}
T {60k units, 2s2p per arm for 0.3 mV sigma; FB = VSNS/2} 1660 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 -100 0 0 {name=R9 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -130 0 0 {name=l105 lab=VSNS}
C {lab_pin.sym} 1700 -70 0 0 {name=l106 lab=CM1}
C {sg13g2_pr/rppd.sym} 1800 -100 0 0 {name=R10 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -130 0 0 {name=l107 lab=CM1}
C {lab_pin.sym} 1800 -70 0 0 {name=l108 lab=CM2}
C {sg13g2_pr/rppd.sym} 1900 -100 0 0 {name=R11 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -130 0 0 {name=l109 lab=CM2}
C {lab_pin.sym} 1900 -70 0 0 {name=l110 lab=CM3}
C {sg13g2_pr/rppd.sym} 2000 -100 0 0 {name=R12 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -130 0 0 {name=l111 lab=CM3}
C {lab_pin.sym} 2000 -70 0 0 {name=l112 lab=CM4}
C {sg13g2_pr/rppd.sym} 2100 -100 0 0 {name=R13 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -130 0 0 {name=l113 lab=CM4}
C {lab_pin.sym} 2100 -70 0 0 {name=l114 lab=CM5}
C {sg13g2_pr/rppd.sym} 2200 -100 0 0 {name=R14 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -130 0 0 {name=l115 lab=CM5}
C {lab_pin.sym} 2200 -70 0 0 {name=l116 lab=CM6}
C {sg13g2_pr/rppd.sym} 2300 -100 0 0 {name=R15 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -130 0 0 {name=l117 lab=CM6}
C {lab_pin.sym} 2300 -70 0 0 {name=l118 lab=CM7}
C {sg13g2_pr/rppd.sym} 2400 -100 0 0 {name=R16 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -130 0 0 {name=l119 lab=CM7}
C {lab_pin.sym} 2400 -70 0 0 {name=l120 lab=CM8}
C {sg13g2_pr/rppd.sym} 2500 -100 0 0 {name=R17 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -130 0 0 {name=l121 lab=CM8}
C {lab_pin.sym} 2500 -70 0 0 {name=l122 lab=CM9}
C {sg13g2_pr/rppd.sym} 2600 -100 0 0 {name=R18 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -130 0 0 {name=l123 lab=CM9}
C {lab_pin.sym} 2600 -70 0 0 {name=l124 lab=CM10}
C {sg13g2_pr/rppd.sym} 2700 -100 0 0 {name=R19 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -130 0 0 {name=l125 lab=CM10}
C {lab_pin.sym} 2700 -70 0 0 {name=l126 lab=CM11}
C {sg13g2_pr/rppd.sym} 2800 -100 0 0 {name=R20 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -130 0 0 {name=l127 lab=CM11}
C {lab_pin.sym} 2800 -70 0 0 {name=l128 lab=CM12}
C {sg13g2_pr/rppd.sym} 1700 50 0 0 {name=R21 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 20 0 0 {name=l129 lab=CM12}
C {lab_pin.sym} 1700 80 0 0 {name=l130 lab=VCM}
C {sg13g2_pr/rppd.sym} 1800 50 0 0 {name=R22 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 20 0 0 {name=l131 lab=VCM}
C {lab_pin.sym} 1800 80 0 0 {name=l132 lab=CM13}
C {sg13g2_pr/rppd.sym} 1900 50 0 0 {name=R23 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 20 0 0 {name=l133 lab=CM13}
C {lab_pin.sym} 1900 80 0 0 {name=l134 lab=CM14}
C {sg13g2_pr/rppd.sym} 2000 50 0 0 {name=R24 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 20 0 0 {name=l135 lab=CM14}
C {lab_pin.sym} 2000 80 0 0 {name=l136 lab=CM15}
C {sg13g2_pr/rppd.sym} 2100 50 0 0 {name=R25 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 20 0 0 {name=l137 lab=CM15}
C {lab_pin.sym} 2100 80 0 0 {name=l138 lab=CM16}
C {sg13g2_pr/rppd.sym} 2200 50 0 0 {name=R26 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 20 0 0 {name=l139 lab=CM16}
C {lab_pin.sym} 2200 80 0 0 {name=l140 lab=CM17}
C {sg13g2_pr/rppd.sym} 2300 50 0 0 {name=R27 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 20 0 0 {name=l141 lab=CM17}
C {lab_pin.sym} 2300 80 0 0 {name=l142 lab=CM18}
C {sg13g2_pr/rppd.sym} 2400 50 0 0 {name=R28 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 20 0 0 {name=l143 lab=CM18}
C {lab_pin.sym} 2400 80 0 0 {name=l144 lab=CM19}
C {sg13g2_pr/rppd.sym} 2500 50 0 0 {name=R29 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 20 0 0 {name=l145 lab=CM19}
C {lab_pin.sym} 2500 80 0 0 {name=l146 lab=CM20}
C {sg13g2_pr/rppd.sym} 2600 50 0 0 {name=R30 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 20 0 0 {name=l147 lab=CM20}
C {lab_pin.sym} 2600 80 0 0 {name=l148 lab=CM21}
C {sg13g2_pr/rppd.sym} 2700 50 0 0 {name=R31 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 20 0 0 {name=l149 lab=CM21}
C {lab_pin.sym} 2700 80 0 0 {name=l150 lab=CM22}
C {sg13g2_pr/rppd.sym} 2800 50 0 0 {name=R32 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 20 0 0 {name=l151 lab=CM22}
C {lab_pin.sym} 2800 80 0 0 {name=l152 lab=VSS}
T {20k units at w=0.5, VCM = VSNS x 11/24, 119k source} 1660 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 350 0 0 {name=R33 w=0.5e-6 l=184.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 320 0 0 {name=l153 lab=VE}
C {lab_pin.sym} 1700 380 0 0 {name=l154 lab=VCM}
T {95k + 119k divider source, gain and pole; w=0.5 halves the load on VE} 1660 395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 350 0 0 {name=R34 w=1e-6 l=77.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 320 0 0 {name=l155 lab=VREF}
C {lab_pin.sym} 2400 380 0 0 {name=l156 lab=VREFG}
T {20k + 10k outside = 30k, as FB} 2360 395 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 350 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2600 320 0 0 {name=l157 lab=FB}
C {lab_pin.sym} 2600 380 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2750 350 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2750 320 0 0 {name=l159 lab=VREFG}
C {lab_pin.sym} 2750 380 0 0 {name=l160 lab=VSS}
