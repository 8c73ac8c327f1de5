v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=SINK}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=NB}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=SENSE}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=CAL}
T {LEVEL SHIFTERS} -100 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MSO l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=shift_out}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=OUT}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
T {OUT down one VGS, gate only on OUT} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MBO l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l5 lab=shift_out}
C {lab_pin.sym} 20 80 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 50 0 0 {name=l7 lab=NB}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=VSS}
T {one NB unit, 2.2 uA at tt} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MSS l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 20 230 0 1 {name=l10 lab=shift_sink}
C {lab_pin.sym} -20 200 0 0 {name=l11 lab=SENSE}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
T {matches MSO} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MBS l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l13 lab=shift_sink}
C {lab_pin.sym} 20 380 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -20 350 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 20 350 0 1 {name=l16 lab=VSS}
T {matches MBO} 60 340 0 0 0.2 0.2 {}
T {OTA} 600 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MBP l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l17 lab=pb}
C {lab_pin.sym} 720 -70 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 680 -100 0 0 {name=l19 lab=NB}
C {lab_pin.sym} 720 -100 0 1 {name=l20 lab=VSS}
T {one NB unit for the PMOS bias} 760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 50 0 0 {name=MPD l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 20 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 720 80 0 1 {name=l22 lab=pb}
C {lab_pin.sym} 680 50 0 0 {name=l23 lab=pb}
C {lab_pin.sym} 720 50 0 1 {name=l24 lab=VDD}
T {PMOS bias diode} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MPT l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 720 230 0 1 {name=l26 lab=tail}
C {lab_pin.sym} 680 200 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 720 200 0 1 {name=l28 lab=VDD}
T {half of MPD, 1.1 uA tail} 760 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 350 0 0 {name=MPA l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 320 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 720 380 0 1 {name=l30 lab=mirror}
C {lab_pin.sym} 680 350 0 0 {name=l31 lab=shift_out}
C {lab_pin.sym} 720 350 0 1 {name=l32 lab=tail}
T {weak inversion, inputs down to 0 V} 760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=MPB l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 720 530 0 1 {name=l34 lab=gate}
C {lab_pin.sym} 680 500 0 0 {name=l35 lab=shift_sink}
C {lab_pin.sym} 720 500 0 1 {name=l36 lab=tail}
T {matches MPA} 760 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 650 0 0 {name=MNA l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 620 0 1 {name=l37 lab=mirror}
C {lab_pin.sym} 720 680 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 680 650 0 0 {name=l39 lab=mirror}
C {lab_pin.sym} 720 650 0 1 {name=l40 lab=VSS}
T {L 6u for output resistance} 760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MNB l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l41 lab=gate}
C {lab_pin.sym} 720 830 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 680 800 0 0 {name=l43 lab=mirror}
C {lab_pin.sym} 720 800 0 1 {name=l44 lab=VSS}
T {matches MNA, swings gate to 30 mV} 760 790 0 0 0.2 0.2 {}
T {DUMP SINK} 1300 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MF l=0.5u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l45 lab=SINK}
C {lab_pin.sym} 1420 -70 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1380 -100 0 0 {name=l47 lab=gate}
C {lab_pin.sym} 1420 -100 0 1 {name=l48 lab=SINK}
T {own well, VSG 0.30 to 0.55 V at 64 uA} 1460 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 50 0 0 {name=MPS l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 20 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1420 80 0 1 {name=l50 lab=SINK}
C {lab_pin.sym} 1380 50 0 0 {name=l51 lab=pb}
C {lab_pin.sym} 1420 50 0 1 {name=l52 lab=VDD}
T {4.4 uA keeps MF's gm up at code 255} 1460 40 0 0 0.2 0.2 {}
T {COMPENSATION} 1400 600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1500 750 0 0 {name=CC model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 720 0 0 {name=l53 lab=gate}
C {lab_pin.sym} 1500 780 0 0 {name=l54 lab=VSS}
T {1.2 pF, dominant pole, unity gain near 2 MHz} 1560 740 0 0 0.2 0.2 {}
C {capa.sym} 1500 950 0 0 {name=CWSINK m=1 value=50f}
C {lab_pin.sym} 1500 920 0 0 {name=l55 lab=SINK}
C {lab_pin.sym} 1500 980 0 0 {name=l56 lab=VSS}
T {estimated wire load} 1530 940 0 0 0.2 0.2 {}
T {MF sinks the dump current with its source on SINK, so SINK has a low impedance and the OTA output is the one slow node.} -100 1000 0 0 0.2 0.2 {}
T {With OUT below about 0.5 V the shifters' sinks leave saturation, gate falls to VSS and SINK rests at one VSG of MF.} -100 1030 0 0 0.2 0.2 {}
T {CALIBRATION} 2000 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=MCIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 2120 -70 0 1 {name=l201 lab=cal_n}
C {lab_pin.sym} 2080 -100 0 0 {name=l202 lab=CAL}
C {lab_pin.sym} 2120 -100 0 1 {name=l203 lab=VDD}
T {minimum input load} 2160 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 50 0 0 {name=MCIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 20 0 1 {name=l204 lab=cal_n}
C {lab_pin.sym} 2120 80 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 2080 50 0 0 {name=l206 lab=CAL}
C {lab_pin.sym} 2120 50 0 1 {name=l207 lab=VSS}
T {minimum input load} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MCBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 2120 230 0 1 {name=l209 lab=cal_buf}
C {lab_pin.sym} 2080 200 0 0 {name=l210 lab=cal_n}
C {lab_pin.sym} 2120 200 0 1 {name=l211 lab=VDD}
T {buffer} 2160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 350 0 0 {name=MCBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 320 0 1 {name=l212 lab=cal_buf}
C {lab_pin.sym} 2120 380 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 2080 350 0 0 {name=l214 lab=cal_n}
C {lab_pin.sym} 2120 350 0 1 {name=l215 lab=VSS}
T {buffer} 2160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l216 lab=gate}
C {lab_pin.sym} 2120 530 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 2080 500 0 0 {name=l218 lab=cal_buf}
C {lab_pin.sym} 2120 500 0 1 {name=l219 lab=VSS}
T {outdrives the 1.1 uA OTA output} 2160 490 0 0 0.2 0.2 {}
C {capa.sym} 2100 700 0 0 {name=CWCAL m=1 value=20f}
C {lab_pin.sym} 2100 670 0 0 {name=l220 lab=CAL}
C {lab_pin.sym} 2100 730 0 0 {name=l221 lab=VSS}
T {estimated wire load} 2130 690 0 0 0.2 0.2 {}
T {While CAL is high the dump bus is on CMP and the loop is open, so MOFF holds gate at VSS. SINK then rests at one VSG of MF and the terminator keeps its current whatever OUT is.} -100 1060 0 0 0.2 0.2 {}
