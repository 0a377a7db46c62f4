v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -380 0 0 {name=p1 lab=ibias}
C {opin.sym} 2450 -500 0 0 {name=p2 lab=vbn}
C {opin.sym} 1650 -330 0 0 {name=p3 lab=vcm}
C {opin.sym} 1650 -450 0 0 {name=p4 lab=vgb}
C {opin.sym} 220 -260 1 0 {name=p5 lab=ibti}
C {opin.sym} 420 -260 1 0 {name=p6 lab=ibtq}
C {iopin.sym} -700 -700 0 1 {name=p7 lab=vdd}
C {iopin.sym} -700 0 0 1 {name=p8 lab=vss}
N -700 -700 2450 -700 {lab=vdd}
N -700 0 2450 0 {lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 1 {name=MB0 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MB1 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sinks the 50 uA reference, L 2 um and strong inversion against DIBL} -260 -250 0 1 0.2 0.2 {}
T {copies 50 uA into the PMOS diode} -190 -140 0 0 0.2 0.2 {}
N -700 -380 -220 -380 {lab=ibias}
N -220 -380 -220 -330 {lab=ibias}
N -220 -380 -120 -380 {lab=ibias}
N -120 -380 -120 -300 {lab=ibias}
N -180 -300 -20 -300 {lab=ibias}
N -220 -270 -220 0 {lab=vss}
N -220 -300 -240 -300 {lab=vss}
N -240 -300 -240 0 {lab=vss}
N 20 -270 20 0 {lab=vss}
N 20 -300 40 -300 {lab=vss}
N 40 -300 40 0 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MP0 l=2u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MP1 l=2u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MP2 l=2u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MP3 l=2u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MP4 l=2u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS reference diode, L 2 um so outputs hold 50 uA down to 0.19 V} -60 -640 0 1 0.2 0.2 {}
T {50 uA to the I TIA bias diode} 240 -320 0 0 0.2 0.2 {}
T {50 uA to the Q TIA bias diode} 440 -320 0 0 0.2 0.2 {}
T {50 uA down the vgb and vcm chain, 0.19 V across it at ss_cold} 640 -470 0 0 0.2 0.2 {}
T {50 uA into the common-gate replica, 0.23 V across it at ss_cold} 840 -520 0 0 0.2 0.2 {}
N 20 -630 20 -700 {lab=vdd}
N 20 -600 40 -600 {lab=vdd}
N 40 -600 40 -700 {lab=vdd}
N 220 -630 220 -700 {lab=vdd}
N 220 -600 240 -600 {lab=vdd}
N 240 -600 240 -700 {lab=vdd}
N 420 -630 420 -700 {lab=vdd}
N 420 -600 440 -600 {lab=vdd}
N 440 -600 440 -700 {lab=vdd}
N 620 -630 620 -700 {lab=vdd}
N 620 -600 640 -600 {lab=vdd}
N 640 -600 640 -700 {lab=vdd}
N 820 -630 820 -700 {lab=vdd}
N 820 -600 840 -600 {lab=vdd}
N 840 -600 840 -700 {lab=vdd}
N -20 -600 -20 -540 {lab=vbp}
N 180 -600 180 -540 {lab=vbp}
N 380 -600 380 -540 {lab=vbp}
N 580 -600 580 -540 {lab=vbp}
N 780 -600 780 -540 {lab=vbp}
N -20 -540 780 -540 {lab=vbp}
C {lab_wire.sym} 100 -540 0 0 {name=l1 lab=vbp}
N 20 -570 20 -540 {lab=vbp}
N 20 -540 20 -330 {lab=vbp}
N 220 -570 220 -260 {lab=ibti}
N 420 -570 420 -260 {lab=ibtq}

N 620 -570 620 -450 {lab=vgb}
N 620 -450 1300 -450 {lab=vgb}
N 1300 -450 1650 -450 {lab=vgb}
C {sg13g2_pr/cap_cmim.sym} 700 -380 0 0 {name=Cvgb model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {1.35 pF bypass against LO and RF feedthrough} 720 -310 0 0 0.2 0.2 {}
N 700 -450 700 -410 {lab=vgb}
N 700 -350 700 0 {lab=vss}

C {sg13g2_pr/rppd.sym} 1300 -380 0 0 {name=Rgb w=1e-6 l=15.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {4 kohm, vgb 0.2 V above vcm, so the switches conduct near 20% of the period at ss} 1270 -400 0 1 0.2 0.2 {}
N 1300 -450 1300 -410 {lab=vgb}
N 1300 -350 1300 -300 {lab=vcm}
N 1300 -330 1650 -330 {lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -270 0 0 {name=Mrep l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {TIA input device replica, 2.5 uA/um as in the pair} 1240 -250 0 1 0.2 0.2 {}
N 1260 -270 1260 -320 {lab=vcm}
N 1260 -320 1300 -320 {lab=vcm}
N 1300 -270 1390 -270 {lab=vss}
C {lab_pin.sym} 1390 -270 0 1 {name=l2 lab=vss}
N 1300 -240 1300 -190 {lab=vrs}
C {lab_wire.sym} 1300 -215 0 0 {name=l3 lab=vrs}
C {sg13g2_pr/rppd.sym} 1300 -160 0 0 {name=Rcm w=1e-6 l=20.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {5.3 kohm, 0.26 V for the TIA tail} 1270 -160 0 1 0.2 0.2 {}
N 1300 -130 1300 0 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -270 0 0 {name=Cvcm model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {1.35 pF bypass against LO and RF feedthrough} 1520 -200 0 0 0.2 0.2 {}
N 1500 -330 1500 -300 {lab=vcm}
N 1500 -240 1500 0 {lab=vss}

N 820 -570 820 -500 {lab=vbn}
N 820 -500 2450 -500 {lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -400 0 0 {name=Mcg l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gm_cccg replica, 3 of its 42 fingers of 2 um (1/14)} 2040 -380 0 1 0.2 0.2 {}
N 2100 -500 2100 -430 {lab=vbn}
N 2060 -400 2060 -460 {lab=vbn}
N 2060 -460 2100 -460 {lab=vbn}
N 2100 -400 2190 -400 {lab=vss}
C {lab_pin.sym} 2190 -400 0 1 {name=l4 lab=vss}
N 2100 -370 2100 -320 {lab=vsr}
C {lab_wire.sym} 2100 -345 0 0 {name=l5 lab=vsr}
C {sg13g2_pr/rppd.sym} 2100 -290 0 0 {name=Rsr w=1e-6 l=16.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {4.2 kohm, 14 R_S with R_S = 300 ohm} 2070 -290 0 1 0.2 0.2 {}
N 2100 -260 2100 0 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2300 -420 0 0 {name=Cvbn model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {1.35 pF bypass against LO and RF feedthrough} 2320 -350 0 0 0.2 0.2 {}
N 2300 -500 2300 -450 {lab=vbn}
N 2300 -390 2300 0 {lab=vss}
