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
L 4 -100 150 100 150 {}
L 4 -100 -10 -100 150 {}
L 4 100 -10 100 150 {}
B 5 -122.5 7.5 -117.5 12.5 {name=ibias dir=in}
L 7 -120 10 -100 10 {}
T {ibias} -95 4 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=vbn dir=out}
L 7 100 10 120 10 {}
T {vbn} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=vcm dir=out}
L 7 100 30 120 30 {}
T {vcm} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=vgb dir=out}
L 7 100 50 120 50 {}
T {vgb} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=ibti dir=out}
L 7 100 70 120 70 {}
T {ibti} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=ibtq dir=out}
L 7 100 90 120 90 {}
T {ibtq} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=vdd dir=inout}
L 7 100 110 120 110 {}
T {vdd} 95 104 0 1 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=vss dir=inout}
L 7 100 130 120 130 {}
T {vss} 95 124 0 1 0.2 0.2 {}
T {bias_tree} -60 160 0 0 0.3 0.3 {}
T {@name} -100 -30 0 0 0.2 0.2 {}
