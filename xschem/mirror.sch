v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=VG}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=RD}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=S}
T {MIRROR DEVICES} -300 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=RD}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VG}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {6u/4u: VG above 0.15 V at slow_hot and 10 uA, 50 mV into triode at slow and 6 uA} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M2A l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=S}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -20 120 0 0 {name=l7 lab=VG}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=VDD}
T {copy of M1, eight for the ratio of 8} 90 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=M2B l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=S}
C {lab_pin.sym} 20 210 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -20 240 0 0 {name=l11 lab=VG}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=VDD}
T {copy of M1, eight for the ratio of 8} 90 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=M2C l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l13 lab=S}
C {lab_pin.sym} 20 330 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} -20 360 0 0 {name=l15 lab=VG}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=VDD}
T {copy of M1, eight for the ratio of 8} 90 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M2D l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l17 lab=S}
C {lab_pin.sym} 20 450 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l19 lab=VG}
C {lab_pin.sym} 20 480 0 1 {name=l20 lab=VDD}
T {copy of M1, eight for the ratio of 8} 90 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M2E l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l21 lab=S}
C {lab_pin.sym} 20 570 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l23 lab=VG}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=VDD}
T {copy of M1, eight for the ratio of 8} 90 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=M2F l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l25 lab=S}
C {lab_pin.sym} 20 690 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} -20 720 0 0 {name=l27 lab=VG}
C {lab_pin.sym} 20 720 0 1 {name=l28 lab=VDD}
T {copy of M1, eight for the ratio of 8} 90 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=M2G l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l29 lab=S}
C {lab_pin.sym} 20 810 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} -20 840 0 0 {name=l31 lab=VG}
C {lab_pin.sym} 20 840 0 1 {name=l32 lab=VDD}
T {copy of M1, eight for the ratio of 8} 90 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M2H l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l33 lab=S}
C {lab_pin.sym} 20 930 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l35 lab=VG}
C {lab_pin.sym} 20 960 0 1 {name=l36 lab=VDD}
T {copy of M1, eight for the ratio of 8} 90 950 0 0 0.2 0.2 {}
T {WIRE LOADS} -300 1150 0 0 0.3 0.3 {}
C {capa.sym} 0 1250 0 0 {name=CVG m=1 value=0.1p}
C {lab_pin.sym} 0 1220 0 0 {name=l37 lab=VG}
C {lab_pin.sym} 0 1280 0 0 {name=l38 lab=0}
T {estimated wire load} 40 1240 0 0 0.2 0.2 {}
C {capa.sym} 200 1250 0 0 {name=CRD m=1 value=0.1p}
C {lab_pin.sym} 200 1220 0 0 {name=l39 lab=RD}
C {lab_pin.sym} 200 1280 0 0 {name=l40 lab=0}
T {estimated wire load} 240 1240 0 0 0.2 0.2 {}
C {capa.sym} 400 1250 0 0 {name=CS m=1 value=0.3p}
C {lab_pin.sym} 400 1220 0 0 {name=l41 lab=S}
C {lab_pin.sym} 400 1280 0 0 {name=l42 lab=0}
T {estimated wire load} 440 1240 0 0 0.2 0.2 {}
