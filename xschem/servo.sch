v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -140 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=NB}
T {INPUT STAGE} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MTAIL l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 20 230 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=NB}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
T {four NB units, 4.7 uA at tt} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 50 0 0 {name=MINP l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 20 0 1 {name=l5 lab=stage1}
C {lab_pin.sym} -80 80 0 1 {name=l6 lab=tail}
C {lab_pin.sym} -120 50 0 0 {name=l7 lab=INP}
C {lab_pin.sym} -80 50 0 1 {name=l8 lab=VSS}
T {L 12u for gain, strong inversion for low gm and 80 mV VDS margin at slow} -10 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=MINN l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 20 0 1 {name=l9 lab=diode}
C {lab_pin.sym} 120 80 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 80 50 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 120 50 0 1 {name=l12 lab=VSS}
T {matches MINP} 190 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -120 0 0 {name=MLOAD1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -90 0 1 {name=l13 lab=stage1}
C {lab_pin.sym} -80 -150 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} -120 -120 0 0 {name=l15 lab=diode}
C {lab_pin.sym} -80 -120 0 1 {name=l16 lab=VDD}
T {weak inversion, low VSG leaves the pair its headroom} -10 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MLOAD2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l17 lab=diode}
C {lab_pin.sym} 120 -150 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 80 -120 0 0 {name=l19 lab=diode}
C {lab_pin.sym} 120 -120 0 1 {name=l20 lab=VDD}
T {matches MLOAD1} 190 -130 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 600 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -120 0 0 {name=MOUT l=1u w=160u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -90 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 720 -150 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 680 -120 0 0 {name=l23 lab=stage1}
C {lab_pin.sym} 720 -120 0 1 {name=l24 lab=VDD}
T {ten times MLOAD1 at equal density} 790 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MSINK l=4u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 720 230 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 680 200 0 0 {name=l27 lab=NB}
C {lab_pin.sym} 720 200 0 1 {name=l28 lab=VSS}
T {L 4u for output resistance, 15 uA at tt} 790 190 0 0 0.2 0.2 {}
T {COMPENSATION} 600 420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 700 540 0 0 {name=RZ w=0.5e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 510 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 700 570 0 0 {name=l30 lab=nulling}
T {41k, zero near the crossover} 790 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 700 0 0 {name=CC model=cap_cmim w=\{cc_width\} l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 670 0 0 {name=l31 lab=nulling}
C {lab_pin.sym} 700 730 0 0 {name=l32 lab=stage1}
T {0.22 pF at cc_width 12u (servo_ref), 0.6 pF at 33u (servo_out)} 790 690 0 0 0.2 0.2 {}
C {code_shown.sym} -400 500 0 0 {name=PARAMETERS only_toplevel=false value=".param cc_width=33u"}
