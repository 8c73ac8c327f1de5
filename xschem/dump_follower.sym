v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
L 7 0 -90 0 -70 {}
T {VDD} 4 -68 0 0 0.15 0.15 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
L 7 0 70 0 90 {}
T {VSS} 4 54 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=OUT dir=in}
L 7 -80 -40 -60 -40 {}
T {OUT} -55 -46 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=SINK dir=inout}
L 7 60 -40 80 -40 {}
T {SINK} 55 -46 0 1 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=NB dir=in}
L 7 -80 40 -60 40 {}
T {NB} -55 34 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=SENSE dir=in}
L 7 60 40 80 40 {}
T {SENSE} 55 34 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=CAL dir=in}
L 7 60 0 80 0 {}
T {CAL} 55 -6 0 1 0.15 0.15 {}
T {@symname} -55 75 0 0 0.2 0.2 {}
T {@name} -55 -95 0 0 0.2 0.2 {}
