v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
L 7 0 -110 0 -90 {}
T {VDD} 4 -88 0 0 0.2 0.2 {}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
L 7 0 90 0 110 {}
T {VSS} 4 76 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=IREF dir=in}
L 7 -100 -70 -80 -70 {}
T {IREF} -76 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=TRIM0 dir=in}
L 7 -100 -50 -80 -50 {}
T {TRIM0} -76 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=TRIM1 dir=in}
L 7 -100 -30 -80 -30 {}
T {TRIM1} -76 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=TRIM2 dir=in}
L 7 -100 -10 -80 -10 {}
T {TRIM2} -76 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=TRIM3 dir=in}
L 7 -100 10 -80 10 {}
T {TRIM3} -76 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=TRIM4 dir=in}
L 7 -100 30 -80 30 {}
T {TRIM4} -76 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=TRIM5 dir=in}
L 7 -100 50 -80 50 {}
T {TRIM5} -76 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=CAL dir=in}
L 7 -100 70 -80 70 {}
T {CAL} -76 64 0 0 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=RD dir=inout}
L 7 80 -70 100 -70 {}
T {RD} 76 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=VREF dir=out}
L 7 80 -50 100 -50 {}
T {VREF} 76 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=NB dir=out}
L 7 80 -30 100 -30 {}
T {NB} 76 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VNB dir=out}
L 7 80 -10 100 -10 {}
T {VNB} 76 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=VNC dir=out}
L 7 80 10 100 10 {}
T {VNC} 76 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=VCM dir=out}
L 7 80 30 100 30 {}
T {VCM} 76 24 0 1 0.2 0.2 {}
T {@symname} -40 50 0 0 0.25 0.25 {}
T {@name} -40 -110 0 0 0.2 0.2 {}
