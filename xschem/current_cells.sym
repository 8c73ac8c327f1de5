v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 0 100 0 {}
L 4 100 0 100 400 {}
L 4 100 400 -100 400 {}
L 4 -100 400 -100 0 {}
B 5 117.5 17.5 122.5 22.5 {name=VDD dir=inout}
L 7 100 20 120 20 {}
T {VDD} 95 14 0 1 0.12 0.12 {}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout}
L 7 100 40 120 40 {}
T {VSS} 95 34 0 1 0.12 0.12 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VCAS dir=in}
L 7 -120 20 -100 20 {}
T {VCAS} -95 14 0 0 0.12 0.12 {}
B 5 117.5 57.5 122.5 62.5 {name=X0 dir=inout}
L 7 100 60 120 60 {}
T {X0} 95 54 0 1 0.12 0.12 {}
B 5 117.5 77.5 122.5 82.5 {name=X1 dir=inout}
L 7 100 80 120 80 {}
T {X1} 95 74 0 1 0.12 0.12 {}
B 5 117.5 97.5 122.5 102.5 {name=X2 dir=inout}
L 7 100 100 120 100 {}
T {X2} 95 94 0 1 0.12 0.12 {}
B 5 117.5 117.5 122.5 122.5 {name=X3 dir=inout}
L 7 100 120 120 120 {}
T {X3} 95 114 0 1 0.12 0.12 {}
B 5 117.5 137.5 122.5 142.5 {name=X4 dir=inout}
L 7 100 140 120 140 {}
T {X4} 95 134 0 1 0.12 0.12 {}
B 5 117.5 157.5 122.5 162.5 {name=X5 dir=inout}
L 7 100 160 120 160 {}
T {X5} 95 154 0 1 0.12 0.12 {}
B 5 117.5 177.5 122.5 182.5 {name=X6 dir=inout}
L 7 100 180 120 180 {}
T {X6} 95 174 0 1 0.12 0.12 {}
B 5 117.5 197.5 122.5 202.5 {name=X7 dir=inout}
L 7 100 200 120 200 {}
T {X7} 95 194 0 1 0.12 0.12 {}
B 5 117.5 217.5 122.5 222.5 {name=X8 dir=inout}
L 7 100 220 120 220 {}
T {X8} 95 214 0 1 0.12 0.12 {}
B 5 117.5 237.5 122.5 242.5 {name=X9 dir=inout}
L 7 100 240 120 240 {}
T {X9} 95 234 0 1 0.12 0.12 {}
B 5 117.5 257.5 122.5 262.5 {name=X10 dir=inout}
L 7 100 260 120 260 {}
T {X10} 95 254 0 1 0.12 0.12 {}
B 5 117.5 277.5 122.5 282.5 {name=X11 dir=inout}
L 7 100 280 120 280 {}
T {X11} 95 274 0 1 0.12 0.12 {}
B 5 117.5 297.5 122.5 302.5 {name=X12 dir=inout}
L 7 100 300 120 300 {}
T {X12} 95 294 0 1 0.12 0.12 {}
B 5 -122.5 57.5 -117.5 62.5 {name=T0 dir=in}
L 7 -120 60 -100 60 {}
T {T0} -95 54 0 0 0.12 0.12 {}
B 5 -122.5 77.5 -117.5 82.5 {name=T1 dir=in}
L 7 -120 80 -100 80 {}
T {T1} -95 74 0 0 0.12 0.12 {}
B 5 -122.5 97.5 -117.5 102.5 {name=T2 dir=in}
L 7 -120 100 -100 100 {}
T {T2} -95 94 0 0 0.12 0.12 {}
B 5 -122.5 117.5 -117.5 122.5 {name=T3 dir=in}
L 7 -120 120 -100 120 {}
T {T3} -95 114 0 0 0.12 0.12 {}
B 5 -122.5 137.5 -117.5 142.5 {name=T4 dir=in}
L 7 -120 140 -100 140 {}
T {T4} -95 134 0 0 0.12 0.12 {}
B 5 -122.5 157.5 -117.5 162.5 {name=T5 dir=in}
L 7 -120 160 -100 160 {}
T {T5} -95 154 0 0 0.12 0.12 {}
B 5 -122.5 177.5 -117.5 182.5 {name=T6 dir=in}
L 7 -120 180 -100 180 {}
T {T6} -95 174 0 0 0.12 0.12 {}
B 5 -122.5 197.5 -117.5 202.5 {name=B16 dir=in}
L 7 -120 200 -100 200 {}
T {B16} -95 194 0 0 0.12 0.12 {}
B 5 -122.5 217.5 -117.5 222.5 {name=L0 dir=in}
L 7 -120 220 -100 220 {}
T {L0} -95 214 0 0 0.12 0.12 {}
B 5 -122.5 237.5 -117.5 242.5 {name=L1 dir=in}
L 7 -120 240 -100 240 {}
T {L1} -95 234 0 0 0.12 0.12 {}
B 5 -122.5 257.5 -117.5 262.5 {name=L2 dir=in}
L 7 -120 260 -100 260 {}
T {L2} -95 254 0 0 0.12 0.12 {}
B 5 -122.5 277.5 -117.5 282.5 {name=L3 dir=in}
L 7 -120 280 -100 280 {}
T {L3} -95 274 0 0 0.12 0.12 {}
B 5 -122.5 297.5 -117.5 302.5 {name=CAL dir=in}
L 7 -120 300 -100 300 {}
T {CAL} -95 294 0 0 0.12 0.12 {}
B 5 117.5 317.5 122.5 322.5 {name=OUT dir=out}
L 7 100 320 120 320 {}
T {OUT} 95 314 0 1 0.12 0.12 {}
B 5 117.5 337.5 122.5 342.5 {name=DUMP dir=inout}
L 7 100 340 120 340 {}
T {DUMP} 95 334 0 1 0.12 0.12 {}
B 5 117.5 357.5 122.5 362.5 {name=CMP dir=inout}
L 7 100 360 120 360 {}
T {CMP} 95 354 0 1 0.12 0.12 {}
B 5 117.5 377.5 122.5 382.5 {name=SINK dir=inout}
L 7 100 380 120 380 {}
T {SINK} 95 374 0 1 0.12 0.12 {}
T {@symname} -90 405 0 0 0.2 0.2 {}
T {@name} -90 -25 0 0 0.2 0.2 {}
