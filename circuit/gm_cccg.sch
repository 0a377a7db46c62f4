v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1250 -300 0 1 {name=p1 lab=rfp}
C {iopin.sym} 1250 -300 0 0 {name=p2 lab=rfn}
C {iopin.sym} -1250 -550 0 1 {name=p3 lab=mixp}
C {iopin.sym} 1250 -550 0 0 {name=p4 lab=mixn}
C {ipin.sym} 0 -660 1 0 {name=p5 lab=vbn}
C {iopin.sym} -1250 -750 0 1 {name=p6 lab=vdd}
C {iopin.sym} -1250 0 0 1 {name=p7 lab=vss}
N -1250 -750 1250 -750 {lab=vdd}
N -1250 0 1250 0 {lab=vss}

C {sg13g2_pr/rppd.sym} -350 -650 0 0 {name=Rl1 w=4e-6 l=10.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 -650 0 1 {name=Rl2 w=4e-6 l=10.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {700 ohm, 0.5 V drop at 0.7 mA} -370 -655 0 1 0.2 0.2 {}
T {700 ohm, 0.5 V drop at 0.7 mA} 370 -655 0 0 0.2 0.2 {}
N -350 -680 -350 -750 {lab=vdd}
N 350 -680 350 -750 {lab=vdd}
N -350 -620 -350 -480 {lab=dp}
N 350 -620 350 -480 {lab=dn}
C {lab_wire.sym} -350 -590 0 0 {name=l1 lab=dp}
C {lab_wire.sym} 350 -590 0 1 {name=l2 lab=dn}

C {sg13g2_pr/sg13_lv_nmos.sym} -330 -450 0 1 {name=M1 l=0.13u w=84u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 -450 0 0 {name=M2 l=0.13u w=84u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
T {42 fingers of 2 um, gm/ID near 13 at 0.7 mA} -380 -345 0 1 0.2 0.2 {}
T {42 fingers of 2 um, gm/ID near 13 at 0.7 mA} 380 -345 0 0 0.2 0.2 {}
N -350 -450 -440 -450 {lab=vss}
N 350 -450 440 -450 {lab=vss}
C {lab_pin.sym} -440 -450 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 440 -450 0 1 {name=l4 lab=vss}
N -310 -450 -100 -450 {lab=gp}
N 310 -450 100 -450 {lab=gn}
C {lab_wire.sym} -200 -450 0 0 {name=l5 lab=gp}
C {lab_wire.sym} 200 -450 0 1 {name=l6 lab=gn}

N 0 -660 0 -620 {lab=vbn}
N -100 -620 100 -620 {lab=vbn}
C {sg13g2_pr/rhigh.sym} -100 -560 0 0 {name=Rb1 w=0.5e-6 l=6.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 100 -560 0 1 {name=Rb2 w=0.5e-6 l=6.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {20 kohm, far above 1/wC_cp at RF} -120 -565 0 1 0.2 0.2 {}
T {20 kohm, far above 1/wC_cp at RF} 120 -565 0 0 0.2 0.2 {}
N -100 -620 -100 -590 {lab=vbn}
N 100 -620 100 -590 {lab=vbn}
N -100 -530 -100 -450 {lab=gp}
N 100 -530 100 -450 {lab=gn}

C {sg13g2_pr/cap_cmim.sym} -100 -380 0 0 {name=Ccp1 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 -380 0 1 {name=Ccp2 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
T {1.5 pF, about 10 C_gs for A near 0.9} -120 -190 0 1 0.2 0.2 {}
T {1.5 pF, about 10 C_gs for A near 0.9} 120 -190 0 0 0.2 0.2 {}
N -100 -450 -100 -410 {lab=gp}
N 100 -450 100 -410 {lab=gn}
N -100 -350 -100 -260 {lab=rfn}
N -100 -260 350 -260 {lab=rfn}
N 100 -350 100 -230 {lab=rfp}
N 100 -230 -350 -230 {lab=rfp}

N -350 -420 -350 -180 {lab=rfp}
N 350 -420 350 -180 {lab=rfn}
C {sg13g2_pr/rppd.sym} -350 -150 0 0 {name=Rs1 w=4e-6 l=4.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 -150 0 1 {name=Rs2 w=4e-6 l=4.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {300 ohm, 0.21 V under the source} -370 -150 0 1 0.2 0.2 {}
T {300 ohm, 0.21 V under the source} 370 -150 0 0 0.2 0.2 {}
N -350 -120 -350 0 {lab=vss}
N 350 -120 350 0 {lab=vss}
N -1250 -300 -350 -300 {lab=rfp}
N 1250 -300 350 -300 {lab=rfn}
C {sg13g2_pr/cap_cpara.sym} -850 -200 0 0 {name=Cw1 model=cparasitic C=25f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 850 -200 0 1 {name=Cw2 model=cparasitic C=25f spiceprefix=X}
T {route to the RF port} -870 -200 0 1 0.2 0.2 {}
T {route to the RF port} 870 -200 0 0 0.2 0.2 {}
N -850 -300 -850 -230 {lab=rfp}
N -850 -170 -850 0 {lab=vss}
N 850 -300 850 -230 {lab=rfn}
N 850 -170 850 0 {lab=vss}

C {sg13g2_pr/cap_cmim.sym} -550 -550 1 0 {name=Cac1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 550 -550 3 1 {name=Cac2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF, 33 ohm at 2.44 GHz} -540 -600 0 1 0.2 0.2 {}
T {2 pF, 33 ohm at 2.44 GHz} 540 -600 0 0 0.2 0.2 {}
N -350 -550 -520 -550 {lab=dp}
N -580 -550 -1250 -550 {lab=mixp}
N 350 -550 520 -550 {lab=dn}
N 580 -550 1250 -550 {lab=mixn}
C {sg13g2_pr/cap_cpara.sym} -1000 -450 0 0 {name=Cw5 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1000 -450 0 1 {name=Cw6 model=cparasitic C=20f spiceprefix=X}
T {route to the switch core} -1020 -450 0 1 0.2 0.2 {}
T {route to the switch core} 1020 -450 0 0 0.2 0.2 {}
N -1000 -550 -1000 -480 {lab=mixp}
N -1000 -420 -1000 0 {lab=vss}
N 1000 -550 1000 -480 {lab=mixn}
N 1000 -420 1000 0 {lab=vss}

N -350 -500 -700 -500 {lab=dp}
N 350 -500 700 -500 {lab=dn}
C {sg13g2_pr/cap_cpara.sym} -700 -430 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 700 -430 0 1 {name=Cw4 model=cparasitic C=10f spiceprefix=X}
T {drain to R_L and C_ac} -720 -430 0 1 0.2 0.2 {}
T {drain to R_L and C_ac} 720 -430 0 0 0.2 0.2 {}
N -700 -500 -700 -460 {lab=dp}
N -700 -400 -700 0 {lab=vss}
N 700 -500 700 -460 {lab=dn}
N 700 -400 700 0 {lab=vss}
