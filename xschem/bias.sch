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
T {true phase for the switches} 1360 365 0 0 0.2 0.2 {}
T {PMOS 2x for even edges} 1780 365 0 0 0.2 0.2 {}
T {estimated wire load} 100 565 0 0 0.2 0.2 {}
T {input inverter, minimum size} 520 565 0 0 0.2 0.2 {}
T {PMOS 2x for even edges} 940 565 0 0 0.2 0.2 {}
T {true phase for the switches} 1360 565 0 0 0.2 0.2 {}
T {PMOS 2x for even edges} 1780 565 0 0 0.2 0.2 {}
T {estimated wire load} 100 765 0 0 0.2 0.2 {}
T {input inverter, minimum size} 520 765 0 0 0.2 0.2 {}
T {PMOS 2x for even edges} 940 765 0 0 0.2 0.2 {}
T {true phase for the switches} 1360 765 0 0 0.2 0.2 {}
T {PMOS 2x for even edges} 1780 765 0 0 0.2 0.2 {}
T {estimated wire load} 100 965 0 0 0.2 0.2 {}
T {input inverter, minimum size} 520 965 0 0 0.2 0.2 {}
T {PMOS 2x for even edges} 940 965 0 0 0.2 0.2 {}
T {true phase for the switches} 1360 965 0 0 0.2 0.2 {}
T {PMOS 2x for even edges} 1780 965 0 0 0.2 0.2 {}
T {estimated wire load} 100 1165 0 0 0.2 0.2 {}
T {input inverter, minimum size} 520 1165 0 0 0.2 0.2 {}
T {PMOS 2x for even edges} 940 1165 0 0 0.2 0.2 {}
T {true phase for the switches} 1360 1165 0 0 0.2 0.2 {}
T {PMOS 2x for even edges} 1780 1165 0 0 0.2 0.2 {}
T {estimated wire load} 100 1365 0 0 0.2 0.2 {}
T {input inverter, minimum size} 520 1365 0 0 0.2 0.2 {}
T {PMOS 2x for even edges} 940 1365 0 0 0.2 0.2 {}
T {true phase for the switches} 1360 1365 0 0 0.2 0.2 {}
T {PMOS 2x for even edges} 1780 1365 0 0 0.2 0.2 {}
T {CASCODE GATE SWITCHES} -40 1480 0 0 0.4 0.4 {}
T {pass gate to VNC} 100 1665 0 0 0.2 0.2 {}
T {pass gate to VNC} 520 1665 0 0 0.2 0.2 {}
T {leg off: gate to VSS} 940 1665 0 0 0.2 0.2 {}
T {pass gate to VNC} 100 1865 0 0 0.2 0.2 {}
T {pass gate to VNC} 520 1865 0 0 0.2 0.2 {}
T {leg off: gate to VSS} 940 1865 0 0 0.2 0.2 {}
T {pass gate to VNC} 100 2065 0 0 0.2 0.2 {}
T {pass gate to VNC} 520 2065 0 0 0.2 0.2 {}
T {leg off: gate to VSS} 940 2065 0 0 0.2 0.2 {}
T {pass gate to VNC} 100 2265 0 0 0.2 0.2 {}
T {pass gate to VNC} 520 2265 0 0 0.2 0.2 {}
T {leg off: gate to VSS} 940 2265 0 0 0.2 0.2 {}
T {pass gate to VNC} 100 2465 0 0 0.2 0.2 {}
T {pass gate to VNC} 520 2465 0 0 0.2 0.2 {}
T {leg off: gate to VSS} 940 2465 0 0 0.2 0.2 {}
T {pass gate to VNC} 100 2665 0 0 0.2 0.2 {}
T {pass gate to VNC} 520 2665 0 0 0.2 0.2 {}
T {leg off: gate to VSS} 940 2665 0 0 0.2 0.2 {}
T {half step on while CAL low} 100 2865 0 0 0.2 0.2 {}
T {pass gate to VNC} 520 2865 0 0 0.2 0.2 {}
T {off during CAL} 940 2865 0 0 0.2 0.2 {}
T {24 units = 6 uA} 310 3590 0 0 0.2 0.2 {}
T {cascode at unit
density} 310 3490 0 0 0.2 0.2 {}
T {8 units} 630 3590 0 0 0.2 0.2 {}
T {cascode switched
at its gate} 630 3490 0 0 0.2 0.2 {}
T {4 units} 950 3590 0 0 0.2 0.2 {}
T {cascode switched
at its gate} 950 3490 0 0 0.2 0.2 {}
T {2 units} 1270 3590 0 0 0.2 0.2 {}
T {cascode switched
at its gate} 1270 3490 0 0 0.2 0.2 {}
T {1 unit} 1590 3590 0 0 0.2 0.2 {}
T {cascode switched
at its gate} 1590 3490 0 0 0.2 0.2 {}
T {2 units in series =
1/2 unit} 1910 3590 0 0 0.2 0.2 {}
T {2 units in series =
1/2 unit} 1910 3690 0 0 0.2 0.2 {}
T {cascode at unit
density} 1910 3490 0 0 0.2 0.2 {}
T {4 units in series =
1/4 unit} 2230 3590 0 0 0.2 0.2 {}
T {4 units in series =
1/4 unit} 2230 3690 0 0 0.2 0.2 {}
T {4 units in series =
1/4 unit} 2230 3790 0 0 0.2 0.2 {}
T {4 units in series =
1/4 unit} 2230 3890 0 0 0.2 0.2 {}
T {cascode at unit
density} 2230 3490 0 0 0.2 0.2 {}
T {8 units in series =
half step} 2550 3590 0 0 0.2 0.2 {}
T {8 units in series =
half step} 2550 3690 0 0 0.2 0.2 {}
T {8 units in series =
half step} 2550 3790 0 0 0.2 0.2 {}
T {8 units in series =
half step} 2550 3890 0 0 0.2 0.2 {}
T {8 units in series =
half step} 2550 3990 0 0 0.2 0.2 {}
T {8 units in series =
half step} 2550 4090 0 0 0.2 0.2 {}
T {8 units in series =
half step} 2550 4190 0 0 0.2 0.2 {}
T {8 units in series =
half step} 2550 4290 0 0 0.2 0.2 {}
T {cascode at unit
density} 2550 3490 0 0 0.2 0.2 {}
T {IREF INPUT} -600 3100 0 0 0.4 0.4 {}
T {IB SINK, FIXED 96 OF 128} 140 3100 0 0 0.4 0.4 {}
T {IB SINK, TRIM LEGS} 560 3100 0 0 0.4 0.4 {}
T {12.5k: VDS of
the units 0.2
V at 8 uA} -380 3460 0 0 0.2 0.2 {}
T {2k, keeps VNC a port of
its own (no current)} -20 3320 0 0 0.2 0.2 {}
T {cascode 0.25 uA per um,
same density everywhere} -480 3650 0 1 0.2 0.2 {}
T {32 units of 0.6u x 18u,
0.25 uA each, 0.2% ratio
sigma} -320 3730 0 0 0.2 0.2 {}
T {VREF AND RSH} -440 4520 0 0 0.4 0.4 {}
T {1 pF: VREF follows
VDD, 50 ns settling} -390 4800 0 0 0.2 0.2 {}
T {50k: 0.2 V at 4 uA,
tracks the array's
rppd} -150 4800 0 0 0.2 0.2 {}
T {cascode at unit
density} 150 4830 0 0 0.2 0.2 {}
T {16 units = 4 uA} 150 4930 0 0 0.2 0.2 {}
T {20k shunt bounds the
servo_ref plant gain} 470 4690 0 0 0.2 0.2 {}
T {NB} -440 5120 0 0 0.4 0.4 {}
T {PMOS diode, long for
copy accuracy} 70 5290 0 0 0.2 0.2 {}
T {cascode at unit
density} 70 5430 0 0 0.2 0.2 {}
T {9 units = 2.25 uA, 1
uA per user device at
VDS 0.15 V} 70 5530 0 0 0.2 0.2 {}
T {2.25 uA into the NB
diode} 470 5290 0 0 0.2 0.2 {}
T {two fingers of the 1u x
1u user device at 1 uA} 470 5530 0 0 0.2 0.2 {}
T {VCM BUFFER, ON WHILE CAL HIGH} -680 5720 0 0 0.4 0.4 {}
T {pass gate to VNC} -570 6100 0 0 0.2 0.2 {}
T {pass gate to VNC} -330 6040 0 0 0.2 0.2 {}
T {off while CAL low} -90 6040 0 0 0.2 0.2 {}
T {PMOS diode 2
uA} 150 5890 0 0 0.2 0.2 {}
T {holds the mirror
off while CAL
low} 430 5870 0 0 0.2 0.2 {}
T {cascode at unit
density} 150 6040 0 0 0.2 0.2 {}
T {8 units = 2 uA} 150 6200 0 0 0.2 0.2 {}
T {divider switch, 1%
of the divider} 670 5880 0 0 0.2 0.2 {}
T {72k, VCM = 0.4
VDD} 490 5990 0 1 0.2 0.2 {}
T {48k, 10 uA
only during
CAL} 490 6090 0 1 0.2 0.2 {}
T {tail 4 uA} 990 5890 0 0 0.2 0.2 {}
T {input pair 2 uA
each} 1020 6100 0 0 0.2 0.2 {}
T {input pair,
feedback side} 770 5940 0 1 0.2 0.2 {}
T {mirror load 2 uA} 820 6280 0 1 0.2 0.2 {}
T {mirror load 2 uA} 1020 6280 0 0 0.2 0.2 {}
T {1.4 pF Miller capacitor,
crossover 2 to 4 MHz} 1230 5990 0 0 0.2 0.2 {}
T {5k nulling
resistor} 1230 6200 0 0 0.2 0.2 {}
T {48 uA, so MNCS keeps 32 uA and
its output pole while sourcing 16 uA} 1470 5890 0 0 0.2 0.2 {}
T {second stage 48 uA, 24x
the load density} 1420 6280 0 0 0.2 0.2 {}
T {holds VCM at VSS while CAL low} 340 6545 0 0 0.2 0.2 {}
T {buffer tail defined while off} 760 6545 0 0 0.2 0.2 {}
T {output gate off while CAL low} 1180 6545 0 0 0.2 0.2 {}
T {mirror gate defined while off} 1600 6545 0 0 0.2 0.2 {}
N -800 90 60 90 {}
N -800 290 60 290 {}
N -800 490 60 490 {}
N -800 690 60 690 {}
N -800 890 60 890 {}
N -800 1090 60 1090 {}
N -800 1290 60 1290 {}
N -800 3440 -460 3440 {}
N -460 3440 -400 3440 {}
N -400 3440 -160 3440 {}
N -160 3370 -160 3440 {}
N -400 3440 -400 3470 {}
N -460 3440 -460 3600 {}
N -460 3600 -440 3600 {}
N -400 3530 -400 3550 {}
N -400 3550 -400 3570 {}
N -400 3550 -340 3550 {}
N -340 3550 -340 3700 {}
N -360 3700 -340 3700 {}
N -340 3550 -280 3550 {}
N -280 3180 -280 3550 {}
N -280 3180 2700 3180 {}
N -400 3630 -400 3670 {}
N -400 3600 -390 3600 {}
N -390 3600 -390 3640 {}
N -400 3730 -400 4400 {}
N -410 3700 -400 3700 {}
N -410 3700 -410 4400 {}
N -160 3220 -160 3310 {}
N -160 3220 180 3220 {}
N 180 3220 2700 3220 {}
N 180 3220 180 3500 {}
N 180 3500 200 3500 {}
N 240 3400 240 3470 {}
N 240 3500 250 3500 {}
N 240 3530 240 3570 {}
N 180 3600 200 3600 {}
N 240 3600 250 3600 {}
N 180 3560 180 3600 {}
N 240 3630 240 4400 {}
N 250 3600 250 4400 {}
N 560 3400 560 3470 {}
N 560 3500 570 3500 {}
N 560 3530 560 3570 {}
N 500 3600 520 3600 {}
N 560 3600 570 3600 {}
N 500 3560 500 3600 {}
N 560 3630 560 4400 {}
N 570 3600 570 4400 {}
N 880 3400 880 3470 {}
N 880 3500 890 3500 {}
N 880 3530 880 3570 {}
N 820 3600 840 3600 {}
N 880 3600 890 3600 {}
N 820 3560 820 3600 {}
N 880 3630 880 4400 {}
N 890 3600 890 4400 {}
N 1200 3400 1200 3470 {}
N 1200 3500 1210 3500 {}
N 1200 3530 1200 3570 {}
N 1140 3600 1160 3600 {}
N 1200 3600 1210 3600 {}
N 1140 3560 1140 3600 {}
N 1200 3630 1200 4400 {}
N 1210 3600 1210 4400 {}
N 1520 3400 1520 3470 {}
N 1520 3500 1530 3500 {}
N 1520 3530 1520 3570 {}
N 1460 3600 1480 3600 {}
N 1520 3600 1530 3600 {}
N 1460 3560 1460 3600 {}
N 1520 3630 1520 4400 {}
N 1530 3600 1530 4400 {}
N 1840 3400 1840 3470 {}
N 1840 3500 1850 3500 {}
N 1840 3530 1840 3570 {}
N 1780 3600 1800 3600 {}
N 1840 3600 1850 3600 {}
N 1840 3630 1840 3670 {}
N 1780 3700 1800 3700 {}
N 1840 3700 1850 3700 {}
N 1780 3600 1780 3700 {}
N 1840 3730 1840 4400 {}
N 1850 3700 1850 4400 {}
N 2160 3400 2160 3470 {}
N 2160 3500 2170 3500 {}
N 2160 3530 2160 3570 {}
N 2100 3600 2120 3600 {}
N 2160 3600 2170 3600 {}
N 2160 3630 2160 3670 {}
N 2100 3700 2120 3700 {}
N 2160 3700 2170 3700 {}
N 2160 3730 2160 3770 {}
N 2100 3800 2120 3800 {}
N 2160 3800 2170 3800 {}
N 2160 3830 2160 3870 {}
N 2100 3900 2120 3900 {}
N 2160 3900 2170 3900 {}
N 2100 3800 2100 3900 {}
N 2160 3930 2160 4400 {}
N 2170 3900 2170 4400 {}
N 2480 3400 2480 3470 {}
N 2480 3500 2490 3500 {}
N 2480 3530 2480 3570 {}
N 2420 3600 2440 3600 {}
N 2480 3600 2490 3600 {}
N 2480 3630 2480 3670 {}
N 2420 3700 2440 3700 {}
N 2480 3700 2490 3700 {}
N 2480 3730 2480 3770 {}
N 2420 3800 2440 3800 {}
N 2480 3800 2490 3800 {}
N 2480 3830 2480 3870 {}
N 2420 3900 2440 3900 {}
N 2480 3900 2490 3900 {}
N 2480 3930 2480 3970 {}
N 2420 4000 2440 4000 {}
N 2480 4000 2490 4000 {}
N 2480 4030 2480 4070 {}
N 2420 4100 2440 4100 {}
N 2480 4100 2490 4100 {}
N 2480 4130 2480 4170 {}
N 2420 4200 2440 4200 {}
N 2480 4200 2490 4200 {}
N 2480 4230 2480 4270 {}
N 2420 4300 2440 4300 {}
N 2480 4300 2490 4300 {}
N 2420 4200 2420 4300 {}
N 2480 4330 2480 4400 {}
N 2490 4300 2490 4400 {}
N 240 3400 560 3400 {}
N 560 3400 880 3400 {}
N 880 3400 1200 3400 {}
N 1200 3400 1520 3400 {}
N 1520 3400 1840 3400 {}
N 1840 3400 2160 3400 {}
N 2160 3400 2480 3400 {}
N 2480 3400 2700 3400 {}
N -480 4400 -410 4400 {}
N -410 4400 -400 4400 {}
N -400 4400 240 4400 {}
N 240 4400 250 4400 {}
N 250 4400 560 4400 {}
N 560 4400 570 4400 {}
N 570 4400 880 4400 {}
N 880 4400 890 4400 {}
N 890 4400 1200 4400 {}
N 1200 4400 1210 4400 {}
N 1210 4400 1520 4400 {}
N 1520 4400 1530 4400 {}
N 1530 4400 1840 4400 {}
N 1840 4400 1850 4400 {}
N 1850 4400 2160 4400 {}
N 2160 4400 2170 4400 {}
N 2170 4400 2480 4400 {}
N 2480 4400 2490 4400 {}
N -400 4600 -400 4670 {}
N -160 4600 -160 4670 {}
N -400 4730 -400 4770 {}
N -160 4730 -160 4770 {}
N -400 4770 -160 4770 {}
N -160 4770 80 4770 {}
N 80 4770 400 4770 {}
N 400 4770 2700 4770 {}
N 80 4770 80 4810 {}
N 80 4870 80 4910 {}
N 400 4760 400 4770 {}
N 400 4660 400 4700 {}
N 80 4840 90 4840 {}
N 90 4840 90 4940 {}
N 80 4970 80 5040 {}
N 80 4940 90 4940 {}
N 90 4940 90 5040 {}
N -800 4600 -400 4600 {}
N -400 4600 -160 4600 {}
N -800 5040 80 5040 {}
N 80 5040 90 5040 {}
N 0 5200 0 5270 {}
N 0 5300 10 5300 {}
N 10 5200 10 5300 {}
N 400 5200 400 5270 {}
N 400 5300 410 5300 {}
N 410 5200 410 5300 {}
N -40 5300 -40 5350 {}
N -40 5350 0 5350 {}
N 0 5330 0 5350 {}
N 0 5350 0 5410 {}
N 0 5350 340 5350 {}
N 340 5300 340 5350 {}
N 340 5300 360 5300 {}
N 0 5470 0 5510 {}
N 0 5440 10 5440 {}
N 10 5440 10 5540 {}
N 0 5570 0 5640 {}
N 0 5540 10 5540 {}
N 10 5540 10 5640 {}
N 400 5330 400 5420 {}
N 400 5480 400 5510 {}
N 360 5480 360 5540 {}
N 360 5480 400 5480 {}
N 400 5420 2700 5420 {}
N 400 5570 400 5640 {}
N 400 5540 410 5540 {}
N 410 5540 410 5640 {}
N -800 5200 0 5200 {}
N 0 5200 10 5200 {}
N 10 5200 400 5200 {}
N 400 5200 410 5200 {}
N -800 5640 0 5640 {}
N 0 5640 10 5640 {}
N 10 5640 400 5640 {}
N 400 5640 410 5640 {}
N -640 6070 -630 6070 {}
N -630 6030 -630 6070 {}
N -640 6010 -640 6040 {}
N -400 6010 -400 6040 {}
N -160 6010 -160 6040 {}
N -640 6010 -400 6010 {}
N -400 6010 -160 6010 {}
N -640 6100 -640 6150 {}
N -400 6100 -400 6150 {}
N -720 6150 -640 6150 {}
N -640 6150 -400 6150 {}
N -400 6070 -390 6070 {}
N -390 6070 -390 6340 {}
N -160 6100 -160 6340 {}
N -160 6070 -150 6070 {}
N -150 6070 -150 6340 {}
N -160 6010 20 6010 {}
N 20 6010 20 6070 {}
N 20 6070 40 6070 {}
N 80 5800 80 5870 {}
N 80 5900 90 5900 {}
N 90 5800 90 5900 {}
N 360 5800 360 5870 {}
N 360 5900 370 5900 {}
N 370 5800 370 5900 {}
N 40 5900 40 5950 {}
N 40 5950 80 5950 {}
N 80 5930 80 5950 {}
N 80 5950 80 6040 {}
N 80 5950 360 5950 {}
N 360 5930 360 5950 {}
N 80 6100 80 6200 {}
N 80 6070 90 6070 {}
N 90 6070 90 6230 {}
N 80 6260 80 6340 {}
N 80 6230 90 6230 {}
N 90 6230 90 6340 {}
N 600 5800 600 5870 {}
N 600 5900 610 5900 {}
N 610 5800 610 5900 {}
N 600 5930 600 5970 {}
N 600 6030 600 6050 {}
N 600 6050 600 6070 {}
N 600 6130 600 6340 {}
N 920 5800 920 5870 {}
N 920 5900 930 5900 {}
N 930 5800 930 5900 {}
N 920 5930 920 6010 {}
N 840 6010 840 6040 {}
N 1000 6010 1000 6040 {}
N 840 6010 850 6010 {}
N 850 6010 920 6010 {}
N 920 6010 1000 6010 {}
N 1000 6010 1010 6010 {}
N 840 6070 850 6070 {}
N 850 6010 850 6070 {}
N 1000 6070 1010 6070 {}
N 1010 6010 1010 6070 {}
N 600 6050 660 6050 {}
N 660 6050 660 6150 {}
N 660 6150 940 6150 {}
N 940 6070 940 6150 {}
N 940 6070 960 6070 {}
N 780 5980 780 6070 {}
N 780 6070 800 6070 {}
N 840 6100 840 6180 {}
N 840 6180 840 6200 {}
N 880 6230 920 6230 {}
N 920 6230 960 6230 {}
N 920 6180 920 6230 {}
N 840 6180 920 6180 {}
N 1000 6100 1000 6150 {}
N 1000 6150 1000 6200 {}
N 840 6260 840 6340 {}
N 830 6230 840 6230 {}
N 830 6230 830 6340 {}
N 1000 6260 1000 6340 {}
N 1000 6230 1010 6230 {}
N 1010 6230 1010 6340 {}
N 1160 6040 1160 6070 {}
N 1160 6130 1160 6150 {}
N 1000 6150 1160 6150 {}
N 1160 6150 1340 6150 {}
N 1340 6150 1340 6230 {}
N 1340 6230 1360 6230 {}
N 1400 5800 1400 5870 {}
N 1400 5900 1410 5900 {}
N 1410 5800 1410 5900 {}
N 1400 6260 1400 6340 {}
N 1400 6230 1410 6230 {}
N 1410 6230 1410 6340 {}
N 1400 5930 1400 5980 {}
N 1400 5980 1400 6200 {}
N 780 5980 1400 5980 {}
N 1400 5980 2700 5980 {}
N -800 5800 80 5800 {}
N 80 5800 90 5800 {}
N 90 5800 360 5800 {}
N 360 5800 370 5800 {}
N 370 5800 600 5800 {}
N 600 5800 610 5800 {}
N 610 5800 920 5800 {}
N 920 5800 930 5800 {}
N 930 5800 1400 5800 {}
N 1400 5800 1410 5800 {}
N -800 6340 -390 6340 {}
N -390 6340 -160 6340 {}
N -160 6340 -150 6340 {}
N -150 6340 80 6340 {}
N 80 6340 90 6340 {}
N 90 6340 600 6340 {}
N 600 6340 830 6340 {}
N 830 6340 840 6340 {}
N 840 6340 1000 6340 {}
N 1000 6340 1010 6340 {}
N 1010 6340 1400 6340 {}
N 1400 6340 1410 6340 {}
N 250 3500 250 3600 {}
N 570 3500 570 3600 {}
N 890 3500 890 3600 {}
N 1210 3500 1210 3600 {}
N 1530 3500 1530 3600 {}
N 1780 3560 1780 3600 {}
N 1850 3500 1850 3600 {}
N 1850 3600 1850 3700 {}
N 2100 3560 2100 3600 {}
N 2170 3500 2170 3600 {}
N 2100 3600 2100 3700 {}
N 2170 3600 2170 3700 {}
N 2100 3700 2100 3800 {}
N 2170 3700 2170 3800 {}
N 2170 3800 2170 3900 {}
N 2420 3560 2420 3600 {}
N 2490 3500 2490 3600 {}
N 2420 3600 2420 3700 {}
N 2490 3600 2490 3700 {}
N 2420 3700 2420 3800 {}
N 2490 3700 2490 3800 {}
N 2420 3800 2420 3900 {}
N 2490 3800 2490 3900 {}
N 2420 3900 2420 4000 {}
N 2490 3900 2490 4000 {}
N 2420 4000 2420 4100 {}
N 2490 4000 2490 4100 {}
N 2420 4100 2420 4200 {}
N 2490 4100 2490 4200 {}
N 2490 4200 2490 4300 {}
N 400 5420 400 5480 {}
C {iopin.sym} -800 4600 0 1 {name=p1 lab=VDD}
C {iopin.sym} -800 5040 0 1 {name=p2 lab=VSS}
C {ipin.sym} -800 3440 0 0 {name=p3 lab=IREF}
C {ipin.sym} -800 90 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -800 290 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -800 490 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -800 690 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} -800 890 0 0 {name=p8 lab=TRIM4}
C {ipin.sym} -800 1090 0 0 {name=p9 lab=TRIM5}
C {ipin.sym} -800 1290 0 0 {name=p10 lab=CAL}
C {iopin.sym} 2700 3400 0 0 {name=p11 lab=RD}
C {opin.sym} 2700 4770 0 0 {name=p12 lab=VREF}
C {opin.sym} 2700 5420 0 0 {name=p13 lab=NB}
C {opin.sym} 2700 3180 0 0 {name=p14 lab=VNB}
C {opin.sym} 2700 3220 0 0 {name=p15 lab=VNC}
C {opin.sym} 2700 5980 0 0 {name=p16 lab=VCM}
C {capa.sym} 60 120 0 0 {name=CTRIM0 m=1 value=20f}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 120 0 0 {name=MINATRIM0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=MINATRIM0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 120 0 0 {name=MINBTRIM0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 120 0 0 {name=MINBTRIM0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 60 320 0 0 {name=CTRIM1 m=1 value=20f}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 320 0 0 {name=MINATRIM1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=MINATRIM1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 320 0 0 {name=MINBTRIM1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 320 0 0 {name=MINBTRIM1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 60 520 0 0 {name=CTRIM2 m=1 value=20f}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 520 0 0 {name=MINATRIM2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=MINATRIM2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 520 0 0 {name=MINBTRIM2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 520 0 0 {name=MINBTRIM2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 60 720 0 0 {name=CTRIM3 m=1 value=20f}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 720 0 0 {name=MINATRIM3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 720 0 0 {name=MINATRIM3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 720 0 0 {name=MINBTRIM3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 720 0 0 {name=MINBTRIM3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 60 920 0 0 {name=CTRIM4 m=1 value=20f}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 920 0 0 {name=MINATRIM4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 920 0 0 {name=MINATRIM4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 920 0 0 {name=MINBTRIM4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 920 0 0 {name=MINBTRIM4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 60 1120 0 0 {name=CTRIM5 m=1 value=20f}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1120 0 0 {name=MINATRIM5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1120 0 0 {name=MINATRIM5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1120 0 0 {name=MINBTRIM5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1120 0 0 {name=MINBTRIM5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 60 1320 0 0 {name=CCAL m=1 value=20f}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1320 0 0 {name=MINACALN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1320 0 0 {name=MINACALP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1320 0 0 {name=MINBCALN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1320 0 0 {name=MINBCALP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -400 3500 0 1 {name=RNC w=1e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -160 3340 2 1 {name=RISO w=1e-6 l=8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 3600 0 0 {name=MCIN l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 3700 0 1 {name=MBIN l=18u w=19.2u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3500 0 0 {name=MCF l=1u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3600 0 0 {name=MBF l=18u w=14.4u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 3500 0 0 {name=MCT5 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 3600 0 0 {name=MBT5 l=18u w=4.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 3500 0 0 {name=MCT4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 3600 0 0 {name=MBT4 l=18u w=2.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 3500 0 0 {name=MCT3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 3600 0 0 {name=MBT3 l=18u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3500 0 0 {name=MCT2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3600 0 0 {name=MBT2 l=18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 3500 0 0 {name=MCT1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 3600 0 0 {name=MBT1_2 l=18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 3700 0 0 {name=MBT1_1 l=18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 3500 0 0 {name=MCT0 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 3600 0 0 {name=MBT0_4 l=18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 3700 0 0 {name=MBT0_3 l=18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 3800 0 0 {name=MBT0_2 l=18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 3900 0 0 {name=MBT0_1 l=18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 3500 0 0 {name=MCH l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 3600 0 0 {name=MBH_8 l=18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 3700 0 0 {name=MBH_7 l=18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 3800 0 0 {name=MBH_6 l=18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 3900 0 0 {name=MBH_5 l=18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 4000 0 0 {name=MBH_4 l=18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 4100 0 0 {name=MBH_3 l=18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 4200 0 0 {name=MBH_2 l=18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 4300 0 0 {name=MBH_1 l=18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1620 0 0 {name=MSN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1620 0 0 {name=MSP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1620 0 0 {name=MSD0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1820 0 0 {name=MSN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1820 0 0 {name=MSP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1820 0 0 {name=MSD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 2020 0 0 {name=MSN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2020 0 0 {name=MSP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2020 0 0 {name=MSD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 2220 0 0 {name=MSN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2220 0 0 {name=MSP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2220 0 0 {name=MSD3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 2420 0 0 {name=MSN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2420 0 0 {name=MSP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2420 0 0 {name=MSD4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 2620 0 0 {name=MSN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2620 0 0 {name=MSP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2620 0 0 {name=MSD5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 2820 0 0 {name=MSNH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2820 0 0 {name=MSPH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2820 0 0 {name=MSDH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -160 4700 0 0 {name=RVREF w=1e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 4840 0 0 {name=MCV l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 4940 0 0 {name=MBV l=18u w=9.6u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -400 4700 2 0 {name=CVREF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 4730 0 0 {name=RSH w=1e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 5440 0 0 {name=MCP l=1u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 5540 0 0 {name=MBP l=18u w=5.4u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 5300 0 0 {name=MPD l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 5300 0 0 {name=MPNB l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 5540 0 0 {name=MNB l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 6070 0 0 {name=MSNV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 6070 2 1 {name=MSPV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 6070 0 0 {name=MSDV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 6070 0 0 {name=MCQ l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 6230 0 0 {name=MBQ l=18u w=4.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 5900 0 0 {name=MPQ l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 5900 0 0 {name=MPQOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 5900 0 0 {name=MSDIV l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 600 6000 0 0 {name=RTOP w=0.5e-6 l=138e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 6100 0 0 {name=RBOT w=0.5e-6 l=92e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 5900 0 0 {name=MPT l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 6070 0 0 {name=MPA l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 6070 0 0 {name=MPB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 6230 0 1 {name=MNLB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 6230 0 0 {name=MNLA l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 6230 0 0 {name=MNCS l=1u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 5900 0 0 {name=MPL l=2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 6010 0 0 {name=CC model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1160 6100 0 0 {name=RZ w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 6500 0 0 {name=MOFFVCM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 6500 0 0 {name=MOFFTV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 6500 0 0 {name=MOFFOA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 6500 0 0 {name=MOFFOB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 150 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 90 0 1 {name=l2 sig_type=std_logic lab=TRIM0_B}
C {lab_pin.sym} 460 120 0 0 {name=l3 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 500 150 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 120 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 150 0 1 {name=l6 sig_type=std_logic lab=TRIM0_B}
C {lab_pin.sym} 880 120 0 0 {name=l7 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 920 90 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 120 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 90 0 1 {name=l10 sig_type=std_logic lab=TRIM0_BUF}
C {lab_pin.sym} 1300 120 0 0 {name=l11 sig_type=std_logic lab=TRIM0_B}
C {lab_pin.sym} 1340 150 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 120 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 150 0 1 {name=l14 sig_type=std_logic lab=TRIM0_BUF}
C {lab_pin.sym} 1720 120 0 0 {name=l15 sig_type=std_logic lab=TRIM0_B}
C {lab_pin.sym} 1760 90 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 120 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 350 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 290 0 1 {name=l19 sig_type=std_logic lab=TRIM1_B}
C {lab_pin.sym} 460 320 0 0 {name=l20 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 500 350 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 320 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 350 0 1 {name=l23 sig_type=std_logic lab=TRIM1_B}
C {lab_pin.sym} 880 320 0 0 {name=l24 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 920 290 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 320 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 290 0 1 {name=l27 sig_type=std_logic lab=TRIM1_BUF}
C {lab_pin.sym} 1300 320 0 0 {name=l28 sig_type=std_logic lab=TRIM1_B}
C {lab_pin.sym} 1340 350 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 320 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 350 0 1 {name=l31 sig_type=std_logic lab=TRIM1_BUF}
C {lab_pin.sym} 1720 320 0 0 {name=l32 sig_type=std_logic lab=TRIM1_B}
C {lab_pin.sym} 1760 290 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 320 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 550 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 490 0 1 {name=l36 sig_type=std_logic lab=TRIM2_B}
C {lab_pin.sym} 460 520 0 0 {name=l37 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 500 550 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 520 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 550 0 1 {name=l40 sig_type=std_logic lab=TRIM2_B}
C {lab_pin.sym} 880 520 0 0 {name=l41 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 920 490 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 520 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 490 0 1 {name=l44 sig_type=std_logic lab=TRIM2_BUF}
C {lab_pin.sym} 1300 520 0 0 {name=l45 sig_type=std_logic lab=TRIM2_B}
C {lab_pin.sym} 1340 550 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 520 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 550 0 1 {name=l48 sig_type=std_logic lab=TRIM2_BUF}
C {lab_pin.sym} 1720 520 0 0 {name=l49 sig_type=std_logic lab=TRIM2_B}
C {lab_pin.sym} 1760 490 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 520 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 750 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 690 0 1 {name=l53 sig_type=std_logic lab=TRIM3_B}
C {lab_pin.sym} 460 720 0 0 {name=l54 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 500 750 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 720 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 750 0 1 {name=l57 sig_type=std_logic lab=TRIM3_B}
C {lab_pin.sym} 880 720 0 0 {name=l58 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 920 690 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 720 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 690 0 1 {name=l61 sig_type=std_logic lab=TRIM3_BUF}
C {lab_pin.sym} 1300 720 0 0 {name=l62 sig_type=std_logic lab=TRIM3_B}
C {lab_pin.sym} 1340 750 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 720 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 750 0 1 {name=l65 sig_type=std_logic lab=TRIM3_BUF}
C {lab_pin.sym} 1720 720 0 0 {name=l66 sig_type=std_logic lab=TRIM3_B}
C {lab_pin.sym} 1760 690 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 720 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 950 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 890 0 1 {name=l70 sig_type=std_logic lab=TRIM4_B}
C {lab_pin.sym} 460 920 0 0 {name=l71 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 500 950 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 920 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 950 0 1 {name=l74 sig_type=std_logic lab=TRIM4_B}
C {lab_pin.sym} 880 920 0 0 {name=l75 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 920 890 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 920 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 890 0 1 {name=l78 sig_type=std_logic lab=TRIM4_BUF}
C {lab_pin.sym} 1300 920 0 0 {name=l79 sig_type=std_logic lab=TRIM4_B}
C {lab_pin.sym} 1340 950 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 920 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 950 0 1 {name=l82 sig_type=std_logic lab=TRIM4_BUF}
C {lab_pin.sym} 1720 920 0 0 {name=l83 sig_type=std_logic lab=TRIM4_B}
C {lab_pin.sym} 1760 890 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 920 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 1150 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1090 0 1 {name=l87 sig_type=std_logic lab=TRIM5_B}
C {lab_pin.sym} 460 1120 0 0 {name=l88 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 500 1150 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1120 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1150 0 1 {name=l91 sig_type=std_logic lab=TRIM5_B}
C {lab_pin.sym} 880 1120 0 0 {name=l92 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 920 1090 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1120 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 1090 0 1 {name=l95 sig_type=std_logic lab=TRIM5_BUF}
C {lab_pin.sym} 1300 1120 0 0 {name=l96 sig_type=std_logic lab=TRIM5_B}
C {lab_pin.sym} 1340 1150 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1120 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 1150 0 1 {name=l99 sig_type=std_logic lab=TRIM5_BUF}
C {lab_pin.sym} 1720 1120 0 0 {name=l100 sig_type=std_logic lab=TRIM5_B}
C {lab_pin.sym} 1760 1090 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 1120 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 1350 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1290 0 1 {name=l104 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 460 1320 0 0 {name=l105 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 500 1350 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1320 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1350 0 1 {name=l108 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 880 1320 0 0 {name=l109 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 920 1290 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1320 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 1290 0 1 {name=l112 sig_type=std_logic lab=CAL_BUF}
C {lab_pin.sym} 1300 1320 0 0 {name=l113 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 1340 1350 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1320 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 1350 0 1 {name=l116 sig_type=std_logic lab=CAL_BUF}
C {lab_pin.sym} 1720 1320 0 0 {name=l117 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 1760 1290 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 1320 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1590 0 1 {name=l120 sig_type=std_logic lab=CG0}
C {lab_pin.sym} 40 1620 0 0 {name=l121 sig_type=std_logic lab=TRIM0_BUF}
C {lab_pin.sym} 80 1650 0 1 {name=l122 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 80 1620 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1650 0 1 {name=l124 sig_type=std_logic lab=CG0}
C {lab_pin.sym} 460 1620 0 0 {name=l125 sig_type=std_logic lab=TRIM0_B}
C {lab_pin.sym} 500 1590 0 1 {name=l126 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 500 1620 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1590 0 1 {name=l128 sig_type=std_logic lab=CG0}
C {lab_pin.sym} 880 1620 0 0 {name=l129 sig_type=std_logic lab=TRIM0_B}
C {lab_pin.sym} 920 1650 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1620 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1790 0 1 {name=l132 sig_type=std_logic lab=CG1}
C {lab_pin.sym} 40 1820 0 0 {name=l133 sig_type=std_logic lab=TRIM1_BUF}
C {lab_pin.sym} 80 1850 0 1 {name=l134 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 80 1820 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1850 0 1 {name=l136 sig_type=std_logic lab=CG1}
C {lab_pin.sym} 460 1820 0 0 {name=l137 sig_type=std_logic lab=TRIM1_B}
C {lab_pin.sym} 500 1790 0 1 {name=l138 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 500 1820 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1790 0 1 {name=l140 sig_type=std_logic lab=CG1}
C {lab_pin.sym} 880 1820 0 0 {name=l141 sig_type=std_logic lab=TRIM1_B}
C {lab_pin.sym} 920 1850 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1820 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1990 0 1 {name=l144 sig_type=std_logic lab=CG2}
C {lab_pin.sym} 40 2020 0 0 {name=l145 sig_type=std_logic lab=TRIM2_BUF}
C {lab_pin.sym} 80 2050 0 1 {name=l146 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 80 2020 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 2050 0 1 {name=l148 sig_type=std_logic lab=CG2}
C {lab_pin.sym} 460 2020 0 0 {name=l149 sig_type=std_logic lab=TRIM2_B}
C {lab_pin.sym} 500 1990 0 1 {name=l150 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 500 2020 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1990 0 1 {name=l152 sig_type=std_logic lab=CG2}
C {lab_pin.sym} 880 2020 0 0 {name=l153 sig_type=std_logic lab=TRIM2_B}
C {lab_pin.sym} 920 2050 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2020 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 2190 0 1 {name=l156 sig_type=std_logic lab=CG3}
C {lab_pin.sym} 40 2220 0 0 {name=l157 sig_type=std_logic lab=TRIM3_BUF}
C {lab_pin.sym} 80 2250 0 1 {name=l158 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 80 2220 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 2250 0 1 {name=l160 sig_type=std_logic lab=CG3}
C {lab_pin.sym} 460 2220 0 0 {name=l161 sig_type=std_logic lab=TRIM3_B}
C {lab_pin.sym} 500 2190 0 1 {name=l162 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 500 2220 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2190 0 1 {name=l164 sig_type=std_logic lab=CG3}
C {lab_pin.sym} 880 2220 0 0 {name=l165 sig_type=std_logic lab=TRIM3_B}
C {lab_pin.sym} 920 2250 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2220 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 2390 0 1 {name=l168 sig_type=std_logic lab=CG4}
C {lab_pin.sym} 40 2420 0 0 {name=l169 sig_type=std_logic lab=TRIM4_BUF}
C {lab_pin.sym} 80 2450 0 1 {name=l170 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 80 2420 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 2450 0 1 {name=l172 sig_type=std_logic lab=CG4}
C {lab_pin.sym} 460 2420 0 0 {name=l173 sig_type=std_logic lab=TRIM4_B}
C {lab_pin.sym} 500 2390 0 1 {name=l174 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 500 2420 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2390 0 1 {name=l176 sig_type=std_logic lab=CG4}
C {lab_pin.sym} 880 2420 0 0 {name=l177 sig_type=std_logic lab=TRIM4_B}
C {lab_pin.sym} 920 2450 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2420 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 2590 0 1 {name=l180 sig_type=std_logic lab=CG5}
C {lab_pin.sym} 40 2620 0 0 {name=l181 sig_type=std_logic lab=TRIM5_BUF}
C {lab_pin.sym} 80 2650 0 1 {name=l182 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 80 2620 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 2650 0 1 {name=l184 sig_type=std_logic lab=CG5}
C {lab_pin.sym} 460 2620 0 0 {name=l185 sig_type=std_logic lab=TRIM5_B}
C {lab_pin.sym} 500 2590 0 1 {name=l186 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 500 2620 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2590 0 1 {name=l188 sig_type=std_logic lab=CG5}
C {lab_pin.sym} 880 2620 0 0 {name=l189 sig_type=std_logic lab=TRIM5_B}
C {lab_pin.sym} 920 2650 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2620 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 2790 0 1 {name=l192 sig_type=std_logic lab=CGH}
C {lab_pin.sym} 40 2820 0 0 {name=l193 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 80 2850 0 1 {name=l194 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 80 2820 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 2850 0 1 {name=l196 sig_type=std_logic lab=CGH}
C {lab_pin.sym} 460 2820 0 0 {name=l197 sig_type=std_logic lab=CAL_BUF}
C {lab_pin.sym} 500 2790 0 1 {name=l198 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 500 2820 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2790 0 1 {name=l200 sig_type=std_logic lab=CGH}
C {lab_pin.sym} 880 2820 0 0 {name=l201 sig_type=std_logic lab=CAL_BUF}
C {lab_pin.sym} 920 2850 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2820 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 3650 0 0 {name=l204 lab=NIN}
C {lab_pin.sym} -390 3640 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 240 3550 0 0 {name=l206 lab=NF}
C {lab_pin.sym} 180 3560 0 0 {name=l207 lab=VNB}
C {lab_pin.sym} 520 3500 0 0 {name=l208 lab=CG5}
C {lab_pin.sym} 560 3550 0 0 {name=l209 lab=NT5}
C {lab_pin.sym} 500 3560 0 0 {name=l210 lab=VNB}
C {lab_pin.sym} 840 3500 0 0 {name=l211 lab=CG4}
C {lab_pin.sym} 880 3550 0 0 {name=l212 lab=NT4}
C {lab_pin.sym} 820 3560 0 0 {name=l213 lab=VNB}
C {lab_pin.sym} 1160 3500 0 0 {name=l214 lab=CG3}
C {lab_pin.sym} 1200 3550 0 0 {name=l215 lab=NT3}
C {lab_pin.sym} 1140 3560 0 0 {name=l216 lab=VNB}
C {lab_pin.sym} 1480 3500 0 0 {name=l217 lab=CG2}
C {lab_pin.sym} 1520 3550 0 0 {name=l218 lab=NT2}
C {lab_pin.sym} 1460 3560 0 0 {name=l219 lab=VNB}
C {lab_pin.sym} 1800 3500 0 0 {name=l220 lab=CG1}
C {lab_pin.sym} 1840 3550 0 0 {name=l221 lab=NT1_2}
C {lab_pin.sym} 1840 3650 0 0 {name=l222 lab=NT1_1}
C {lab_pin.sym} 1780 3560 0 0 {name=l223 lab=VNB}
C {lab_pin.sym} 2120 3500 0 0 {name=l224 lab=CG0}
C {lab_pin.sym} 2160 3550 0 0 {name=l225 lab=NT0_4}
C {lab_pin.sym} 2160 3650 0 0 {name=l226 lab=NT0_3}
C {lab_pin.sym} 2160 3750 0 0 {name=l227 lab=NT0_2}
C {lab_pin.sym} 2160 3850 0 0 {name=l228 lab=NT0_1}
C {lab_pin.sym} 2100 3560 0 0 {name=l229 lab=VNB}
C {lab_pin.sym} 2440 3500 0 0 {name=l230 lab=CGH}
C {lab_pin.sym} 2480 3550 0 0 {name=l231 lab=NH_8}
C {lab_pin.sym} 2480 3650 0 0 {name=l232 lab=NH_7}
C {lab_pin.sym} 2480 3750 0 0 {name=l233 lab=NH_6}
C {lab_pin.sym} 2480 3850 0 0 {name=l234 lab=NH_5}
C {lab_pin.sym} 2480 3950 0 0 {name=l235 lab=NH_4}
C {lab_pin.sym} 2480 4050 0 0 {name=l236 lab=NH_3}
C {lab_pin.sym} 2480 4150 0 0 {name=l237 lab=NH_2}
C {lab_pin.sym} 2480 4250 0 0 {name=l238 lab=NH_1}
C {lab_pin.sym} 2420 3560 0 0 {name=l239 lab=VNB}
C {lab_pin.sym} -480 4400 0 0 {name=l240 lab=VSS}
C {lab_wire.sym} 0 3220 0 0 {name=l241 lab=VNC}
C {lab_wire.sym} 0 3180 0 0 {name=l242 lab=VNB}
C {lab_wire.sym} 400 3400 0 0 {name=l243 lab=RD}
C {lab_pin.sym} 80 4890 0 0 {name=l244 lab=NV}
C {lab_pin.sym} 400 4660 0 1 {name=l245 lab=RD}
C {lab_pin.sym} 40 4840 0 0 {name=l246 lab=VNC}
C {lab_pin.sym} 40 4940 0 0 {name=l247 lab=VNB}
C {lab_wire.sym} 240 4770 0 0 {name=l248 lab=VREF}
C {lab_wire.sym} 180 5350 0 0 {name=l249 lab=PD}
C {lab_pin.sym} 0 5490 0 0 {name=l250 lab=NP}
C {lab_pin.sym} -40 5440 0 0 {name=l251 lab=VNC}
C {lab_pin.sym} -40 5540 0 0 {name=l252 lab=VNB}
C {lab_pin.sym} -800 5200 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} -800 5640 0 0 {name=l254 lab=VSS}
C {lab_pin.sym} -680 6070 0 0 {name=l255 lab=CAL_B}
C {lab_pin.sym} -440 6070 0 0 {name=l256 lab=CAL_BUF}
C {lab_pin.sym} -200 6070 0 0 {name=l257 lab=CAL_B}
C {lab_pin.sym} -630 6030 0 1 {name=l258 lab=VDD}
C {lab_pin.sym} -720 6150 0 0 {name=l259 lab=VNC}
C {lab_wire.sym} -40 6010 0 0 {name=l260 lab=CGV}
C {lab_pin.sym} 320 5900 0 0 {name=l261 lab=CAL_BUF}
C {lab_wire.sym} 200 5950 0 0 {name=l262 lab=PQ}
C {lab_pin.sym} 80 6150 0 0 {name=l263 lab=NQ}
C {lab_pin.sym} 40 6230 0 0 {name=l264 lab=VNB}
C {lab_pin.sym} 560 5900 0 0 {name=l265 lab=CAL_B}
C {lab_pin.sym} 600 5950 0 0 {name=l266 lab=DT}
C {lab_pin.sym} 880 5900 0 0 {name=l267 lab=PQ}
C {lab_wire.sym} 960 6010 0 0 {name=l268 lab=TV}
C {lab_wire.sym} 740 6150 0 0 {name=l269 lab=VCMR}
C {lab_wire.sym} 920 6180 0 0 {name=l270 lab=OB}
C {lab_pin.sym} 1160 6060 0 0 {name=l271 lab=NZ}
C {lab_wire.sym} 1080 6150 0 0 {name=l272 lab=OA}
C {lab_pin.sym} 1360 5900 0 0 {name=l273 lab=PQ}
C {lab_pin.sym} -800 5800 0 0 {name=l274 lab=VDD}
C {lab_pin.sym} -800 6340 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 320 6470 0 1 {name=l276 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 280 6500 0 0 {name=l277 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 320 6530 0 1 {name=l278 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 6500 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 6470 0 1 {name=l280 sig_type=std_logic lab=TV}
C {lab_pin.sym} 700 6500 0 0 {name=l281 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 740 6530 0 1 {name=l282 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 6500 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 6470 0 1 {name=l284 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1120 6500 0 0 {name=l285 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 1160 6530 0 1 {name=l286 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 6500 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 6470 0 1 {name=l288 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1540 6500 0 0 {name=l289 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 1580 6530 0 1 {name=l290 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 6500 0 1 {name=l291 sig_type=std_logic lab=VSS}
