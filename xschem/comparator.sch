v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOGIC INPUTS} -40 -20 0 0 0.4 0.4 {}
T {estimated wire load} 100 165 0 0 0.2 0.2 {}
T {input inverter, minimum size} 520 165 0 0 0.2 0.2 {}
T {PMOS 2x for even edges} 940 165 0 0 0.2 0.2 {}
T {true phase for the switches} 1360 165 0 0 0.2 0.2 {}
T {PMOS 2x for even edges} 1780 165 0 0 0.2 0.2 {}
T {estimated wire load} 100 365 0 0 0.2 0.2 {}
T {input inverter, minimum size} 520 365 0 0 0.2 0.2 {}
T {PMOS 2x for even edges} 940 365 0 0 0.2 0.2 {}
T {true phase for the reset gate} 1360 365 0 0 0.2 0.2 {}
T {PMOS 2x for even edges} 1780 365 0 0 0.2 0.2 {}
T {estimated wire load} 100 565 0 0 0.2 0.2 {}
T {input inverter, minimum size} 520 565 0 0 0.2 0.2 {}
T {PMOS 2x for even edges} 940 565 0 0 0.2 0.2 {}
T {strobe only while CAL is high} 1360 565 0 0 0.2 0.2 {}
T {NOR of CSTB_B and CAL_B} 1780 565 0 0 0.2 0.2 {}
T {NOR pull-up} 2200 565 0 0 0.2 0.2 {}
T {NOR pull-up} 2620 565 0 0 0.2 0.2 {}
T {latch clock, active low} 3040 565 0 0 0.2 0.2 {}
T {PMOS 2x for even edges} 3460 565 0 0 0.2 0.2 {}
T {REFERENCE SINK 255:32} -620 920 0 0 0.4 0.4 {}
T {INTEGRATING NODE AND RESET} 600 920 0 0 0.4 0.4 {}
T {UPPER CLAMP} 1240 920 0 0 0.4 0.4 {}
T {LOWER CLAMP} 2240 920 0 0 0.4 0.4 {}
T {LATCH} 3160 920 0 0 0.4 0.4 {}
T {CLAMP BIAS} -620 1720 0 0 0.4 0.4 {}
T {pass gate to VNC} -490 1300 0 0 0.2 0.2 {}
T {cascode gate to
VNC during CAL} -170 1240 0 0 0.2 0.2 {}
T {sink and bias off while
CAL low, slowly, after
VNBL has left VNB} 150 1240 0 0 0.2 0.2 {}
T {cascode at the input's
density of 0.25 uA per um} 470 1245 0 0 0.2 0.2 {}
T {255 units of 0.6u x 18u
against 32 in bias: 0.2%
sigma} 470 1405 0 0 0.2 0.2 {}
T {no capacitor: the dump bus
gives 2 pF, and every pF
costs 20 nA of trip point
per 10 mV of latch offset} 650 1255 0 0 0.2 0.2 {}
T {estimated wire load} 810 1255 0 0 0.2 0.2 {}
T {reset gate, 16
uA at a few mV} 790 1080 0 0 0.2 0.2 {}
T {reset gate, PMOS
half} 1110 1080 0 0 0.2 0.2 {}
T {tail 16 uA: with the 2 pF on
CMP it sets the clamp loop's
crossover near 50 MHz} 1450 1080 0 0 0.2 0.2 {}
T {pair in weak inversion for gain} 1300 1310 0 0 0.2 0.2 {}
T {pair,
threshold
side} 1540 1290 0 0 0.2 0.2 {}
T {diode takes the excess, L
as the clamp} 1500 1470 0 0 0.2 0.2 {}
T {6 uA: off until the pair passes
40%, short to hold GU low, 1u
fingers as the diode} 1740 1470 0 0 0.2 0.2 {}
T {4x the diode at minimum L:
lv NMOS at L 0.13u leaks a
tenth of L 0.5u at ff, 85 C} 1980 1470 0 0 0.2 0.2 {}
T {PMOS diode, short and light on GP} 2350 1080 0 0 0.2 0.2 {}
T {6x the diode} 2590 1080 0 0 0.2 0.2 {}
T {tail 16 uA: with the 2 pF on
CMP it sets the clamp loop's
crossover near 50 MHz} 2930 1080 0 0 0.2 0.2 {}
T {copy to the PMOS side} 2300 1470 0 0 0.2 0.2 {}
T {6 uA: off until the pair passes
40%, short to hold GL low, 1u
fingers as the diode} 2540 1470 0 0 0.2 0.2 {}
T {diode takes the excess, L
as the copy} 2780 1470 0 0 0.2 0.2 {}
T {short pair: light on GL, whose
pole is the lower loop's first} 2780 1310 0 0 0.2 0.2 {}
T {pair,
threshold
side} 3020 1290 0 0 0.2 0.2 {}
T {PMOS 2x for even edges} 3260 1235 0 0 0.2 0.2 {}
T {matches the load on D1} 3180 1470 0 1 0.2 0.2 {}
T {reset to VSS} 3460 1470 0 0 0.2 0.2 {}
T {input pair} 3630 1225 0 1 0.2 0.2 {}
T {cross-coupled pair} 3660 1470 0 1 0.2 0.2 {}
T {long tail limits the
latch current} 3870 1080 0 0 0.2 0.2 {}
T {input pair, small for
low kickback} 4000 1230 0 0 0.2 0.2 {}
T {cross-coupled pair} 3940 1470 0 0 0.2 0.2 {}
T {reset to VSS} 4180 1470 0 0 0.2 0.2 {}
T {PMOS 2x for even edges} 4470 1240 0 0 0.2 0.2 {}
T {CMPO high when D1 loses} 4420 1470 0 0 0.2 0.2 {}
T {PMOS diode 2 uA, L 2u
against DIBL} -330 1880 0 0 0.2 0.2 {}
T {holds the mirrors off
while CAL low} 70 1880 0 0 0.2 0.2 {}
T {cascode at unit density} -330 2050 0 0 0.2 0.2 {}
T {8 units = 2 uA} -330 2210 0 0 0.2 0.2 {}
T {2 uA copy} 430 1880 0 0 0.2 0.2 {}
T {short diode, so its copies
pull hard in triode} 430 2210 0 0 0.2 0.2 {}
T {2 uA through RSHH} 790 1880 0 0 0.2 0.2 {}
T {27.5k: upper threshold
VCM + 55 mV} 660 1995 0 1 0.2 0.2 {}
T {30k: lower threshold VCM -
55 mV, NMOS sink runs 8%
low} 660 2090 0 1 0.2 0.2 {}
T {2 uA through RSHL} 790 2210 0 0 0.2 0.2 {}
T {holds CMP at VSS while CAL low} 340 2645 0 0 0.2 0.2 {}
T {clamp tails defined while off} 760 2645 0 0 0.2 0.2 {}
T {clamp tails defined while off} 1180 2645 0 0 0.2 0.2 {}
T {sink gate off while CAL low} 1600 2645 0 0 0.2 0.2 {}
T {clamp gate off while CAL low} 2020 2645 0 0 0.2 0.2 {}
T {clamp gate off while CAL low} 2440 2645 0 0 0.2 0.2 {}
T {clamp gate off while CAL low} 2860 2645 0 0 0.2 0.2 {}
T {latch tail defined between strobes} 3280 2645 0 0 0.2 0.2 {}
T {OFF STATE} -40 2480 0 0 0.4 0.4 {}
N -800 90 60 90 {}
N -800 290 60 290 {}
N -800 490 60 490 {}
N -560 1270 -550 1270 {}
N -550 1230 -550 1270 {}
N -560 1210 -560 1240 {}
N -240 1210 -240 1240 {}
N 80 1210 80 1240 {}
N -560 1210 -240 1210 {}
N -240 1210 80 1210 {}
N 80 1210 340 1210 {}
N 340 1210 340 1270 {}
N 340 1270 360 1270 {}
N -560 1300 -560 1350 {}
N -240 1300 -240 1350 {}
N -800 1350 -560 1350 {}
N -560 1350 -240 1350 {}
N -240 1270 -230 1270 {}
N -230 1270 -230 1540 {}
N 80 1300 80 1540 {}
N 80 1270 90 1270 {}
N 90 1270 90 1540 {}
N 400 1180 400 1240 {}
N 400 1300 400 1400 {}
N 400 1270 410 1270 {}
N 410 1270 410 1430 {}
N 400 1460 400 1540 {}
N 400 1430 410 1430 {}
N 410 1430 410 1540 {}
N 800 1240 800 1540 {}
N 720 1100 730 1100 {}
N 730 1100 730 1140 {}
N 1040 1100 1050 1100 {}
N 1050 1060 1050 1100 {}
N 720 1130 720 1180 {}
N 1040 1130 1040 1180 {}
N 720 1040 720 1070 {}
N 1040 1040 1040 1070 {}
N -800 1040 720 1040 {}
N 720 1040 1040 1040 {}
N 1380 1000 1380 1070 {}
N 1380 1100 1390 1100 {}
N 1390 1000 1390 1100 {}
N 1380 1130 1380 1210 {}
N 1280 1210 1280 1240 {}
N 1480 1210 1480 1240 {}
N 1280 1210 1290 1210 {}
N 1290 1210 1380 1210 {}
N 1380 1210 1470 1210 {}
N 1470 1210 1480 1210 {}
N 1280 1270 1290 1270 {}
N 1290 1210 1290 1270 {}
N 1470 1270 1480 1270 {}
N 1470 1210 1470 1270 {}
N 1220 1180 1220 1270 {}
N 1220 1270 1240 1270 {}
N 1280 1300 1280 1540 {}
N 1480 1300 1480 1350 {}
N 1480 1350 1480 1380 {}
N 1480 1380 1480 1400 {}
N 1440 1380 1440 1430 {}
N 1440 1380 1480 1380 {}
N 1480 1350 1720 1350 {}
N 1720 1350 1900 1350 {}
N 1900 1350 1900 1430 {}
N 1900 1430 1920 1430 {}
N 1720 1350 1720 1400 {}
N 1960 1180 1960 1400 {}
N 1480 1460 1480 1540 {}
N 1480 1430 1490 1430 {}
N 1490 1430 1490 1540 {}
N 1720 1460 1720 1540 {}
N 1720 1430 1730 1430 {}
N 1730 1430 1730 1540 {}
N 1960 1460 1960 1540 {}
N 1960 1430 1970 1430 {}
N 1970 1430 1970 1540 {}
N 2280 1000 2280 1070 {}
N 2280 1100 2290 1100 {}
N 2290 1000 2290 1100 {}
N 2520 1000 2520 1070 {}
N 2520 1100 2530 1100 {}
N 2530 1000 2530 1100 {}
N 2860 1000 2860 1070 {}
N 2860 1100 2870 1100 {}
N 2870 1000 2870 1100 {}
N 2240 1100 2240 1150 {}
N 2240 1150 2280 1150 {}
N 2280 1130 2280 1150 {}
N 2280 1150 2280 1400 {}
N 2280 1150 2460 1150 {}
N 2460 1100 2460 1150 {}
N 2460 1100 2480 1100 {}
N 2520 1130 2520 1180 {}
N 2320 1430 2340 1430 {}
N 2340 1350 2340 1430 {}
N 2340 1350 2520 1350 {}
N 2520 1350 2760 1350 {}
N 2520 1350 2520 1400 {}
N 2760 1300 2760 1350 {}
N 2760 1350 2760 1380 {}
N 2760 1380 2760 1400 {}
N 2720 1380 2720 1430 {}
N 2720 1380 2760 1380 {}
N 2700 1180 2700 1270 {}
N 2700 1270 2720 1270 {}
N 2860 1130 2860 1210 {}
N 2760 1210 2760 1240 {}
N 2960 1210 2960 1240 {}
N 2760 1210 2770 1210 {}
N 2770 1210 2860 1210 {}
N 2860 1210 2950 1210 {}
N 2950 1210 2960 1210 {}
N 2760 1270 2770 1270 {}
N 2770 1210 2770 1270 {}
N 2950 1270 2960 1270 {}
N 2950 1210 2950 1270 {}
N 2960 1300 2960 1540 {}
N 2280 1460 2280 1540 {}
N 2270 1430 2280 1430 {}
N 2270 1430 2270 1540 {}
N 2520 1460 2520 1540 {}
N 2520 1430 2530 1430 {}
N 2530 1430 2530 1540 {}
N 2760 1460 2760 1540 {}
N 2760 1430 2770 1430 {}
N 2770 1430 2770 1540 {}
N 3240 1270 3240 1330 {}
N 3240 1330 3240 1430 {}
N 3200 1300 3200 1350 {}
N 3200 1350 3200 1400 {}
N 3140 1350 3200 1350 {}
N 3200 1230 3200 1240 {}
N 3200 1000 3200 1230 {}
N 3190 1270 3200 1270 {}
N 3190 1230 3190 1270 {}
N 3190 1230 3200 1230 {}
N 3200 1460 3200 1540 {}
N 3190 1430 3200 1430 {}
N 3190 1430 3190 1540 {}
N 3240 1330 3440 1330 {}
N 3440 1330 3680 1330 {}
N 3440 1330 3440 1400 {}
N 3440 1460 3440 1540 {}
N 3440 1430 3450 1430 {}
N 3450 1430 3450 1540 {}
N 3680 1300 3680 1330 {}
N 3680 1330 3680 1360 {}
N 3680 1360 3680 1400 {}
N 3800 1000 3800 1070 {}
N 3800 1100 3810 1100 {}
N 3810 1000 3810 1100 {}
N 3800 1130 3800 1210 {}
N 3680 1210 3680 1240 {}
N 3920 1210 3920 1240 {}
N 3680 1210 3690 1210 {}
N 3690 1210 3800 1210 {}
N 3800 1210 3910 1210 {}
N 3910 1210 3920 1210 {}
N 3680 1270 3690 1270 {}
N 3690 1210 3690 1270 {}
N 3910 1270 3920 1270 {}
N 3910 1210 3910 1270 {}
N 3980 1180 3980 1270 {}
N 3960 1270 3980 1270 {}
N 3920 1300 3920 1330 {}
N 3920 1330 3920 1380 {}
N 3920 1380 3920 1400 {}
N 3720 1380 3720 1430 {}
N 3720 1380 3920 1380 {}
N 3880 1360 3880 1430 {}
N 3680 1360 3880 1360 {}
N 3920 1330 4160 1330 {}
N 4160 1330 4360 1330 {}
N 4160 1330 4160 1400 {}
N 3680 1460 3680 1540 {}
N 3670 1430 3680 1430 {}
N 3670 1430 3670 1540 {}
N 3920 1460 3920 1540 {}
N 3920 1430 3930 1430 {}
N 3930 1430 3930 1540 {}
N 4160 1460 4160 1540 {}
N 4160 1430 4170 1430 {}
N 4170 1430 4170 1540 {}
N 4360 1270 4360 1330 {}
N 4360 1330 4360 1430 {}
N 4400 1300 4400 1350 {}
N 4400 1350 4400 1400 {}
N 4400 1350 4600 1350 {}
N 4400 1000 4400 1240 {}
N 4400 1270 4410 1270 {}
N 4410 1000 4410 1270 {}
N 4400 1460 4400 1540 {}
N 4400 1430 4410 1430 {}
N 4410 1430 4410 1540 {}
N -800 1180 400 1180 {}
N 400 1180 720 1180 {}
N 720 1180 1040 1180 {}
N 1040 1180 1220 1180 {}
N 1220 1180 1960 1180 {}
N 1960 1180 2520 1180 {}
N 2520 1180 2700 1180 {}
N 2700 1180 3980 1180 {}
N -800 1000 1380 1000 {}
N 1380 1000 1390 1000 {}
N 1390 1000 2280 1000 {}
N 2280 1000 2290 1000 {}
N 2290 1000 2520 1000 {}
N 2520 1000 2530 1000 {}
N 2530 1000 2860 1000 {}
N 2860 1000 2870 1000 {}
N 2870 1000 3200 1000 {}
N 3200 1000 3800 1000 {}
N 3800 1000 3810 1000 {}
N 3810 1000 4400 1000 {}
N 4400 1000 4410 1000 {}
N -800 1540 -230 1540 {}
N -230 1540 80 1540 {}
N 80 1540 90 1540 {}
N 90 1540 400 1540 {}
N 400 1540 410 1540 {}
N 410 1540 640 1540 {}
N 640 1540 800 1540 {}
N 800 1540 1280 1540 {}
N 1280 1540 1480 1540 {}
N 1480 1540 1490 1540 {}
N 1490 1540 1720 1540 {}
N 1720 1540 1730 1540 {}
N 1730 1540 1960 1540 {}
N 1960 1540 1970 1540 {}
N 1970 1540 2270 1540 {}
N 2270 1540 2280 1540 {}
N 2280 1540 2520 1540 {}
N 2520 1540 2530 1540 {}
N 2530 1540 2760 1540 {}
N 2760 1540 2770 1540 {}
N 2770 1540 2960 1540 {}
N 2960 1540 3190 1540 {}
N 3190 1540 3200 1540 {}
N 3200 1540 3440 1540 {}
N 3440 1540 3450 1540 {}
N 3450 1540 3670 1540 {}
N 3670 1540 3680 1540 {}
N 3680 1540 3920 1540 {}
N 3920 1540 3930 1540 {}
N 3930 1540 4160 1540 {}
N 4160 1540 4170 1540 {}
N 4170 1540 4400 1540 {}
N 4400 1540 4410 1540 {}
N -400 1800 -400 1870 {}
N -400 1900 -390 1900 {}
N -390 1800 -390 1900 {}
N 0 1800 0 1870 {}
N 0 1900 10 1900 {}
N 10 1800 10 1900 {}
N 360 1800 360 1870 {}
N 360 1900 370 1900 {}
N 370 1800 370 1900 {}
N 720 1800 720 1870 {}
N 720 1900 730 1900 {}
N 730 1800 730 1900 {}
N -400 2260 -400 2340 {}
N -400 2230 -390 2230 {}
N -390 2230 -390 2340 {}
N 360 2260 360 2340 {}
N 360 2230 370 2230 {}
N 370 2230 370 2340 {}
N 720 2260 720 2340 {}
N 720 2230 730 2230 {}
N 730 2230 730 2340 {}
N -440 1900 -440 1950 {}
N -440 1950 -400 1950 {}
N -400 1930 -400 1950 {}
N -400 1950 -400 2040 {}
N -400 1950 0 1950 {}
N 0 1930 0 1950 {}
N 0 1950 300 1950 {}
N 300 1900 300 1950 {}
N 300 1900 320 1900 {}
N 300 1950 660 1950 {}
N 660 1900 660 1950 {}
N 660 1900 680 1900 {}
N -400 2100 -400 2200 {}
N -400 2070 -390 2070 {}
N -390 2070 -390 2230 {}
N -800 2230 -440 2230 {}
N 360 1930 360 2180 {}
N 360 2180 360 2200 {}
N 320 2180 320 2230 {}
N 320 2180 360 2180 {}
N 720 1930 720 1990 {}
N 720 2050 720 2080 {}
N 720 2140 720 2200 {}
N -800 1800 -400 1800 {}
N -400 1800 -390 1800 {}
N -390 1800 0 1800 {}
N 0 1800 10 1800 {}
N 10 1800 360 1800 {}
N 360 1800 370 1800 {}
N 370 1800 720 1800 {}
N 720 1800 730 1800 {}
N -800 2340 -400 2340 {}
N -400 2340 -390 2340 {}
N -390 2340 360 2340 {}
N 360 2340 370 2340 {}
N 370 2340 720 2340 {}
N 720 2340 730 2340 {}
C {iopin.sym} -800 1000 0 1 {name=p1 lab=VDD}
C {iopin.sym} -800 1540 0 1 {name=p2 lab=VSS}
C {iopin.sym} -800 1180 0 1 {name=p3 lab=CMP}
C {ipin.sym} -800 2230 0 0 {name=p4 lab=VNB}
C {ipin.sym} -800 1350 0 0 {name=p5 lab=VNC}
C {ipin.sym} -800 1040 0 0 {name=p6 lab=VCM}
C {ipin.sym} -800 90 0 0 {name=p7 lab=CAL}
C {ipin.sym} -800 290 0 0 {name=p8 lab=CRST}
C {ipin.sym} -800 490 0 0 {name=p9 lab=CSTB}
C {opin.sym} 4600 1350 0 0 {name=p10 lab=CMPO}
C {capa.sym} 60 120 0 0 {name=CCAL m=1 value=20f}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 120 0 0 {name=MINACALN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=MINACALP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 60 320 0 0 {name=CCRST m=1 value=20f}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 320 0 0 {name=MINACRSTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=MINACRSTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 60 520 0 0 {name=CCSTB m=1 value=20f}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 520 0 0 {name=MINACSTBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=MINACSTBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 120 0 0 {name=MINBCALN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 120 0 0 {name=MINBCALP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 320 0 0 {name=MINBCRSTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 320 0 0 {name=MINBCRSTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 520 0 0 {name=MNORA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 520 0 0 {name=MNORB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 520 0 0 {name=MNORC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 520 0 0 {name=MNORD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 520 0 0 {name=MINSTBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 520 0 0 {name=MINSTBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1270 0 0 {name=MCREF l=1u w=255u ng=51 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1430 0 0 {name=MBREF l=18u w=153u ng=255 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 1270 0 0 {name=MSNR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 1270 2 1 {name=MSPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1270 0 0 {name=MSDR l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 800 1210 0 0 {name=CWIRE m=1 value=0.2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1100 2 1 {name=MNRS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1100 0 0 {name=MPRS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 2070 0 0 {name=MCB l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 2230 0 0 {name=MBB l=18u w=4.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 1900 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 1900 0 0 {name=MPBOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1900 0 0 {name=MPSH l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1900 0 0 {name=MPBL l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2230 0 0 {name=MNBL l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 2020 0 0 {name=RSHH w=1e-6 l=106e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 720 2110 0 0 {name=RSHL w=1e-6 l=115e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2230 0 0 {name=MNSL l=9u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1100 0 0 {name=MPTU l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1270 0 0 {name=MPU1 l=0.5u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1270 0 1 {name=MPU2 l=0.5u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1430 0 0 {name=MNLU l=0.5u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1430 0 0 {name=MNDU l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1430 0 0 {name=MNCU l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 1100 0 0 {name=MPTL l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 1270 0 0 {name=MPL1 l=0.25u w=9u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 1270 0 1 {name=MPL2 l=0.25u w=9u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1430 0 0 {name=MNLL l=0.5u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 1430 0 0 {name=MNDL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1430 0 1 {name=MNML l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 1100 0 0 {name=MPDP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1100 0 0 {name=MPCL l=0.25u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 1100 0 0 {name=MPLT l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3940 1270 0 1 {name=MPI1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 1270 0 0 {name=MPI2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1430 0 0 {name=MNX1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1430 0 1 {name=MNX2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 1430 0 0 {name=MNR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 1430 0 0 {name=MNR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 1430 0 0 {name=MOUTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4380 1270 0 0 {name=MOUTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 1430 0 1 {name=MDUMN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 1270 0 1 {name=MDUMP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2600 0 0 {name=MOFFCMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2600 0 0 {name=MOFFTU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2600 0 0 {name=MOFFTL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2600 0 0 {name=MOFFNBL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2600 0 0 {name=MOFFGU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2600 0 0 {name=MOFFGL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 2600 0 0 {name=MOFFGP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 2600 0 0 {name=MOFFLT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 150 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 90 0 1 {name=l2 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 460 120 0 0 {name=l3 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 500 150 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 120 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 150 0 1 {name=l6 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 880 120 0 0 {name=l7 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 920 90 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 120 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 90 0 1 {name=l10 sig_type=std_logic lab=CAL_BUF}
C {lab_pin.sym} 1300 120 0 0 {name=l11 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 1340 150 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 120 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 150 0 1 {name=l14 sig_type=std_logic lab=CAL_BUF}
C {lab_pin.sym} 1720 120 0 0 {name=l15 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 1760 90 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 120 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 350 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 290 0 1 {name=l19 sig_type=std_logic lab=CRST_B}
C {lab_pin.sym} 460 320 0 0 {name=l20 sig_type=std_logic lab=CRST}
C {lab_pin.sym} 500 350 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 320 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 350 0 1 {name=l23 sig_type=std_logic lab=CRST_B}
C {lab_pin.sym} 880 320 0 0 {name=l24 sig_type=std_logic lab=CRST}
C {lab_pin.sym} 920 290 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 320 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 290 0 1 {name=l27 sig_type=std_logic lab=CRST_BUF}
C {lab_pin.sym} 1300 320 0 0 {name=l28 sig_type=std_logic lab=CRST_B}
C {lab_pin.sym} 1340 350 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 320 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 350 0 1 {name=l31 sig_type=std_logic lab=CRST_BUF}
C {lab_pin.sym} 1720 320 0 0 {name=l32 sig_type=std_logic lab=CRST_B}
C {lab_pin.sym} 1760 290 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 320 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 550 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 490 0 1 {name=l36 sig_type=std_logic lab=CSTB_B}
C {lab_pin.sym} 460 520 0 0 {name=l37 sig_type=std_logic lab=CSTB}
C {lab_pin.sym} 500 550 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 520 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 550 0 1 {name=l40 sig_type=std_logic lab=CSTB_B}
C {lab_pin.sym} 880 520 0 0 {name=l41 sig_type=std_logic lab=CSTB}
C {lab_pin.sym} 920 490 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 520 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 490 0 1 {name=l44 sig_type=std_logic lab=STB}
C {lab_pin.sym} 1300 520 0 0 {name=l45 sig_type=std_logic lab=CSTB_B}
C {lab_pin.sym} 1340 550 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 520 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 490 0 1 {name=l48 sig_type=std_logic lab=STB}
C {lab_pin.sym} 1720 520 0 0 {name=l49 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 1760 550 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 520 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 550 0 1 {name=l52 sig_type=std_logic lab=NORM}
C {lab_pin.sym} 2140 520 0 0 {name=l53 sig_type=std_logic lab=CSTB_B}
C {lab_pin.sym} 2180 490 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 520 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2600 550 0 1 {name=l56 sig_type=std_logic lab=STB}
C {lab_pin.sym} 2560 520 0 0 {name=l57 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 2600 490 0 1 {name=l58 sig_type=std_logic lab=NORM}
C {lab_pin.sym} 2600 520 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 490 0 1 {name=l60 sig_type=std_logic lab=STB_B}
C {lab_pin.sym} 2980 520 0 0 {name=l61 sig_type=std_logic lab=STB}
C {lab_pin.sym} 3020 550 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 520 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3440 550 0 1 {name=l64 sig_type=std_logic lab=STB_B}
C {lab_pin.sym} 3400 520 0 0 {name=l65 sig_type=std_logic lab=STB}
C {lab_pin.sym} 3440 490 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3440 520 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -600 1270 0 0 {name=l68 lab=CAL_B}
C {lab_pin.sym} -280 1270 0 0 {name=l69 lab=CAL_BUF}
C {lab_pin.sym} 40 1270 0 0 {name=l70 lab=CAL_B}
C {lab_pin.sym} -550 1230 0 1 {name=l71 lab=VDD}
C {lab_wire.sym} 200 1210 0 0 {name=l72 lab=CGR}
C {lab_pin.sym} 400 1350 0 0 {name=l73 lab=NR}
C {lab_pin.sym} 360 1430 0 0 {name=l74 lab=VNBL}
C {lab_pin.sym} 680 1100 0 0 {name=l75 lab=CRST_BUF}
C {lab_pin.sym} 1000 1100 0 0 {name=l76 lab=CRST_B}
C {lab_pin.sym} 730 1140 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1050 1060 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1340 1100 0 0 {name=l79 lab=PB}
C {lab_wire.sym} 1430 1210 0 0 {name=l80 lab=TU}
C {lab_pin.sym} 1520 1270 0 1 {name=l81 lab=VCMH}
C {lab_wire.sym} 1600 1350 0 0 {name=l82 lab=GU}
C {lab_pin.sym} 1680 1430 0 0 {name=l83 lab=NBL}
C {lab_pin.sym} 2820 1100 0 0 {name=l84 lab=PB}
C {lab_wire.sym} 2340 1150 0 0 {name=l85 lab=GP}
C {lab_pin.sym} 2480 1430 0 0 {name=l86 lab=NBL}
C {lab_wire.sym} 2640 1350 0 0 {name=l87 lab=GL}
C {lab_wire.sym} 2910 1210 0 0 {name=l88 lab=TL}
C {lab_pin.sym} 3000 1270 0 1 {name=l89 lab=VCML}
C {lab_pin.sym} 3140 1350 0 0 {name=l90 lab=D2_B}
C {lab_pin.sym} 3400 1430 0 0 {name=l91 lab=STB_B}
C {lab_wire.sym} 3520 1330 0 0 {name=l92 lab=D2}
C {lab_pin.sym} 3640 1270 0 0 {name=l93 lab=VCM}
C {lab_pin.sym} 3760 1100 0 0 {name=l94 lab=STB_B}
C {lab_wire.sym} 3850 1210 0 0 {name=l95 lab=LT}
C {lab_wire.sym} 4240 1330 0 0 {name=l96 lab=D1}
C {lab_pin.sym} 4120 1430 0 0 {name=l97 lab=STB_B}
C {lab_wire.sym} 120 1950 0 0 {name=l98 lab=PB}
C {lab_pin.sym} -40 1900 0 0 {name=l99 lab=CAL_BUF}
C {lab_pin.sym} -440 2070 0 0 {name=l100 lab=CGR}
C {lab_pin.sym} -400 2150 0 0 {name=l101 lab=NBI}
C {lab_pin.sym} 360 2150 0 0 {name=l102 lab=NBL}
C {lab_pin.sym} 720 1960 0 0 {name=l103 lab=VCMH}
C {lab_pin.sym} 720 2060 0 0 {name=l104 lab=VCM}
C {lab_pin.sym} 720 2170 0 0 {name=l105 lab=VCML}
C {lab_pin.sym} 680 2230 0 0 {name=l106 lab=VNB}
C {lab_pin.sym} -800 1800 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} -800 2340 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 320 2570 0 1 {name=l109 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 280 2600 0 0 {name=l110 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 320 2630 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2600 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 2570 0 1 {name=l113 sig_type=std_logic lab=TU}
C {lab_pin.sym} 700 2600 0 0 {name=l114 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 740 2630 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 2600 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 2570 0 1 {name=l117 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1120 2600 0 0 {name=l118 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 1160 2630 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 2600 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 2570 0 1 {name=l121 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 1540 2600 0 0 {name=l122 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 1580 2630 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 2600 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 2570 0 1 {name=l125 sig_type=std_logic lab=GU}
C {lab_pin.sym} 1960 2600 0 0 {name=l126 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 2000 2630 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 2600 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 2570 0 1 {name=l129 sig_type=std_logic lab=GL}
C {lab_pin.sym} 2380 2600 0 0 {name=l130 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 2420 2630 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 2600 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2840 2570 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 2600 0 0 {name=l134 sig_type=std_logic lab=CAL_BUF}
C {lab_pin.sym} 2840 2630 0 1 {name=l135 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2840 2600 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3260 2570 0 1 {name=l137 sig_type=std_logic lab=LT}
C {lab_pin.sym} 3220 2600 0 0 {name=l138 sig_type=std_logic lab=STB_B}
C {lab_pin.sym} 3260 2630 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3260 2600 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 1100 0 0 {name=MPBLEED l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 1100 0 0 {name=l141 lab=PB}
C {lab_pin.sym} 2080 1070 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 2080 1100 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 2080 1130 0 1 {name=l144 lab=GP}
T {bleed: holds GP at VDD
until the copy passes
a few hundred nA} 1880 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2000 0 0 {name=MSNB l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 2000 0 0 {name=l145 lab=CAL_BUF}
C {lab_pin.sym} 1720 1970 0 1 {name=l146 lab=VNB}
C {lab_pin.sym} 1720 2030 0 1 {name=l147 lab=VNBL}
C {lab_pin.sym} 1720 2000 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2000 0 0 {name=MSREP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 2000 0 0 {name=l149 lab=CAL_B}
C {lab_pin.sym} 2120 1970 0 1 {name=l150 lab=VNBL}
C {lab_pin.sym} 2120 2030 0 1 {name=l151 lab=VREP}
C {lab_pin.sym} 2120 2000 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2160 0 0 {name=MRB l=18u w=2.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 2160 0 0 {name=l202 lab=VNB}
C {lab_pin.sym} 2520 2130 0 1 {name=l203 lab=RP}
C {lab_pin.sym} 2520 2190 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 2520 2160 0 1 {name=l205 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2000 0 0 {name=MRP l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 2000 0 0 {name=l206 lab=RP}
C {lab_pin.sym} 2520 1970 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 2520 2030 0 1 {name=l208 lab=RP}
C {lab_pin.sym} 2520 2000 0 1 {name=l209 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 2000 0 0 {name=MRPC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 2000 0 0 {name=l210 lab=RP}
C {lab_pin.sym} 2920 1970 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 2920 2030 0 1 {name=l212 lab=VREP}
C {lab_pin.sym} 2920 2000 0 1 {name=l213 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 2160 0 0 {name=MRD l=18u w=2.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 2160 0 0 {name=l214 lab=VREP}
C {lab_pin.sym} 2920 2130 0 1 {name=l215 lab=VREP}
C {lab_pin.sym} 2920 2190 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 2920 2160 0 1 {name=l217 lab=VSS}
T {SINK GATE} 1680 1880 0 0 0.4 0.4 {}
T {passes VNB in calibration, wide so
that the sink's channel charge at CAL
rising reaches VNB at once} 1760 2050 0 0 0.2 0.2 {}
T {replica while CAL low: its channel
charge at CAL falling goes here, and
VNBL meets VNB within mV at CAL rising} 2160 2050 0 0 0.2 0.2 {}
T {four sink units at 1 uA} 2560 2220 0 0 0.2 0.2 {}
T {copies the sink's own density} 2960 2220 0 0 0.2 0.2 {}
