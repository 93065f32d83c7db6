v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* ortrip_bias.sch  Constant-gm bias, keeper, ramp and limit reference
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {40/1 keeps VSG low for VIN 1.8 V, slow_cold} 60 -80 0 0 0.2 0.2 {}
T {4x MN1} 1560 -80 0 0 0.2 0.2 {}
T {fixes VDS of MN2 against VIN} 60 170 0 0 0.2 0.2 {}
T {5 uA core current at typical} 360 170 0 0 0.2 0.2 {}
T {weak pull-up, 0.1 uA at 1.8 V, 0.6 uA at 3.3 V} 660 170 0 0 0.2 0.2 {}
T {outpulls MS1 at every corner} 960 170 0 0 0.2 0.2 {}
T {wide, for 0.5 V compliance} 660 420 0 0 0.2 0.2 {}
T {2.5 uA} 960 420 0 0 0.2 0.2 {}
T {cascode current density} 1260 420 0 0 0.2 0.2 {}
T {0.18 to 0.33 V across MN4 and the sinks} 1560 420 0 0 0.2 0.2 {}
T {copy of MN5 and MN6} 60 670 0 0 0.2 0.2 {}
T {cascode current density} 660 670 0 0 0.2 0.2 {}
T {0.26 to 0.5 V across the PMOS mirrors} 960 670 0 0 0.2 0.2 {}
T {twice MN4, 10 uA} 1560 670 0 0 0.2 0.2 {}
T {0.5 uA against MN13} 1260 920 0 0 0.2 0.2 {}
T {0.6 pF, holds K low while VIN is below threshold and releases the keeper and the limit over about 2 us} 60 1170 0 0 0.2 0.2 {}
T {1 kOhm on, 4 fF and 0.6 nA off} 360 1170 0 0 0.2 0.2 {}
T {presets RAMP to FB until the bias is up} 960 1170 0 0 0.2 0.2 {}
T {4 pF, 0.6 V in 100 us} 1260 1170 0 0 0.2 0.2 {}
T {route VGP over the VIN well, a load to VSS costs supply rejection} 1560 1170 0 0 0.2 0.2 {}
T {runs to three sinks} 360 1420 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=IB_EA}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=IB_SA}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=IB_FA}
C {opin.sym} -400 -50 0 0 {name=p6 lab=RAMP}
C {opin.sym} -400 -20 0 0 {name=p7 lab=G}
C {ipin.sym} -400 10 0 0 {name=p150 lab=VREF}
C {ipin.sym} -400 40 0 0 {name=p151 lab=FB}
C {ipin.sym} -400 70 0 0 {name=p152 lab=LIM}
C {iopin.sym} -400 100 0 0 {name=p153 lab=ILIM}
C {ipin.sym} -400 130 0 0 {name=p154 lab=NEAR}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p8 lab=NP1}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=VGP}
C {lab_pin.sym} 20 -30 0 1 {name=p10 lab=VIN}
C {lab_pin.sym} 20 0 0 1 {name=p11 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP2 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=p12 lab=NP2}
C {lab_pin.sym} 280 0 0 0 {name=p13 lab=VGP}
C {lab_pin.sym} 320 -30 0 1 {name=p14 lab=VIN}
C {lab_pin.sym} 320 0 0 1 {name=p15 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP1C l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=p16 lab=VGP}
C {lab_pin.sym} 580 0 0 0 {name=p17 lab=VPC}
C {lab_pin.sym} 620 -30 0 1 {name=p18 lab=NP1}
C {lab_pin.sym} 620 0 0 1 {name=p19 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP2C l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=p20 lab=VGN}
C {lab_pin.sym} 880 0 0 0 {name=p21 lab=VPC}
C {lab_pin.sym} 920 -30 0 1 {name=p22 lab=NP2}
C {lab_pin.sym} 920 0 0 1 {name=p23 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p24 lab=VGN}
C {lab_pin.sym} 1180 0 0 0 {name=p25 lab=VGN}
C {lab_pin.sym} 1220 30 0 1 {name=p26 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=p27 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN2 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=p28 lab=NN2}
C {lab_pin.sym} 1480 0 0 0 {name=p29 lab=VGN}
C {lab_pin.sym} 1520 30 0 1 {name=p30 lab=NR}
C {lab_pin.sym} 1520 0 0 1 {name=p31 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MN2C l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=p32 lab=VGP}
C {lab_pin.sym} -20 250 0 0 {name=p33 lab=VC}
C {lab_pin.sym} 20 280 0 1 {name=p34 lab=NN2}
C {lab_pin.sym} 20 250 0 1 {name=p35 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=R1 w=1e-6 l=43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 220 0 0 {name=p36 lab=NR}
C {lab_pin.sym} 300 280 0 0 {name=p37 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=MS1 l=60u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 280 0 1 {name=p38 lab=X}
C {lab_pin.sym} 580 250 0 0 {name=p39 lab=VSS}
C {lab_pin.sym} 620 220 0 1 {name=p40 lab=VIN}
C {lab_pin.sym} 620 250 0 1 {name=p41 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=MS2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=p42 lab=X}
C {lab_pin.sym} 880 250 0 0 {name=p43 lab=VGN}
C {lab_pin.sym} 920 280 0 1 {name=p44 lab=VSS}
C {lab_pin.sym} 920 250 0 1 {name=p45 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=p46 lab=VGP}
C {lab_pin.sym} 1180 250 0 0 {name=p47 lab=X}
C {lab_pin.sym} 1220 280 0 1 {name=p48 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=p49 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=MP3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 280 0 1 {name=p50 lab=NP3}
C {lab_pin.sym} 1480 250 0 0 {name=p51 lab=VGP}
C {lab_pin.sym} 1520 220 0 1 {name=p52 lab=VIN}
C {lab_pin.sym} 1520 250 0 1 {name=p53 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MP3C l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=p54 lab=VN}
C {lab_pin.sym} -20 500 0 0 {name=p55 lab=VPC}
C {lab_pin.sym} 20 470 0 1 {name=p56 lab=NP3}
C {lab_pin.sym} 20 500 0 1 {name=p57 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=MN3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=p58 lab=VN}
C {lab_pin.sym} 280 500 0 0 {name=p59 lab=VC}
C {lab_pin.sym} 320 530 0 1 {name=p60 lab=NA}
C {lab_pin.sym} 320 500 0 1 {name=p61 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MN4 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=p62 lab=NA}
C {lab_pin.sym} 580 500 0 0 {name=p63 lab=VN}
C {lab_pin.sym} 620 530 0 1 {name=p64 lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=p65 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=MP4 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 530 0 1 {name=p66 lab=VC}
C {lab_pin.sym} 880 500 0 0 {name=p67 lab=VGP}
C {lab_pin.sym} 920 470 0 1 {name=p68 lab=VIN}
C {lab_pin.sym} 920 500 0 1 {name=p69 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MN5 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=p70 lab=VC}
C {lab_pin.sym} 1180 500 0 0 {name=p71 lab=VC}
C {lab_pin.sym} 1220 530 0 1 {name=p72 lab=NV}
C {lab_pin.sym} 1220 500 0 1 {name=p73 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=MN6 l=2.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=p74 lab=NV}
C {lab_pin.sym} 1480 500 0 0 {name=p75 lab=VC}
C {lab_pin.sym} 1520 530 0 1 {name=p76 lab=VSS}
C {lab_pin.sym} 1520 500 0 1 {name=p77 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MN15 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=p78 lab=VPC}
C {lab_pin.sym} -20 750 0 0 {name=p79 lab=VC}
C {lab_pin.sym} 20 780 0 1 {name=p80 lab=NV2}
C {lab_pin.sym} 20 750 0 1 {name=p81 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 750 0 0 {name=MN16 l=2.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=p82 lab=NV2}
C {lab_pin.sym} 280 750 0 0 {name=p83 lab=VC}
C {lab_pin.sym} 320 780 0 1 {name=p84 lab=VSS}
C {lab_pin.sym} 320 750 0 1 {name=p85 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=MP8 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 780 0 1 {name=p86 lab=VPC}
C {lab_pin.sym} 580 750 0 0 {name=p87 lab=VPC}
C {lab_pin.sym} 620 720 0 1 {name=p88 lab=NPV}
C {lab_pin.sym} 620 750 0 1 {name=p89 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 750 0 0 {name=MP9 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 780 0 1 {name=p90 lab=NPV}
C {lab_pin.sym} 880 750 0 0 {name=p91 lab=VPC}
C {lab_pin.sym} 920 720 0 1 {name=p92 lab=VIN}
C {lab_pin.sym} 920 750 0 1 {name=p93 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=MN7 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=p94 lab=IB_EA}
C {lab_pin.sym} 1180 750 0 0 {name=p95 lab=VC}
C {lab_pin.sym} 1220 780 0 1 {name=p96 lab=NEA}
C {lab_pin.sym} 1220 750 0 1 {name=p97 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 750 0 0 {name=MN8 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=p98 lab=NEA}
C {lab_pin.sym} 1480 750 0 0 {name=p99 lab=VN}
C {lab_pin.sym} 1520 780 0 1 {name=p100 lab=VSS}
C {lab_pin.sym} 1520 750 0 1 {name=p101 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MN9 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=p102 lab=IB_SA}
C {lab_pin.sym} -20 1000 0 0 {name=p103 lab=VC}
C {lab_pin.sym} 20 1030 0 1 {name=p104 lab=NSA}
C {lab_pin.sym} 20 1000 0 1 {name=p105 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MN10 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=p106 lab=NSA}
C {lab_pin.sym} 280 1000 0 0 {name=p107 lab=VN}
C {lab_pin.sym} 320 1030 0 1 {name=p108 lab=VSS}
C {lab_pin.sym} 320 1000 0 1 {name=p109 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MN11 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=p110 lab=IB_FA}
C {lab_pin.sym} 580 1000 0 0 {name=p111 lab=VC}
C {lab_pin.sym} 620 1030 0 1 {name=p112 lab=NFA}
C {lab_pin.sym} 620 1000 0 1 {name=p113 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1000 0 0 {name=MN12 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=p114 lab=NFA}
C {lab_pin.sym} 880 1000 0 0 {name=p115 lab=VN}
C {lab_pin.sym} 920 1030 0 1 {name=p116 lab=VSS}
C {lab_pin.sym} 920 1000 0 1 {name=p117 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MP5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=p118 lab=K}
C {lab_pin.sym} 1180 1000 0 0 {name=p119 lab=VGP}
C {lab_pin.sym} 1220 970 0 1 {name=p120 lab=VIN}
C {lab_pin.sym} 1220 1000 0 1 {name=p121 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1000 0 0 {name=MN13 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=p122 lab=K}
C {lab_pin.sym} 1480 1000 0 0 {name=p123 lab=X}
C {lab_pin.sym} 1520 1030 0 1 {name=p124 lab=VSS}
C {lab_pin.sym} 1520 1000 0 1 {name=p125 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1250 0 0 {name=C7 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=p126 lab=K}
C {lab_pin.sym} 0 1280 0 0 {name=p127 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1250 0 0 {name=MP6 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1280 0 1 {name=p128 lab=G}
C {lab_pin.sym} 280 1250 0 0 {name=p129 lab=K}
C {lab_pin.sym} 320 1220 0 1 {name=p130 lab=VIN}
C {lab_pin.sym} 320 1250 0 1 {name=p131 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1250 0 0 {name=MN14 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 1 {name=p136 lab=RAMP}
C {lab_pin.sym} 880 1250 0 0 {name=p137 lab=X}
C {lab_pin.sym} 920 1280 0 1 {name=p138 lab=FB}
C {lab_pin.sym} 920 1250 0 1 {name=p139 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1250 0 0 {name=C2 model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1220 0 0 {name=p140 lab=RAMP}
C {lab_pin.sym} 1200 1280 0 0 {name=p141 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 1250 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1500 1220 0 0 {name=p142 lab=VGP}
C {lab_pin.sym} 1500 1280 0 0 {name=p143 lab=VIN}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=C4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=p144 lab=VGN}
C {lab_pin.sym} 0 1530 0 0 {name=p145 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 1500 0 0 {name=C5 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 300 1470 0 0 {name=p146 lab=VN}
C {lab_pin.sym} 300 1530 0 0 {name=p147 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=C6 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=p148 lab=VC}
C {lab_pin.sym} 600 1530 0 0 {name=p149 lab=VSS}
T {1 uA tail} 60 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1750 0 0 {name=MFT l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1780 0 1 {name=p1001 lab=FT}
C {lab_pin.sym} -20 1750 0 0 {name=p1002 lab=VGP}
C {lab_pin.sym} 20 1720 0 1 {name=p1003 lab=VIN}
C {lab_pin.sym} 20 1750 0 1 {name=p1004 lab=VIN}
T {1/4, VSG leaves FO room above VREF plus VGS of MFO} 360 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1750 0 0 {name=MF1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1780 0 1 {name=p1005 lab=FD}
C {lab_pin.sym} 280 1750 0 0 {name=p1006 lab=VREF}
C {lab_pin.sym} 320 1720 0 1 {name=p1007 lab=FT}
C {lab_pin.sym} 320 1750 0 1 {name=p1008 lab=FT}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1750 0 0 {name=MF2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1780 0 1 {name=p1009 lab=FO}
C {lab_pin.sym} 580 1750 0 0 {name=p1010 lab=RS}
C {lab_pin.sym} 620 1720 0 1 {name=p1011 lab=FT}
C {lab_pin.sym} 620 1750 0 1 {name=p1012 lab=FT}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1750 0 0 {name=MF3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1720 0 1 {name=p1013 lab=FD}
C {lab_pin.sym} 880 1750 0 0 {name=p1014 lab=FD}
C {lab_pin.sym} 920 1780 0 1 {name=p1015 lab=VSS}
C {lab_pin.sym} 920 1750 0 1 {name=p1016 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1750 0 0 {name=MF4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 1 {name=p1017 lab=FO}
C {lab_pin.sym} 1180 1750 0 0 {name=p1018 lab=FD}
C {lab_pin.sym} 1220 1780 0 1 {name=p1019 lab=VSS}
C {lab_pin.sym} 1220 1750 0 1 {name=p1020 lab=VSS}
T {wide, weak inversion keeps FO low} 1560 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1750 0 0 {name=MFO l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1720 0 1 {name=p1021 lab=RD}
C {lab_pin.sym} 1480 1750 0 0 {name=p1022 lab=FO}
C {lab_pin.sym} 1520 1780 0 1 {name=p1023 lab=RS}
C {lab_pin.sym} 1520 1750 0 1 {name=p1024 lab=VSS}
T {300 kOhm, 2 uA from VREF} 60 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=RREF1 w=0.5e-6 l=288e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 0 {name=p1025 lab=RS}
C {lab_pin.sym} 0 2030 0 0 {name=p1026 lab=RM}
C {sg13g2_pr/rppd.sym} 100 2000 0 0 {name=RREF2 w=0.5e-6 l=288e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1970 0 0 {name=p1027 lab=RM}
C {lab_pin.sym} 100 2030 0 0 {name=p1028 lab=VSS}
T {0.5 pF, dominant pole of the follower} 360 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2000 0 0 {name=CF model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1970 0 0 {name=p1029 lab=FO}
C {lab_pin.sym} 300 2030 0 0 {name=p1030 lab=VSS}
T {copy of MPR, 2 uA to the limit} 660 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2000 0 0 {name=MPL l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2030 0 1 {name=p1031 lab=ILIM}
C {lab_pin.sym} 580 2000 0 0 {name=p1032 lab=RD}
C {lab_pin.sym} 620 1970 0 1 {name=p1033 lab=VIN}
C {lab_pin.sym} 620 2000 0 1 {name=p1034 lab=VIN}
T {1/80 of MPR, 25 nA} 960 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2000 0 0 {name=MPC l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2030 0 1 {name=p1035 lab=RC}
C {lab_pin.sym} 880 2000 0 0 {name=p1036 lab=RD}
C {lab_pin.sym} 920 1970 0 1 {name=p1037 lab=NPC}
C {lab_pin.sym} 920 2000 0 1 {name=p1038 lab=VIN}
T {off while HOLD is high} 1260 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2000 0 0 {name=MSW l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2030 0 1 {name=p1039 lab=RAMP}
C {lab_pin.sym} 1180 2000 0 0 {name=p1040 lab=HOLD}
C {lab_pin.sym} 1220 1970 0 1 {name=p1041 lab=RC}
C {lab_pin.sym} 1220 2000 0 1 {name=p1042 lab=VIN}
T {empties RC while HOLD is high, so a release pulls RAMP down by 0.5 mV rather than kicking it up} 660 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3250 0 0 {name=MSD l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3220 0 1 {name=p1043 lab=RC}
C {lab_pin.sym} 580 3250 0 0 {name=p1044 lab=HOLD}
C {lab_pin.sym} 620 3280 0 1 {name=p1045 lab=VSS}
C {lab_pin.sym} 620 3250 0 1 {name=p1046 lab=VSS}
T {4 nA into UD, so a comparator starved of headroom reads VIN low} 960 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3250 0 0 {name=MUO l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3280 0 1 {name=p1047 lab=UD}
C {lab_pin.sym} 880 3250 0 0 {name=p1048 lab=VGP}
C {lab_pin.sym} 920 3220 0 1 {name=p1049 lab=VIN}
C {lab_pin.sym} 920 3250 0 1 {name=p1050 lab=VIN}
T {1 nA keeps RAMP at VIN in DC, so the operating point is the regulated state; 4 % of the ramp current leaks through a hold} 1260 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3250 0 0 {name=MPW l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3280 0 1 {name=p1051 lab=RAMP}
C {lab_pin.sym} 1180 3250 0 0 {name=p1052 lab=VGP}
C {lab_pin.sym} 1220 3220 0 1 {name=p1053 lab=VIN}
C {lab_pin.sym} 1220 3250 0 1 {name=p1054 lab=VIN}
T {sets the limit before the keeper lets go} 1560 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2000 0 0 {name=MPK l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2030 0 1 {name=p1055 lab=LIM}
C {lab_pin.sym} 1480 2000 0 0 {name=p1056 lab=K}
C {lab_pin.sym} 1520 1970 0 1 {name=p1057 lab=VIN}
C {lab_pin.sym} 1520 2000 0 1 {name=p1058 lab=VIN}
T {4 nA pull-up} 60 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2250 0 0 {name=MHP l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2280 0 1 {name=p1059 lab=HN}
C {lab_pin.sym} -20 2250 0 0 {name=p1060 lab=VGP}
C {lab_pin.sym} 20 2220 0 1 {name=p1061 lab=VIN}
C {lab_pin.sym} 20 2250 0 1 {name=p1062 lab=VIN}
T {limit active} 360 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2250 0 0 {name=MH1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2220 0 1 {name=p1063 lab=HN}
C {lab_pin.sym} 280 2250 0 0 {name=p1064 lab=LIM}
C {lab_pin.sym} 320 2280 0 1 {name=p1065 lab=VSS}
C {lab_pin.sym} 320 2250 0 1 {name=p1066 lab=VSS}
T {0.25 uA, GF rises while G is below RM (0.3 V)} 660 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2250 0 0 {name=MGT l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2280 0 1 {name=p1067 lab=GTAIL}
C {lab_pin.sym} 580 2250 0 0 {name=p1068 lab=VGP}
C {lab_pin.sym} 620 2220 0 1 {name=p1069 lab=VIN}
C {lab_pin.sym} 620 2250 0 1 {name=p1070 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2250 0 0 {name=MG1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2280 0 1 {name=p1071 lab=GF}
C {lab_pin.sym} 880 2250 0 0 {name=p1072 lab=G}
C {lab_pin.sym} 920 2220 0 1 {name=p1073 lab=GTAIL}
C {lab_pin.sym} 920 2250 0 1 {name=p1074 lab=GTAIL}
T {gate at its floor} 1260 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2250 0 0 {name=MH2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2220 0 1 {name=p1075 lab=HN}
C {lab_pin.sym} 1180 2250 0 0 {name=p1076 lab=GF}
C {lab_pin.sym} 1220 2280 0 1 {name=p1077 lab=VSS}
C {lab_pin.sym} 1220 2250 0 1 {name=p1078 lab=VSS}
T {HOLD inverter} 1560 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2250 0 0 {name=MI1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2280 0 1 {name=p1083 lab=HOLD}
C {lab_pin.sym} 1480 2250 0 0 {name=p1084 lab=HN}
C {lab_pin.sym} 1520 2220 0 1 {name=p1085 lab=VIN}
C {lab_pin.sym} 1520 2250 0 1 {name=p1086 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2500 0 0 {name=MI2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=p1087 lab=HOLD}
C {lab_pin.sym} -20 2500 0 0 {name=p1088 lab=HN}
C {lab_pin.sym} 20 2530 0 1 {name=p1089 lab=VSS}
C {lab_pin.sym} 20 2500 0 1 {name=p1090 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3000 0 0 {name=MG2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3030 0 1 {name=p1091 lab=GD}
C {lab_pin.sym} 1480 3000 0 0 {name=p1092 lab=RM}
C {lab_pin.sym} 1520 2970 0 1 {name=p1093 lab=GTAIL}
C {lab_pin.sym} 1520 3000 0 1 {name=p1094 lab=GTAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3250 0 0 {name=MG3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3220 0 1 {name=p1095 lab=GD}
C {lab_pin.sym} -20 3250 0 0 {name=p1096 lab=GD}
C {lab_pin.sym} 20 3280 0 1 {name=p1097 lab=VSS}
C {lab_pin.sym} 20 3250 0 1 {name=p1098 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3250 0 0 {name=MG4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3220 0 1 {name=p1099 lab=GF}
C {lab_pin.sym} 280 3250 0 0 {name=p1100 lab=GD}
C {lab_pin.sym} 320 3280 0 1 {name=p1101 lab=VSS}
C {lab_pin.sym} 320 3250 0 1 {name=p1102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 2500 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 2470 0 0 {name=p1103 lab=RS}
C {lab_pin.sym} 300 2530 0 0 {name=p1104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 2500 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 2470 0 0 {name=p1105 lab=FO}
C {lab_pin.sym} 600 2530 0 0 {name=p1106 lab=VSS}
T {wide, keeps MFO out of triode at VIN 1.8 V} 960 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2500 0 0 {name=MPR l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2530 0 1 {name=p1107 lab=RD}
C {lab_pin.sym} 880 2500 0 0 {name=p1108 lab=RD}
C {lab_pin.sym} 920 2470 0 1 {name=p1109 lab=VIN}
C {lab_pin.sym} 920 2500 0 1 {name=p1110 lab=VIN}
T {1.42 V falling, 1.48 V rising, 3 uA at 1.8 V} 60 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2750 0 0 {name=RU1 w=0.5e-6 l=675e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2720 0 0 {name=p1111 lab=VIN}
C {lab_pin.sym} 0 2780 0 0 {name=p1112 lab=UT}
C {sg13g2_pr/rppd.sym} 100 2750 0 0 {name=RU2 w=0.5e-6 l=450e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2720 0 0 {name=p1113 lab=UT}
C {lab_pin.sym} 100 2780 0 0 {name=p1114 lab=UB}
C {sg13g2_pr/rppd.sym} 200 2750 0 0 {name=RU3 w=0.5e-6 l=29e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2720 0 0 {name=p1115 lab=UB}
C {lab_pin.sym} 200 2780 0 0 {name=p1116 lab=VSS}
T {hysteresis, shorts RU3 while VIN is low} 360 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2750 0 0 {name=MUH l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2720 0 1 {name=p1117 lab=UB}
C {lab_pin.sym} 280 2750 0 0 {name=p1118 lab=UV}
C {lab_pin.sym} 320 2780 0 1 {name=p1119 lab=VSS}
C {lab_pin.sym} 320 2750 0 1 {name=p1120 lab=VSS}
T {0.5 uA comparator, UT above VREF keeps MU1 off; minimum pair, because its tail rides on VIN and its gate capacitance reaches VREF} 660 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2750 0 0 {name=MUT l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2780 0 1 {name=p1121 lab=UTAIL}
C {lab_pin.sym} 580 2750 0 0 {name=p1122 lab=VGP}
C {lab_pin.sym} 620 2720 0 1 {name=p1123 lab=VIN}
C {lab_pin.sym} 620 2750 0 1 {name=p1124 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2750 0 0 {name=MU1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2780 0 1 {name=p1125 lab=UD}
C {lab_pin.sym} 880 2750 0 0 {name=p1126 lab=UT}
C {lab_pin.sym} 920 2720 0 1 {name=p1127 lab=UTAIL}
C {lab_pin.sym} 920 2750 0 1 {name=p1128 lab=UTAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2750 0 0 {name=MU2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2780 0 1 {name=p1129 lab=UO}
C {lab_pin.sym} 1180 2750 0 0 {name=p1130 lab=VREF}
C {lab_pin.sym} 1220 2720 0 1 {name=p1131 lab=UTAIL}
C {lab_pin.sym} 1220 2750 0 1 {name=p1132 lab=UTAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2750 0 0 {name=MU3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2720 0 1 {name=p1133 lab=UD}
C {lab_pin.sym} 1480 2750 0 0 {name=p1134 lab=UD}
C {lab_pin.sym} 1520 2780 0 1 {name=p1135 lab=VSS}
C {lab_pin.sym} 1520 2750 0 1 {name=p1136 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=MU4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=p1137 lab=UO}
C {lab_pin.sym} -20 3000 0 0 {name=p1138 lab=UD}
C {lab_pin.sym} 20 3030 0 1 {name=p1139 lab=VSS}
C {lab_pin.sym} 20 3000 0 1 {name=p1140 lab=VSS}
T {UV is high while VIN is below the threshold} 360 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3000 0 0 {name=MUI1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3030 0 1 {name=p1141 lab=UV}
C {lab_pin.sym} 280 3000 0 0 {name=p1142 lab=UO}
C {lab_pin.sym} 320 2970 0 1 {name=p1143 lab=VIN}
C {lab_pin.sym} 320 3000 0 1 {name=p1144 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3000 0 0 {name=MUI2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2970 0 1 {name=p1145 lab=UV}
C {lab_pin.sym} 580 3000 0 0 {name=p1146 lab=UO}
C {lab_pin.sym} 620 3030 0 1 {name=p1147 lab=VSS}
C {lab_pin.sym} 620 3000 0 1 {name=p1148 lab=VSS}
T {keeper on while VIN is low} 960 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3000 0 0 {name=MNU l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2970 0 1 {name=p1149 lab=K}
C {lab_pin.sym} 880 3000 0 0 {name=p1150 lab=UV}
C {lab_pin.sym} 920 3030 0 1 {name=p1151 lab=VSS}
C {lab_pin.sym} 920 3000 0 1 {name=p1152 lab=VSS}
T {presets RAMP to FB while VIN is low, wide for VGS near 0.5 V in a dip} 1260 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3000 0 0 {name=MNP l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=p1153 lab=RAMP}
C {lab_pin.sym} 1180 3000 0 0 {name=p1154 lab=UV}
C {lab_pin.sym} 1220 3030 0 1 {name=p1155 lab=FB}
C {lab_pin.sym} 1220 3000 0 1 {name=p1156 lab=VSS}
T {throttles the ramp charge as NEAR rises, so a start at the limit runs near 0.7 I_LIM with no hold} 1860 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2000 0 0 {name=MPN l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2030 0 1 {name=p1201 lab=NPC}
C {lab_pin.sym} 1780 2000 0 0 {name=p1202 lab=NEAR}
C {lab_pin.sym} 1820 1970 0 1 {name=p1203 lab=VIN}
C {lab_pin.sym} 1820 2000 0 1 {name=p1204 lab=VIN}
T {0.6 pF to VIN, keeps the throttle well below the loop's crossover} 1860 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2250 0 0 {name=CN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 2220 0 0 {name=p1205 lab=NEAR}
C {lab_pin.sym} 1800 2280 0 0 {name=p1206 lab=VIN}
