v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LEVEL SHIFTERS} -120 -80 0 0 0.3 0.3 {}
T {OTA} 560 -80 0 0 0.3 0.3 {}
T {DUMP SINK} 1240 -80 0 0 0.3 0.3 {}
T {COMPENSATION} 940 230 0 0 0.3 0.3 {}
T {CALIBRATION} -120 720 0 0 0.3 0.3 {}
T {OTA BIAS} 620 720 0 0 0.3 0.3 {}
T {matches MSO} 70 90 0 0 0.2 0.2 {}
T {matches MBO} 70 470 0 0 0.2 0.2 {}
T {OUT down one VGS,
gate only on OUT} 370 240 0 0 0.2 0.2 {}
T {one NB unit, 2.2 uA at tt} 320 470 0 0 0.2 0.2 {}
T {half of MPD, 1.1 uA tail} 790 90 0 0 0.2 0.2 {}
T {weak inversion,
inputs down to 0 V} 530 285 0 1 0.2 0.2 {}
T {matches MPA} 910 290 0 0 0.2 0.2 {}
T {L 6u for output
resistance} 580 470 0 1 0.2 0.2 {}
T {matches MNA, swings
gate to 30 mV} 860 470 0 0 0.2 0.2 {}
T {matches MPD, 2.7 uA at tt
keeps MF's gm up at code 255} 1430 90 0 0 0.2 0.2 {}
T {own well, VSG 0.30 to
0.55 V at 64 uA} 1430 260 0 0 0.2 0.2 {}
T {outdrives the 1.1 uA
OTA output} 1180 470 0 0 0.2 0.2 {}
T {1.2 pF, dominant pole,
unity gain near 2 MHz} 990 470 0 0 0.2 0.2 {}
T {estimated
wire load} 1580 210 0 0 0.2 0.2 {}
T {minimum input load} 70 890 0 0 0.2 0.2 {}
T {minimum input load} 70 1220 0 0 0.2 0.2 {}
T {buffer} 370 890 0 0 0.2 0.2 {}
T {buffer} 370 1220 0 0 0.2 0.2 {}
T {estimated
wire load} -140 1110 0 0 0.2 0.2 {}
T {PMOS bias diode} 770 890 0 0 0.2 0.2 {}
T {one NB unit for the
PMOS bias} 770 1220 0 0 0.2 0.2 {}
T {MF sinks the dump current with its source on SINK, so SINK has a low impedance and the OTA output is the one slow node.} -120 1420 0 0 0.2 0.2 {}
T {With OUT below about 0.5 V the shifters' sinks leave saturation, gate falls to VSS and SINK rests at one VSG of MF.} -120 1450 0 0 0.2 0.2 {}
T {While CAL is high the dump bus is on CMP and the loop is open, so MOFF holds gate at VSS. SINK then rests at one VSG of MF and the terminator keeps its current whatever OUT is.} -120 1480 0 0 0.2 0.2 {}
N 0 0 0 70 {}
N 300 0 300 240 {}
N 0 100 10 100 {}
N 10 100 10 140 {}
N 300 270 310 270 {}
N 310 270 310 310 {}
N -400 100 -40 100 {}
N -400 270 260 270 {}
N -400 430 -40 430 {}
N 0 130 0 180 {}
N 0 180 0 400 {}
N 300 300 300 350 {}
N 300 350 300 400 {}
N 0 460 0 540 {}
N 0 430 10 430 {}
N 10 430 10 540 {}
N 300 460 300 540 {}
N 300 430 310 430 {}
N 310 430 310 540 {}
N 720 0 720 70 {}
N 720 100 730 100 {}
N 730 0 730 100 {}
N 720 130 720 210 {}
N 600 210 600 240 {}
N 840 210 840 240 {}
N 600 210 610 210 {}
N 610 210 720 210 {}
N 720 210 830 210 {}
N 830 210 840 210 {}
N 600 270 610 270 {}
N 610 210 610 270 {}
N 830 270 840 270 {}
N 830 210 830 270 {}
N 300 350 540 350 {}
N 540 270 540 350 {}
N 540 270 560 270 {}
N 0 180 900 180 {}
N 900 180 900 270 {}
N 880 270 900 270 {}
N 600 300 600 370 {}
N 600 370 600 400 {}
N 640 430 720 430 {}
N 720 430 800 430 {}
N 720 370 720 430 {}
N 600 370 720 370 {}
N 600 460 600 540 {}
N 590 430 600 430 {}
N 590 430 590 540 {}
N 840 460 840 540 {}
N 840 430 850 430 {}
N 850 430 850 540 {}
N 1360 0 1360 70 {}
N 1360 100 1370 100 {}
N 1370 0 1370 100 {}
N 840 300 840 350 {}
N 840 350 840 400 {}
N 840 350 1160 350 {}
N 1160 350 1300 350 {}
N 1300 270 1300 350 {}
N 1300 270 1320 270 {}
N 1160 350 1160 400 {}
N 1160 460 1160 540 {}
N 1150 430 1160 430 {}
N 1150 430 1150 540 {}
N 980 410 980 540 {}
N 1360 130 1360 180 {}
N 1360 180 1360 200 {}
N 1360 200 1360 240 {}
N 1360 270 1370 270 {}
N 1370 200 1370 270 {}
N 1360 200 1370 200 {}
N 1360 300 1360 540 {}
N 1360 180 1660 180 {}
N 1520 240 1520 540 {}
N -400 0 0 0 {}
N 0 0 300 0 {}
N 300 0 720 0 {}
N 720 0 730 0 {}
N 730 0 1360 0 {}
N 1360 0 1370 0 {}
N -400 540 0 540 {}
N 0 540 10 540 {}
N 10 540 300 540 {}
N 300 540 310 540 {}
N 310 540 590 540 {}
N 590 540 600 540 {}
N 600 540 840 540 {}
N 840 540 850 540 {}
N 850 540 980 540 {}
N 980 540 1150 540 {}
N 1150 540 1160 540 {}
N 1160 540 1360 540 {}
N 1360 540 1520 540 {}
N -400 1070 -40 1070 {}
N -200 1130 -200 1340 {}
N 0 800 0 870 {}
N 0 900 10 900 {}
N 10 800 10 900 {}
N 0 1260 0 1340 {}
N 0 1230 10 1230 {}
N 10 1230 10 1340 {}
N -40 900 -40 1070 {}
N -40 1070 -40 1230 {}
N 0 930 0 1070 {}
N 0 1070 0 1200 {}
N 300 800 300 870 {}
N 300 900 310 900 {}
N 310 800 310 900 {}
N 300 1260 300 1340 {}
N 300 1230 310 1230 {}
N 310 1230 310 1340 {}
N 260 900 260 1070 {}
N 260 1070 260 1230 {}
N 300 930 300 1070 {}
N 300 1070 300 1200 {}
N 0 1070 260 1070 {}
N 300 1070 420 1070 {}
N 700 800 700 870 {}
N 700 900 710 900 {}
N 710 800 710 900 {}
N 700 1260 700 1340 {}
N 700 1230 710 1230 {}
N 710 1230 710 1340 {}
N 660 900 660 950 {}
N 660 950 700 950 {}
N 700 930 700 950 {}
N 700 950 700 1200 {}
N -400 800 0 800 {}
N 0 800 10 800 {}
N 10 800 300 800 {}
N 300 800 310 800 {}
N 310 800 700 800 {}
N 700 800 710 800 {}
N -400 1340 -200 1340 {}
N -200 1340 0 1340 {}
N 0 1340 10 1340 {}
N 10 1340 300 1340 {}
N 300 1340 310 1340 {}
N 310 1340 700 1340 {}
N 700 1340 710 1340 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 540 0 1 {name=p2 lab=VSS}
C {ipin.sym} -400 270 0 0 {name=p3 lab=OUT}
C {iopin.sym} 1660 180 0 0 {name=p4 lab=SINK}
C {ipin.sym} -400 430 0 0 {name=p5 lab=NB}
C {ipin.sym} -400 100 0 0 {name=p6 lab=SENSE}
C {ipin.sym} -400 1070 0 0 {name=p7 lab=CAL}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 270 0 0 {name=MSO l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 430 0 0 {name=MBO l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 100 0 0 {name=MSS l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 430 0 0 {name=MBS l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1230 0 0 {name=MBP l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 900 0 0 {name=MPD l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=MPT l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 270 0 0 {name=MPA l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 270 0 1 {name=MPB l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 430 0 1 {name=MNA l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 430 0 0 {name=MNB l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 270 0 0 {name=MF l=0.5u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 100 0 0 {name=MPS l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 380 0 0 {name=CC model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {capa.sym} 1520 210 0 0 {name=CWSINK m=1 value=50f}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 900 0 0 {name=MCIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1230 0 0 {name=MCIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 900 0 0 {name=MCBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1230 0 0 {name=MCBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 430 0 1 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} -200 1100 0 0 {name=CWCAL m=1 value=20f}
C {lab_pin.sym} 10 140 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 310 310 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 260 430 0 0 {name=l3 lab=NB}
C {lab_wire.sym} 120 180 0 0 {name=l4 lab=shift_sink}
C {lab_wire.sym} 420 350 0 0 {name=l5 lab=shift_out}
C {lab_pin.sym} 680 100 0 0 {name=l6 lab=pb}
C {lab_wire.sym} 770 210 0 0 {name=l7 lab=tail}
C {lab_wire.sym} 720 370 0 0 {name=l8 lab=mirror}
C {lab_pin.sym} 1320 100 0 0 {name=l9 lab=pb}
C {lab_wire.sym} 900 350 0 0 {name=l10 lab=gate}
C {lab_pin.sym} 1200 430 0 1 {name=l11 lab=cal_buf}
C {lab_wire.sym} 130 1070 0 0 {name=l12 lab=cal_n}
C {lab_pin.sym} 420 1070 0 1 {name=l13 lab=cal_buf}
C {lab_pin.sym} 700 1070 0 1 {name=l14 lab=pb}
C {lab_pin.sym} 660 1230 0 0 {name=l15 lab=NB}
C {lab_pin.sym} -400 800 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} -400 1340 0 0 {name=l17 lab=VSS}
