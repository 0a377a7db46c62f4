v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {One inverter ahead of the last one in the core. Every further stage erodes the 25% pulse more at ss than at ff,
and that spread is what sets the overlap at ff.} -300 250 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=lo}
C {opin.sym} 900 0 0 0 {name=p2 lab=lob}
C {iopin.sym} -300 -200 0 1 {name=p3 lab=vddlo}
C {iopin.sym} -300 200 0 1 {name=p4 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ends the low pulse on lob, trip point near vddlo/2 so the LO edges set the width} 90 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {starts the low pulse on lob, 30 fF on the LO line with MP, 3 ps through 100 ohm} 90 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 100 0 0 {name=CW model=cparasitic C=15f spiceprefix=X}
T {LO wire to the last inverter in the core, estimate} 720 135 0 0 0.2 0.2 {}

N -300 -200 20 -200 {lab=vddlo}
N 20 -200 60 -200 {lab=vddlo}
N 20 -130 20 -200 {lab=vddlo}
N 20 -100 60 -100 {lab=vddlo}
N 60 -100 60 -200 {lab=vddlo}

N -300 0 -80 0 {lab=lo}
N -80 0 -80 -100 {lab=lo}
N -80 -100 -20 -100 {lab=lo}
N -80 0 -80 100 {lab=lo}
N -80 100 -20 100 {lab=lo}

N 20 -70 20 0 {lab=lob}
N 20 0 20 70 {lab=lob}
N 20 0 700 0 {lab=lob}
N 700 0 900 0 {lab=lob}
N 700 0 700 70 {lab=lob}

N -300 200 20 200 {lab=vss}
N 20 200 60 200 {lab=vss}
N 60 200 700 200 {lab=vss}
N 20 130 20 200 {lab=vss}
N 20 100 60 100 {lab=vss}
N 60 100 60 200 {lab=vss}
N 700 130 700 200 {lab=vss}
