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
T {REFERENCE CORE} 0 -260 0 0 0.6 0.6 {}
T {cascoded beta multiplier and the cascode biases VPC and VC} 0 -190 0 0 0.35 0.35 {}
T {START-UP} 1660 -260 0 0 0.6 0.6 {}
T {start-up detector X, keeper K on the pass gate, VIN monitor UV} 1660 -190 0 0 0.35 0.35 {}
T {OUTPUT MIRRORS} 4760 -260 0 0 0.6 0.6 {}
T {cascoded NMOS sinks IB_EA, IB_SA and IB_FA} 4760 -190 0 0 0.35 0.35 {}
T {RAMP AND THROTTLE} 6460 -260 0 0 0.6 0.6 {}
T {soft-start ramp, NEAR throttle, presets and the hold} 6460 -190 0 0 0.35 0.35 {}
T {LIMIT} 8820 -260 0 0 0.6 0.6 {}
T {VREF follower, 2 uA reference RD, ILIM copy, LIM preset, gate floor} 8820 -190 0 0 0.35 0.35 {}
T {0.5 uA comparator, UT above VREF keeps MU1
off; minimum pair, because its tail rides on
VIN and its gate capacitance reaches VREF} 4155 72 0 0 0.2 0.2 {}
T {1 nA keeps RAMP at VIN in DC, so the operating
point is the regulated state; 4 % of the ramp
current leaks through a hold} 7245 72 0 0 0.2 0.2 {}
T {0.6 pF, holds K low while
VIN is below threshold and
releases the keeper and the
limit over about 2 us} 2415 620 0 0 0.2 0.2 {}
T {throttles the ramp charge as NEAR rises, so
a start at the limit runs near 0.7 I_LIM
with no hold} 6785 72 0 0 0.2 0.2 {}
T {empties RC while HOLD is high, so a release
pulls RAMP down by 0.5 mV rather than
kicking it up} 6645 548 0 0 0.2 0.2 {}
T {presets RAMP to FB while VIN is low, wide for
VGS near 0.5 V in a dip} 7705 512 0 0 0.2 0.2 {}
T {route VGP over the VIN well, a load to VSS
costs supply rejection} 1175 30 0 0 0.2 0.2 {}
T {0.6 pF to VIN, keeps
the throttle well
below the loop's
crossover} 6550 118 0 0 0.2 0.2 {}
T {4 nA into UD, so a
comparator starved of
headroom reads VIN low} 3845 72 0 0 0.2 0.2 {}
T {1/4, VSG leaves FO room above
VREF plus VGS of MFO} 9015 378 0 0 0.2 0.2 {}
T {weak pull-up, 0.1 uA at 1.8 V, 0.6 uA at 3.3 V} 1865 72 0 0 0.2 0.2 {}
T {0.25 uA, GF rises while G is below RM (0.3 V)} 10455 72 0 0 0.2 0.2 {}
T {1.42 V falling, 1.48 V
rising, 3 uA at 1.8 V} 3535 80 0 0 0.2 0.2 {}
T {40/1 keeps VSG low for VIN 1.8 V, slow_cold} -255.432 72 0 0 0.2 0.2 {}
T {UV is high while VIN is
below the threshold} 4505 192 0 0 0.2 0.2 {}
T {96 fF slows the monitor's
snap to some 20 ns} 4590 455 0 0 0.2 0.2 {}
T {wide, keeps MFO out of triode at VIN 1.8 V} 9260.39 44.07 0 0 0.2 0.2 {}
T {sets the limit before the keeper lets go} 10025 72 0 0 0.2 0.2 {}
T {0.18 to 0.33 V across MN4 and
the sinks} 585 552 0 0 0.2 0.2 {}
T {presets RAMP to FB until
the bias is up} 7385 512 0 0 0.2 0.2 {}
T {hysteresis, shorts RU3 while VIN
is low} 3125 552 0 0 0.2 0.2 {}
T {0.26 to 0.5 V across the PMOS
mirrors} 925 76 0 0 0.2 0.2 {}
T {0.5 pF, dominant pole
of the follower} 9375 632 0 0 0.2 0.2 {}
T {wide, weak inversion keeps FO low} 9605 312 0 0 0.2 0.2 {}
T {1 kOhm on, 4 fF and 0.6 nA off} 2825 72 0 0 0.2 0.2 {}
T {copy of MPR, 2 uA to the limit} 9735 138 0 0 0.2 0.2 {}
T {fixes VDS of MN2 against VIN} -168.072 312 0 0 0.2 0.2 {}
T {5 uA core current at typical} -113.072 582 0 0 0.2 0.2 {}
T {outpulls MS1 at
every corner} 1865 552 0 0 0.2 0.2 {}
T {wide, for 0.5 V compliance} 4743.58 552 0 0 0.2 0.2 {}
T {keeper on while VIN is low} 2665 552 0 0 0.2 0.2 {}
T {300 kOhm, 2 uA from VREF} 9655 430 0 0 0.2 0.2 {}
T {cascode current density} 585 432 0 0 0.2 0.2 {}
T {cascode current density} 925 192 0 0 0.2 0.2 {}
T {off while HOLD is high} 6785 312 0 0 0.2 0.2 {}
T {4 pF, 0.6 V in 100 us} 7035 550 0 0 0.2 0.2 {}
T {copy of MN5 and MN6} 925 432 0 0 0.2 0.2 {}
T {0.5 uA against MN13} 2305 72 0 0 0.2 0.2 {}
T {runs to three sinks} 6195 680 0 0 0.2 0.2 {}
T {1/80 of MPR, 25 nA} 6785 192 0 0 0.2 0.2 {}
T {gate at its floor} 8325 552 0 0 0.2 0.2 {}
T {twice MN4, 10 uA} 5385 552 0 0 0.2 0.2 {}
T {HOLD inverter} 8545 192 0 0 0.2 0.2 {}
T {4 nA pull-up} 8125 72 0 0 0.2 0.2 {}
T {limit active} 8125 552 0 0 0.2 0.2 {}
T {1 uA tail} 9195 72 0 0 0.2 0.2 {}
T {4x MN1} -39.944 432 0 0 0.2 0.2 {}
T {2.5 uA} 585 72 0 0 0.2 0.2 {}
T {beta multiplier, 5 uA a branch} -20 -60 0 0 0.3 0.3 {}
T {cascode biases} 420 -60 0 0 0.3 0.3 {}
T {detector: X high until VGN is up} 1700 -60 0 0 0.3 0.3 {}
T {keeper: G held at VIN until the bias is up and VIN is good} 2140 -60 0 0 0.3 0.3 {}
T {VIN monitor: UV is high while VIN is below 1.42 V falling, 1.48 V rising} 3180 -60 0 0 0.3 0.3 {}
T {VN: copy of the core current into MN4} 4880 -60 0 0 0.3 0.3 {}
T {sinks: 10 uA each into the amplifiers} 5220 -60 0 0 0.3 0.3 {}
T {ramp charge: NEAR throttles, HOLD steers RC to VSS} 6480 -60 0 0 0.3 0.3 {}
T {hold: LIM or the gate floor GF pulls HN down} 7960 -60 0 0 0.3 0.3 {}
T {VREF follower: RS = VREF, 2 uA through RREF into RD} 8880 -60 0 0 0.3 0.3 {}
T {gate-floor comparator: GF rises while G is below RM} 10140 -60 0 0 0.3 0.3 {}
N -300 0 80 0 {}
N -300 700 80 700 {}
N 80 0 80 70 {}
N 80 0 280 0 {}
N 80 70 80 100 {}
N 80 130 80 160 {}
N 80 160 80 190 {}
N 80 250 80 280 {}
N 80 280 80 310 {}
N 80 280 180 280 {}
N 80 370 80 400 {}
N 80 400 80 430 {}
N 80 490 80 540 {}
N 80 540 80 580 {}
N 80 640 80 700 {}
N 80 700 280 700 {}
N 120 100 180 100 {}
N 120 460 200 460 {}
N 180 100 180 280 {}
N 180 100 240 100 {}
N 200 370 200 460 {}
N 200 370 280 370 {}
N 200 460 240 460 {}
N 280 0 280 70 {}
N 280 0 500 0 {}
N 280 70 280 100 {}
N 280 130 280 160 {}
N 280 160 280 190 {}
N 280 250 280 310 {}
N 280 310 280 370 {}
N 280 370 280 430 {}
N 280 460 280 490 {}
N 280 490 280 700 {}
N 280 700 500 700 {}
N 440 400 440 460 {}
N 440 400 500 400 {}
N 440 460 440 580 {}
N 440 460 460 460 {}
N 440 580 460 580 {}
N 500 0 500 70 {}
N 500 0 840 0 {}
N 500 70 500 100 {}
N 500 130 500 250 {}
N 500 250 500 400 {}
N 500 400 500 430 {}
N 500 400 780 400 {}
N 500 490 500 520 {}
N 500 520 500 550 {}
N 500 580 500 610 {}
N 500 610 500 700 {}
N 500 700 840 700 {}
N 780 100 780 220 {}
N 780 100 800 100 {}
N 780 220 780 300 {}
N 780 220 800 220 {}
N 780 300 840 300 {}
N 780 400 780 460 {}
N 780 460 780 580 {}
N 780 460 800 460 {}
N 780 580 800 580 {}
N 840 0 840 70 {}
N 840 0 1780 0 {}
N 840 70 840 100 {}
N 840 130 840 160 {}
N 840 160 840 190 {}
N 840 250 840 300 {}
N 840 300 840 370 {}
N 840 370 840 430 {}
N 840 490 840 520 {}
N 840 520 840 550 {}
N 840 580 840 610 {}
N 840 610 840 700 {}
N 840 700 1780 700 {}
N 1780 0 1780 70 {}
N 1780 0 2220 0 {}
N 1780 70 1780 100 {}
N 1780 130 1780 250 {}
N 1780 250 1780 400 {}
N 1780 400 1780 550 {}
N 1780 400 1980 400 {}
N 1780 580 1780 610 {}
N 1780 610 1780 700 {}
N 1780 700 2080 700 {}
N 1980 400 1980 580 {}
N 1980 580 2040 580 {}
N 2080 480 2080 550 {}
N 2080 580 2080 610 {}
N 2080 610 2080 700 {}
N 2080 700 2220 700 {}
N 2220 0 2220 70 {}
N 2220 0 2740 0 {}
N 2220 70 2220 100 {}
N 2220 130 2220 220 {}
N 2220 220 2220 300 {}
N 2220 300 2220 550 {}
N 2220 300 2400 300 {}
N 2220 580 2220 610 {}
N 2220 610 2220 700 {}
N 2220 700 2400 700 {}
N 2400 300 2400 550 {}
N 2400 300 2580 300 {}
N 2400 610 2400 700 {}
N 2400 700 2580 700 {}
N 2580 300 2580 550 {}
N 2580 300 2660 300 {}
N 2580 580 2580 610 {}
N 2580 610 2580 700 {}
N 2580 700 3040 700 {}
N 2660 100 2660 300 {}
N 2660 100 2700 100 {}
N 2740 0 2740 70 {}
N 2740 0 3380 0 {}
N 2740 70 2740 100 {}
N 2740 130 2740 200 {}
N 3040 540 3040 550 {}
N 3040 540 3380 540 {}
N 3040 580 3040 610 {}
N 3040 610 3040 700 {}
N 3040 700 3380 700 {}
N 3380 0 3380 80 {}
N 3380 0 3760 0 {}
N 3380 140 3380 250 {}
N 3380 250 3380 340 {}
N 3380 340 3380 450 {}
N 3380 340 3920 340 {}
N 3380 510 3380 540 {}
N 3380 540 3380 570 {}
N 3380 570 3380 590 {}
N 3380 650 3380 700 {}
N 3380 700 3960 700 {}
N 3760 0 3760 70 {}
N 3760 0 4070 0 {}
N 3760 70 3760 100 {}
N 3760 130 3760 500 {}
N 3760 500 3960 500 {}
N 3960 250 3960 310 {}
N 3960 250 4070 250 {}
N 3960 310 3960 340 {}
N 3960 370 3960 420 {}
N 3960 420 3960 460 {}
N 3960 460 3960 500 {}
N 3960 460 4040 460 {}
N 3960 500 3960 550 {}
N 3960 580 3960 610 {}
N 3960 610 3960 700 {}
N 3960 700 4180 700 {}
N 4000 580 4040 580 {}
N 4040 460 4040 580 {}
N 4040 580 4140 580 {}
N 4070 0 4070 70 {}
N 4070 0 4420 0 {}
N 4070 70 4070 100 {}
N 4070 130 4070 200 {}
N 4070 200 4070 250 {}
N 4070 250 4180 250 {}
N 4180 250 4180 310 {}
N 4180 310 4180 340 {}
N 4180 370 4180 460 {}
N 4180 460 4180 550 {}
N 4180 460 4260 460 {}
N 4180 580 4180 610 {}
N 4180 610 4180 700 {}
N 4180 700 4420 700 {}
N 4260 460 4360 460 {}
N 4360 220 4360 460 {}
N 4360 220 4380 220 {}
N 4360 460 4380 460 {}
N 4420 0 4420 190 {}
N 4420 0 4980 0 {}
N 4420 190 4420 220 {}
N 4420 250 4420 340 {}
N 4420 340 4420 430 {}
N 4420 340 4480 340 {}
N 4420 460 4420 490 {}
N 4420 490 4420 700 {}
N 4420 700 4560 700 {}
N 4560 700 4980 700 {}
N 4480 340 4560 340 {}
N 4560 340 4560 440 {}
N 4560 500 4560 700 {}
N 4980 0 4980 70 {}
N 4980 0 6560 0 {}
N 4980 70 4980 100 {}
N 4980 130 4980 160 {}
N 4980 160 4980 190 {}
N 4980 250 4980 340 {}
N 4980 340 4980 430 {}
N 4980 340 5080 340 {}
N 4980 490 4980 520 {}
N 4980 520 4980 550 {}
N 4980 580 4980 610 {}
N 4980 610 4980 700 {}
N 4980 700 5300 700 {}
N 5020 580 5080 580 {}
N 5080 340 5080 580 {}
N 5300 300 5300 430 {}
N 5300 490 5300 520 {}
N 5300 520 5300 550 {}
N 5300 580 5300 610 {}
N 5300 610 5300 700 {}
N 5300 700 5600 700 {}
N 5600 300 5600 430 {}
N 5600 490 5600 520 {}
N 5600 520 5600 550 {}
N 5600 580 5600 610 {}
N 5600 610 5600 700 {}
N 5600 700 5900 700 {}
N 5900 300 5900 430 {}
N 5900 490 5900 520 {}
N 5900 520 5900 550 {}
N 5900 580 5900 610 {}
N 5900 610 5900 700 {}
N 5900 700 6560 700 {}
N 6560 0 6560 30 {}
N 6560 0 6700 0 {}
N 6560 90 6560 100 {}
N 6560 100 6660 100 {}
N 6560 280 6560 550 {}
N 6560 280 6620 280 {}
N 6560 580 6560 610 {}
N 6560 610 6560 700 {}
N 6560 700 6940 700 {}
N 6620 280 6700 280 {}
N 6700 0 6700 70 {}
N 6700 0 7160 0 {}
N 6700 70 6700 100 {}
N 6700 130 6700 160 {}
N 6700 160 6700 190 {}
N 6700 250 6700 280 {}
N 6700 280 6700 310 {}
N 6700 370 6700 460 {}
N 6700 460 6940 460 {}
N 6940 460 6940 550 {}
N 6940 460 7160 460 {}
N 6940 610 6940 700 {}
N 6940 700 8040 700 {}
N 7160 0 7160 70 {}
N 7160 0 8040 0 {}
N 7160 70 7160 100 {}
N 7160 130 7160 460 {}
N 7160 460 7300 460 {}
N 7300 460 7300 510 {}
N 7300 460 7620 460 {}
N 7300 570 7300 630 {}
N 7300 630 7620 630 {}
N 7620 460 7620 510 {}
N 7620 460 7740 460 {}
N 7620 570 7620 630 {}
N 8040 0 8040 70 {}
N 8040 0 8460 0 {}
N 8040 70 8040 100 {}
N 8040 130 8040 250 {}
N 8040 250 8040 340 {}
N 8040 340 8040 550 {}
N 8040 340 8240 340 {}
N 8040 580 8040 610 {}
N 8040 610 8040 700 {}
N 8040 700 8240 700 {}
N 8240 340 8240 550 {}
N 8240 340 8400 340 {}
N 8240 580 8240 610 {}
N 8240 610 8240 700 {}
N 8240 700 8460 700 {}
N 8400 220 8400 340 {}
N 8400 220 8420 220 {}
N 8400 340 8400 460 {}
N 8400 460 8420 460 {}
N 8460 0 8460 190 {}
N 8460 0 9110 0 {}
N 8460 190 8460 220 {}
N 8460 250 8460 340 {}
N 8460 340 8460 430 {}
N 8460 340 8520 340 {}
N 8460 460 8460 490 {}
N 8460 490 8460 700 {}
N 8460 700 9000 700 {}
N 9000 250 9000 310 {}
N 9000 250 9110 250 {}
N 9000 310 9000 340 {}
N 9000 370 9000 420 {}
N 9000 420 9000 460 {}
N 9000 460 9000 550 {}
N 9000 460 9080 460 {}
N 9000 580 9000 610 {}
N 9000 610 9000 700 {}
N 9000 700 9220 700 {}
N 9040 580 9080 580 {}
N 9080 460 9080 580 {}
N 9080 580 9180 580 {}
N 9110 0 9110 70 {}
N 9110 0 9520 0 {}
N 9110 70 9110 100 {}
N 9110 130 9110 200 {}
N 9110 200 9110 250 {}
N 9110 250 9220 250 {}
N 9220 250 9220 310 {}
N 9220 310 9220 340 {}
N 9220 370 9220 460 {}
N 9220 460 9220 550 {}
N 9220 460 9360 460 {}
N 9220 580 9220 610 {}
N 9220 610 9220 700 {}
N 9220 700 9360 700 {}
N 9360 460 9360 550 {}
N 9360 460 9440 460 {}
N 9360 610 9360 700 {}
N 9360 700 9520 700 {}
N 9440 340 9440 400 {}
N 9440 340 9480 340 {}
N 9440 400 9440 460 {}
N 9520 0 9520 70 {}
N 9520 0 9720 0 {}
N 9520 70 9520 100 {}
N 9520 130 9520 220 {}
N 9520 220 9520 310 {}
N 9520 220 9620 220 {}
N 9520 370 9520 400 {}
N 9520 400 9520 430 {}
N 9520 490 9520 540 {}
N 9520 540 9520 590 {}
N 9520 650 9520 700 {}
N 9520 700 10260 700 {}
N 9560 100 9620 100 {}
N 9620 100 9620 220 {}
N 9620 100 9680 100 {}
N 9720 0 9720 70 {}
N 9720 0 9940 0 {}
N 9720 70 9720 100 {}
N 9720 130 9720 200 {}
N 9940 0 9940 70 {}
N 9940 0 10370 0 {}
N 9940 70 9940 100 {}
N 9940 130 9940 200 {}
N 10180 460 10260 460 {}
N 10260 250 10260 310 {}
N 10260 250 10370 250 {}
N 10260 310 10260 340 {}
N 10260 370 10260 460 {}
N 10260 460 10260 550 {}
N 10260 580 10260 610 {}
N 10260 610 10260 700 {}
N 10260 700 10480 700 {}
N 10300 580 10400 580 {}
N 10370 0 10370 70 {}
N 10370 0 10940 0 {}
N 10370 70 10370 100 {}
N 10370 130 10370 200 {}
N 10370 200 10370 250 {}
N 10370 250 10480 250 {}
N 10400 460 10400 580 {}
N 10400 460 10480 460 {}
N 10400 580 10440 580 {}
N 10480 250 10480 310 {}
N 10480 310 10480 340 {}
N 10480 370 10480 420 {}
N 10480 420 10480 460 {}
N 10480 460 10480 550 {}
N 10480 580 10480 610 {}
N 10480 610 10480 700 {}
N 10480 700 10940 700 {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=VIN}
C {iopin.sym} -300 700 0 1 {name=p2 lab=VSS}
C {iopin.sym} 11000 150 0 0 {name=p3 lab=IB_EA}
C {iopin.sym} 11000 190 0 0 {name=p4 lab=IB_SA}
C {iopin.sym} 11000 230 0 0 {name=p5 lab=IB_FA}
C {opin.sym} 11000 270 0 0 {name=p6 lab=RAMP}
C {opin.sym} 11000 310 0 0 {name=p7 lab=G}
C {ipin.sym} -300 150 0 0 {name=p150 lab=VREF}
C {ipin.sym} -300 190 0 0 {name=p151 lab=FB}
C {ipin.sym} -300 230 0 0 {name=p152 lab=LIM}
C {iopin.sym} 11000 350 0 0 {name=p153 lab=ILIM}
C {ipin.sym} -300 270 0 0 {name=p154 lab=NEAR}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 1 {name=MP1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 100 0 0 {name=MP2 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 220 0 1 {name=MP1C l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 220 0 0 {name=MP2C l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 460 0 0 {name=MN1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 460 0 1 {name=MN2 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 340 0 1 {name=MN2C l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 80 610 0 0 {name=R1 w=1e-6 l=43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 100 0 0 {name=MS1 l=60u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 580 0 0 {name=MS2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 580 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 100 0 1 {name=MP3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 220 0 1 {name=MP3C l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 460 0 1 {name=MN3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 580 0 1 {name=MN4 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 100 0 0 {name=MP4 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 460 0 0 {name=MN5 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 580 0 0 {name=MN6 l=2.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 460 0 0 {name=MN15 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 580 0 0 {name=MN16 l=2.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 220 0 0 {name=MP8 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 100 0 0 {name=MP9 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5280 460 0 0 {name=MN7 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5280 580 0 0 {name=MN8 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5580 460 0 0 {name=MN9 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5580 580 0 0 {name=MN10 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5880 460 0 0 {name=MN11 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5880 580 0 0 {name=MN12 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 100 0 0 {name=MP5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 580 0 0 {name=MN13 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2400 580 0 0 {name=C7 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 100 0 0 {name=MP6 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7280 540 0 0 {name=MN14 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6940 580 0 0 {name=C2 model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 9090 100 0 0 {name=MFT l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 8980 340 0 0 {name=MF1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 9240 340 0 1 {name=MF2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 9020 580 0 1 {name=MF3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 9200 580 0 0 {name=MF4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 9500 340 0 0 {name=MFO l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 9520 460 0 0 {name=RREF1 w=0.5e-6 l=288e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 9520 620 0 0 {name=RREF2 w=0.5e-6 l=288e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 9360 580 0 0 {name=CF model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 9700 100 0 0 {name=MPL l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6680 220 0 0 {name=MPC l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6680 340 0 0 {name=MSW l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6540 580 0 0 {name=MSD l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3740 100 0 0 {name=MUO l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 7140 100 0 0 {name=MPW l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 9920 100 0 0 {name=MPK l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 8020 100 0 0 {name=MHP l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 8020 580 0 0 {name=MH1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 10350 100 0 0 {name=MGT l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 10240 340 0 0 {name=MG1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 8220 580 0 0 {name=MH2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 8440 220 0 0 {name=MI1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 8440 460 0 0 {name=MI2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 10500 340 0 1 {name=MG2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 10460 580 0 0 {name=MG3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 10280 580 0 1 {name=MG4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 9540 100 0 1 {name=MPR l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3380 110 0 0 {name=RU1 w=0.5e-6 l=675e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3380 480 0 0 {name=RU2 w=0.5e-6 l=450e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3380 620 0 0 {name=RU3 w=0.5e-6 l=29e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 580 0 0 {name=MUH l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4050 100 0 0 {name=MUT l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3940 340 0 0 {name=MU1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 340 0 1 {name=MU2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3980 580 0 1 {name=MU3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 580 0 0 {name=MU4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 220 0 0 {name=MUI1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 460 0 0 {name=MUI2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 580 0 0 {name=MNU l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7600 540 0 0 {name=MNP l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6680 100 0 0 {name=MPN l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4560 470 0 0 {name=CU model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6560 60 0 0 {name=CN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l1 lab=VPC}
C {lab_pin.sym} 240 220 0 0 {name=l2 lab=VPC}
C {lab_pin.sym} 120 340 0 1 {name=l3 lab=VC}
C {lab_pin.sym} 80 280 0 0 {name=l4 lab=VGP}
C {lab_pin.sym} 280 310 0 1 {name=l5 lab=VGN}
C {lab_pin.sym} 460 100 0 0 {name=l6 lab=VGP}
C {lab_pin.sym} 500 250 0 1 {name=l7 lab=VC}
C {lab_pin.sym} 840 370 0 1 {name=l8 lab=VPC}
C {lab_pin.sym} 1740 100 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 1740 580 0 0 {name=l13 lab=VGN}
C {lab_pin.sym} 1780 250 0 1 {name=l14 lab=X}
C {lab_pin.sym} 2080 480 0 1 {name=l15 lab=VGP}
C {lab_pin.sym} 2180 100 0 0 {name=l16 lab=VGP}
C {lab_pin.sym} 2180 580 0 0 {name=l17 lab=X}
C {lab_pin.sym} 2540 580 0 0 {name=l18 lab=UV}
C {lab_pin.sym} 2740 200 0 1 {name=l19 lab=G}
C {lab_pin.sym} 2220 220 0 1 {name=l20 lab=K}
C {lab_pin.sym} 3000 580 0 0 {name=l21 lab=UV}
C {lab_pin.sym} 4030 100 0 0 {name=l22 lab=VGP}
C {lab_pin.sym} 4220 340 0 1 {name=l23 lab=VREF}
C {lab_pin.sym} 3720 100 0 0 {name=l24 lab=VGP}
C {lab_pin.sym} 4480 340 0 1 {name=l25 lab=UV}
C {lab_pin.sym} 5020 100 0 1 {name=l26 lab=VGP}
C {lab_pin.sym} 5020 220 0 1 {name=l27 lab=VPC}
C {lab_pin.sym} 5020 460 0 1 {name=l28 lab=VC}
C {lab_pin.sym} 5080 340 0 1 {name=l29 lab=VN}
C {lab_pin.sym} 5300 300 0 1 {name=l30 lab=IB_EA}
C {lab_pin.sym} 5260 460 0 0 {name=l31 lab=VC}
C {lab_pin.sym} 5260 580 0 0 {name=l32 lab=VN}
C {lab_pin.sym} 5600 300 0 1 {name=l33 lab=IB_SA}
C {lab_pin.sym} 5560 460 0 0 {name=l34 lab=VC}
C {lab_pin.sym} 5560 580 0 0 {name=l35 lab=VN}
C {lab_pin.sym} 5900 300 0 1 {name=l36 lab=IB_FA}
C {lab_pin.sym} 5860 460 0 0 {name=l37 lab=VC}
C {lab_pin.sym} 5860 580 0 0 {name=l38 lab=VN}
C {lab_pin.sym} 6560 100 0 0 {name=l40 lab=NEAR}
C {lab_pin.sym} 6660 220 0 0 {name=l41 lab=RD}
C {lab_pin.sym} 6660 340 0 0 {name=l42 lab=HOLD}
C {lab_pin.sym} 6520 580 0 0 {name=l43 lab=HOLD}
C {lab_pin.sym} 7740 460 0 1 {name=l44 lab=RAMP}
C {lab_pin.sym} 7120 100 0 0 {name=l45 lab=VGP}
C {lab_pin.sym} 7620 630 0 1 {name=l46 lab=FB}
C {lab_pin.sym} 7260 540 0 0 {name=l47 lab=X}
C {lab_pin.sym} 7580 540 0 0 {name=l48 lab=UV}
C {lab_pin.sym} 8000 100 0 0 {name=l49 lab=VGP}
C {lab_pin.sym} 8000 580 0 0 {name=l50 lab=LIM}
C {lab_pin.sym} 8200 580 0 0 {name=l51 lab=GF}
C {lab_pin.sym} 8520 340 0 1 {name=l52 lab=HOLD}
C {lab_pin.sym} 9070 100 0 0 {name=l53 lab=VGP}
C {lab_pin.sym} 8960 340 0 0 {name=l54 lab=VREF}
C {lab_pin.sym} 9260 340 0 1 {name=l55 lab=RS}
C {lab_pin.sym} 9440 400 0 0 {name=l56 lab=FO}
C {lab_pin.sym} 9520 400 0 0 {name=l57 lab=RS}
C {lab_pin.sym} 9520 540 0 0 {name=l58 lab=RM}
C {lab_pin.sym} 9620 220 0 1 {name=l59 lab=RD}
C {lab_pin.sym} 9720 200 0 1 {name=l60 lab=ILIM}
C {lab_pin.sym} 9900 100 0 0 {name=l61 lab=K}
C {lab_pin.sym} 9940 200 0 1 {name=l62 lab=LIM}
C {lab_pin.sym} 10330 100 0 0 {name=l63 lab=VGP}
C {lab_pin.sym} 10220 340 0 0 {name=l64 lab=G}
C {lab_pin.sym} 10520 340 0 1 {name=l65 lab=RM}
C {lab_pin.sym} 10180 460 0 0 {name=l66 lab=GF}
C {lab_pin.sym} 80 220 0 0 {name=l69 lab=VIN}
C {lab_pin.sym} 280 220 0 1 {name=l70 lab=VIN}
C {lab_pin.sym} 80 460 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 80 340 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 4980 220 0 0 {name=l73 lab=VIN}
C {lab_pin.sym} 4980 460 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 500 460 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 840 460 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 840 220 0 1 {name=l77 lab=VIN}
C {lab_pin.sym} 5300 460 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 5600 460 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 5900 460 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 7300 540 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 9520 340 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 6700 220 0 1 {name=l83 lab=VIN}
C {lab_pin.sym} 6700 340 0 1 {name=l84 lab=VIN}
C {lab_pin.sym} 7620 540 0 1 {name=l85 lab=VSS}
C {lab_wire.sym} 80 160 0 0 {name=t1 sig_type=std_logic lab=NP1}
C {lab_wire.sym} 80 400 0 0 {name=t2 sig_type=std_logic lab=NN2}
C {lab_wire.sym} 80 540 0 0 {name=t3 sig_type=std_logic lab=NR}
C {lab_wire.sym} 280 160 0 1 {name=t4 sig_type=std_logic lab=NP2}
C {lab_wire.sym} 500 520 0 1 {name=t5 sig_type=std_logic lab=NV}
C {lab_wire.sym} 840 160 0 1 {name=t6 sig_type=std_logic lab=NPV}
C {lab_wire.sym} 840 520 0 1 {name=t7 sig_type=std_logic lab=NV2}
C {lab_wire.sym} 3380 570 0 0 {name=t8 sig_type=std_logic lab=UB}
C {lab_wire.sym} 3380 250 0 0 {name=t9 sig_type=std_logic lab=UT}
C {lab_wire.sym} 4070 200 0 1 {name=t10 sig_type=std_logic lab=UTAIL}
C {lab_wire.sym} 3960 420 0 0 {name=t11 sig_type=std_logic lab=UD}
C {lab_wire.sym} 4260 460 0 1 {name=t12 sig_type=std_logic lab=UO}
C {lab_wire.sym} 4980 160 0 0 {name=t13 sig_type=std_logic lab=NP3}
C {lab_wire.sym} 4980 520 0 0 {name=t14 sig_type=std_logic lab=NA}
C {lab_wire.sym} 5300 520 0 0 {name=t15 sig_type=std_logic lab=NEA}
C {lab_wire.sym} 5600 520 0 0 {name=t16 sig_type=std_logic lab=NSA}
C {lab_wire.sym} 5900 520 0 0 {name=t17 sig_type=std_logic lab=NFA}
C {lab_wire.sym} 6700 160 0 1 {name=t18 sig_type=std_logic lab=NPC}
C {lab_wire.sym} 6620 280 0 0 {name=t19 sig_type=std_logic lab=RC}
C {lab_wire.sym} 8040 250 0 1 {name=t20 sig_type=std_logic lab=HN}
C {lab_wire.sym} 9110 200 0 1 {name=t21 sig_type=std_logic lab=FT}
C {lab_wire.sym} 9000 420 0 0 {name=t22 sig_type=std_logic lab=FD}
C {lab_wire.sym} 10370 200 0 1 {name=t23 sig_type=std_logic lab=GTAIL}
C {lab_wire.sym} 10480 420 0 1 {name=t24 sig_type=std_logic lab=GD}
