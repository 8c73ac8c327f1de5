v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT STAGE} -440 -580 0 0 0.3 0.3 {}
T {OUTPUT STAGE} 640 -580 0 0 0.3 0.3 {}
T {COMPENSATION} 240 -280 0 0 0.3 0.3 {}
T {matches MLOAD1} -80 -410 0 1 0.2 0.2 {}
T {weak inversion, low VSG leaves the pair its headroom} 290 -410 0 0 0.2 0.2 {}
T {matches MINP} -60 -140 0 1 0.2 0.2 {}
T {L 12u for gain, strong inversion for low
gm and 80 mV VDS margin at slow} 230 -50 0 0 0.2 0.2 {}
T {four NB units, 4.7 uA at tt} 190 50 0 0 0.2 0.2 {}
T {L 0.5u: at 1u its gate load on stage1
cost servo_ref 12 degrees at slow.
Fingers scale with the sink's current} 850 -310 0 0 0.2 0.2 {}
T {L 4u for output resistance, sink_units
copies of the diode at low density, so it
stays saturated down to OUT = 0.15 V at ss, 85 C} 850 50 0 0 0.2 0.2 {}
T {0.23 pF at cc_width 14u
(servo_ref), 0.55 pF at 33u (servo_out)} 390 -235 0 1 0.2 0.2 {}
T {62k, zero near the crossover} 430 -130 0 1 0.2 0.2 {}
T {SINK BIAS} 1080 -580 0 0 0.3 0.3 {}
T {one NB unit} 1140 100 0 0 0.2 0.2 {}
T {1 uA to the sink diode} 1340 -250 0 0 0.2 0.2 {}
T {sink diode, 8u/4u, one MSINK unit} 1340 100 0 0 0.2 0.2 {}
N 0 -460 0 -430 {}
N 200 -460 200 -430 {}
N -10 -400 0 -400 {}
N -10 -460 -10 -400 {}
N 200 -400 210 -400 {}
N 210 -460 210 -400 {}
N 40 -400 60 -400 {}
N 60 -400 160 -400 {}
N 60 -400 60 -340 {}
N 0 -340 60 -340 {}
N 0 -370 0 -340 {}
N 0 -340 0 -190 {}
N 200 -370 200 -300 {}
N 200 -300 200 -240 {}
N 200 -240 200 -190 {}
N 0 -160 10 -160 {}
N 10 -160 10 -100 {}
N 200 -160 210 -160 {}
N 210 -160 210 -100 {}
N -440 -160 -40 -160 {}
N -440 -80 140 -80 {}
N 140 -160 140 -80 {}
N 140 -160 160 -160 {}
N 0 -130 0 -60 {}
N 0 -60 100 -60 {}
N 100 -60 200 -60 {}
N 200 -130 200 -60 {}
N 100 -60 100 30 {}
N -440 60 20 60 {}
N 20 60 60 60 {}
N 100 90 100 160 {}
N 100 60 110 60 {}
N 110 60 110 160 {}
N 760 -460 760 -330 {}
N 760 -300 770 -300 {}
N 770 -460 770 -300 {}
N 200 -300 720 -300 {}
N 700 60 720 60 {}
N 760 90 760 160 {}
N 760 60 770 60 {}
N 770 60 770 160 {}
N 760 -270 760 -80 {}
N 760 -80 760 -40 {}
N 760 -40 760 30 {}
N 760 -40 960 -40 {}
N 200 -240 520 -240 {}
N 520 -180 520 -140 {}
N 520 -80 760 -80 {}
N -440 -460 -10 -460 {}
N -10 -460 0 -460 {}
N 0 -460 200 -460 {}
N 200 -460 210 -460 {}
N 210 -460 760 -460 {}
N 760 -460 770 -460 {}
N -440 160 100 160 {}
N 100 160 110 160 {}
N 110 160 760 160 {}
N 760 160 770 160 {}
C {iopin.sym} -440 -460 0 1 {name=p1 lab=VDD}
C {iopin.sym} -440 160 0 1 {name=p2 lab=VSS}
C {ipin.sym} -440 -80 0 0 {name=p3 lab=INP}
C {ipin.sym} -440 -160 0 0 {name=p4 lab=INN}
C {opin.sym} 960 -40 0 0 {name=p5 lab=OUT}
C {ipin.sym} -440 60 0 0 {name=p6 lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 60 0 0 {name=MTAIL l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -160 0 0 {name=MINP l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -160 0 0 {name=MINN l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -400 0 0 {name=MLOAD1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -400 0 1 {name=MLOAD2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -300 0 0 {name=MOUT l=0.5u w=\{mout_fingers*8u\} ng=\{mout_fingers\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 60 0 0 {name=MSINK l=4u w=\{sink_units*8u\} ng=\{sink_units*2\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 520 -110 2 1 {name=RZ w=0.5e-6 l=120e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 520 -210 2 0 {name=CC model=cap_cmim w=\{cc_width\} l=11e-6 m=1 spiceprefix=X}
C {code_shown.sym} -440 260 0 0 {name=PARAMETERS only_toplevel=false value=".param cc_width=33u sink_units=3 mout_fingers=5"}
C {lab_wire.sym} 40 -340 0 0 {name=l1 lab=diode}
C {lab_pin.sym} 10 -100 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 210 -100 0 1 {name=l3 lab=VSS}
C {lab_wire.sym} 60 -60 0 0 {name=l4 lab=tail}
C {lab_wire.sym} 300 -300 0 0 {name=l5 lab=stage1}
C {lab_pin.sym} 520 -160 0 0 {name=l6 lab=nulling}
C {lab_pin.sym} 700 60 0 0 {name=l7 lab=sinkgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=MBN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 60 0 0 {name=l8 lab=NB}
C {lab_pin.sym} 1120 30 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 1120 90 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1120 60 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MBP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 1120 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1120 -270 0 1 {name=l14 lab=pbias}
C {lab_pin.sym} 1120 -300 0 1 {name=l15 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MBM l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 1320 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1320 -270 0 1 {name=l18 lab=sinkgate}
C {lab_pin.sym} 1320 -300 0 1 {name=l19 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 60 0 0 {name=MND l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 60 0 0 {name=l20 lab=sinkgate}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=sinkgate}
C {lab_pin.sym} 1320 90 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1320 60 0 1 {name=l23 lab=VSS}
