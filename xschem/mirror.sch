v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIRROR DEVICES} -200 -260 0 0 0.3 0.3 {}
T {The layout adds an end dummy on each side with gate,
source and drain on VDD. LVS drops shorted devices,
so the dummies are not drawn here.} -200 -380 0 0 0.2 0.2 {}
T {6u/4u: VG above 0.15 V at slow_hot and 10 uA,
50 mV into triode at slow and 6 uA} 1300 -90 0 0 0.2 0.2 {}
T {copy of M1, eight
for the ratio of 8} 20 -80 0 0 0.2 0.2 {}
T {copy of M1, eight
for the ratio of 8} 180 -80 0 0 0.2 0.2 {}
T {copy of M1, eight
for the ratio of 8} 340 -80 0 0 0.2 0.2 {}
T {copy of M1, eight
for the ratio of 8} 500 -80 0 0 0.2 0.2 {}
T {copy of M1, eight
for the ratio of 8} 660 -80 0 0 0.2 0.2 {}
T {copy of M1, eight
for the ratio of 8} 820 -80 0 0 0.2 0.2 {}
T {copy of M1, eight
for the ratio of 8} 980 -80 0 0 0.2 0.2 {}
T {copy of M1, eight
for the ratio of 8} 1140 -80 0 0 0.2 0.2 {}
N 1280 -140 1280 -30 {}
N 1280 0 1290 0 {}
N 1290 -140 1290 0 {}
N 1240 0 1240 60 {}
N 0 -140 0 -30 {}
N 0 0 10 0 {}
N 10 -140 10 0 {}
N -40 0 -40 60 {}
N 0 30 0 220 {}
N 160 -140 160 -30 {}
N 160 0 170 0 {}
N 170 -140 170 0 {}
N 120 0 120 60 {}
N 160 30 160 220 {}
N 320 -140 320 -30 {}
N 320 0 330 0 {}
N 330 -140 330 0 {}
N 280 0 280 60 {}
N 320 30 320 220 {}
N 480 -140 480 -30 {}
N 480 0 490 0 {}
N 490 -140 490 0 {}
N 440 0 440 60 {}
N 480 30 480 220 {}
N 640 -140 640 -30 {}
N 640 0 650 0 {}
N 650 -140 650 0 {}
N 600 0 600 60 {}
N 640 30 640 220 {}
N 800 -140 800 -30 {}
N 800 0 810 0 {}
N 810 -140 810 0 {}
N 760 0 760 60 {}
N 800 30 800 220 {}
N 960 -140 960 -30 {}
N 960 0 970 0 {}
N 970 -140 970 0 {}
N 920 0 920 60 {}
N 960 30 960 220 {}
N 1120 -140 1120 -30 {}
N 1120 0 1130 0 {}
N 1130 -140 1130 0 {}
N 1080 0 1080 60 {}
N 1120 30 1120 220 {}
N -200 60 -40 60 {}
N -40 60 120 60 {}
N 120 60 280 60 {}
N 280 60 440 60 {}
N 440 60 600 60 {}
N 600 60 760 60 {}
N 760 60 920 60 {}
N 920 60 1080 60 {}
N 1080 60 1240 60 {}
N 1280 30 1280 80 {}
N 1280 80 1560 80 {}
N 0 220 160 220 {}
N 160 220 320 220 {}
N 320 220 480 220 {}
N 480 220 640 220 {}
N 640 220 800 220 {}
N 800 220 960 220 {}
N 960 220 1120 220 {}
N 1120 220 1560 220 {}
N -200 -140 0 -140 {}
N 0 -140 10 -140 {}
N 10 -140 160 -140 {}
N 160 -140 170 -140 {}
N 170 -140 320 -140 {}
N 320 -140 330 -140 {}
N 330 -140 480 -140 {}
N 480 -140 490 -140 {}
N 490 -140 640 -140 {}
N 640 -140 650 -140 {}
N 650 -140 800 -140 {}
N 800 -140 810 -140 {}
N 810 -140 960 -140 {}
N 960 -140 970 -140 {}
N 970 -140 1120 -140 {}
N 1120 -140 1130 -140 {}
N 1130 -140 1280 -140 {}
N 1280 -140 1290 -140 {}
C {iopin.sym} -200 -140 0 1 {name=p1 lab=VDD}
C {ipin.sym} -200 60 0 0 {name=p2 lab=VG}
C {iopin.sym} 1560 80 0 0 {name=p3 lab=RD}
C {iopin.sym} 1560 220 0 0 {name=p4 lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M1 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 0 0 0 {name=M2A l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 0 0 0 {name=M2B l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2C l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=M2D l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=M2E l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M2F l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 0 0 0 {name=M2G l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M2H l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
