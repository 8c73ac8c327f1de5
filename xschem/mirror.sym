v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 50 -50 50 50 {}
L 4 50 50 -50 50 {}
L 4 -50 50 -50 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 7 0 -70 0 -50 {}
T {VDD} 4 -48 0 0 0.15 0.15 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=VG dir=in}
L 7 -70 -20 -50 -20 {}
T {VG} -45 -26 0 0 0.15 0.15 {}
B 5 67.5 -22.5 72.5 -17.5 {name=RD dir=inout}
L 7 50 -20 70 -20 {}
T {RD} 45 -26 0 1 0.15 0.15 {}
B 5 67.5 17.5 72.5 22.5 {name=S dir=inout}
L 7 50 20 70 20 {}
T {S} 45 14 0 1 0.15 0.15 {}
T {@symname} -45 55 0 0 0.2 0.2 {}
T {@name} -45 -75 0 0 0.2 0.2 {}
