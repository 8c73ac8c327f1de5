v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=VCAS}
C {iopin.sym} -600 160 0 0 {name=p5 lab=X0}
C {iopin.sym} -600 200 0 0 {name=p6 lab=X1}
C {iopin.sym} -600 240 0 0 {name=p7 lab=X2}
C {iopin.sym} -600 280 0 0 {name=p8 lab=X3}
C {iopin.sym} -600 320 0 0 {name=p9 lab=X4}
C {iopin.sym} -600 360 0 0 {name=p10 lab=X5}
C {iopin.sym} -600 400 0 0 {name=p11 lab=X6}
C {iopin.sym} -600 440 0 0 {name=p12 lab=X7}
C {iopin.sym} -600 480 0 0 {name=p13 lab=X8}
C {iopin.sym} -600 520 0 0 {name=p14 lab=X9}
C {iopin.sym} -600 560 0 0 {name=p15 lab=X10}
C {iopin.sym} -600 600 0 0 {name=p16 lab=X11}
C {iopin.sym} -600 640 0 0 {name=p17 lab=X12}
C {ipin.sym} -600 680 0 0 {name=p18 lab=T0}
C {ipin.sym} -600 720 0 0 {name=p19 lab=T1}
C {ipin.sym} -600 760 0 0 {name=p20 lab=T2}
C {ipin.sym} -600 800 0 0 {name=p21 lab=T3}
C {ipin.sym} -600 840 0 0 {name=p22 lab=T4}
C {ipin.sym} -600 880 0 0 {name=p23 lab=T5}
C {ipin.sym} -600 920 0 0 {name=p24 lab=T6}
C {ipin.sym} -600 960 0 0 {name=p25 lab=B16}
C {ipin.sym} -600 1000 0 0 {name=p26 lab=L0}
C {ipin.sym} -600 1040 0 0 {name=p27 lab=L1}
C {ipin.sym} -600 1080 0 0 {name=p28 lab=L2}
C {ipin.sym} -600 1120 0 0 {name=p29 lab=L3}
C {ipin.sym} -600 1160 0 0 {name=p30 lab=CAL}
C {opin.sym} -600 1200 0 0 {name=p31 lab=OUT}
C {iopin.sym} -600 1240 0 0 {name=p32 lab=DUMP}
C {iopin.sym} -600 1280 0 0 {name=p33 lab=CMP}
C {iopin.sym} -600 1320 0 0 {name=p34 lab=SINK}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCAS_T0 l=1u w=192u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l34 lab=drain_T0}
C {lab_pin.sym} -20 0 0 0 {name=l35 lab=VCAS}
C {lab_pin.sym} 20 -30 0 1 {name=l36 lab=X0}
C {lab_pin.sym} 20 0 0 1 {name=l37 lab=VDD}
T {32 LSB x 6u, L 1u, weak inversion, low DIBL} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 200 0 0 {name=MSO_T0 l=0.13u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 230 0 1 {name=l38 lab=OUT}
C {lab_pin.sym} -170 200 0 0 {name=l39 lab=gate_out_T0}
C {lab_pin.sym} -130 170 0 1 {name=l40 lab=drain_T0}
C {lab_pin.sym} -130 200 0 1 {name=l41 lab=VDD}
T {1u per LSB at minimum L: light on the dump bus and CMP
ng counts the drawn 16u fingers, because the model's
current per um depends on the finger width} -90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 200 0 0 {name=MSD_T0 l=0.13u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 230 0 1 {name=l42 lab=DUMP}
C {lab_pin.sym} 130 200 0 0 {name=l43 lab=gate_dump_T0}
C {lab_pin.sym} 170 170 0 1 {name=l44 lab=drain_T0}
C {lab_pin.sym} 170 200 0 1 {name=l45 lab=VDD}
T {as MSO, so both drops match with DUMP at OUT} 210 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 400 0 0 {name=MIP_T0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 430 0 1 {name=l46 lab=line_n_T0}
C {lab_pin.sym} -170 400 0 0 {name=l47 lab=T0}
C {lab_pin.sym} -130 370 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} -130 400 0 1 {name=l49 lab=VDD}
T {minimum input load} -90 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 500 0 0 {name=MIN_T0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 470 0 1 {name=l50 lab=line_n_T0}
C {lab_pin.sym} -170 500 0 0 {name=l51 lab=T0}
C {lab_pin.sym} -130 530 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} -130 500 0 1 {name=l53 lab=VSS}
T {minimum input load} -90 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 400 0 0 {name=MDP_T0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 430 0 1 {name=l54 lab=gate_dump_T0}
C {lab_pin.sym} 130 400 0 0 {name=l55 lab=line_n_T0}
C {lab_pin.sym} 170 370 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 170 400 0 1 {name=l57 lab=VDD}
T {2u, twice the NMOS for even edges} 210 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 500 0 0 {name=MDN_T0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 470 0 1 {name=l58 lab=gate_dump_T0}
C {lab_pin.sym} 130 500 0 0 {name=l59 lab=line_n_T0}
C {lab_pin.sym} 170 530 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 170 500 0 1 {name=l61 lab=VSS}
T {1u, twice the load of the next gate} 210 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 650 0 0 {name=MOP_T0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 680 0 1 {name=l62 lab=gate_out_T0}
C {lab_pin.sym} -170 650 0 0 {name=l63 lab=gate_dump_T0}
C {lab_pin.sym} -130 620 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} -130 650 0 1 {name=l65 lab=VDD}
T {2u, twice the NMOS for even edges} -90 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 750 0 0 {name=MON_T0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 720 0 1 {name=l66 lab=gate_out_T0}
C {lab_pin.sym} -170 750 0 0 {name=l67 lab=gate_dump_T0}
C {lab_pin.sym} -130 780 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} -130 750 0 1 {name=l69 lab=VSS}
T {1u, drives one switch gate} -90 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MCAS_T1 l=1u w=192u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l72 lab=drain_T1}
C {lab_pin.sym} 680 0 0 0 {name=l73 lab=VCAS}
C {lab_pin.sym} 720 -30 0 1 {name=l74 lab=X1}
C {lab_pin.sym} 720 0 0 1 {name=l75 lab=VDD}
T {32 LSB x 6u, L 1u, weak inversion, low DIBL} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 200 0 0 {name=MSO_T1 l=0.13u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 230 0 1 {name=l76 lab=OUT}
C {lab_pin.sym} 530 200 0 0 {name=l77 lab=gate_out_T1}
C {lab_pin.sym} 570 170 0 1 {name=l78 lab=drain_T1}
C {lab_pin.sym} 570 200 0 1 {name=l79 lab=VDD}
T {1u per LSB at minimum L: light on the dump bus and CMP
ng counts the drawn 16u fingers, because the model's
current per um depends on the finger width} 610 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 200 0 0 {name=MSD_T1 l=0.13u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 230 0 1 {name=l80 lab=DUMP}
C {lab_pin.sym} 830 200 0 0 {name=l81 lab=gate_dump_T1}
C {lab_pin.sym} 870 170 0 1 {name=l82 lab=drain_T1}
C {lab_pin.sym} 870 200 0 1 {name=l83 lab=VDD}
T {as MSO, so both drops match with DUMP at OUT} 910 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 400 0 0 {name=MIP_T1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 430 0 1 {name=l84 lab=line_n_T1}
C {lab_pin.sym} 530 400 0 0 {name=l85 lab=T1}
C {lab_pin.sym} 570 370 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 570 400 0 1 {name=l87 lab=VDD}
T {minimum input load} 610 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 500 0 0 {name=MIN_T1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 470 0 1 {name=l88 lab=line_n_T1}
C {lab_pin.sym} 530 500 0 0 {name=l89 lab=T1}
C {lab_pin.sym} 570 530 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 570 500 0 1 {name=l91 lab=VSS}
T {minimum input load} 610 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 400 0 0 {name=MDP_T1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 430 0 1 {name=l92 lab=gate_dump_T1}
C {lab_pin.sym} 830 400 0 0 {name=l93 lab=line_n_T1}
C {lab_pin.sym} 870 370 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 870 400 0 1 {name=l95 lab=VDD}
T {2u, twice the NMOS for even edges} 910 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 500 0 0 {name=MDN_T1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 470 0 1 {name=l96 lab=gate_dump_T1}
C {lab_pin.sym} 830 500 0 0 {name=l97 lab=line_n_T1}
C {lab_pin.sym} 870 530 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 870 500 0 1 {name=l99 lab=VSS}
T {1u, twice the load of the next gate} 910 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 650 0 0 {name=MOP_T1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 680 0 1 {name=l100 lab=gate_out_T1}
C {lab_pin.sym} 530 650 0 0 {name=l101 lab=gate_dump_T1}
C {lab_pin.sym} 570 620 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 570 650 0 1 {name=l103 lab=VDD}
T {2u, twice the NMOS for even edges} 610 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 750 0 0 {name=MON_T1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 720 0 1 {name=l104 lab=gate_out_T1}
C {lab_pin.sym} 530 750 0 0 {name=l105 lab=gate_dump_T1}
C {lab_pin.sym} 570 780 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 570 750 0 1 {name=l107 lab=VSS}
T {1u, drives one switch gate} 610 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MCAS_T2 l=1u w=192u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l110 lab=drain_T2}
C {lab_pin.sym} 1380 0 0 0 {name=l111 lab=VCAS}
C {lab_pin.sym} 1420 -30 0 1 {name=l112 lab=X2}
C {lab_pin.sym} 1420 0 0 1 {name=l113 lab=VDD}
T {32 LSB x 6u, L 1u, weak inversion, low DIBL} 1460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 200 0 0 {name=MSO_T2 l=0.13u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 230 0 1 {name=l114 lab=OUT}
C {lab_pin.sym} 1230 200 0 0 {name=l115 lab=gate_out_T2}
C {lab_pin.sym} 1270 170 0 1 {name=l116 lab=drain_T2}
C {lab_pin.sym} 1270 200 0 1 {name=l117 lab=VDD}
T {1u per LSB at minimum L: light on the dump bus and CMP
ng counts the drawn 16u fingers, because the model's
current per um depends on the finger width} 1310 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 200 0 0 {name=MSD_T2 l=0.13u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 230 0 1 {name=l118 lab=DUMP}
C {lab_pin.sym} 1530 200 0 0 {name=l119 lab=gate_dump_T2}
C {lab_pin.sym} 1570 170 0 1 {name=l120 lab=drain_T2}
C {lab_pin.sym} 1570 200 0 1 {name=l121 lab=VDD}
T {as MSO, so both drops match with DUMP at OUT} 1610 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 400 0 0 {name=MIP_T2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 430 0 1 {name=l122 lab=line_n_T2}
C {lab_pin.sym} 1230 400 0 0 {name=l123 lab=T2}
C {lab_pin.sym} 1270 370 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 1270 400 0 1 {name=l125 lab=VDD}
T {minimum input load} 1310 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 500 0 0 {name=MIN_T2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 470 0 1 {name=l126 lab=line_n_T2}
C {lab_pin.sym} 1230 500 0 0 {name=l127 lab=T2}
C {lab_pin.sym} 1270 530 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 1270 500 0 1 {name=l129 lab=VSS}
T {minimum input load} 1310 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 400 0 0 {name=MDP_T2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 430 0 1 {name=l130 lab=gate_dump_T2}
C {lab_pin.sym} 1530 400 0 0 {name=l131 lab=line_n_T2}
C {lab_pin.sym} 1570 370 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 1570 400 0 1 {name=l133 lab=VDD}
T {2u, twice the NMOS for even edges} 1610 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 500 0 0 {name=MDN_T2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 470 0 1 {name=l134 lab=gate_dump_T2}
C {lab_pin.sym} 1530 500 0 0 {name=l135 lab=line_n_T2}
C {lab_pin.sym} 1570 530 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 1570 500 0 1 {name=l137 lab=VSS}
T {1u, twice the load of the next gate} 1610 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 650 0 0 {name=MOP_T2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 680 0 1 {name=l138 lab=gate_out_T2}
C {lab_pin.sym} 1230 650 0 0 {name=l139 lab=gate_dump_T2}
C {lab_pin.sym} 1270 620 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 1270 650 0 1 {name=l141 lab=VDD}
T {2u, twice the NMOS for even edges} 1310 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 750 0 0 {name=MON_T2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 720 0 1 {name=l142 lab=gate_out_T2}
C {lab_pin.sym} 1230 750 0 0 {name=l143 lab=gate_dump_T2}
C {lab_pin.sym} 1270 780 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 1270 750 0 1 {name=l145 lab=VSS}
T {1u, drives one switch gate} 1310 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MCAS_T3 l=1u w=192u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l148 lab=drain_T3}
C {lab_pin.sym} 2080 0 0 0 {name=l149 lab=VCAS}
C {lab_pin.sym} 2120 -30 0 1 {name=l150 lab=X3}
C {lab_pin.sym} 2120 0 0 1 {name=l151 lab=VDD}
T {32 LSB x 6u, L 1u, weak inversion, low DIBL} 2160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 200 0 0 {name=MSO_T3 l=0.13u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 230 0 1 {name=l152 lab=OUT}
C {lab_pin.sym} 1930 200 0 0 {name=l153 lab=gate_out_T3}
C {lab_pin.sym} 1970 170 0 1 {name=l154 lab=drain_T3}
C {lab_pin.sym} 1970 200 0 1 {name=l155 lab=VDD}
T {1u per LSB at minimum L: light on the dump bus and CMP
ng counts the drawn 16u fingers, because the model's
current per um depends on the finger width} 2010 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 200 0 0 {name=MSD_T3 l=0.13u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 230 0 1 {name=l156 lab=DUMP}
C {lab_pin.sym} 2230 200 0 0 {name=l157 lab=gate_dump_T3}
C {lab_pin.sym} 2270 170 0 1 {name=l158 lab=drain_T3}
C {lab_pin.sym} 2270 200 0 1 {name=l159 lab=VDD}
T {as MSO, so both drops match with DUMP at OUT} 2310 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 400 0 0 {name=MIP_T3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 430 0 1 {name=l160 lab=line_n_T3}
C {lab_pin.sym} 1930 400 0 0 {name=l161 lab=T3}
C {lab_pin.sym} 1970 370 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 1970 400 0 1 {name=l163 lab=VDD}
T {minimum input load} 2010 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 500 0 0 {name=MIN_T3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 470 0 1 {name=l164 lab=line_n_T3}
C {lab_pin.sym} 1930 500 0 0 {name=l165 lab=T3}
C {lab_pin.sym} 1970 530 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 1970 500 0 1 {name=l167 lab=VSS}
T {minimum input load} 2010 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 400 0 0 {name=MDP_T3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 430 0 1 {name=l168 lab=gate_dump_T3}
C {lab_pin.sym} 2230 400 0 0 {name=l169 lab=line_n_T3}
C {lab_pin.sym} 2270 370 0 1 {name=l170 lab=VDD}
C {lab_pin.sym} 2270 400 0 1 {name=l171 lab=VDD}
T {2u, twice the NMOS for even edges} 2310 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 500 0 0 {name=MDN_T3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 470 0 1 {name=l172 lab=gate_dump_T3}
C {lab_pin.sym} 2230 500 0 0 {name=l173 lab=line_n_T3}
C {lab_pin.sym} 2270 530 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 2270 500 0 1 {name=l175 lab=VSS}
T {1u, twice the load of the next gate} 2310 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 650 0 0 {name=MOP_T3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 680 0 1 {name=l176 lab=gate_out_T3}
C {lab_pin.sym} 1930 650 0 0 {name=l177 lab=gate_dump_T3}
C {lab_pin.sym} 1970 620 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 1970 650 0 1 {name=l179 lab=VDD}
T {2u, twice the NMOS for even edges} 2010 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 750 0 0 {name=MON_T3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 720 0 1 {name=l180 lab=gate_out_T3}
C {lab_pin.sym} 1930 750 0 0 {name=l181 lab=gate_dump_T3}
C {lab_pin.sym} 1970 780 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 1970 750 0 1 {name=l183 lab=VSS}
T {1u, drives one switch gate} 2010 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MCAS_T4 l=1u w=192u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l186 lab=drain_T4}
C {lab_pin.sym} 2780 0 0 0 {name=l187 lab=VCAS}
C {lab_pin.sym} 2820 -30 0 1 {name=l188 lab=X4}
C {lab_pin.sym} 2820 0 0 1 {name=l189 lab=VDD}
T {32 LSB x 6u, L 1u, weak inversion, low DIBL} 2860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 200 0 0 {name=MSO_T4 l=0.13u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2670 230 0 1 {name=l190 lab=OUT}
C {lab_pin.sym} 2630 200 0 0 {name=l191 lab=gate_out_T4}
C {lab_pin.sym} 2670 170 0 1 {name=l192 lab=drain_T4}
C {lab_pin.sym} 2670 200 0 1 {name=l193 lab=VDD}
T {1u per LSB at minimum L: light on the dump bus and CMP
ng counts the drawn 16u fingers, because the model's
current per um depends on the finger width} 2710 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 200 0 0 {name=MSD_T4 l=0.13u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 230 0 1 {name=l194 lab=DUMP}
C {lab_pin.sym} 2930 200 0 0 {name=l195 lab=gate_dump_T4}
C {lab_pin.sym} 2970 170 0 1 {name=l196 lab=drain_T4}
C {lab_pin.sym} 2970 200 0 1 {name=l197 lab=VDD}
T {as MSO, so both drops match with DUMP at OUT} 3010 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 400 0 0 {name=MIP_T4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2670 430 0 1 {name=l198 lab=line_n_T4}
C {lab_pin.sym} 2630 400 0 0 {name=l199 lab=T4}
C {lab_pin.sym} 2670 370 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 2670 400 0 1 {name=l201 lab=VDD}
T {minimum input load} 2710 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 500 0 0 {name=MIN_T4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 470 0 1 {name=l202 lab=line_n_T4}
C {lab_pin.sym} 2630 500 0 0 {name=l203 lab=T4}
C {lab_pin.sym} 2670 530 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 2670 500 0 1 {name=l205 lab=VSS}
T {minimum input load} 2710 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 400 0 0 {name=MDP_T4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 430 0 1 {name=l206 lab=gate_dump_T4}
C {lab_pin.sym} 2930 400 0 0 {name=l207 lab=line_n_T4}
C {lab_pin.sym} 2970 370 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 2970 400 0 1 {name=l209 lab=VDD}
T {2u, twice the NMOS for even edges} 3010 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 500 0 0 {name=MDN_T4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 470 0 1 {name=l210 lab=gate_dump_T4}
C {lab_pin.sym} 2930 500 0 0 {name=l211 lab=line_n_T4}
C {lab_pin.sym} 2970 530 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 2970 500 0 1 {name=l213 lab=VSS}
T {1u, twice the load of the next gate} 3010 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 650 0 0 {name=MOP_T4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2670 680 0 1 {name=l214 lab=gate_out_T4}
C {lab_pin.sym} 2630 650 0 0 {name=l215 lab=gate_dump_T4}
C {lab_pin.sym} 2670 620 0 1 {name=l216 lab=VDD}
C {lab_pin.sym} 2670 650 0 1 {name=l217 lab=VDD}
T {2u, twice the NMOS for even edges} 2710 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 750 0 0 {name=MON_T4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 720 0 1 {name=l218 lab=gate_out_T4}
C {lab_pin.sym} 2630 750 0 0 {name=l219 lab=gate_dump_T4}
C {lab_pin.sym} 2670 780 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 2670 750 0 1 {name=l221 lab=VSS}
T {1u, drives one switch gate} 2710 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MCAS_T5 l=1u w=192u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 30 0 1 {name=l224 lab=drain_T5}
C {lab_pin.sym} 3480 0 0 0 {name=l225 lab=VCAS}
C {lab_pin.sym} 3520 -30 0 1 {name=l226 lab=X5}
C {lab_pin.sym} 3520 0 0 1 {name=l227 lab=VDD}
T {32 LSB x 6u, L 1u, weak inversion, low DIBL} 3560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3350 200 0 0 {name=MSO_T5 l=0.13u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3370 230 0 1 {name=l228 lab=OUT}
C {lab_pin.sym} 3330 200 0 0 {name=l229 lab=gate_out_T5}
C {lab_pin.sym} 3370 170 0 1 {name=l230 lab=drain_T5}
C {lab_pin.sym} 3370 200 0 1 {name=l231 lab=VDD}
T {1u per LSB at minimum L: light on the dump bus and CMP
ng counts the drawn 16u fingers, because the model's
current per um depends on the finger width} 3410 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 200 0 0 {name=MSD_T5 l=0.13u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3670 230 0 1 {name=l232 lab=DUMP}
C {lab_pin.sym} 3630 200 0 0 {name=l233 lab=gate_dump_T5}
C {lab_pin.sym} 3670 170 0 1 {name=l234 lab=drain_T5}
C {lab_pin.sym} 3670 200 0 1 {name=l235 lab=VDD}
T {as MSO, so both drops match with DUMP at OUT} 3710 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3350 400 0 0 {name=MIP_T5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3370 430 0 1 {name=l236 lab=line_n_T5}
C {lab_pin.sym} 3330 400 0 0 {name=l237 lab=T5}
C {lab_pin.sym} 3370 370 0 1 {name=l238 lab=VDD}
C {lab_pin.sym} 3370 400 0 1 {name=l239 lab=VDD}
T {minimum input load} 3410 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 500 0 0 {name=MIN_T5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3370 470 0 1 {name=l240 lab=line_n_T5}
C {lab_pin.sym} 3330 500 0 0 {name=l241 lab=T5}
C {lab_pin.sym} 3370 530 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 3370 500 0 1 {name=l243 lab=VSS}
T {minimum input load} 3410 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 400 0 0 {name=MDP_T5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3670 430 0 1 {name=l244 lab=gate_dump_T5}
C {lab_pin.sym} 3630 400 0 0 {name=l245 lab=line_n_T5}
C {lab_pin.sym} 3670 370 0 1 {name=l246 lab=VDD}
C {lab_pin.sym} 3670 400 0 1 {name=l247 lab=VDD}
T {2u, twice the NMOS for even edges} 3710 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 500 0 0 {name=MDN_T5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 470 0 1 {name=l248 lab=gate_dump_T5}
C {lab_pin.sym} 3630 500 0 0 {name=l249 lab=line_n_T5}
C {lab_pin.sym} 3670 530 0 1 {name=l250 lab=VSS}
C {lab_pin.sym} 3670 500 0 1 {name=l251 lab=VSS}
T {1u, twice the load of the next gate} 3710 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3350 650 0 0 {name=MOP_T5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3370 680 0 1 {name=l252 lab=gate_out_T5}
C {lab_pin.sym} 3330 650 0 0 {name=l253 lab=gate_dump_T5}
C {lab_pin.sym} 3370 620 0 1 {name=l254 lab=VDD}
C {lab_pin.sym} 3370 650 0 1 {name=l255 lab=VDD}
T {2u, twice the NMOS for even edges} 3410 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 750 0 0 {name=MON_T5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3370 720 0 1 {name=l256 lab=gate_out_T5}
C {lab_pin.sym} 3330 750 0 0 {name=l257 lab=gate_dump_T5}
C {lab_pin.sym} 3370 780 0 1 {name=l258 lab=VSS}
C {lab_pin.sym} 3370 750 0 1 {name=l259 lab=VSS}
T {1u, drives one switch gate} 3410 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MCAS_T6 l=1u w=192u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 30 0 1 {name=l262 lab=drain_T6}
C {lab_pin.sym} 4180 0 0 0 {name=l263 lab=VCAS}
C {lab_pin.sym} 4220 -30 0 1 {name=l264 lab=X6}
C {lab_pin.sym} 4220 0 0 1 {name=l265 lab=VDD}
T {32 LSB x 6u, L 1u, weak inversion, low DIBL} 4260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4050 200 0 0 {name=MSO_T6 l=0.13u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4070 230 0 1 {name=l266 lab=OUT}
C {lab_pin.sym} 4030 200 0 0 {name=l267 lab=gate_out_T6}
C {lab_pin.sym} 4070 170 0 1 {name=l268 lab=drain_T6}
C {lab_pin.sym} 4070 200 0 1 {name=l269 lab=VDD}
T {1u per LSB at minimum L: light on the dump bus and CMP
ng counts the drawn 16u fingers, because the model's
current per um depends on the finger width} 4110 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4350 200 0 0 {name=MSD_T6 l=0.13u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4370 230 0 1 {name=l270 lab=DUMP}
C {lab_pin.sym} 4330 200 0 0 {name=l271 lab=gate_dump_T6}
C {lab_pin.sym} 4370 170 0 1 {name=l272 lab=drain_T6}
C {lab_pin.sym} 4370 200 0 1 {name=l273 lab=VDD}
T {as MSO, so both drops match with DUMP at OUT} 4410 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4050 400 0 0 {name=MIP_T6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4070 430 0 1 {name=l274 lab=line_n_T6}
C {lab_pin.sym} 4030 400 0 0 {name=l275 lab=T6}
C {lab_pin.sym} 4070 370 0 1 {name=l276 lab=VDD}
C {lab_pin.sym} 4070 400 0 1 {name=l277 lab=VDD}
T {minimum input load} 4110 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 500 0 0 {name=MIN_T6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4070 470 0 1 {name=l278 lab=line_n_T6}
C {lab_pin.sym} 4030 500 0 0 {name=l279 lab=T6}
C {lab_pin.sym} 4070 530 0 1 {name=l280 lab=VSS}
C {lab_pin.sym} 4070 500 0 1 {name=l281 lab=VSS}
T {minimum input load} 4110 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4350 400 0 0 {name=MDP_T6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4370 430 0 1 {name=l282 lab=gate_dump_T6}
C {lab_pin.sym} 4330 400 0 0 {name=l283 lab=line_n_T6}
C {lab_pin.sym} 4370 370 0 1 {name=l284 lab=VDD}
C {lab_pin.sym} 4370 400 0 1 {name=l285 lab=VDD}
T {2u, twice the NMOS for even edges} 4410 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4350 500 0 0 {name=MDN_T6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4370 470 0 1 {name=l286 lab=gate_dump_T6}
C {lab_pin.sym} 4330 500 0 0 {name=l287 lab=line_n_T6}
C {lab_pin.sym} 4370 530 0 1 {name=l288 lab=VSS}
C {lab_pin.sym} 4370 500 0 1 {name=l289 lab=VSS}
T {1u, twice the load of the next gate} 4410 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4050 650 0 0 {name=MOP_T6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4070 680 0 1 {name=l290 lab=gate_out_T6}
C {lab_pin.sym} 4030 650 0 0 {name=l291 lab=gate_dump_T6}
C {lab_pin.sym} 4070 620 0 1 {name=l292 lab=VDD}
C {lab_pin.sym} 4070 650 0 1 {name=l293 lab=VDD}
T {2u, twice the NMOS for even edges} 4110 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 750 0 0 {name=MON_T6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4070 720 0 1 {name=l294 lab=gate_out_T6}
C {lab_pin.sym} 4030 750 0 0 {name=l295 lab=gate_dump_T6}
C {lab_pin.sym} 4070 780 0 1 {name=l296 lab=VSS}
C {lab_pin.sym} 4070 750 0 1 {name=l297 lab=VSS}
T {1u, drives one switch gate} 4110 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 0 0 0 {name=MCAS_B16 l=1u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 30 0 1 {name=l300 lab=drain_B16}
C {lab_pin.sym} 4880 0 0 0 {name=l301 lab=VCAS}
C {lab_pin.sym} 4920 -30 0 1 {name=l302 lab=X7}
C {lab_pin.sym} 4920 0 0 1 {name=l303 lab=VDD}
T {16 LSB x 6u, L 1u, weak inversion, low DIBL} 4960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4750 200 0 0 {name=MSO_B16 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4770 230 0 1 {name=l304 lab=OUT}
C {lab_pin.sym} 4730 200 0 0 {name=l305 lab=gate_out_B16}
C {lab_pin.sym} 4770 170 0 1 {name=l306 lab=drain_B16}
C {lab_pin.sym} 4770 200 0 1 {name=l307 lab=VDD}
T {1u per LSB at minimum L: light on the dump bus and CMP
ng counts the drawn 16u fingers, because the model's
current per um depends on the finger width} 4810 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5050 200 0 0 {name=MSD_B16 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5070 230 0 1 {name=l308 lab=DUMP}
C {lab_pin.sym} 5030 200 0 0 {name=l309 lab=gate_dump_B16}
C {lab_pin.sym} 5070 170 0 1 {name=l310 lab=drain_B16}
C {lab_pin.sym} 5070 200 0 1 {name=l311 lab=VDD}
T {as MSO, so both drops match with DUMP at OUT} 5110 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4750 400 0 0 {name=MIP_B16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4770 430 0 1 {name=l312 lab=line_n_B16}
C {lab_pin.sym} 4730 400 0 0 {name=l313 lab=B16}
C {lab_pin.sym} 4770 370 0 1 {name=l314 lab=VDD}
C {lab_pin.sym} 4770 400 0 1 {name=l315 lab=VDD}
T {minimum input load} 4810 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4750 500 0 0 {name=MIN_B16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4770 470 0 1 {name=l316 lab=line_n_B16}
C {lab_pin.sym} 4730 500 0 0 {name=l317 lab=B16}
C {lab_pin.sym} 4770 530 0 1 {name=l318 lab=VSS}
C {lab_pin.sym} 4770 500 0 1 {name=l319 lab=VSS}
T {minimum input load} 4810 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5050 400 0 0 {name=MDP_B16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5070 430 0 1 {name=l320 lab=gate_dump_B16}
C {lab_pin.sym} 5030 400 0 0 {name=l321 lab=line_n_B16}
C {lab_pin.sym} 5070 370 0 1 {name=l322 lab=VDD}
C {lab_pin.sym} 5070 400 0 1 {name=l323 lab=VDD}
T {2u, twice the NMOS for even edges} 5110 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5050 500 0 0 {name=MDN_B16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5070 470 0 1 {name=l324 lab=gate_dump_B16}
C {lab_pin.sym} 5030 500 0 0 {name=l325 lab=line_n_B16}
C {lab_pin.sym} 5070 530 0 1 {name=l326 lab=VSS}
C {lab_pin.sym} 5070 500 0 1 {name=l327 lab=VSS}
T {1u, twice the load of the next gate} 5110 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4750 650 0 0 {name=MOP_B16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4770 680 0 1 {name=l328 lab=gate_out_B16}
C {lab_pin.sym} 4730 650 0 0 {name=l329 lab=gate_dump_B16}
C {lab_pin.sym} 4770 620 0 1 {name=l330 lab=VDD}
C {lab_pin.sym} 4770 650 0 1 {name=l331 lab=VDD}
T {2u, twice the NMOS for even edges} 4810 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4750 750 0 0 {name=MON_B16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4770 720 0 1 {name=l332 lab=gate_out_B16}
C {lab_pin.sym} 4730 750 0 0 {name=l333 lab=gate_dump_B16}
C {lab_pin.sym} 4770 780 0 1 {name=l334 lab=VSS}
C {lab_pin.sym} 4770 750 0 1 {name=l335 lab=VSS}
T {1u, drives one switch gate} 4810 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=MCAS_L3 l=1u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 30 0 1 {name=l338 lab=drain_L3}
C {lab_pin.sym} 5580 0 0 0 {name=l339 lab=VCAS}
C {lab_pin.sym} 5620 -30 0 1 {name=l340 lab=X8}
C {lab_pin.sym} 5620 0 0 1 {name=l341 lab=VDD}
T {8 LSB x 6u, L 1u, weak inversion, low DIBL} 5660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5450 200 0 0 {name=MSO_L3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5470 230 0 1 {name=l342 lab=OUT}
C {lab_pin.sym} 5430 200 0 0 {name=l343 lab=gate_out_L3}
C {lab_pin.sym} 5470 170 0 1 {name=l344 lab=drain_L3}
C {lab_pin.sym} 5470 200 0 1 {name=l345 lab=VDD}
T {1u per LSB at minimum L: light on the dump bus and CMP
one 8u finger as drawn, because the model's
current per um depends on the finger width} 5510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5750 200 0 0 {name=MSD_L3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5770 230 0 1 {name=l346 lab=DUMP}
C {lab_pin.sym} 5730 200 0 0 {name=l347 lab=gate_dump_L3}
C {lab_pin.sym} 5770 170 0 1 {name=l348 lab=drain_L3}
C {lab_pin.sym} 5770 200 0 1 {name=l349 lab=VDD}
T {as MSO, so both drops match with DUMP at OUT} 5810 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5450 400 0 0 {name=MIP_L3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5470 430 0 1 {name=l350 lab=line_n_L3}
C {lab_pin.sym} 5430 400 0 0 {name=l351 lab=L3}
C {lab_pin.sym} 5470 370 0 1 {name=l352 lab=VDD}
C {lab_pin.sym} 5470 400 0 1 {name=l353 lab=VDD}
T {minimum input load} 5510 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5450 500 0 0 {name=MIN_L3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5470 470 0 1 {name=l354 lab=line_n_L3}
C {lab_pin.sym} 5430 500 0 0 {name=l355 lab=L3}
C {lab_pin.sym} 5470 530 0 1 {name=l356 lab=VSS}
C {lab_pin.sym} 5470 500 0 1 {name=l357 lab=VSS}
T {minimum input load} 5510 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5750 400 0 0 {name=MDP_L3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5770 430 0 1 {name=l358 lab=gate_dump_L3}
C {lab_pin.sym} 5730 400 0 0 {name=l359 lab=line_n_L3}
C {lab_pin.sym} 5770 370 0 1 {name=l360 lab=VDD}
C {lab_pin.sym} 5770 400 0 1 {name=l361 lab=VDD}
T {2u, twice the NMOS for even edges} 5810 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5750 500 0 0 {name=MDN_L3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5770 470 0 1 {name=l362 lab=gate_dump_L3}
C {lab_pin.sym} 5730 500 0 0 {name=l363 lab=line_n_L3}
C {lab_pin.sym} 5770 530 0 1 {name=l364 lab=VSS}
C {lab_pin.sym} 5770 500 0 1 {name=l365 lab=VSS}
T {1u, twice the load of the next gate} 5810 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5450 650 0 0 {name=MOP_L3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5470 680 0 1 {name=l366 lab=gate_out_L3}
C {lab_pin.sym} 5430 650 0 0 {name=l367 lab=gate_dump_L3}
C {lab_pin.sym} 5470 620 0 1 {name=l368 lab=VDD}
C {lab_pin.sym} 5470 650 0 1 {name=l369 lab=VDD}
T {2u, twice the NMOS for even edges} 5510 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5450 750 0 0 {name=MON_L3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5470 720 0 1 {name=l370 lab=gate_out_L3}
C {lab_pin.sym} 5430 750 0 0 {name=l371 lab=gate_dump_L3}
C {lab_pin.sym} 5470 780 0 1 {name=l372 lab=VSS}
C {lab_pin.sym} 5470 750 0 1 {name=l373 lab=VSS}
T {1u, drives one switch gate} 5510 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 0 0 0 {name=MCAS_L2 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 30 0 1 {name=l376 lab=drain_L2}
C {lab_pin.sym} 6280 0 0 0 {name=l377 lab=VCAS}
C {lab_pin.sym} 6320 -30 0 1 {name=l378 lab=X9}
C {lab_pin.sym} 6320 0 0 1 {name=l379 lab=VDD}
T {4 LSB x 6u, L 1u, weak inversion, low DIBL} 6360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6150 200 0 0 {name=MSO_L2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6170 230 0 1 {name=l380 lab=OUT}
C {lab_pin.sym} 6130 200 0 0 {name=l381 lab=gate_out_L2}
C {lab_pin.sym} 6170 170 0 1 {name=l382 lab=drain_L2}
C {lab_pin.sym} 6170 200 0 1 {name=l383 lab=VDD}
T {1u per LSB at minimum L: light on the dump bus and CMP} 6210 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6450 200 0 0 {name=MSD_L2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6470 230 0 1 {name=l384 lab=DUMP}
C {lab_pin.sym} 6430 200 0 0 {name=l385 lab=gate_dump_L2}
C {lab_pin.sym} 6470 170 0 1 {name=l386 lab=drain_L2}
C {lab_pin.sym} 6470 200 0 1 {name=l387 lab=VDD}
T {as MSO, so both drops match with DUMP at OUT} 6510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6150 400 0 0 {name=MIP_L2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6170 430 0 1 {name=l388 lab=line_n_L2}
C {lab_pin.sym} 6130 400 0 0 {name=l389 lab=L2}
C {lab_pin.sym} 6170 370 0 1 {name=l390 lab=VDD}
C {lab_pin.sym} 6170 400 0 1 {name=l391 lab=VDD}
T {minimum input load} 6210 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6150 500 0 0 {name=MIN_L2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6170 470 0 1 {name=l392 lab=line_n_L2}
C {lab_pin.sym} 6130 500 0 0 {name=l393 lab=L2}
C {lab_pin.sym} 6170 530 0 1 {name=l394 lab=VSS}
C {lab_pin.sym} 6170 500 0 1 {name=l395 lab=VSS}
T {minimum input load} 6210 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6450 400 0 0 {name=MDP_L2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6470 430 0 1 {name=l396 lab=gate_dump_L2}
C {lab_pin.sym} 6430 400 0 0 {name=l397 lab=line_n_L2}
C {lab_pin.sym} 6470 370 0 1 {name=l398 lab=VDD}
C {lab_pin.sym} 6470 400 0 1 {name=l399 lab=VDD}
T {2u, twice the NMOS for even edges} 6510 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6450 500 0 0 {name=MDN_L2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6470 470 0 1 {name=l400 lab=gate_dump_L2}
C {lab_pin.sym} 6430 500 0 0 {name=l401 lab=line_n_L2}
C {lab_pin.sym} 6470 530 0 1 {name=l402 lab=VSS}
C {lab_pin.sym} 6470 500 0 1 {name=l403 lab=VSS}
T {1u, twice the load of the next gate} 6510 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6150 650 0 0 {name=MOP_L2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6170 680 0 1 {name=l404 lab=gate_out_L2}
C {lab_pin.sym} 6130 650 0 0 {name=l405 lab=gate_dump_L2}
C {lab_pin.sym} 6170 620 0 1 {name=l406 lab=VDD}
C {lab_pin.sym} 6170 650 0 1 {name=l407 lab=VDD}
T {2u, twice the NMOS for even edges} 6210 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6150 750 0 0 {name=MON_L2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6170 720 0 1 {name=l408 lab=gate_out_L2}
C {lab_pin.sym} 6130 750 0 0 {name=l409 lab=gate_dump_L2}
C {lab_pin.sym} 6170 780 0 1 {name=l410 lab=VSS}
C {lab_pin.sym} 6170 750 0 1 {name=l411 lab=VSS}
T {1u, drives one switch gate} 6210 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 0 0 0 {name=MCAS_L1 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 30 0 1 {name=l414 lab=drain_L1}
C {lab_pin.sym} 6980 0 0 0 {name=l415 lab=VCAS}
C {lab_pin.sym} 7020 -30 0 1 {name=l416 lab=X10}
C {lab_pin.sym} 7020 0 0 1 {name=l417 lab=VDD}
T {2 LSB x 6u, L 1u, weak inversion, low DIBL} 7060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6850 200 0 0 {name=MSO_L1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6870 230 0 1 {name=l418 lab=OUT}
C {lab_pin.sym} 6830 200 0 0 {name=l419 lab=gate_out_L1}
C {lab_pin.sym} 6870 170 0 1 {name=l420 lab=drain_L1}
C {lab_pin.sym} 6870 200 0 1 {name=l421 lab=VDD}
T {1u per LSB at minimum L: light on the dump bus and CMP} 6910 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7150 200 0 0 {name=MSD_L1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7170 230 0 1 {name=l422 lab=DUMP}
C {lab_pin.sym} 7130 200 0 0 {name=l423 lab=gate_dump_L1}
C {lab_pin.sym} 7170 170 0 1 {name=l424 lab=drain_L1}
C {lab_pin.sym} 7170 200 0 1 {name=l425 lab=VDD}
T {as MSO, so both drops match with DUMP at OUT} 7210 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6850 400 0 0 {name=MIP_L1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6870 430 0 1 {name=l426 lab=line_n_L1}
C {lab_pin.sym} 6830 400 0 0 {name=l427 lab=L1}
C {lab_pin.sym} 6870 370 0 1 {name=l428 lab=VDD}
C {lab_pin.sym} 6870 400 0 1 {name=l429 lab=VDD}
T {minimum input load} 6910 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6850 500 0 0 {name=MIN_L1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6870 470 0 1 {name=l430 lab=line_n_L1}
C {lab_pin.sym} 6830 500 0 0 {name=l431 lab=L1}
C {lab_pin.sym} 6870 530 0 1 {name=l432 lab=VSS}
C {lab_pin.sym} 6870 500 0 1 {name=l433 lab=VSS}
T {minimum input load} 6910 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7150 400 0 0 {name=MDP_L1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7170 430 0 1 {name=l434 lab=gate_dump_L1}
C {lab_pin.sym} 7130 400 0 0 {name=l435 lab=line_n_L1}
C {lab_pin.sym} 7170 370 0 1 {name=l436 lab=VDD}
C {lab_pin.sym} 7170 400 0 1 {name=l437 lab=VDD}
T {2u, twice the NMOS for even edges} 7210 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7150 500 0 0 {name=MDN_L1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7170 470 0 1 {name=l438 lab=gate_dump_L1}
C {lab_pin.sym} 7130 500 0 0 {name=l439 lab=line_n_L1}
C {lab_pin.sym} 7170 530 0 1 {name=l440 lab=VSS}
C {lab_pin.sym} 7170 500 0 1 {name=l441 lab=VSS}
T {1u, twice the load of the next gate} 7210 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6850 650 0 0 {name=MOP_L1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6870 680 0 1 {name=l442 lab=gate_out_L1}
C {lab_pin.sym} 6830 650 0 0 {name=l443 lab=gate_dump_L1}
C {lab_pin.sym} 6870 620 0 1 {name=l444 lab=VDD}
C {lab_pin.sym} 6870 650 0 1 {name=l445 lab=VDD}
T {2u, twice the NMOS for even edges} 6910 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6850 750 0 0 {name=MON_L1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6870 720 0 1 {name=l446 lab=gate_out_L1}
C {lab_pin.sym} 6830 750 0 0 {name=l447 lab=gate_dump_L1}
C {lab_pin.sym} 6870 780 0 1 {name=l448 lab=VSS}
C {lab_pin.sym} 6870 750 0 1 {name=l449 lab=VSS}
T {1u, drives one switch gate} 6910 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7700 0 0 0 {name=MCAS_L0 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7720 30 0 1 {name=l452 lab=drain_L0}
C {lab_pin.sym} 7680 0 0 0 {name=l453 lab=VCAS}
C {lab_pin.sym} 7720 -30 0 1 {name=l454 lab=X11}
C {lab_pin.sym} 7720 0 0 1 {name=l455 lab=VDD}
T {1 LSB x 6u, L 1u, weak inversion, low DIBL} 7760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7550 200 0 0 {name=MSO_L0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7570 230 0 1 {name=l456 lab=OUT}
C {lab_pin.sym} 7530 200 0 0 {name=l457 lab=gate_out_L0}
C {lab_pin.sym} 7570 170 0 1 {name=l458 lab=drain_L0}
C {lab_pin.sym} 7570 200 0 1 {name=l459 lab=VDD}
T {1u per LSB at minimum L: light on the dump bus and CMP} 7610 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7850 200 0 0 {name=MSD_L0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7870 230 0 1 {name=l460 lab=DUMP}
C {lab_pin.sym} 7830 200 0 0 {name=l461 lab=gate_dump_L0}
C {lab_pin.sym} 7870 170 0 1 {name=l462 lab=drain_L0}
C {lab_pin.sym} 7870 200 0 1 {name=l463 lab=VDD}
T {as MSO, so both drops match with DUMP at OUT} 7910 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7550 400 0 0 {name=MIP_L0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7570 430 0 1 {name=l464 lab=line_n_L0}
C {lab_pin.sym} 7530 400 0 0 {name=l465 lab=L0}
C {lab_pin.sym} 7570 370 0 1 {name=l466 lab=VDD}
C {lab_pin.sym} 7570 400 0 1 {name=l467 lab=VDD}
T {minimum input load} 7610 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7550 500 0 0 {name=MIN_L0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7570 470 0 1 {name=l468 lab=line_n_L0}
C {lab_pin.sym} 7530 500 0 0 {name=l469 lab=L0}
C {lab_pin.sym} 7570 530 0 1 {name=l470 lab=VSS}
C {lab_pin.sym} 7570 500 0 1 {name=l471 lab=VSS}
T {minimum input load} 7610 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7850 400 0 0 {name=MDP_L0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7870 430 0 1 {name=l472 lab=gate_dump_L0}
C {lab_pin.sym} 7830 400 0 0 {name=l473 lab=line_n_L0}
C {lab_pin.sym} 7870 370 0 1 {name=l474 lab=VDD}
C {lab_pin.sym} 7870 400 0 1 {name=l475 lab=VDD}
T {2u, twice the NMOS for even edges} 7910 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7850 500 0 0 {name=MDN_L0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7870 470 0 1 {name=l476 lab=gate_dump_L0}
C {lab_pin.sym} 7830 500 0 0 {name=l477 lab=line_n_L0}
C {lab_pin.sym} 7870 530 0 1 {name=l478 lab=VSS}
C {lab_pin.sym} 7870 500 0 1 {name=l479 lab=VSS}
T {1u, twice the load of the next gate} 7910 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7550 650 0 0 {name=MOP_L0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7570 680 0 1 {name=l480 lab=gate_out_L0}
C {lab_pin.sym} 7530 650 0 0 {name=l481 lab=gate_dump_L0}
C {lab_pin.sym} 7570 620 0 1 {name=l482 lab=VDD}
C {lab_pin.sym} 7570 650 0 1 {name=l483 lab=VDD}
T {2u, twice the NMOS for even edges} 7610 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7550 750 0 0 {name=MON_L0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7570 720 0 1 {name=l484 lab=gate_out_L0}
C {lab_pin.sym} 7530 750 0 0 {name=l485 lab=gate_dump_L0}
C {lab_pin.sym} 7570 780 0 1 {name=l486 lab=VSS}
C {lab_pin.sym} 7570 750 0 1 {name=l487 lab=VSS}
T {1u, drives one switch gate} 7610 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 0 0 0 {name=MCAS_LT l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 30 0 1 {name=l490 lab=drain_LT}
C {lab_pin.sym} 8380 0 0 0 {name=l491 lab=VCAS}
C {lab_pin.sym} 8420 -30 0 1 {name=l492 lab=X12}
C {lab_pin.sym} 8420 0 0 1 {name=l493 lab=VDD}
T {1 LSB x 6u, L 1u, weak inversion, low DIBL} 8460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 200 0 0 {name=MSD_LT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 230 0 1 {name=l494 lab=SINK}
C {lab_pin.sym} 8380 200 0 0 {name=l495 lab=VSS}
C {lab_pin.sym} 8420 170 0 1 {name=l496 lab=drain_LT}
C {lab_pin.sym} 8420 200 0 1 {name=l497 lab=VDD}
T {held on, matches MSO_L0} 8460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MCIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l498 lab=cal_n}
C {lab_pin.sym} -20 1100 0 0 {name=l499 lab=CAL}
C {lab_pin.sym} 20 1070 0 1 {name=l500 lab=VDD}
C {lab_pin.sym} 20 1100 0 1 {name=l501 lab=VDD}
T {minimum input load} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MCIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l502 lab=cal_n}
C {lab_pin.sym} -20 1200 0 0 {name=l503 lab=CAL}
C {lab_pin.sym} 20 1230 0 1 {name=l504 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l505 lab=VSS}
T {minimum input load} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=MCBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1130 0 1 {name=l506 lab=cal_buf}
C {lab_pin.sym} 280 1100 0 0 {name=l507 lab=cal_n}
C {lab_pin.sym} 320 1070 0 1 {name=l508 lab=VDD}
C {lab_pin.sym} 320 1100 0 1 {name=l509 lab=VDD}
T {drives the four select gates} 360 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MCBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l510 lab=cal_buf}
C {lab_pin.sym} 280 1200 0 0 {name=l511 lab=cal_n}
C {lab_pin.sym} 320 1230 0 1 {name=l512 lab=VSS}
C {lab_pin.sym} 320 1200 0 1 {name=l513 lab=VSS}
T {drives the four select gates} 360 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MSELLN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l514 lab=DUMP}
C {lab_pin.sym} 580 1100 0 0 {name=l515 lab=cal_n}
C {lab_pin.sym} 620 1130 0 1 {name=l516 lab=SINK}
C {lab_pin.sym} 620 1100 0 1 {name=l517 lab=VSS}
T {passes SINK near its floor} 660 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MSELLP l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l556 lab=DUMP}
C {lab_pin.sym} 580 1300 0 0 {name=l557 lab=cal_buf}
C {lab_pin.sym} 620 1330 0 1 {name=l558 lab=SINK}
C {lab_pin.sym} 620 1300 0 1 {name=l559 lab=VDD}
T {passes SINK up to VDD - 0.4 V} 660 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MSELC l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 1 {name=l518 lab=DUMP}
C {lab_pin.sym} 880 1100 0 0 {name=l519 lab=cal_buf}
C {lab_pin.sym} 920 1130 0 1 {name=l520 lab=CMP}
C {lab_pin.sym} 920 1100 0 1 {name=l521 lab=VSS}
T {NMOS half: passes CMP below VCM} 960 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=MSELCP l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l600 lab=CMP}
C {lab_pin.sym} 880 1300 0 0 {name=l601 lab=cal_n}
C {lab_pin.sym} 920 1330 0 1 {name=l602 lab=DUMP}
C {lab_pin.sym} 920 1300 0 1 {name=l603 lab=VDD}
T {PMOS half: at cold ss the NMOS alone
stops passing 70 mV above VCM, and
the dump-side cascodes then collapse} 960 1280 0 0 0.2 0.2 {}
T {Dump-side switches match the OUT-side ones and the dump follower holds SINK at the potential of OUT, so every cascode} 1900 850 0 0 0.2 0.2 {}
T {sees the same drain voltage whichever way it is steered.} 1900 880 0 0 0.2 0.2 {}
T {The layout closes the cascode array with a ring of 84 dummy fingers whose gate, source and drain are on VDD.} 1900 950 0 0 0.2 0.2 {}
T {LVS drops shorted devices, so they are not drawn here.} 1900 980 0 0 0.2 0.2 {}
