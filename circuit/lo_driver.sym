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
L 4 -100 70 100 70 {}
L 4 -100 -10 -100 70 {}
L 4 100 -10 100 70 {}
B 5 -122.5 7.5 -117.5 12.5 {name=lo dir=in}
L 7 -120 10 -100 10 {}
T {lo} -95 4 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=lob dir=out}
L 7 100 10 120 10 {}
T {lob} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=vddlo dir=inout}
L 7 100 30 120 30 {}
T {vddlo} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=vss dir=inout}
L 7 100 50 120 50 {}
T {vss} 95 44 0 1 0.2 0.2 {}
T {lo_driver} -60 80 0 0 0.3 0.3 {}
T {@name} -100 -30 0 0 0.2 0.2 {}
