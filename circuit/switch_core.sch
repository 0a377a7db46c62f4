v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -520 0 1 {name=p1 lab=mixp}
C {iopin.sym} -200 -560 0 1 {name=p2 lab=mixn}
C {iopin.sym} 12400 260 0 0 {name=p3 lab=ifip}
C {iopin.sym} 12400 320 0 0 {name=p4 lab=ifin}
C {iopin.sym} 12400 400 0 0 {name=p5 lab=ifqp}
C {iopin.sym} 12400 460 0 0 {name=p6 lab=ifqn}
C {ipin.sym} -200 -900 0 0 {name=p7 lab=lob0}
C {ipin.sym} -200 -860 0 0 {name=p8 lab=lob90}
C {ipin.sym} -200 -820 0 0 {name=p9 lab=lob180}
C {ipin.sym} -200 -780 0 0 {name=p10 lab=lob270}
C {ipin.sym} -200 -400 0 0 {name=p11 lab=vg0p}
C {ipin.sym} -200 -360 0 0 {name=p12 lab=vg0n}
C {ipin.sym} -200 -320 0 0 {name=p13 lab=vg90p}
C {ipin.sym} -200 -280 0 0 {name=p14 lab=vg90n}
C {ipin.sym} -200 -240 0 0 {name=p15 lab=vg180p}
C {ipin.sym} -200 -200 0 0 {name=p16 lab=vg180n}
C {ipin.sym} -200 -160 0 0 {name=p17 lab=vg270p}
C {ipin.sym} -200 -120 0 0 {name=p18 lab=vg270n}
C {iopin.sym} -200 -1000 0 1 {name=p19 lab=vddlo}
C {iopin.sym} -200 560 0 1 {name=p20 lab=vss}

T {PHASE 0} 1300 -1080 0 0 0.4 0.4 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -900 0 0 {name=MP0 l=0.13u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {starts the gate pulse, full gate swing within the pulse at ss on the drawn core} 1540 -915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -760 0 0 {name=MN0 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ends the gate pulse in 16 ps at tt, so the next phase starts after this one stops} 1540 -775 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -830 0 0 {name=l1 lab=lob0}
C {lab_pin.sym} 1420 -680 0 0 {name=l2 lab=vss}
N 1420 -930 1420 -1000 {}
N 1420 -900 1460 -900 {}
N 1460 -900 1460 -1000 {}
N 1380 -900 1340 -900 {}
N 1340 -900 1340 -830 {}
N 1340 -830 1340 -760 {}
N 1340 -760 1380 -760 {}
N 1280 -830 1340 -830 {}
N 1420 -870 1420 -830 {}
N 1420 -830 1420 -790 {}
N 1420 -830 1500 -830 {}
N 1500 -830 1500 -450 {}
N 1420 -730 1420 -680 {}
N 1420 -760 1460 -760 {}
N 1460 -760 1460 -680 {}
N 1420 -680 1460 -680 {}

C {lab_pin.sym} 1500 -450 0 1 {name=l3 lab=lo0}
N 1500 -450 1440 -450 {}
N 1440 -450 1440 -390 {}
N 1500 -450 1560 -450 {}
N 1560 -450 1560 -390 {}
C {sg13g2_pr/cap_cmim.sym} 1440 -360 2 0 {name=CG0p model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {0.29 pF, about 11 gate loads for a near 0.92} 1200 -375 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 -360 2 1 {name=CG0n model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {0.29 pF, about 11 gate loads for a near 0.92} 1800 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1350 -200 1 1 {name=RG0p w=0.5e-6 l=4.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {13.6 kohm, R_g C_g near 4 ns} 1310 -185 0 1 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1650 -200 3 0 {name=RG0n w=0.5e-6 l=4.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {13.6 kohm, R_g C_g near 4 ns} 1690 -185 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -200 0 0 {name=l4 lab=vg0p}
C {lab_pin.sym} 1720 -200 0 1 {name=l5 lab=vg0n}
C {lab_pin.sym} 1440 -100 0 0 {name=l6 lab=g0p}
C {lab_pin.sym} 1560 -100 0 1 {name=l7 lab=g0n}
N 1440 -330 1440 -200 {}
N 1440 -200 1440 -100 {}
N 1440 -200 1380 -200 {}
N 1320 -200 1280 -200 {}
N 1560 -330 1560 -200 {}
N 1560 -200 1560 -100 {}
N 1560 -200 1620 -200 {}
N 1680 -200 1720 -200 {}

C {sg13g2_pr/rppd.sym} 220 -90 0 0 {name=RD0p w=4e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R_deg 310 ohm, wide for matching} 235 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -60 0 0 {name=l8 lab=deg0p}
N 220 -120 220 -520 {}
N 220 -60 420 -60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MS0p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 0 0 0 {name=MS0p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MS0p3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 0 0 0 {name=MS0p4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MS0p5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 0 0 0 {name=MS0p6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MS0p7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit 1 of 7, 14 um switch, R_on near 87 ohm at tt} 440 125 0 0 0.2 0.2 {}
T {unit switch, mismatch per unit} 440 150 0 0 0.2 0.2 {}
N 380 0 360 0 {}
N 360 0 360 -100 {}
N 530 0 510 0 {}
N 510 0 510 -100 {}
N 680 0 660 0 {}
N 660 0 660 -100 {}
N 830 0 810 0 {}
N 810 0 810 -100 {}
N 980 0 960 0 {}
N 960 0 960 -100 {}
N 1130 0 1110 0 {}
N 1110 0 1110 -100 {}
N 1280 0 1260 0 {}
N 1260 0 1260 -100 {}
N 360 -100 510 -100 {}
N 510 -100 660 -100 {}
N 660 -100 810 -100 {}
N 810 -100 960 -100 {}
N 960 -100 1110 -100 {}
N 1110 -100 1260 -100 {}
N 1260 -100 1440 -100 {}
N 420 -30 420 -60 {}
N 570 -30 570 -60 {}
N 720 -30 720 -60 {}
N 870 -30 870 -60 {}
N 1020 -30 1020 -60 {}
N 1170 -30 1170 -60 {}
N 1320 -30 1320 -60 {}
N 420 -60 570 -60 {}
N 570 -60 720 -60 {}
N 720 -60 870 -60 {}
N 870 -60 1020 -60 {}
N 1020 -60 1170 -60 {}
N 1170 -60 1320 -60 {}
N 420 30 420 60 {}
N 570 30 570 60 {}
N 720 30 720 60 {}
N 870 30 870 60 {}
N 1020 30 1020 60 {}
N 1170 30 1170 60 {}
N 1320 30 1320 60 {}
N 420 60 570 60 {}
N 570 60 720 60 {}
N 720 60 870 60 {}
N 870 60 1020 60 {}
N 1020 60 1170 60 {}
N 1170 60 1320 60 {}
N 420 60 420 260 {}
N 420 0 495 0 {}
N 495 0 495 100 {}
N 570 0 645 0 {}
N 645 0 645 100 {}
N 720 0 795 0 {}
N 795 0 795 100 {}
N 870 0 945 0 {}
N 945 0 945 100 {}
N 1020 0 1095 0 {}
N 1095 0 1095 100 {}
N 1170 0 1245 0 {}
N 1245 0 1245 100 {}
N 1320 0 1395 0 {}
N 1395 0 1395 100 {}
N 495 100 645 100 {}
N 645 100 795 100 {}
N 795 100 945 100 {}
N 945 100 1095 100 {}
N 1095 100 1245 100 {}
N 1245 100 1395 100 {}
N 1395 100 1395 560 {}

C {sg13g2_pr/rppd.sym} 2780 -90 0 1 {name=RD0n w=4e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R_deg 310 ohm, wide for matching} 2765 -150 0 1 0.2 0.2 {}
C {lab_pin.sym} 2780 -60 0 1 {name=l9 lab=deg0n}
N 2780 -120 2780 -560 {}
N 2780 -60 2580 -60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 1 {name=MS0n1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 0 0 1 {name=MS0n2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 1 {name=MS0n3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 0 0 1 {name=MS0n4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 1 {name=MS0n5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 0 0 1 {name=MS0n6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 1 {name=MS0n7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit 1 of 7, 14 um switch, R_on near 87 ohm at tt} 2560 125 0 1 0.2 0.2 {}
T {unit switch, mismatch per unit} 2560 150 0 1 0.2 0.2 {}
N 2620 0 2640 0 {}
N 2640 0 2640 -100 {}
N 2470 0 2490 0 {}
N 2490 0 2490 -100 {}
N 2320 0 2340 0 {}
N 2340 0 2340 -100 {}
N 2170 0 2190 0 {}
N 2190 0 2190 -100 {}
N 2020 0 2040 0 {}
N 2040 0 2040 -100 {}
N 1870 0 1890 0 {}
N 1890 0 1890 -100 {}
N 1720 0 1740 0 {}
N 1740 0 1740 -100 {}
N 2640 -100 2490 -100 {}
N 2490 -100 2340 -100 {}
N 2340 -100 2190 -100 {}
N 2190 -100 2040 -100 {}
N 2040 -100 1890 -100 {}
N 1890 -100 1740 -100 {}
N 1740 -100 1560 -100 {}
N 2580 -30 2580 -60 {}
N 2430 -30 2430 -60 {}
N 2280 -30 2280 -60 {}
N 2130 -30 2130 -60 {}
N 1980 -30 1980 -60 {}
N 1830 -30 1830 -60 {}
N 1680 -30 1680 -60 {}
N 2580 -60 2430 -60 {}
N 2430 -60 2280 -60 {}
N 2280 -60 2130 -60 {}
N 2130 -60 1980 -60 {}
N 1980 -60 1830 -60 {}
N 1830 -60 1680 -60 {}
N 2580 30 2580 60 {}
N 2430 30 2430 60 {}
N 2280 30 2280 60 {}
N 2130 30 2130 60 {}
N 1980 30 1980 60 {}
N 1830 30 1830 60 {}
N 1680 30 1680 60 {}
N 2580 60 2430 60 {}
N 2430 60 2280 60 {}
N 2280 60 2130 60 {}
N 2130 60 1980 60 {}
N 1980 60 1830 60 {}
N 1830 60 1680 60 {}
N 2580 60 2580 320 {}
N 2580 0 2505 0 {}
N 2505 0 2505 100 {}
N 2430 0 2355 0 {}
N 2355 0 2355 100 {}
N 2280 0 2205 0 {}
N 2205 0 2205 100 {}
N 2130 0 2055 0 {}
N 2055 0 2055 100 {}
N 1980 0 1905 0 {}
N 1905 0 1905 100 {}
N 1830 0 1755 0 {}
N 1755 0 1755 100 {}
N 1680 0 1605 0 {}
N 1605 0 1605 100 {}
N 2505 100 2355 100 {}
N 2355 100 2205 100 {}
N 2205 100 2055 100 {}
N 2055 100 1905 100 {}
N 1905 100 1755 100 {}
N 1755 100 1605 100 {}
N 1605 100 1605 560 {}

T {PHASE 180} 4300 -1080 0 0 0.4 0.4 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -900 0 0 {name=MP180 l=0.13u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {starts the gate pulse, full gate swing within the pulse at ss on the drawn core} 4540 -915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -760 0 0 {name=MN180 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ends the gate pulse in 16 ps at tt, so the next phase starts after this one stops} 4540 -775 0 0 0.2 0.2 {}
C {lab_pin.sym} 4280 -830 0 0 {name=l11 lab=lob180}
C {lab_pin.sym} 4420 -680 0 0 {name=l12 lab=vss}
N 4420 -930 4420 -1000 {}
N 4420 -900 4460 -900 {}
N 4460 -900 4460 -1000 {}
N 4380 -900 4340 -900 {}
N 4340 -900 4340 -830 {}
N 4340 -830 4340 -760 {}
N 4340 -760 4380 -760 {}
N 4280 -830 4340 -830 {}
N 4420 -870 4420 -830 {}
N 4420 -830 4420 -790 {}
N 4420 -830 4500 -830 {}
N 4500 -830 4500 -450 {}
N 4420 -730 4420 -680 {}
N 4420 -760 4460 -760 {}
N 4460 -760 4460 -680 {}
N 4420 -680 4460 -680 {}

C {lab_pin.sym} 4500 -450 0 1 {name=l13 lab=lo180}
N 4500 -450 4440 -450 {}
N 4440 -450 4440 -390 {}
N 4500 -450 4560 -450 {}
N 4560 -450 4560 -390 {}
C {sg13g2_pr/cap_cmim.sym} 4440 -360 2 0 {name=CG180p model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {0.29 pF, about 11 gate loads for a near 0.92} 4200 -375 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4560 -360 2 1 {name=CG180n model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {0.29 pF, about 11 gate loads for a near 0.92} 4800 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4350 -200 1 1 {name=RG180p w=0.5e-6 l=4.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {13.6 kohm, R_g C_g near 4 ns} 4310 -185 0 1 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4650 -200 3 0 {name=RG180n w=0.5e-6 l=4.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {13.6 kohm, R_g C_g near 4 ns} 4690 -185 0 0 0.2 0.2 {}
C {lab_pin.sym} 4280 -200 0 0 {name=l14 lab=vg180p}
C {lab_pin.sym} 4720 -200 0 1 {name=l15 lab=vg180n}
C {lab_pin.sym} 4440 -100 0 0 {name=l16 lab=g180p}
C {lab_pin.sym} 4560 -100 0 1 {name=l17 lab=g180n}
N 4440 -330 4440 -200 {}
N 4440 -200 4440 -100 {}
N 4440 -200 4380 -200 {}
N 4320 -200 4280 -200 {}
N 4560 -330 4560 -200 {}
N 4560 -200 4560 -100 {}
N 4560 -200 4620 -200 {}
N 4680 -200 4720 -200 {}

C {sg13g2_pr/rppd.sym} 3220 -90 0 0 {name=RD180p w=4e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R_deg 310 ohm, wide for matching} 3235 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -60 0 0 {name=l18 lab=deg180p}
N 3220 -120 3220 -520 {}
N 3220 -60 3420 -60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=MS180p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3550 0 0 0 {name=MS180p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 0 0 0 {name=MS180p3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3850 0 0 0 {name=MS180p4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MS180p5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4150 0 0 0 {name=MS180p6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 0 0 0 {name=MS180p7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit 1 of 7, 14 um switch, R_on near 87 ohm at tt} 3440 125 0 0 0.2 0.2 {}
T {unit switch, mismatch per unit} 3440 150 0 0 0.2 0.2 {}
N 3380 0 3360 0 {}
N 3360 0 3360 -100 {}
N 3530 0 3510 0 {}
N 3510 0 3510 -100 {}
N 3680 0 3660 0 {}
N 3660 0 3660 -100 {}
N 3830 0 3810 0 {}
N 3810 0 3810 -100 {}
N 3980 0 3960 0 {}
N 3960 0 3960 -100 {}
N 4130 0 4110 0 {}
N 4110 0 4110 -100 {}
N 4280 0 4260 0 {}
N 4260 0 4260 -100 {}
N 3360 -100 3510 -100 {}
N 3510 -100 3660 -100 {}
N 3660 -100 3810 -100 {}
N 3810 -100 3960 -100 {}
N 3960 -100 4110 -100 {}
N 4110 -100 4260 -100 {}
N 4260 -100 4440 -100 {}
N 3420 -30 3420 -60 {}
N 3570 -30 3570 -60 {}
N 3720 -30 3720 -60 {}
N 3870 -30 3870 -60 {}
N 4020 -30 4020 -60 {}
N 4170 -30 4170 -60 {}
N 4320 -30 4320 -60 {}
N 3420 -60 3570 -60 {}
N 3570 -60 3720 -60 {}
N 3720 -60 3870 -60 {}
N 3870 -60 4020 -60 {}
N 4020 -60 4170 -60 {}
N 4170 -60 4320 -60 {}
N 3420 30 3420 60 {}
N 3570 30 3570 60 {}
N 3720 30 3720 60 {}
N 3870 30 3870 60 {}
N 4020 30 4020 60 {}
N 4170 30 4170 60 {}
N 4320 30 4320 60 {}
N 3420 60 3570 60 {}
N 3570 60 3720 60 {}
N 3720 60 3870 60 {}
N 3870 60 4020 60 {}
N 4020 60 4170 60 {}
N 4170 60 4320 60 {}
N 3420 60 3420 320 {}
N 3420 0 3495 0 {}
N 3495 0 3495 100 {}
N 3570 0 3645 0 {}
N 3645 0 3645 100 {}
N 3720 0 3795 0 {}
N 3795 0 3795 100 {}
N 3870 0 3945 0 {}
N 3945 0 3945 100 {}
N 4020 0 4095 0 {}
N 4095 0 4095 100 {}
N 4170 0 4245 0 {}
N 4245 0 4245 100 {}
N 4320 0 4395 0 {}
N 4395 0 4395 100 {}
N 3495 100 3645 100 {}
N 3645 100 3795 100 {}
N 3795 100 3945 100 {}
N 3945 100 4095 100 {}
N 4095 100 4245 100 {}
N 4245 100 4395 100 {}
N 4395 100 4395 560 {}

C {sg13g2_pr/rppd.sym} 5780 -90 0 1 {name=RD180n w=4e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R_deg 310 ohm, wide for matching} 5765 -150 0 1 0.2 0.2 {}
C {lab_pin.sym} 5780 -60 0 1 {name=l19 lab=deg180n}
N 5780 -120 5780 -560 {}
N 5780 -60 5580 -60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 0 0 1 {name=MS180n1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5450 0 0 1 {name=MS180n2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 0 0 1 {name=MS180n3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5150 0 0 1 {name=MS180n4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 0 0 1 {name=MS180n5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4850 0 0 1 {name=MS180n6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 0 0 1 {name=MS180n7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit 1 of 7, 14 um switch, R_on near 87 ohm at tt} 5560 125 0 1 0.2 0.2 {}
T {unit switch, mismatch per unit} 5560 150 0 1 0.2 0.2 {}
N 5620 0 5640 0 {}
N 5640 0 5640 -100 {}
N 5470 0 5490 0 {}
N 5490 0 5490 -100 {}
N 5320 0 5340 0 {}
N 5340 0 5340 -100 {}
N 5170 0 5190 0 {}
N 5190 0 5190 -100 {}
N 5020 0 5040 0 {}
N 5040 0 5040 -100 {}
N 4870 0 4890 0 {}
N 4890 0 4890 -100 {}
N 4720 0 4740 0 {}
N 4740 0 4740 -100 {}
N 5640 -100 5490 -100 {}
N 5490 -100 5340 -100 {}
N 5340 -100 5190 -100 {}
N 5190 -100 5040 -100 {}
N 5040 -100 4890 -100 {}
N 4890 -100 4740 -100 {}
N 4740 -100 4560 -100 {}
N 5580 -30 5580 -60 {}
N 5430 -30 5430 -60 {}
N 5280 -30 5280 -60 {}
N 5130 -30 5130 -60 {}
N 4980 -30 4980 -60 {}
N 4830 -30 4830 -60 {}
N 4680 -30 4680 -60 {}
N 5580 -60 5430 -60 {}
N 5430 -60 5280 -60 {}
N 5280 -60 5130 -60 {}
N 5130 -60 4980 -60 {}
N 4980 -60 4830 -60 {}
N 4830 -60 4680 -60 {}
N 5580 30 5580 60 {}
N 5430 30 5430 60 {}
N 5280 30 5280 60 {}
N 5130 30 5130 60 {}
N 4980 30 4980 60 {}
N 4830 30 4830 60 {}
N 4680 30 4680 60 {}
N 5580 60 5430 60 {}
N 5430 60 5280 60 {}
N 5280 60 5130 60 {}
N 5130 60 4980 60 {}
N 4980 60 4830 60 {}
N 4830 60 4680 60 {}
N 5580 60 5580 260 {}
N 5580 0 5505 0 {}
N 5505 0 5505 100 {}
N 5430 0 5355 0 {}
N 5355 0 5355 100 {}
N 5280 0 5205 0 {}
N 5205 0 5205 100 {}
N 5130 0 5055 0 {}
N 5055 0 5055 100 {}
N 4980 0 4905 0 {}
N 4905 0 4905 100 {}
N 4830 0 4755 0 {}
N 4755 0 4755 100 {}
N 4680 0 4605 0 {}
N 4605 0 4605 100 {}
N 5505 100 5355 100 {}
N 5355 100 5205 100 {}
N 5205 100 5055 100 {}
N 5055 100 4905 100 {}
N 4905 100 4755 100 {}
N 4755 100 4605 100 {}
N 4605 100 4605 560 {}

T {PHASE 90} 7300 -1080 0 0 0.4 0.4 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 7400 -900 0 0 {name=MP90 l=0.13u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {starts the gate pulse, full gate swing within the pulse at ss on the drawn core} 7540 -915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 -760 0 0 {name=MN90 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ends the gate pulse in 16 ps at tt, so the next phase starts after this one stops} 7540 -775 0 0 0.2 0.2 {}
C {lab_pin.sym} 7280 -830 0 0 {name=l21 lab=lob90}
C {lab_pin.sym} 7420 -680 0 0 {name=l22 lab=vss}
N 7420 -930 7420 -1000 {}
N 7420 -900 7460 -900 {}
N 7460 -900 7460 -1000 {}
N 7380 -900 7340 -900 {}
N 7340 -900 7340 -830 {}
N 7340 -830 7340 -760 {}
N 7340 -760 7380 -760 {}
N 7280 -830 7340 -830 {}
N 7420 -870 7420 -830 {}
N 7420 -830 7420 -790 {}
N 7420 -830 7500 -830 {}
N 7500 -830 7500 -450 {}
N 7420 -730 7420 -680 {}
N 7420 -760 7460 -760 {}
N 7460 -760 7460 -680 {}
N 7420 -680 7460 -680 {}

C {lab_pin.sym} 7500 -450 0 1 {name=l23 lab=lo90}
N 7500 -450 7440 -450 {}
N 7440 -450 7440 -390 {}
N 7500 -450 7560 -450 {}
N 7560 -450 7560 -390 {}
C {sg13g2_pr/cap_cmim.sym} 7440 -360 2 0 {name=CG90p model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {0.29 pF, about 11 gate loads for a near 0.92} 7200 -375 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7560 -360 2 1 {name=CG90n model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {0.29 pF, about 11 gate loads for a near 0.92} 7800 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 7350 -200 1 1 {name=RG90p w=0.5e-6 l=4.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {13.6 kohm, R_g C_g near 4 ns} 7310 -185 0 1 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 7650 -200 3 0 {name=RG90n w=0.5e-6 l=4.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {13.6 kohm, R_g C_g near 4 ns} 7690 -185 0 0 0.2 0.2 {}
C {lab_pin.sym} 7280 -200 0 0 {name=l24 lab=vg90p}
C {lab_pin.sym} 7720 -200 0 1 {name=l25 lab=vg90n}
C {lab_pin.sym} 7440 -100 0 0 {name=l26 lab=g90p}
C {lab_pin.sym} 7560 -100 0 1 {name=l27 lab=g90n}
N 7440 -330 7440 -200 {}
N 7440 -200 7440 -100 {}
N 7440 -200 7380 -200 {}
N 7320 -200 7280 -200 {}
N 7560 -330 7560 -200 {}
N 7560 -200 7560 -100 {}
N 7560 -200 7620 -200 {}
N 7680 -200 7720 -200 {}

C {sg13g2_pr/rppd.sym} 6220 -90 0 0 {name=RD90p w=4e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R_deg 310 ohm, wide for matching} 6235 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 6220 -60 0 0 {name=l28 lab=deg90p}
N 6220 -120 6220 -520 {}
N 6220 -60 6420 -60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 0 0 0 {name=MS90p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6550 0 0 0 {name=MS90p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 0 0 0 {name=MS90p3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6850 0 0 0 {name=MS90p4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 0 0 0 {name=MS90p5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7150 0 0 0 {name=MS90p6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 0 0 0 {name=MS90p7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit 1 of 7, 14 um switch, R_on near 87 ohm at tt} 6440 125 0 0 0.2 0.2 {}
T {unit switch, mismatch per unit} 6440 150 0 0 0.2 0.2 {}
N 6380 0 6360 0 {}
N 6360 0 6360 -100 {}
N 6530 0 6510 0 {}
N 6510 0 6510 -100 {}
N 6680 0 6660 0 {}
N 6660 0 6660 -100 {}
N 6830 0 6810 0 {}
N 6810 0 6810 -100 {}
N 6980 0 6960 0 {}
N 6960 0 6960 -100 {}
N 7130 0 7110 0 {}
N 7110 0 7110 -100 {}
N 7280 0 7260 0 {}
N 7260 0 7260 -100 {}
N 6360 -100 6510 -100 {}
N 6510 -100 6660 -100 {}
N 6660 -100 6810 -100 {}
N 6810 -100 6960 -100 {}
N 6960 -100 7110 -100 {}
N 7110 -100 7260 -100 {}
N 7260 -100 7440 -100 {}
N 6420 -30 6420 -60 {}
N 6570 -30 6570 -60 {}
N 6720 -30 6720 -60 {}
N 6870 -30 6870 -60 {}
N 7020 -30 7020 -60 {}
N 7170 -30 7170 -60 {}
N 7320 -30 7320 -60 {}
N 6420 -60 6570 -60 {}
N 6570 -60 6720 -60 {}
N 6720 -60 6870 -60 {}
N 6870 -60 7020 -60 {}
N 7020 -60 7170 -60 {}
N 7170 -60 7320 -60 {}
N 6420 30 6420 60 {}
N 6570 30 6570 60 {}
N 6720 30 6720 60 {}
N 6870 30 6870 60 {}
N 7020 30 7020 60 {}
N 7170 30 7170 60 {}
N 7320 30 7320 60 {}
N 6420 60 6570 60 {}
N 6570 60 6720 60 {}
N 6720 60 6870 60 {}
N 6870 60 7020 60 {}
N 7020 60 7170 60 {}
N 7170 60 7320 60 {}
N 6420 60 6420 400 {}
N 6420 0 6495 0 {}
N 6495 0 6495 100 {}
N 6570 0 6645 0 {}
N 6645 0 6645 100 {}
N 6720 0 6795 0 {}
N 6795 0 6795 100 {}
N 6870 0 6945 0 {}
N 6945 0 6945 100 {}
N 7020 0 7095 0 {}
N 7095 0 7095 100 {}
N 7170 0 7245 0 {}
N 7245 0 7245 100 {}
N 7320 0 7395 0 {}
N 7395 0 7395 100 {}
N 6495 100 6645 100 {}
N 6645 100 6795 100 {}
N 6795 100 6945 100 {}
N 6945 100 7095 100 {}
N 7095 100 7245 100 {}
N 7245 100 7395 100 {}
N 7395 100 7395 560 {}

C {sg13g2_pr/rppd.sym} 8780 -90 0 1 {name=RD90n w=4e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R_deg 310 ohm, wide for matching} 8765 -150 0 1 0.2 0.2 {}
C {lab_pin.sym} 8780 -60 0 1 {name=l29 lab=deg90n}
N 8780 -120 8780 -560 {}
N 8780 -60 8580 -60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8600 0 0 1 {name=MS90n1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8450 0 0 1 {name=MS90n2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8300 0 0 1 {name=MS90n3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8150 0 0 1 {name=MS90n4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 0 0 1 {name=MS90n5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7850 0 0 1 {name=MS90n6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 0 0 1 {name=MS90n7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit 1 of 7, 14 um switch, R_on near 87 ohm at tt} 8560 125 0 1 0.2 0.2 {}
T {unit switch, mismatch per unit} 8560 150 0 1 0.2 0.2 {}
N 8620 0 8640 0 {}
N 8640 0 8640 -100 {}
N 8470 0 8490 0 {}
N 8490 0 8490 -100 {}
N 8320 0 8340 0 {}
N 8340 0 8340 -100 {}
N 8170 0 8190 0 {}
N 8190 0 8190 -100 {}
N 8020 0 8040 0 {}
N 8040 0 8040 -100 {}
N 7870 0 7890 0 {}
N 7890 0 7890 -100 {}
N 7720 0 7740 0 {}
N 7740 0 7740 -100 {}
N 8640 -100 8490 -100 {}
N 8490 -100 8340 -100 {}
N 8340 -100 8190 -100 {}
N 8190 -100 8040 -100 {}
N 8040 -100 7890 -100 {}
N 7890 -100 7740 -100 {}
N 7740 -100 7560 -100 {}
N 8580 -30 8580 -60 {}
N 8430 -30 8430 -60 {}
N 8280 -30 8280 -60 {}
N 8130 -30 8130 -60 {}
N 7980 -30 7980 -60 {}
N 7830 -30 7830 -60 {}
N 7680 -30 7680 -60 {}
N 8580 -60 8430 -60 {}
N 8430 -60 8280 -60 {}
N 8280 -60 8130 -60 {}
N 8130 -60 7980 -60 {}
N 7980 -60 7830 -60 {}
N 7830 -60 7680 -60 {}
N 8580 30 8580 60 {}
N 8430 30 8430 60 {}
N 8280 30 8280 60 {}
N 8130 30 8130 60 {}
N 7980 30 7980 60 {}
N 7830 30 7830 60 {}
N 7680 30 7680 60 {}
N 8580 60 8430 60 {}
N 8430 60 8280 60 {}
N 8280 60 8130 60 {}
N 8130 60 7980 60 {}
N 7980 60 7830 60 {}
N 7830 60 7680 60 {}
N 8580 60 8580 460 {}
N 8580 0 8505 0 {}
N 8505 0 8505 100 {}
N 8430 0 8355 0 {}
N 8355 0 8355 100 {}
N 8280 0 8205 0 {}
N 8205 0 8205 100 {}
N 8130 0 8055 0 {}
N 8055 0 8055 100 {}
N 7980 0 7905 0 {}
N 7905 0 7905 100 {}
N 7830 0 7755 0 {}
N 7755 0 7755 100 {}
N 7680 0 7605 0 {}
N 7605 0 7605 100 {}
N 8505 100 8355 100 {}
N 8355 100 8205 100 {}
N 8205 100 8055 100 {}
N 8055 100 7905 100 {}
N 7905 100 7755 100 {}
N 7755 100 7605 100 {}
N 7605 100 7605 560 {}

T {PHASE 270} 10300 -1080 0 0 0.4 0.4 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 10400 -900 0 0 {name=MP270 l=0.13u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {starts the gate pulse, full gate swing within the pulse at ss on the drawn core} 10540 -915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10400 -760 0 0 {name=MN270 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ends the gate pulse in 16 ps at tt, so the next phase starts after this one stops} 10540 -775 0 0 0.2 0.2 {}
C {lab_pin.sym} 10280 -830 0 0 {name=l31 lab=lob270}
C {lab_pin.sym} 10420 -680 0 0 {name=l32 lab=vss}
N 10420 -930 10420 -1000 {}
N 10420 -900 10460 -900 {}
N 10460 -900 10460 -1000 {}
N 10380 -900 10340 -900 {}
N 10340 -900 10340 -830 {}
N 10340 -830 10340 -760 {}
N 10340 -760 10380 -760 {}
N 10280 -830 10340 -830 {}
N 10420 -870 10420 -830 {}
N 10420 -830 10420 -790 {}
N 10420 -830 10500 -830 {}
N 10500 -830 10500 -450 {}
N 10420 -730 10420 -680 {}
N 10420 -760 10460 -760 {}
N 10460 -760 10460 -680 {}
N 10420 -680 10460 -680 {}

C {lab_pin.sym} 10500 -450 0 1 {name=l33 lab=lo270}
N 10500 -450 10440 -450 {}
N 10440 -450 10440 -390 {}
N 10500 -450 10560 -450 {}
N 10560 -450 10560 -390 {}
C {sg13g2_pr/cap_cmim.sym} 10440 -360 2 0 {name=CG270p model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {0.29 pF, about 11 gate loads for a near 0.92} 10200 -375 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 10560 -360 2 1 {name=CG270n model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {0.29 pF, about 11 gate loads for a near 0.92} 10800 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 10350 -200 1 1 {name=RG270p w=0.5e-6 l=4.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {13.6 kohm, R_g C_g near 4 ns} 10310 -185 0 1 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 10650 -200 3 0 {name=RG270n w=0.5e-6 l=4.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {13.6 kohm, R_g C_g near 4 ns} 10690 -185 0 0 0.2 0.2 {}
C {lab_pin.sym} 10280 -200 0 0 {name=l34 lab=vg270p}
C {lab_pin.sym} 10720 -200 0 1 {name=l35 lab=vg270n}
C {lab_pin.sym} 10440 -100 0 0 {name=l36 lab=g270p}
C {lab_pin.sym} 10560 -100 0 1 {name=l37 lab=g270n}
N 10440 -330 10440 -200 {}
N 10440 -200 10440 -100 {}
N 10440 -200 10380 -200 {}
N 10320 -200 10280 -200 {}
N 10560 -330 10560 -200 {}
N 10560 -200 10560 -100 {}
N 10560 -200 10620 -200 {}
N 10680 -200 10720 -200 {}

C {sg13g2_pr/rppd.sym} 9220 -90 0 0 {name=RD270p w=4e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R_deg 310 ohm, wide for matching} 9235 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 9220 -60 0 0 {name=l38 lab=deg270p}
N 9220 -120 9220 -520 {}
N 9220 -60 9420 -60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9400 0 0 0 {name=MS270p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9550 0 0 0 {name=MS270p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9700 0 0 0 {name=MS270p3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9850 0 0 0 {name=MS270p4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 10000 0 0 0 {name=MS270p5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 10150 0 0 0 {name=MS270p6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 10300 0 0 0 {name=MS270p7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit 1 of 7, 14 um switch, R_on near 87 ohm at tt} 9440 125 0 0 0.2 0.2 {}
T {unit switch, mismatch per unit} 9440 150 0 0 0.2 0.2 {}
N 9380 0 9360 0 {}
N 9360 0 9360 -100 {}
N 9530 0 9510 0 {}
N 9510 0 9510 -100 {}
N 9680 0 9660 0 {}
N 9660 0 9660 -100 {}
N 9830 0 9810 0 {}
N 9810 0 9810 -100 {}
N 9980 0 9960 0 {}
N 9960 0 9960 -100 {}
N 10130 0 10110 0 {}
N 10110 0 10110 -100 {}
N 10280 0 10260 0 {}
N 10260 0 10260 -100 {}
N 9360 -100 9510 -100 {}
N 9510 -100 9660 -100 {}
N 9660 -100 9810 -100 {}
N 9810 -100 9960 -100 {}
N 9960 -100 10110 -100 {}
N 10110 -100 10260 -100 {}
N 10260 -100 10440 -100 {}
N 9420 -30 9420 -60 {}
N 9570 -30 9570 -60 {}
N 9720 -30 9720 -60 {}
N 9870 -30 9870 -60 {}
N 10020 -30 10020 -60 {}
N 10170 -30 10170 -60 {}
N 10320 -30 10320 -60 {}
N 9420 -60 9570 -60 {}
N 9570 -60 9720 -60 {}
N 9720 -60 9870 -60 {}
N 9870 -60 10020 -60 {}
N 10020 -60 10170 -60 {}
N 10170 -60 10320 -60 {}
N 9420 30 9420 60 {}
N 9570 30 9570 60 {}
N 9720 30 9720 60 {}
N 9870 30 9870 60 {}
N 10020 30 10020 60 {}
N 10170 30 10170 60 {}
N 10320 30 10320 60 {}
N 9420 60 9570 60 {}
N 9570 60 9720 60 {}
N 9720 60 9870 60 {}
N 9870 60 10020 60 {}
N 10020 60 10170 60 {}
N 10170 60 10320 60 {}
N 9420 60 9420 460 {}
N 9420 0 9495 0 {}
N 9495 0 9495 100 {}
N 9570 0 9645 0 {}
N 9645 0 9645 100 {}
N 9720 0 9795 0 {}
N 9795 0 9795 100 {}
N 9870 0 9945 0 {}
N 9945 0 9945 100 {}
N 10020 0 10095 0 {}
N 10095 0 10095 100 {}
N 10170 0 10245 0 {}
N 10245 0 10245 100 {}
N 10320 0 10395 0 {}
N 10395 0 10395 100 {}
N 9495 100 9645 100 {}
N 9645 100 9795 100 {}
N 9795 100 9945 100 {}
N 9945 100 10095 100 {}
N 10095 100 10245 100 {}
N 10245 100 10395 100 {}
N 10395 100 10395 560 {}

C {sg13g2_pr/rppd.sym} 11780 -90 0 1 {name=RD270n w=4e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R_deg 310 ohm, wide for matching} 11765 -150 0 1 0.2 0.2 {}
C {lab_pin.sym} 11780 -60 0 1 {name=l39 lab=deg270n}
N 11780 -120 11780 -560 {}
N 11780 -60 11580 -60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11600 0 0 1 {name=MS270n1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 11450 0 0 1 {name=MS270n2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 11300 0 0 1 {name=MS270n3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 11150 0 0 1 {name=MS270n4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 11000 0 0 1 {name=MS270n5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 10850 0 0 1 {name=MS270n6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 10700 0 0 1 {name=MS270n7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit 1 of 7, 14 um switch, R_on near 87 ohm at tt} 11560 125 0 1 0.2 0.2 {}
T {unit switch, mismatch per unit} 11560 150 0 1 0.2 0.2 {}
N 11620 0 11640 0 {}
N 11640 0 11640 -100 {}
N 11470 0 11490 0 {}
N 11490 0 11490 -100 {}
N 11320 0 11340 0 {}
N 11340 0 11340 -100 {}
N 11170 0 11190 0 {}
N 11190 0 11190 -100 {}
N 11020 0 11040 0 {}
N 11040 0 11040 -100 {}
N 10870 0 10890 0 {}
N 10890 0 10890 -100 {}
N 10720 0 10740 0 {}
N 10740 0 10740 -100 {}
N 11640 -100 11490 -100 {}
N 11490 -100 11340 -100 {}
N 11340 -100 11190 -100 {}
N 11190 -100 11040 -100 {}
N 11040 -100 10890 -100 {}
N 10890 -100 10740 -100 {}
N 10740 -100 10560 -100 {}
N 11580 -30 11580 -60 {}
N 11430 -30 11430 -60 {}
N 11280 -30 11280 -60 {}
N 11130 -30 11130 -60 {}
N 10980 -30 10980 -60 {}
N 10830 -30 10830 -60 {}
N 10680 -30 10680 -60 {}
N 11580 -60 11430 -60 {}
N 11430 -60 11280 -60 {}
N 11280 -60 11130 -60 {}
N 11130 -60 10980 -60 {}
N 10980 -60 10830 -60 {}
N 10830 -60 10680 -60 {}
N 11580 30 11580 60 {}
N 11430 30 11430 60 {}
N 11280 30 11280 60 {}
N 11130 30 11130 60 {}
N 10980 30 10980 60 {}
N 10830 30 10830 60 {}
N 10680 30 10680 60 {}
N 11580 60 11430 60 {}
N 11430 60 11280 60 {}
N 11280 60 11130 60 {}
N 11130 60 10980 60 {}
N 10980 60 10830 60 {}
N 10830 60 10680 60 {}
N 11580 60 11580 400 {}
N 11580 0 11505 0 {}
N 11505 0 11505 100 {}
N 11430 0 11355 0 {}
N 11355 0 11355 100 {}
N 11280 0 11205 0 {}
N 11205 0 11205 100 {}
N 11130 0 11055 0 {}
N 11055 0 11055 100 {}
N 10980 0 10905 0 {}
N 10905 0 10905 100 {}
N 10830 0 10755 0 {}
N 10755 0 10755 100 {}
N 10680 0 10605 0 {}
N 10605 0 10605 100 {}
N 11505 100 11355 100 {}
N 11355 100 11205 100 {}
N 11205 100 11055 100 {}
N 11055 100 10905 100 {}
N 10905 100 10755 100 {}
N 10755 100 10605 100 {}
N 10605 100 10605 560 {}

C {sg13g2_pr/cap_cmim.sym} 12200 290 0 0 {name=CCI model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
T {C_c 3 pF} 12185 280 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 12200 430 0 0 {name=CCQ model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
T {C_c 3 pF} 12185 420 0 1 0.2 0.2 {}

N -200 -1000 1420 -1000 {}
N 1420 -1000 1460 -1000 {}
N 1460 -1000 4420 -1000 {}
N 4420 -1000 4460 -1000 {}
N 4460 -1000 7420 -1000 {}
N 7420 -1000 7460 -1000 {}
N 7460 -1000 10420 -1000 {}
N 10420 -1000 10460 -1000 {}

N -200 -560 2780 -560 {}
N 2780 -560 5780 -560 {}
N 5780 -560 8780 -560 {}
N 8780 -560 11780 -560 {}
N -200 -520 220 -520 {}
N 220 -520 3220 -520 {}
N 3220 -520 6220 -520 {}
N 6220 -520 9220 -520 {}

N 420 260 5580 260 {}
N 5580 260 12200 260 {}
N 12200 260 12400 260 {}
N 2580 320 3420 320 {}
N 3420 320 12200 320 {}
N 12200 320 12400 320 {}
N 6420 400 11580 400 {}
N 11580 400 12200 400 {}
N 12200 400 12400 400 {}
N 8580 460 9420 460 {}
N 9420 460 12200 460 {}
N 12200 460 12400 460 {}

N -200 560 1395 560 {}
N 1395 560 1605 560 {}
N 1605 560 4395 560 {}
N 4395 560 4605 560 {}
N 4605 560 7395 560 {}
N 7395 560 7605 560 {}
N 7605 560 10395 560 {}
N 10395 560 10605 560 {}
