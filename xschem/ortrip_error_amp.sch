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
N -1800 -760 -1500 -760 {lab=VIN}
N -1500 -760 -1260 -760 {lab=VIN}
N -1260 -760 -1060 -760 {lab=VIN}
N -1060 -760 -840 -760 {lab=VIN}
N -840 -760 -560 -760 {lab=VIN}
N -560 -760 -170 -760 {lab=VIN}
N -170 -760 440 -760 {lab=VIN}
N 440 -760 540 -760 {lab=VIN}
N -1800 320 -1500 320 {lab=VSS}
N -1500 320 -1260 320 {lab=VSS}
N -1260 320 -1060 320 {lab=VSS}
N -1060 320 -840 320 {lab=VSS}
N -840 320 -560 320 {lab=VSS}
N -560 320 440 320 {lab=VSS}
N 440 320 1720 320 {lab=VSS}
N -1500 -630 -1500 -600 {lab=VIN}
N -1500 -760 -1500 -630 {lab=VIN}
N -1260 -630 -1260 -600 {lab=VIN}
N -1260 -760 -1260 -630 {lab=VIN}
N -840 -630 -840 -600 {lab=VIN}
N -840 -760 -840 -630 {lab=VIN}
N -1060 -630 -1060 -600 {lab=VIN}
N -1060 -760 -1060 -630 {lab=VIN}
N -1260 160 -1260 190 {lab=VSS}
N -1260 190 -1260 320 {lab=VSS}
N -840 160 -840 190 {lab=VSS}
N -840 190 -840 320 {lab=VSS}
N -1060 160 -1060 190 {lab=VSS}
N -1060 190 -1060 320 {lab=VSS}
N -1060 -450 -1060 -420 {lab=PX}
N -1800 -520 -1500 -520 {lab=IB}
N -1500 -570 -1500 -520 {lab=IB}
N -1500 -520 -1430 -520 {lab=IB}
N -1430 -600 -1430 -520 {lab=IB}
N -1460 -600 -1430 -600 {lab=IB}
N -1430 -600 -1300 -600 {lab=IB}
N -1260 -570 -1260 -300 {lab=VBN}
N -1260 -300 -1260 90 {lab=VBN}
N -1260 90 -1260 130 {lab=VBN}
N -1260 90 -1190 90 {lab=VBN}
N -1190 90 -1190 160 {lab=VBN}
N -1220 160 -1190 160 {lab=VBN}
N -1190 160 -1100 160 {lab=VBN}
N -1060 -570 -1060 -480 {lab=PX}
N -1060 -480 -1060 -450 {lab=PX}
N -1060 -390 -1060 -350 {lab=VCP}
N -1060 -350 -1060 -250 {lab=VCP}
N -1060 -250 -1060 130 {lab=VCP}
N -1120 -350 -1060 -350 {lab=VCP}
N -1120 -600 -1120 -420 {lab=VCP}
N -1120 -420 -1120 -350 {lab=VCP}
N -1120 -600 -1100 -600 {lab=VCP}
N -1120 -420 -1100 -420 {lab=VCP}
N -840 -570 -840 -300 {lab=VCN}
N -840 -300 -840 -110 {lab=VCN}
N -840 -110 -840 -70 {lab=VCN}
N -910 -110 -840 -110 {lab=VCN}
N -910 -110 -910 -40 {lab=VCN}
N -910 -40 -910 160 {lab=VCN}
N -910 160 -880 160 {lab=VCN}
N -910 -40 -880 -40 {lab=VCN}
N -840 -10 -840 60 {lab=NX}
N -840 60 -840 130 {lab=NX}
N -840 -40 -740 -40 {lab=VSS}
N -1800 -180 -1500 -180 {lab=VREF}
N -1500 -180 -1500 -130 {lab=VREF}
N -1500 -70 -1500 -30 {lab=VREFG}
N -1500 -30 -1500 10 {lab=VREFG}
N -1500 70 -1500 320 {lab=VSS}
N -560 -630 -560 -600 {lab=VIN}
N -560 -760 -560 -630 {lab=VIN}
N -560 -450 -560 -420 {lab=PL}
N -560 160 -560 190 {lab=VSS}
N -560 190 -560 320 {lab=VSS}
N -560 -40 -460 -40 {lab=VSS}
N -560 -570 -560 -480 {lab=PL}
N -560 -480 -560 -450 {lab=PL}
N -560 -390 -560 -130 {lab=MIRROR}
N -560 -130 -560 -70 {lab=MIRROR}
N -560 -130 -460 -130 {lab=MIRROR}
N -460 -130 -390 -130 {lab=MIRROR}
N -390 -130 -390 160 {lab=MIRROR}
N -520 160 -390 160 {lab=MIRROR}
N -390 160 400 160 {lab=MIRROR}
N -170 -630 -170 -600 {lab=VIN}
N -170 -760 -170 -630 {lab=VIN}
N -170 -450 -170 -420 {lab=TM}
N -170 -570 -170 -480 {lab=TM}
N -170 -480 -170 -450 {lab=TM}
N -280 -270 -280 -240 {lab=TAIL}
N -280 -310 -280 -270 {lab=TAIL}
N -60 -270 -60 -240 {lab=TAIL}
N -60 -310 -60 -270 {lab=TAIL}
N 160 -270 160 -240 {lab=TAIL}
N 160 -310 160 -270 {lab=TAIL}
N -170 -390 -170 -310 {lab=TAIL}
N -280 -310 -170 -310 {lab=TAIL}
N -170 -310 -60 -310 {lab=TAIL}
N -60 -310 0 -310 {lab=TAIL}
N 0 -310 160 -310 {lab=TAIL}
N -280 -210 -280 50 {lab=FOLDL}
N -560 50 -500 50 {lab=FOLDL}
N -500 50 -280 50 {lab=FOLDL}
N -560 -10 -560 50 {lab=FOLDL}
N -560 50 -560 130 {lab=FOLDL}
N -60 -210 -60 50 {lab=FOLDR}
N -60 50 160 50 {lab=FOLDR}
N 160 50 360 50 {lab=FOLDR}
N 360 50 440 50 {lab=FOLDR}
N 160 -210 160 50 {lab=FOLDR}
N 440 -630 440 -600 {lab=VIN}
N 440 -760 440 -630 {lab=VIN}
N 440 -450 440 -420 {lab=PR}
N 440 160 440 190 {lab=VSS}
N 440 190 440 320 {lab=VSS}
N 440 -40 540 -40 {lab=VSS}
N 440 -570 440 -480 {lab=PR}
N 440 -480 440 -450 {lab=PR}
N 440 -390 440 -230 {lab=VE}
N 440 -230 440 -70 {lab=VE}
N 440 -10 440 50 {lab=FOLDR}
N 440 50 440 130 {lab=FOLDR}
N 440 -230 700 -230 {lab=VE}
N 1720 320 1720 1700 {lab=VSS}
N -950 1700 580 1700 {lab=VSS}
N 580 1700 780 1700 {lab=VSS}
N 780 1700 1500 1700 {lab=VSS}
N 1500 1700 1720 1700 {lab=VSS}
N -1150 530 -1150 550 {lab=CM1}
N -1150 550 -1150 560 {lab=CM1}
N -1150 620 -1150 640 {lab=CM2}
N -1150 640 -1150 650 {lab=CM2}
N -1150 710 -1150 730 {lab=CM3}
N -1150 730 -1150 740 {lab=CM3}
N -1150 800 -1150 820 {lab=CM4}
N -1150 820 -1150 830 {lab=CM4}
N -1150 890 -1150 910 {lab=CM5}
N -1150 910 -1150 920 {lab=CM5}
N -1150 980 -1150 1000 {lab=CM6}
N -1150 1000 -1150 1010 {lab=CM6}
N -1150 1070 -1150 1090 {lab=CM7}
N -1150 1090 -1150 1100 {lab=CM7}
N -1150 1160 -1150 1180 {lab=CM8}
N -1150 1180 -1150 1190 {lab=CM8}
N -1150 1250 -1150 1270 {lab=CM9}
N -1150 1270 -1150 1280 {lab=CM9}
N -1150 1340 -1150 1360 {lab=CM10}
N -1150 1360 -1150 1370 {lab=CM10}
N -1150 1430 -1150 1450 {lab=CM11}
N -1150 1450 -1150 1460 {lab=CM11}
N -1150 1520 -1150 1540 {lab=CM12}
N -1150 1540 -1150 1550 {lab=CM12}
N -1800 420 -1150 420 {lab=VSNS}
N -1150 420 -1150 470 {lab=VSNS}
N -950 530 -950 540 {lab=VCM}
N -950 540 -950 560 {lab=VCM}
N -950 620 -950 640 {lab=CM13}
N -950 640 -950 650 {lab=CM13}
N -950 710 -950 730 {lab=CM14}
N -950 730 -950 740 {lab=CM14}
N -950 800 -950 820 {lab=CM15}
N -950 820 -950 830 {lab=CM15}
N -950 890 -950 910 {lab=CM16}
N -950 910 -950 920 {lab=CM16}
N -950 980 -950 1000 {lab=CM17}
N -950 1000 -950 1010 {lab=CM17}
N -950 1070 -950 1090 {lab=CM18}
N -950 1090 -950 1100 {lab=CM18}
N -950 1160 -950 1180 {lab=CM19}
N -950 1180 -950 1190 {lab=CM19}
N -950 1250 -950 1270 {lab=CM20}
N -950 1270 -950 1280 {lab=CM20}
N -950 1340 -950 1360 {lab=CM21}
N -950 1360 -950 1370 {lab=CM21}
N -950 1430 -950 1450 {lab=CM22}
N -950 1450 -950 1460 {lab=CM22}
N -1150 1610 -1150 1640 {lab=VCM}
N -1150 1640 -1050 1640 {lab=VCM}
N -1050 540 -1050 1100 {lab=VCM}
N -1050 1100 -1050 1640 {lab=VCM}
N -1050 540 -950 540 {lab=VCM}
N -950 1520 -950 1700 {lab=VSS}
N -950 455 -950 470 {lab=VE}
N 580 530 580 550 {lab=RFA}
N 580 550 580 560 {lab=RFA}
N 580 770 580 790 {lab=RFC}
N 580 790 580 800 {lab=RFC}
N 580 620 580 660 {lab=FB}
N 580 660 580 710 {lab=FB}
N 580 860 580 1700 {lab=VSS}
N 580 420 580 470 {lab=VSNS}
N 780 530 780 550 {lab=RFB}
N 780 550 780 560 {lab=RFB}
N 780 770 780 790 {lab=RFD}
N 780 790 780 800 {lab=RFD}
N 780 620 780 660 {lab=FB}
N 780 660 780 710 {lab=FB}
N 780 860 780 1700 {lab=VSS}
N 780 420 780 470 {lab=VSNS}
N -1150 420 580 420 {lab=VSNS}
N 580 420 780 420 {lab=VSNS}
N 580 660 780 660 {lab=FB}
N 780 660 1500 660 {lab=FB}
N 1500 660 1580 660 {lab=FB}
N 1500 660 1500 690 {lab=FB}
N 1500 750 1500 1700 {lab=VSS}
T {4 units of 20/2, IB diode;
wide units keep every mirror
near 0.1 V VDSAT} -1490 -725 0 0 0.2 0.2 {}
T {triode, sets top source and
tail VSD near 0.25 V
at slow_cold} -1030 -560 0 0 0.2 0.2 {}
T {triode, fold nodes 0.17 V
at slow_cold, 0.29 V at
fast_hot} -810 200 0 0 0.2 0.2 {}
T {20k + 10k outside = 30k, as FB} -1465 -110 0 0 0.2 0.2 {}
T {3 units, 5.3 uA folded at slow_cold} -530 -560 0 0 0.2 0.2 {}
T {wells on PL and PR, never VIN,
for PSR at VE} -530 -380 0 0 0.2 0.2 {}
T {14 units, 24 to 53 uA tail} -140 -560 0 0 0.2 0.2 {}
T {tail cascode at the density of MB8,
keeps VIN ripple off TAIL} -140 -380 0 0 0.2 0.2 {}
T {240/0.6 each, 0.5 mV sigma;
well on TAIL keeps VIN off
the inputs} -270 -200 0 0 0.2 0.2 {}
T {RAMP device, same size so
start-up gain matches} 170 -200 0 0 0.2 0.2 {}
T {160/1.6 weak inversion for headroom; a larger
gate slows the mirror and lets VIN ripple reach VE} -500 180 0 0 0.2 0.2 {}
T {Mirror on VSS side: VIN injections in both branches cancel at VE} -500 225 0 0 0.2 0.2 {}
T {95k + 119k divider source, gain and pole;
w=0.5 halves the load on VE} -780 475 0 0 0.2 0.2 {}
T {20k units at w=0.5, VCM = VSNS x 11/24,
119k source} -780 645 0 0 0.2 0.2 {}
T {60k units, 2s2p per arm for 0.3 mV sigma;
FB = VSNS/2} 795 900 0 0 0.2 0.2 {}
C {iopin.sym} -1800 -760 0 1 {name=p1 lab=VIN}
C {iopin.sym} -1800 320 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1800 -180 0 0 {name=p3 lab=VREF}
C {ipin.sym} -1800 200 0 0 {name=p4 lab=RAMP}
C {ipin.sym} -1800 420 0 0 {name=p5 lab=VSNS}
C {opin.sym} 700 -230 0 0 {name=p6 lab=VE}
C {iopin.sym} -1800 -520 0 1 {name=p7 lab=IB}
C {opin.sym} 1580 660 0 0 {name=p8 lab=FB}
C {sg13g2_pr/sg13_hv_pmos.sym} -1480 -600 0 1 {name=MB1 l=2u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1280 -600 0 0 {name=MB2 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -860 -600 0 0 {name=MB3 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -190 -600 0 0 {name=MT l=2u w=280u ng=56 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -190 -420 0 0 {name=MT2 l=1u w=140u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1240 160 0 1 {name=MB4 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -860 -40 0 0 {name=MB5 l=1u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -860 160 0 0 {name=MB6 l=2.7u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1080 -600 0 0 {name=MB7 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1080 -420 0 0 {name=MB8 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1080 160 0 0 {name=MB9 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -240 0 0 {name=M1 l=0.6u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 -240 0 0 {name=M2 l=0.6u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -240 0 0 {name=M3 l=0.6u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -540 160 0 1 {name=M4 l=1.6u w=160u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 160 0 0 {name=M5 l=1.6u w=160u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 -40 0 0 {name=M6 l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -40 0 0 {name=M7 l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 -600 0 0 {name=M8 l=2u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -600 0 0 {name=M9 l=2u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 -420 0 0 {name=M10 l=1u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -420 0 0 {name=M11 l=1u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 580 500 0 1 {name=R1 w=1e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 580 590 0 1 {name=R2 w=1e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 780 500 0 0 {name=R3 w=1e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 780 590 0 0 {name=R4 w=1e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 580 740 0 1 {name=R5 w=1e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 580 830 0 1 {name=R6 w=1e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 780 740 0 0 {name=R7 w=1e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 780 830 0 0 {name=R8 w=1e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 500 0 1 {name=R9 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 590 0 1 {name=R10 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 680 0 1 {name=R11 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 770 0 1 {name=R12 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 860 0 1 {name=R13 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 950 0 1 {name=R14 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 1040 0 1 {name=R15 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 1130 0 1 {name=R16 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 1220 0 1 {name=R17 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 1310 0 1 {name=R18 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 1400 0 1 {name=R19 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 1490 0 1 {name=R20 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 1580 0 1 {name=R21 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 590 0 0 {name=R22 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 680 0 0 {name=R23 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 770 0 0 {name=R24 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 860 0 0 {name=R25 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 950 0 0 {name=R26 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 1040 0 0 {name=R27 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 1130 0 0 {name=R28 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 1220 0 0 {name=R29 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 1310 0 0 {name=R30 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 1400 0 0 {name=R31 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 1490 0 0 {name=R32 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 500 0 0 {name=R33 w=0.5e-6 l=184.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1500 -100 0 1 {name=R34 w=1e-6 l=77.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 1500 720 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1500 40 0 1 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -880 -600 0 0 {name=l1 lab=IB}
C {lab_wire.sym} -1260 -300 0 1 {name=l2 lab=VBN}
C {lab_wire.sym} -1060 -480 0 1 {name=l3 lab=PX}
C {lab_wire.sym} -1060 -250 0 1 {name=l4 lab=VCP}
C {lab_wire.sym} -840 60 0 1 {name=l5 lab=NX}
C {lab_wire.sym} -840 -300 0 1 {name=l6 lab=VCN}
C {lab_pin.sym} -740 -40 0 1 {name=l7 lab=VSS}
C {lab_wire.sym} -1500 -30 0 1 {name=l8 lab=VREFG}
C {lab_pin.sym} -460 -40 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -600 -600 0 0 {name=l10 lab=IB}
C {lab_pin.sym} -600 -420 0 0 {name=l11 lab=VCP}
C {lab_pin.sym} -600 -40 0 0 {name=l12 lab=VCN}
C {lab_wire.sym} -560 -480 0 1 {name=l13 lab=PL}
C {lab_wire.sym} -460 -130 0 1 {name=l14 lab=MIRROR}
C {lab_pin.sym} -210 -600 0 0 {name=l15 lab=IB}
C {lab_pin.sym} -210 -420 0 0 {name=l16 lab=VCP}
C {lab_wire.sym} -170 -480 0 1 {name=l17 lab=TM}
C {lab_wire.sym} 0 -310 0 1 {name=l18 lab=TAIL}
C {lab_pin.sym} -320 -240 0 0 {name=l19 lab=FB}
C {lab_pin.sym} -100 -240 0 0 {name=l20 lab=VREFG}
C {lab_pin.sym} 120 -240 0 0 {name=l21 lab=RAMP}
C {lab_wire.sym} -500 50 0 1 {name=l22 lab=FOLDL}
C {lab_wire.sym} 360 50 0 0 {name=l23 lab=FOLDR}
C {lab_pin.sym} 540 -40 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 400 -600 0 0 {name=l25 lab=IB}
C {lab_pin.sym} 400 -420 0 0 {name=l26 lab=VCP}
C {lab_pin.sym} 400 -40 0 0 {name=l27 lab=VCN}
C {lab_wire.sym} 440 -480 0 1 {name=l28 lab=PR}
C {lab_wire.sym} -1150 550 0 1 {name=l29 lab=CM1}
C {lab_wire.sym} -1150 640 0 1 {name=l30 lab=CM2}
C {lab_wire.sym} -1150 730 0 1 {name=l31 lab=CM3}
C {lab_wire.sym} -1150 820 0 1 {name=l32 lab=CM4}
C {lab_wire.sym} -1150 910 0 1 {name=l33 lab=CM5}
C {lab_wire.sym} -1150 1000 0 1 {name=l34 lab=CM6}
C {lab_wire.sym} -1150 1090 0 1 {name=l35 lab=CM7}
C {lab_wire.sym} -1150 1180 0 1 {name=l36 lab=CM8}
C {lab_wire.sym} -1150 1270 0 1 {name=l37 lab=CM9}
C {lab_wire.sym} -1150 1360 0 1 {name=l38 lab=CM10}
C {lab_wire.sym} -1150 1450 0 1 {name=l39 lab=CM11}
C {lab_wire.sym} -1150 1540 0 1 {name=l40 lab=CM12}
C {lab_wire.sym} -950 640 0 0 {name=l41 lab=CM13}
C {lab_wire.sym} -950 730 0 0 {name=l42 lab=CM14}
C {lab_wire.sym} -950 820 0 0 {name=l43 lab=CM15}
C {lab_wire.sym} -950 910 0 0 {name=l44 lab=CM16}
C {lab_wire.sym} -950 1000 0 0 {name=l45 lab=CM17}
C {lab_wire.sym} -950 1090 0 0 {name=l46 lab=CM18}
C {lab_wire.sym} -950 1180 0 0 {name=l47 lab=CM19}
C {lab_wire.sym} -950 1270 0 0 {name=l48 lab=CM20}
C {lab_wire.sym} -950 1360 0 0 {name=l49 lab=CM21}
C {lab_wire.sym} -950 1450 0 0 {name=l50 lab=CM22}
C {lab_wire.sym} -1050 1100 0 1 {name=l51 lab=VCM}
C {lab_pin.sym} -950 455 0 1 {name=l52 lab=VE}
C {lab_wire.sym} 580 550 0 1 {name=l53 lab=RFA}
C {lab_wire.sym} 580 790 0 1 {name=l54 lab=RFC}
C {lab_wire.sym} 780 550 0 0 {name=l55 lab=RFB}
C {lab_wire.sym} 780 790 0 0 {name=l56 lab=RFD}
