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
L 4 -100 250 100 250 {}
L 4 -100 -10 -100 250 {}
L 4 100 -10 100 250 {}
B 5 117.5 7.5 122.5 12.5 {name=mixp dir=inout}
L 7 100 10 120 10 {}
T {mixp} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=mixn dir=inout}
L 7 100 30 120 30 {}
T {mixn} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=ifip dir=inout}
L 7 100 50 120 50 {}
T {ifip} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=ifin dir=inout}
L 7 100 70 120 70 {}
T {ifin} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=ifqp dir=inout}
L 7 100 90 120 90 {}
T {ifqp} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=ifqn dir=inout}
L 7 100 110 120 110 {}
T {ifqn} 95 104 0 1 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=lob0 dir=in}
L 7 -120 10 -100 10 {}
T {lob0} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=lob90 dir=in}
L 7 -120 30 -100 30 {}
T {lob90} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=lob180 dir=in}
L 7 -120 50 -100 50 {}
T {lob180} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=lob270 dir=in}
L 7 -120 70 -100 70 {}
T {lob270} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=vg0p dir=in}
L 7 -120 90 -100 90 {}
T {vg0p} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=vg0n dir=in}
L 7 -120 110 -100 110 {}
T {vg0n} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=vg90p dir=in}
L 7 -120 130 -100 130 {}
T {vg90p} -95 124 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=vg90n dir=in}
L 7 -120 150 -100 150 {}
T {vg90n} -95 144 0 0 0.2 0.2 {}
B 5 -122.5 167.5 -117.5 172.5 {name=vg180p dir=in}
L 7 -120 170 -100 170 {}
T {vg180p} -95 164 0 0 0.2 0.2 {}
B 5 -122.5 187.5 -117.5 192.5 {name=vg180n dir=in}
L 7 -120 190 -100 190 {}
T {vg180n} -95 184 0 0 0.2 0.2 {}
B 5 -122.5 207.5 -117.5 212.5 {name=vg270p dir=in}
L 7 -120 210 -100 210 {}
T {vg270p} -95 204 0 0 0.2 0.2 {}
B 5 -122.5 227.5 -117.5 232.5 {name=vg270n dir=in}
L 7 -120 230 -100 230 {}
T {vg270n} -95 224 0 0 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=vddlo dir=inout}
L 7 100 130 120 130 {}
T {vddlo} 95 124 0 1 0.2 0.2 {}
B 5 117.5 147.5 122.5 152.5 {name=vss dir=inout}
L 7 100 150 120 150 {}
T {vss} 95 144 0 1 0.2 0.2 {}
T {switch_core} -60 260 0 0 0.3 0.3 {}
T {@name} -100 -30 0 0 0.2 0.2 {}
