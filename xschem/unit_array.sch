v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=S}
C {iopin.sym} -400 40 0 0 {name=p2 lab=X0}
C {iopin.sym} -400 80 0 0 {name=p3 lab=X1}
C {iopin.sym} -400 120 0 0 {name=p4 lab=X2}
C {iopin.sym} -400 160 0 0 {name=p5 lab=X3}
C {iopin.sym} -400 200 0 0 {name=p6 lab=X4}
C {iopin.sym} -400 240 0 0 {name=p7 lab=X5}
C {iopin.sym} -400 280 0 0 {name=p8 lab=X6}
C {iopin.sym} -400 320 0 0 {name=p9 lab=X7}
C {iopin.sym} -400 360 0 0 {name=p10 lab=X8}
C {iopin.sym} -400 400 0 0 {name=p11 lab=X9}
C {iopin.sym} -400 440 0 0 {name=p12 lab=X10}
C {iopin.sym} -400 480 0 0 {name=p13 lab=X11}
C {iopin.sym} -400 520 0 0 {name=p14 lab=X12}
C {iopin.sym} -400 560 0 0 {name=p15 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RT0A w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l16 lab=S}
C {lab_pin.sym} 0 30 0 0 {name=l17 lab=X0}
T {unit, 16k} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=RT0B w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -30 0 0 {name=l18 lab=S}
C {lab_pin.sym} 120 30 0 0 {name=l19 lab=X0}
T {unit, 16k} 150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=RT1A w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 0 {name=l20 lab=S}
C {lab_pin.sym} 240 30 0 0 {name=l21 lab=X1}
T {unit, 16k} 270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=RT1B w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 0 {name=l22 lab=S}
C {lab_pin.sym} 360 30 0 0 {name=l23 lab=X1}
T {unit, 16k} 390 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RT2A w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l24 lab=S}
C {lab_pin.sym} 480 30 0 0 {name=l25 lab=X2}
T {unit, 16k} 510 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RT2B w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l26 lab=S}
C {lab_pin.sym} 600 30 0 0 {name=l27 lab=X2}
T {unit, 16k} 630 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RT3A w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l28 lab=S}
C {lab_pin.sym} 720 30 0 0 {name=l29 lab=X3}
T {unit, 16k} 750 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RT3B w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l30 lab=S}
C {lab_pin.sym} 840 30 0 0 {name=l31 lab=X3}
T {unit, 16k} 870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RT4A w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l32 lab=S}
C {lab_pin.sym} 960 30 0 0 {name=l33 lab=X4}
T {unit, 16k} 990 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=RT4B w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l34 lab=S}
C {lab_pin.sym} 1080 30 0 0 {name=l35 lab=X4}
T {unit, 16k} 1110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RT5A w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l36 lab=S}
C {lab_pin.sym} 1200 30 0 0 {name=l37 lab=X5}
T {unit, 16k} 1230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 0 0 0 {name=RT5B w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l38 lab=S}
C {lab_pin.sym} 1320 30 0 0 {name=l39 lab=X5}
T {unit, 16k} 1350 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=RT6A w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l40 lab=S}
C {lab_pin.sym} 1440 30 0 0 {name=l41 lab=X6}
T {unit, 16k} 1470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RT6B w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l42 lab=S}
C {lab_pin.sym} 1560 30 0 0 {name=l43 lab=X6}
T {unit, 16k} 1590 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RB16 w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l44 lab=S}
C {lab_pin.sym} 1680 30 0 0 {name=l45 lab=X7}
T {unit, 16k} 1710 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RINA w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l46 lab=S}
C {lab_pin.sym} 0 330 0 0 {name=l47 lab=N0}
T {unit, R = Ru/2 as a pair} 30 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 160 300 0 0 {name=RINB w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 270 0 0 {name=l48 lab=S}
C {lab_pin.sym} 160 330 0 0 {name=l49 lab=N0}
T {unit, R = Ru/2 as a pair} 190 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 300 0 0 {name=RRUNG1A w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 270 0 0 {name=l50 lab=N0}
C {lab_pin.sym} 320 330 0 0 {name=l51 lab=N1}
T {unit, R = Ru/2 as a pair} 350 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 300 0 0 {name=RRUNG1B w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 270 0 0 {name=l52 lab=N0}
C {lab_pin.sym} 480 330 0 0 {name=l53 lab=N1}
T {unit, R = Ru/2 as a pair} 510 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 300 0 0 {name=RRUNG2A w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 270 0 0 {name=l54 lab=N1}
C {lab_pin.sym} 640 330 0 0 {name=l55 lab=N2}
T {unit, R = Ru/2 as a pair} 670 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RRUNG2B w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l56 lab=N1}
C {lab_pin.sym} 800 330 0 0 {name=l57 lab=N2}
T {unit, R = Ru/2 as a pair} 830 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 300 0 0 {name=RRUNG3A w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 270 0 0 {name=l58 lab=N2}
C {lab_pin.sym} 960 330 0 0 {name=l59 lab=N3}
T {unit, R = Ru/2 as a pair} 990 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 300 0 0 {name=RRUNG3B w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 270 0 0 {name=l60 lab=N2}
C {lab_pin.sym} 1120 330 0 0 {name=l61 lab=N3}
T {unit, R = Ru/2 as a pair} 1150 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 300 0 0 {name=RL3 w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 270 0 0 {name=l62 lab=N0}
C {lab_pin.sym} 1280 330 0 0 {name=l63 lab=X8}
T {unit, 2R leg} 1310 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 300 0 0 {name=RL2 w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 270 0 0 {name=l64 lab=N1}
C {lab_pin.sym} 1440 330 0 0 {name=l65 lab=X9}
T {unit, 2R leg} 1470 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=RL1 w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l66 lab=N2}
C {lab_pin.sym} 1600 330 0 0 {name=l67 lab=X10}
T {unit, 2R leg} 1630 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 300 0 0 {name=RL0 w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 270 0 0 {name=l68 lab=N3}
C {lab_pin.sym} 1760 330 0 0 {name=l69 lab=X11}
T {unit, 2R leg} 1790 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 300 0 0 {name=RLT w=1e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 270 0 0 {name=l70 lab=N3}
C {lab_pin.sym} 1920 330 0 0 {name=l71 lab=X12}
T {unit, 2R leg} 1950 290 0 0 0.2 0.2 {}
T {Every unit is rppd 1u x 62u (16 kOhm), so 65 mV across a 32-LSB pair at 8 uA.} 0 -120 0 0 0.2 0.2 {}
