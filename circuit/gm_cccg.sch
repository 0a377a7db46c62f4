v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=rfp}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=rfn}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=mixp}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=mixn}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=84u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=dp}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=gp}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=rfp}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=vss}
T {42 fingers of 2 um, gm/ID near 13 at 0.7 mA} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=84u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l12 lab=dn}
C {lab_pin.sym} 380 0 0 0 {name=l13 lab=gn}
C {lab_pin.sym} 420 30 0 1 {name=l14 lab=rfn}
C {lab_pin.sym} 420 0 0 1 {name=l15 lab=vss}
T {42 fingers of 2 um, gm/ID near 13 at 0.7 mA} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=Ccp1 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l16 lab=gp}
C {lab_pin.sym} 800 30 0 1 {name=l17 lab=rfn}
T {1.5 pF, about 10 C_gs for A near 0.9} 830 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=Ccp2 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l18 lab=gn}
C {lab_pin.sym} 1100 30 0 1 {name=l19 lab=rfp}
T {1.5 pF, about 10 C_gs for A near 0.9} 1130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 0 0 0 {name=Rb1 w=0.5e-6 l=6.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l20 lab=vbn}
C {lab_pin.sym} 1400 30 0 1 {name=l21 lab=gp}
T {20 kohm, far above 1/wC_cp at RF} 1430 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 0 0 0 {name=Rb2 w=0.5e-6 l=6.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l22 lab=vbn}
C {lab_pin.sym} 1700 30 0 1 {name=l23 lab=gn}
T {20 kohm, far above 1/wC_cp at RF} 1730 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=Rs1 w=4e-6 l=4.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l24 lab=rfp}
C {lab_pin.sym} 0 330 0 1 {name=l25 lab=vss}
T {300 ohm, 0.21 V under the source} 30 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=Rs2 w=4e-6 l=4.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 1 {name=l26 lab=rfn}
C {lab_pin.sym} 300 330 0 1 {name=l27 lab=vss}
T {300 ohm, 0.21 V under the source} 330 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=Rl1 w=4e-6 l=10.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 600 330 0 1 {name=l29 lab=dp}
T {700 ohm, 0.5 V drop at 0.7 mA} 630 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=Rl2 w=4e-6 l=10.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 900 330 0 1 {name=l31 lab=dn}
T {700 ohm, 0.5 V drop at 0.7 mA} 930 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=Cac1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=l32 lab=dp}
C {lab_pin.sym} 1200 330 0 1 {name=l33 lab=mixp}
T {2 pF, 33 ohm at 2.44 GHz} 1230 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=Cac2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l34 lab=dn}
C {lab_pin.sym} 1500 330 0 1 {name=l35 lab=mixn}
T {2 pF, 33 ohm at 2.44 GHz} 1530 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=Cw1 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l36 lab=rfp}
C {lab_pin.sym} 0 630 0 1 {name=l37 lab=vss}
T {route to the RF port} 30 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=Cw2 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l38 lab=rfn}
C {lab_pin.sym} 300 630 0 1 {name=l39 lab=vss}
T {route to the RF port} 330 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l40 lab=dp}
C {lab_pin.sym} 600 630 0 1 {name=l41 lab=vss}
T {drain to R_L and C_ac} 630 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=Cw4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l42 lab=dn}
C {lab_pin.sym} 900 630 0 1 {name=l43 lab=vss}
T {drain to R_L and C_ac} 930 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=Cw5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l44 lab=mixp}
C {lab_pin.sym} 1200 630 0 1 {name=l45 lab=vss}
T {route to the switch core} 1230 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=Cw6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 570 0 1 {name=l46 lab=mixn}
C {lab_pin.sym} 1500 630 0 1 {name=l47 lab=vss}
T {route to the switch core} 1530 590 0 0 0.2 0.2 {}
