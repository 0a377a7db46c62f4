v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 90 100 90 {}
L 4 -100 -10 -100 90 {}
L 4 100 -10 100 90 {}
B 5 -122.5 7.5 -117.5 12.5 {name=inp dir=in}
L 7 -120 10 -100 10 {}
T {inp} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=inn dir=in}
L 7 -120 30 -100 30 {}
T {inn} -95 24 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=outp dir=out}
L 7 100 10 120 10 {}
T {outp} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=outn dir=out}
L 7 100 30 120 30 {}
T {outn} 95 24 0 1 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vcm dir=in}
L 7 -120 50 -100 50 {}
T {vcm} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=ib dir=in}
L 7 -120 70 -100 70 {}
T {ib} -95 64 0 0 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=vdd dir=inout}
L 7 100 50 120 50 {}
T {vdd} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=vss dir=inout}
L 7 100 70 120 70 {}
T {vss} 95 64 0 1 0.2 0.2 {}
T {tia} -60 100 0 0 0.3 0.3 {}
T {@name} -100 -30 0 0 0.2 0.2 {}
