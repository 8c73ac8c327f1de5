v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
L 7 0 -90 0 -70 {}
T {VDD} 4 -68 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
L 7 0 70 0 90 {}
T {VSS} 4 56 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=CMP dir=inout}
L 7 80 -50 100 -50 {}
T {CMP} 76 -56 0 1 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VNB dir=in}
L 7 -100 -50 -80 -50 {}
T {VNB} -76 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VNC dir=in}
L 7 -100 -30 -80 -30 {}
T {VNC} -76 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VCM dir=in}
L 7 -100 -10 -80 -10 {}
T {VCM} -76 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=CAL dir=in}
L 7 -100 10 -80 10 {}
T {CAL} -76 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=CRST dir=in}
L 7 -100 30 -80 30 {}
T {CRST} -76 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=CSTB dir=in}
L 7 -100 50 -80 50 {}
T {CSTB} -76 44 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=CMPO dir=out}
L 7 80 -30 100 -30 {}
T {CMPO} 76 -36 0 1 0.2 0.2 {}
T {@symname} -40 30 0 0 0.25 0.25 {}
T {@name} -40 -90 0 0 0.2 0.2 {}
