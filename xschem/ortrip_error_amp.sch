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
N -1800 420 -1150 420 {lab=VSNS}
N -1150 420 580 420 {lab=VSNS}
N -1150 420 -1150 470 {lab=VSNS}
N 580 420 580 470 {lab=VSNS}
N -1150 530 -1150 545 {lab=CM1}
N -1150 545 -1150 560 {lab=CM1}
N -1150 620 -1150 635 {lab=CM2}
N -1150 635 -1150 650 {lab=CM2}
N -1150 710 -1150 725 {lab=CM3}
N -1150 725 -1150 740 {lab=CM3}
N -1150 800 -1150 815 {lab=CM4}
N -1150 815 -1150 830 {lab=CM4}
N -1150 890 -1150 905 {lab=CM5}
N -1150 905 -1150 920 {lab=CM5}
N -1150 980 -1150 995 {lab=CM6}
N -1150 995 -1150 1010 {lab=CM6}
N -1150 1070 -1150 1085 {lab=CM7}
N -1150 1085 -1150 1100 {lab=CM7}
N -1150 1160 -1150 1175 {lab=CM8}
N -1150 1175 -1150 1190 {lab=CM8}
N -1150 1250 -1150 1265 {lab=CM9}
N -1150 1265 -1150 1280 {lab=CM9}
N -1150 1340 -1150 1355 {lab=CM10}
N -1150 1355 -1150 1370 {lab=CM10}
N -1150 1430 -1150 1445 {lab=CM11}
N -1150 1445 -1150 1460 {lab=CM11}
N -1150 1520 -1150 1535 {lab=CM12}
N -1150 1535 -1150 1550 {lab=CM12}
N -1150 1610 -1150 1640 {lab=VCM}
N -1150 1640 -1050 1640 {lab=VCM}
N -1050 920 -1050 1640 {lab=VCM}
N -1050 920 -950 920 {lab=VCM}
N -950 455 -950 470 {lab=VE}
N -950 530 -950 545 {lab=E1}
N -950 545 -950 560 {lab=E1}
N -950 620 -950 635 {lab=E2}
N -950 635 -950 650 {lab=E2}
N -950 710 -950 725 {lab=E3}
N -950 725 -950 740 {lab=E3}
N -950 800 -950 815 {lab=E4}
N -950 815 -950 830 {lab=E4}
N -950 890 -950 920 {lab=VCM}
N -950 920 -950 950 {lab=VCM}
N -950 1010 -950 1025 {lab=CM13}
N -950 1025 -950 1040 {lab=CM13}
N -950 1100 -950 1115 {lab=CM14}
N -950 1115 -950 1130 {lab=CM14}
N -950 1190 -950 1205 {lab=CM15}
N -950 1205 -950 1220 {lab=CM15}
N -950 1280 -950 1295 {lab=CM16}
N -950 1295 -950 1310 {lab=CM16}
N -950 1370 -950 1385 {lab=CM17}
N -950 1385 -950 1400 {lab=CM17}
N -950 1460 -950 1475 {lab=CM18}
N -950 1475 -950 1490 {lab=CM18}
N -950 1550 -950 1565 {lab=CM19}
N -950 1565 -950 1580 {lab=CM19}
N -950 1640 -950 1655 {lab=CM20}
N -950 1655 -950 1670 {lab=CM20}
N -950 1730 -950 1745 {lab=CM21}
N -950 1745 -950 1760 {lab=CM21}
N -950 1820 -950 1835 {lab=CM22}
N -950 1835 -950 1850 {lab=CM22}
N -950 1910 -950 1960 {lab=VSS}
N 580 530 580 545 {lab=RFA}
N 580 545 580 560 {lab=RFA}
N 580 620 580 635 {lab=RFB}
N 580 635 580 650 {lab=RFB}
N 580 710 580 740 {lab=FB}
N 580 740 580 770 {lab=FB}
N 580 740 1580 740 {lab=FB}
N 580 830 580 845 {lab=RFC}
N 580 845 580 860 {lab=RFC}
N 580 920 580 935 {lab=RFD}
N 580 935 580 950 {lab=RFD}
N 580 1010 580 1960 {lab=VSS}
N 1720 320 1720 1960 {lab=VSS}
N -950 1960 580 1960 {lab=VSS}
N 580 1960 1720 1960 {lab=VSS}
T {4 units of 20/2, IB diode;
wide units keep every mirror
near 0.1 V VDSAT} -1490 -725 0 0 0.2 0.2 {}
T {triode, sets top source and
tail VSD near 0.25 V
at slow_cold} -1030 -560 0 0 0.2 0.2 {}
T {triode, fold nodes 0.17 V
at slow_cold, 0.29 V at
fast_hot} -810 200 0 0 0.2 0.2 {}
T {one unit, 19k + 10k outside = 29k, as FB} -1465 -110 0 0 0.2 0.2 {}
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
T {one rppd unit (1u x 73.8u, 19k)
for every resistor, so the
ratios hold by count} -1830 480 0 0 0.2 0.2 {}
T {13 units over 11,
VCM = VSNS x 11/24,
114k source} -1830 1320 0 0 0.2 0.2 {}
T {R_E = 5 units (96k), with the
114k divider source it sets
gain and pole} -700 500 0 0 0.2 0.2 {}
T {3 units a side, FB = VSNS/2,
29k source} 820 600 0 0 0.2 0.2 {}
C {iopin.sym} -1800 -760 0 1 {name=p1 lab=VIN}
C {iopin.sym} -1800 320 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1800 -180 0 0 {name=p3 lab=VREF}
C {ipin.sym} -1800 200 0 0 {name=p4 lab=RAMP}
C {ipin.sym} -1800 420 0 0 {name=p5 lab=VSNS}
C {opin.sym} 700 -230 0 0 {name=p6 lab=VE}
C {iopin.sym} -1800 -520 0 1 {name=p7 lab=IB}
C {opin.sym} 1580 740 0 0 {name=p8 lab=FB}
C {sg13g2_pr/sg13_hv_pmos.sym} -1480 -600 0 1 {name=MB1 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1280 -600 0 0 {name=MB2 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -860 -600 0 0 {name=MB3 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -190 -600 0 0 {name=MT l=2u w=280u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -190 -420 0 0 {name=MT2 l=1u w=140u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1240 160 0 1 {name=MB4 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -860 -40 0 0 {name=MB5 l=1u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -860 160 0 0 {name=MB6 l=2.7u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1080 -600 0 0 {name=MB7 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1080 -420 0 0 {name=MB8 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1080 160 0 0 {name=MB9 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -240 0 0 {name=M1 l=0.6u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 -240 0 0 {name=M2 l=0.6u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -240 0 0 {name=M3 l=0.6u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -540 160 0 1 {name=M4 l=1.6u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 160 0 0 {name=M5 l=1.6u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 -40 0 0 {name=M6 l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -40 0 0 {name=M7 l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 -600 0 0 {name=M8 l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -600 0 0 {name=M9 l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 -420 0 0 {name=M10 l=1u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -420 0 0 {name=M11 l=1u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 580 500 0 0 {name=RF1A w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 580 590 0 0 {name=RF1B w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 580 680 0 0 {name=RF1C w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 580 800 0 0 {name=RF2A w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 580 890 0 0 {name=RF2B w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 580 980 0 0 {name=RF2C w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 500 0 1 {name=RCM1 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 590 0 1 {name=RCM2 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 680 0 1 {name=RCM3 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 770 0 1 {name=RCM4 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 860 0 1 {name=RCM5 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 950 0 1 {name=RCM6 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 1040 0 1 {name=RCM7 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 1130 0 1 {name=RCM8 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 1220 0 1 {name=RCM9 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 1310 0 1 {name=RCM10 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 1400 0 1 {name=RCM11 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 1490 0 1 {name=RCM12 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1150 1580 0 1 {name=RCM13 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 980 0 0 {name=RCM14 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 1070 0 0 {name=RCM15 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 1160 0 0 {name=RCM16 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 1250 0 0 {name=RCM17 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 1340 0 0 {name=RCM18 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 1430 0 0 {name=RCM19 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 1520 0 0 {name=RCM20 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 1610 0 0 {name=RCM21 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 1700 0 0 {name=RCM22 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 1790 0 0 {name=RCM23 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 1880 0 0 {name=RCM24 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 500 0 0 {name=RE1 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 590 0 0 {name=RE2 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 680 0 0 {name=RE3 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 770 0 0 {name=RE4 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 860 0 0 {name=RE5 w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1500 -100 0 1 {name=RG w=1e-6 l=73.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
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
C {lab_wire.sym} -1150 545 0 1 {name=l29 lab=CM1}
C {lab_wire.sym} -1150 635 0 1 {name=l30 lab=CM2}
C {lab_wire.sym} -1150 725 0 1 {name=l31 lab=CM3}
C {lab_wire.sym} -1150 815 0 1 {name=l32 lab=CM4}
C {lab_wire.sym} -1150 905 0 1 {name=l33 lab=CM5}
C {lab_wire.sym} -1150 995 0 1 {name=l34 lab=CM6}
C {lab_wire.sym} -1150 1085 0 1 {name=l35 lab=CM7}
C {lab_wire.sym} -1150 1175 0 1 {name=l36 lab=CM8}
C {lab_wire.sym} -1150 1265 0 1 {name=l37 lab=CM9}
C {lab_wire.sym} -1150 1355 0 1 {name=l38 lab=CM10}
C {lab_wire.sym} -1150 1445 0 1 {name=l39 lab=CM11}
C {lab_wire.sym} -1150 1535 0 1 {name=l40 lab=CM12}
C {lab_wire.sym} -1050 1280 0 1 {name=l41 lab=VCM}
C {lab_pin.sym} -950 455 0 1 {name=l42 lab=VE}
C {lab_wire.sym} -950 545 0 0 {name=l43 lab=E1}
C {lab_wire.sym} -950 635 0 0 {name=l44 lab=E2}
C {lab_wire.sym} -950 725 0 0 {name=l45 lab=E3}
C {lab_wire.sym} -950 815 0 0 {name=l46 lab=E4}
C {lab_wire.sym} -950 1025 0 0 {name=l47 lab=CM13}
C {lab_wire.sym} -950 1115 0 0 {name=l48 lab=CM14}
C {lab_wire.sym} -950 1205 0 0 {name=l49 lab=CM15}
C {lab_wire.sym} -950 1295 0 0 {name=l50 lab=CM16}
C {lab_wire.sym} -950 1385 0 0 {name=l51 lab=CM17}
C {lab_wire.sym} -950 1475 0 0 {name=l52 lab=CM18}
C {lab_wire.sym} -950 1565 0 0 {name=l53 lab=CM19}
C {lab_wire.sym} -950 1655 0 0 {name=l54 lab=CM20}
C {lab_wire.sym} -950 1745 0 0 {name=l55 lab=CM21}
C {lab_wire.sym} -950 1835 0 0 {name=l56 lab=CM22}
C {lab_wire.sym} 580 545 0 0 {name=l57 lab=RFA}
C {lab_wire.sym} 580 635 0 0 {name=l58 lab=RFB}
C {lab_wire.sym} 580 845 0 0 {name=l59 lab=RFC}
C {lab_wire.sym} 580 935 0 0 {name=l60 lab=RFD}
