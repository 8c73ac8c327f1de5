v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 80 0 80 320 {}
L 4 80 320 -80 320 {}
L 4 -80 320 -80 0 {}
B 5 97.5 17.5 102.5 22.5 {name=S dir=inout}
L 7 80 20 100 20 {}
T {S} 75 14 0 1 0.12 0.12 {}
B 5 97.5 37.5 102.5 42.5 {name=X0 dir=inout}
L 7 80 40 100 40 {}
T {X0} 75 34 0 1 0.12 0.12 {}
B 5 97.5 57.5 102.5 62.5 {name=X1 dir=inout}
L 7 80 60 100 60 {}
T {X1} 75 54 0 1 0.12 0.12 {}
B 5 97.5 77.5 102.5 82.5 {name=X2 dir=inout}
L 7 80 80 100 80 {}
T {X2} 75 74 0 1 0.12 0.12 {}
B 5 97.5 97.5 102.5 102.5 {name=X3 dir=inout}
L 7 80 100 100 100 {}
T {X3} 75 94 0 1 0.12 0.12 {}
B 5 97.5 117.5 102.5 122.5 {name=X4 dir=inout}
L 7 80 120 100 120 {}
T {X4} 75 114 0 1 0.12 0.12 {}
B 5 97.5 137.5 102.5 142.5 {name=X5 dir=inout}
L 7 80 140 100 140 {}
T {X5} 75 134 0 1 0.12 0.12 {}
B 5 97.5 157.5 102.5 162.5 {name=X6 dir=inout}
L 7 80 160 100 160 {}
T {X6} 75 154 0 1 0.12 0.12 {}
B 5 97.5 177.5 102.5 182.5 {name=X7 dir=inout}
L 7 80 180 100 180 {}
T {X7} 75 174 0 1 0.12 0.12 {}
B 5 97.5 197.5 102.5 202.5 {name=X8 dir=inout}
L 7 80 200 100 200 {}
T {X8} 75 194 0 1 0.12 0.12 {}
B 5 97.5 217.5 102.5 222.5 {name=X9 dir=inout}
L 7 80 220 100 220 {}
T {X9} 75 214 0 1 0.12 0.12 {}
B 5 97.5 237.5 102.5 242.5 {name=X10 dir=inout}
L 7 80 240 100 240 {}
T {X10} 75 234 0 1 0.12 0.12 {}
B 5 97.5 257.5 102.5 262.5 {name=X11 dir=inout}
L 7 80 260 100 260 {}
T {X11} 75 254 0 1 0.12 0.12 {}
B 5 97.5 277.5 102.5 282.5 {name=X12 dir=inout}
L 7 80 280 100 280 {}
T {X12} 75 274 0 1 0.12 0.12 {}
B 5 97.5 297.5 102.5 302.5 {name=VSS dir=inout}
L 7 80 300 100 300 {}
T {VSS} 75 294 0 1 0.12 0.12 {}
T {@symname} -70 325 0 0 0.2 0.2 {}
T {@name} -70 -25 0 0 0.2 0.2 {}
