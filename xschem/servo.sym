v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname cc_width=@cc_width sink_units=@sink_units mout_fingers=@mout_fingers"
template="name=x1 cc_width=33u sink_units=3 mout_fingers=5"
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
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
L 7 -80 -40 -60 -40 {}
T {INP} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=INN dir=in}
L 7 -80 0 -60 0 {}
T {INN} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT dir=out}
L 7 60 -40 80 -40 {}
T {OUT} 55 -46 0 1 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=NB dir=in}
L 7 -80 40 -60 40 {}
T {NB} -55 34 0 0 0.15 0.15 {}
T {@symname} -55 75 0 0 0.2 0.2 {}
T {@name} -55 -95 0 0 0.2 0.2 {}
