v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 80 0 0 {name=p3 lab=CMP}
C {ipin.sym} -600 120 0 0 {name=p4 lab=VNB}
C {ipin.sym} -600 160 0 0 {name=p5 lab=VNC}
C {ipin.sym} -600 200 0 0 {name=p6 lab=VCM}
C {ipin.sym} -600 240 0 0 {name=p7 lab=CAL}
C {ipin.sym} -600 280 0 0 {name=p8 lab=CRST}
C {ipin.sym} -600 320 0 0 {name=p9 lab=CSTB}
C {opin.sym} -600 360 0 0 {name=p10 lab=CMPO}
T {LOGIC INPUTS} -40 -20 0 0 0.4 0.4 {}
C {capa.sym} 60 120 0 0 {name=CCAL m=1 value=20f}
C {lab_pin.sym} 60 90 0 0 {name=l1 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 60 150 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {estimated wire load} 100 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 120 0 0 {name=MINACALN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 90 0 1 {name=l3 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 460 120 0 0 {name=l4 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 500 150 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 120 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {input inverter, minimum size} 520 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=MINACALP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 150 0 1 {name=l7 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 880 120 0 0 {name=l8 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 920 90 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 120 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {PMOS 2x for even edges} 940 165 0 0 0.2 0.2 {}
C {capa.sym} 1320 120 0 0 {name=CCRST m=1 value=20f}
C {lab_pin.sym} 1320 90 0 0 {name=l11 sig_type=std_logic lab=CRST}
C {lab_pin.sym} 1320 150 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {estimated wire load} 1360 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 120 0 0 {name=MINACRSTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 90 0 1 {name=l13 sig_type=std_logic lab=CRST_B}
C {lab_pin.sym} 1720 120 0 0 {name=l14 sig_type=std_logic lab=CRST}
C {lab_pin.sym} 1760 150 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 120 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {input inverter, minimum size} 1780 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 120 0 0 {name=MINACRSTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 150 0 1 {name=l17 sig_type=std_logic lab=CRST_B}
C {lab_pin.sym} 2140 120 0 0 {name=l18 sig_type=std_logic lab=CRST}
C {lab_pin.sym} 2180 90 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 120 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {PMOS 2x for even edges} 2200 165 0 0 0.2 0.2 {}
C {capa.sym} 60 320 0 0 {name=CCSTB m=1 value=20f}
C {lab_pin.sym} 60 290 0 0 {name=l21 sig_type=std_logic lab=CSTB}
C {lab_pin.sym} 60 350 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {estimated wire load} 100 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 320 0 0 {name=MINACSTBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 290 0 1 {name=l23 sig_type=std_logic lab=CSTB_B}
C {lab_pin.sym} 460 320 0 0 {name=l24 sig_type=std_logic lab=CSTB}
C {lab_pin.sym} 500 350 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 320 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {input inverter, minimum size} 520 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=MINACSTBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 350 0 1 {name=l27 sig_type=std_logic lab=CSTB_B}
C {lab_pin.sym} 880 320 0 0 {name=l28 sig_type=std_logic lab=CSTB}
C {lab_pin.sym} 920 290 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 320 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {PMOS 2x for even edges} 940 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 320 0 0 {name=MINBCALN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 290 0 1 {name=l31 sig_type=std_logic lab=CAL_BUF}
C {lab_pin.sym} 1300 320 0 0 {name=l32 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 1340 350 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 320 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {true phase for the switches} 1360 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 320 0 0 {name=MINBCALP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 350 0 1 {name=l35 sig_type=std_logic lab=CAL_BUF}
C {lab_pin.sym} 1720 320 0 0 {name=l36 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 1760 290 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 320 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {PMOS 2x for even edges} 1780 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 320 0 0 {name=MINBCRSTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 290 0 1 {name=l39 sig_type=std_logic lab=CRST_BUF}
C {lab_pin.sym} 2140 320 0 0 {name=l40 sig_type=std_logic lab=CRST_B}
C {lab_pin.sym} 2180 350 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 320 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {true phase for the reset gate} 2200 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 520 0 0 {name=MINBCRSTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 550 0 1 {name=l43 sig_type=std_logic lab=CRST_BUF}
C {lab_pin.sym} 40 520 0 0 {name=l44 sig_type=std_logic lab=CRST_B}
C {lab_pin.sym} 80 490 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 520 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {PMOS 2x for even edges} 100 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 520 0 0 {name=MNORA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 490 0 1 {name=l47 sig_type=std_logic lab=STB}
C {lab_pin.sym} 460 520 0 0 {name=l48 sig_type=std_logic lab=CSTB_B}
C {lab_pin.sym} 500 550 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 520 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {strobe only while CAL is high} 520 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=MNORB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=l51 sig_type=std_logic lab=STB}
C {lab_pin.sym} 880 520 0 0 {name=l52 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 920 550 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 520 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {NOR of CSTB_B and CAL_B} 940 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 520 0 0 {name=MNORC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 550 0 1 {name=l55 sig_type=std_logic lab=NORM}
C {lab_pin.sym} 1300 520 0 0 {name=l56 sig_type=std_logic lab=CSTB_B}
C {lab_pin.sym} 1340 490 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 520 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {NOR pull-up} 1360 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 520 0 0 {name=MNORD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 550 0 1 {name=l59 sig_type=std_logic lab=STB}
C {lab_pin.sym} 1720 520 0 0 {name=l60 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 1760 490 0 1 {name=l61 sig_type=std_logic lab=NORM}
C {lab_pin.sym} 1760 520 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {NOR pull-up} 1780 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 520 0 0 {name=MINSTBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 490 0 1 {name=l63 sig_type=std_logic lab=STB_B}
C {lab_pin.sym} 2140 520 0 0 {name=l64 sig_type=std_logic lab=STB}
C {lab_pin.sym} 2180 550 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 520 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {latch clock, active low} 2200 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 720 0 0 {name=MINSTBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 750 0 1 {name=l67 sig_type=std_logic lab=STB_B}
C {lab_pin.sym} 40 720 0 0 {name=l68 sig_type=std_logic lab=STB}
C {lab_pin.sym} 80 690 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 720 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {PMOS 2x for even edges} 100 765 0 0 0.2 0.2 {}
T {REFERENCE SINK 255:32} -40 900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1040 0 0 {name=MCREF l=1u w=255u ng=51 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1010 0 1 {name=l71 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 40 1040 0 0 {name=l72 sig_type=std_logic lab=CGR}
C {lab_pin.sym} 80 1070 0 1 {name=l73 sig_type=std_logic lab=NR}
C {lab_pin.sym} 80 1040 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {cascode at the input's density of 0.25 uA per um} 100 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1040 0 0 {name=MBREF l=18u w=153u ng=255 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1010 0 1 {name=l75 sig_type=std_logic lab=NR}
C {lab_pin.sym} 460 1040 0 0 {name=l76 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 500 1070 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1040 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {255 units of 0.6u x 18u against 32 in bias: 0.2% sigma} 520 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=MSNR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l79 sig_type=std_logic lab=CGR}
C {lab_pin.sym} 880 1040 0 0 {name=l80 sig_type=std_logic lab=CAL_BUF}
C {lab_pin.sym} 920 1070 0 1 {name=l81 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 920 1040 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {cascode gate to VNC during CAL} 940 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1040 0 0 {name=MSPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1070 0 1 {name=l83 sig_type=std_logic lab=CGR}
C {lab_pin.sym} 1300 1040 0 0 {name=l84 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 1340 1010 0 1 {name=l85 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 1340 1040 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {pass gate to VNC} 1360 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1040 0 0 {name=MSDR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 1010 0 1 {name=l87 sig_type=std_logic lab=CGR}
C {lab_pin.sym} 1720 1040 0 0 {name=l88 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 1760 1070 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 1040 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {sink and bias off while CAL low} 1780 1085 0 0 0.2 0.2 {}
T {INTEGRATING NODE AND RESET} -40 1220 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 60 1360 0 0 {name=CINT model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 1330 0 0 {name=l91 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 60 1390 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {1.9 pF: 10 mV of latch offset is 40 nA, and it slows the clamp loops} 100 1405 0 0 0.2 0.2 {}
C {capa.sym} 480 1360 0 0 {name=CWIRE m=1 value=0.2p}
C {lab_pin.sym} 480 1330 0 0 {name=l93 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 480 1390 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {estimated wire load} 520 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1360 0 0 {name=MNRS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1330 0 1 {name=l95 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 880 1360 0 0 {name=l96 sig_type=std_logic lab=CRST_BUF}
C {lab_pin.sym} 920 1390 0 1 {name=l97 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 920 1360 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {reset gate, 16 uA at a few mV} 940 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1360 0 0 {name=MPRS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1390 0 1 {name=l99 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1300 1360 0 0 {name=l100 sig_type=std_logic lab=CRST_B}
C {lab_pin.sym} 1340 1330 0 1 {name=l101 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1340 1360 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {reset gate, PMOS half} 1360 1405 0 0 0.2 0.2 {}
T {CLAMP BIAS} -40 1540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1680 0 0 {name=MCB l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1650 0 1 {name=l103 sig_type=std_logic lab=PB}
C {lab_pin.sym} 40 1680 0 0 {name=l104 sig_type=std_logic lab=CGR}
C {lab_pin.sym} 80 1710 0 1 {name=l105 sig_type=std_logic lab=NBI}
C {lab_pin.sym} 80 1680 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {cascode at unit density} 100 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1680 0 0 {name=MBB l=18u w=4.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1650 0 1 {name=l107 sig_type=std_logic lab=NBI}
C {lab_pin.sym} 460 1680 0 0 {name=l108 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 500 1710 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1680 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {8 units = 2 uA} 520 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1680 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1710 0 1 {name=l111 sig_type=std_logic lab=PB}
C {lab_pin.sym} 880 1680 0 0 {name=l112 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 1650 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1680 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {PMOS diode 2 uA, L 2u against DIBL} 940 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1680 0 0 {name=MPBOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1710 0 1 {name=l115 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1300 1680 0 0 {name=l116 sig_type=std_logic lab=CAL_BUF}
C {lab_pin.sym} 1340 1650 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 1680 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {holds the mirrors off while CAL low} 1360 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1680 0 0 {name=MPSH l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 1710 0 1 {name=l119 sig_type=std_logic lab=VCMH}
C {lab_pin.sym} 1720 1680 0 0 {name=l120 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1760 1650 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 1680 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {2 uA through RSHH} 1780 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1680 0 0 {name=MPBL l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1710 0 1 {name=l123 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 2140 1680 0 0 {name=l124 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2180 1650 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 1680 0 1 {name=l126 sig_type=std_logic lab=VDD}
T {2 uA copy} 2200 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1880 0 0 {name=MNBL l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1850 0 1 {name=l127 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 40 1880 0 0 {name=l128 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 80 1910 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1880 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {short diode, so its copies pull hard in triode} 100 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 1880 0 0 {name=RSHH w=1e-6 l=106e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1850 0 0 {name=l131 sig_type=std_logic lab=VCMH}
C {lab_pin.sym} 480 1910 0 0 {name=l132 sig_type=std_logic lab=VCM}
T {27.5k: upper threshold VCM + 55 mV} 520 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1880 0 0 {name=RSHL w=1e-6 l=115e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1850 0 0 {name=l133 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 900 1910 0 0 {name=l134 sig_type=std_logic lab=VCML}
T {30k: lower threshold VCM - 55 mV, NMOS sink runs 8% low} 940 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1880 0 0 {name=MNSL l=9u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1850 0 1 {name=l135 sig_type=std_logic lab=VCML}
C {lab_pin.sym} 1300 1880 0 0 {name=l136 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1340 1910 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1880 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {2 uA through RSHL} 1360 1925 0 0 0.2 0.2 {}
T {UPPER CLAMP} -40 2060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2200 0 0 {name=MPTU l=2u w=60u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 2230 0 1 {name=l139 sig_type=std_logic lab=TU}
C {lab_pin.sym} 40 2200 0 0 {name=l140 sig_type=std_logic lab=PB}
C {lab_pin.sym} 80 2170 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 2200 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {tail 30 uA, wide for headroom at 1.08 V} 100 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2200 0 0 {name=MPU1 l=0.5u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2230 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 2200 0 0 {name=l144 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 500 2170 0 1 {name=l145 sig_type=std_logic lab=TU}
C {lab_pin.sym} 500 2200 0 1 {name=l146 sig_type=std_logic lab=TU}
T {pair in weak inversion for gain} 520 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2200 0 0 {name=MPU2 l=0.5u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2230 0 1 {name=l147 sig_type=std_logic lab=GU}
C {lab_pin.sym} 880 2200 0 0 {name=l148 sig_type=std_logic lab=VCMH}
C {lab_pin.sym} 920 2170 0 1 {name=l149 sig_type=std_logic lab=TU}
C {lab_pin.sym} 920 2200 0 1 {name=l150 sig_type=std_logic lab=TU}
T {pair, threshold side} 940 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2200 0 0 {name=MNLU l=0.5u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2170 0 1 {name=l151 sig_type=std_logic lab=GU}
C {lab_pin.sym} 1300 2200 0 0 {name=l152 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 1340 2230 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 2200 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {18 uA: off until the pair passes 60%, short to hold GU low, 1u fingers as the diode} 1360 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 2200 0 0 {name=MNDU l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 2170 0 1 {name=l155 sig_type=std_logic lab=GU}
C {lab_pin.sym} 1720 2200 0 0 {name=l156 sig_type=std_logic lab=GU}
C {lab_pin.sym} 1760 2230 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 2200 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {diode takes the excess} 1780 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2200 0 0 {name=MNCU l=0.5u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 2170 0 1 {name=l159 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 2140 2200 0 0 {name=l160 sig_type=std_logic lab=GU}
C {lab_pin.sym} 2180 2230 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 2200 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {8x the diode: 16 uA at 2 uA of excess} 2200 2245 0 0 0.2 0.2 {}
T {LOWER CLAMP} -40 2380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2520 0 0 {name=MPTL l=2u w=60u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 2550 0 1 {name=l163 sig_type=std_logic lab=TL}
C {lab_pin.sym} 40 2520 0 0 {name=l164 sig_type=std_logic lab=PB}
C {lab_pin.sym} 80 2490 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 2520 0 1 {name=l166 sig_type=std_logic lab=VDD}
T {tail 30 uA, wide for headroom at 1.08 V} 100 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2520 0 0 {name=MPL1 l=0.5u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2550 0 1 {name=l167 sig_type=std_logic lab=GL}
C {lab_pin.sym} 460 2520 0 0 {name=l168 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 500 2490 0 1 {name=l169 sig_type=std_logic lab=TL}
C {lab_pin.sym} 500 2520 0 1 {name=l170 sig_type=std_logic lab=TL}
T {pair in weak inversion for gain} 520 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2520 0 0 {name=MPL2 l=0.5u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2550 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 2520 0 0 {name=l172 sig_type=std_logic lab=VCML}
C {lab_pin.sym} 920 2490 0 1 {name=l173 sig_type=std_logic lab=TL}
C {lab_pin.sym} 920 2520 0 1 {name=l174 sig_type=std_logic lab=TL}
T {pair, threshold side} 940 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2520 0 0 {name=MNLL l=0.5u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2490 0 1 {name=l175 sig_type=std_logic lab=GL}
C {lab_pin.sym} 1300 2520 0 0 {name=l176 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 1340 2550 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 2520 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {18 uA: off until the pair passes 60%, short to hold GL low, 1u fingers as the diode} 1360 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 2520 0 0 {name=MNDL l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 2490 0 1 {name=l179 sig_type=std_logic lab=GL}
C {lab_pin.sym} 1720 2520 0 0 {name=l180 sig_type=std_logic lab=GL}
C {lab_pin.sym} 1760 2550 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 2520 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {diode takes the excess} 1780 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2520 0 0 {name=MNML l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 2490 0 1 {name=l183 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2140 2520 0 0 {name=l184 sig_type=std_logic lab=GL}
C {lab_pin.sym} 2180 2550 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 2520 0 1 {name=l186 sig_type=std_logic lab=VSS}
T {2x copy to the PMOS side} 2200 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2720 0 0 {name=MPDP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 2750 0 1 {name=l187 sig_type=std_logic lab=GP}
C {lab_pin.sym} 40 2720 0 0 {name=l188 sig_type=std_logic lab=GP}
C {lab_pin.sym} 80 2690 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 2720 0 1 {name=l190 sig_type=std_logic lab=VDD}
T {PMOS diode} 100 2765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2720 0 0 {name=MPCL l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2750 0 1 {name=l191 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 460 2720 0 0 {name=l192 sig_type=std_logic lab=GP}
C {lab_pin.sym} 500 2690 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 2720 0 1 {name=l194 sig_type=std_logic lab=VDD}
T {4x the diode, 8x in all} 520 2765 0 0 0.2 0.2 {}
T {LATCH} -40 2900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 3040 0 0 {name=MPLT l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 3070 0 1 {name=l195 sig_type=std_logic lab=LT}
C {lab_pin.sym} 40 3040 0 0 {name=l196 sig_type=std_logic lab=STB_B}
C {lab_pin.sym} 80 3010 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 3040 0 1 {name=l198 sig_type=std_logic lab=VDD}
T {long tail limits the latch current} 100 3085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 3040 0 0 {name=MPI1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 3070 0 1 {name=l199 sig_type=std_logic lab=D1}
C {lab_pin.sym} 460 3040 0 0 {name=l200 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 500 3010 0 1 {name=l201 sig_type=std_logic lab=LT}
C {lab_pin.sym} 500 3040 0 1 {name=l202 sig_type=std_logic lab=LT}
T {input pair, small for low kickback} 520 3085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3040 0 0 {name=MPI2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3070 0 1 {name=l203 sig_type=std_logic lab=D2}
C {lab_pin.sym} 880 3040 0 0 {name=l204 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 920 3010 0 1 {name=l205 sig_type=std_logic lab=LT}
C {lab_pin.sym} 920 3040 0 1 {name=l206 sig_type=std_logic lab=LT}
T {input pair} 940 3085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 3040 0 0 {name=MNX1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 3010 0 1 {name=l207 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1300 3040 0 0 {name=l208 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1340 3070 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 3040 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {cross-coupled pair} 1360 3085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 3040 0 0 {name=MNX2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 3010 0 1 {name=l211 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1720 3040 0 0 {name=l212 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1760 3070 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 3040 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {cross-coupled pair} 1780 3085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 3040 0 0 {name=MNR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 3010 0 1 {name=l215 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2140 3040 0 0 {name=l216 sig_type=std_logic lab=STB_B}
C {lab_pin.sym} 2180 3070 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 3040 0 1 {name=l218 sig_type=std_logic lab=VSS}
T {reset to VSS} 2200 3085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 3240 0 0 {name=MNR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 3210 0 1 {name=l219 sig_type=std_logic lab=D2}
C {lab_pin.sym} 40 3240 0 0 {name=l220 sig_type=std_logic lab=STB_B}
C {lab_pin.sym} 80 3270 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 3240 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {reset to VSS} 100 3285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3240 0 0 {name=MOUTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3210 0 1 {name=l223 sig_type=std_logic lab=CMPO}
C {lab_pin.sym} 460 3240 0 0 {name=l224 sig_type=std_logic lab=D1}
C {lab_pin.sym} 500 3270 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 3240 0 1 {name=l226 sig_type=std_logic lab=VSS}
T {CMPO high when D1 loses} 520 3285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3240 0 0 {name=MOUTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3270 0 1 {name=l227 sig_type=std_logic lab=CMPO}
C {lab_pin.sym} 880 3240 0 0 {name=l228 sig_type=std_logic lab=D1}
C {lab_pin.sym} 920 3210 0 1 {name=l229 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 3240 0 1 {name=l230 sig_type=std_logic lab=VDD}
T {PMOS 2x for even edges} 940 3285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 3240 0 0 {name=MDUMN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 3210 0 1 {name=l231 sig_type=std_logic lab=D2_B}
C {lab_pin.sym} 1300 3240 0 0 {name=l232 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1340 3270 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 3240 0 1 {name=l234 sig_type=std_logic lab=VSS}
T {matches the load on D1} 1360 3285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 3240 0 0 {name=MDUMP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 3270 0 1 {name=l235 sig_type=std_logic lab=D2_B}
C {lab_pin.sym} 1720 3240 0 0 {name=l236 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1760 3210 0 1 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 3240 0 1 {name=l238 sig_type=std_logic lab=VDD}
T {PMOS 2x for even edges} 1780 3285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3420 0 0 {name=MOFFCMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3390 0 1 {name=l239 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 280 3420 0 0 {name=l240 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 320 3450 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 3420 0 1 {name=l242 sig_type=std_logic lab=VSS}
T {holds CMP at VSS while CAL low} 340 3465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3420 0 0 {name=MOFFTU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3390 0 1 {name=l243 sig_type=std_logic lab=TU}
C {lab_pin.sym} 700 3420 0 0 {name=l244 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 740 3450 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 3420 0 1 {name=l246 sig_type=std_logic lab=VSS}
T {clamp tails defined while off} 760 3465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 3420 0 0 {name=MOFFTL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 3390 0 1 {name=l247 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1120 3420 0 0 {name=l248 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 1160 3450 0 1 {name=l249 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 3420 0 1 {name=l250 sig_type=std_logic lab=VSS}
T {clamp tails defined while off} 1180 3465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3420 0 0 {name=MOFFNBL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3390 0 1 {name=l251 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 1540 3420 0 0 {name=l252 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 1580 3450 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 3420 0 1 {name=l254 sig_type=std_logic lab=VSS}
T {sink gate off while CAL low} 1600 3465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 3420 0 0 {name=MOFFGU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 3390 0 1 {name=l255 sig_type=std_logic lab=GU}
C {lab_pin.sym} 1960 3420 0 0 {name=l256 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 2000 3450 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 3420 0 1 {name=l258 sig_type=std_logic lab=VSS}
T {clamp gate off while CAL low} 2020 3465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3420 0 0 {name=MOFFGL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3390 0 1 {name=l259 sig_type=std_logic lab=GL}
C {lab_pin.sym} 2380 3420 0 0 {name=l260 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 2420 3450 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 3420 0 1 {name=l262 sig_type=std_logic lab=VSS}
T {clamp gate off while CAL low} 2440 3465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 3420 0 0 {name=MOFFGP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 3390 0 1 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 3420 0 0 {name=l264 sig_type=std_logic lab=CAL_BUF}
C {lab_pin.sym} 2840 3450 0 1 {name=l265 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2840 3420 0 1 {name=l266 sig_type=std_logic lab=VDD}
T {clamp gate off while CAL low} 2860 3465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 3420 0 0 {name=MOFFLT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 3390 0 1 {name=l267 sig_type=std_logic lab=LT}
C {lab_pin.sym} 3220 3420 0 0 {name=l268 sig_type=std_logic lab=STB_B}
C {lab_pin.sym} 3260 3450 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3260 3420 0 1 {name=l270 sig_type=std_logic lab=VSS}
T {latch tail defined between strobes} 3280 3465 0 0 0.2 0.2 {}
