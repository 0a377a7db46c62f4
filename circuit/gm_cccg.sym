v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 -100 0 -80 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=rfp dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=rfn dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=mixp dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=mixn dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbn dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {rfp} -75 -47 0 0 0.15 0.15 {}
T {rfn} -75 33 0 0 0.15 0.15 {}
T {vbn} -75 -7 0 0 0.15 0.15 {}
T {mixp} 75 -47 0 1 0.15 0.15 {}
T {mixn} 75 33 0 1 0.15 0.15 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
