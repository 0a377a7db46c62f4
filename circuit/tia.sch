v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {INPUTS AND FEEDBACK} -2900 -900 0 0 0.4 0.4 {}
T {AMPLIFIER} -100 -900 0 0 0.4 0.4 {}
T {START-UP} 1700 -900 0 0 0.4 0.4 {}
T {COMMON-MODE FEEDBACK} 2550 -900 0 0 0.4 0.4 {}
T {OUTPUTS AND SENSE} 3300 -900 0 0 0.4 0.4 {}
C {ipin.sym} -2900 -550 0 0 {name=p1 lab=inp}
C {ipin.sym} -2900 -250 0 0 {name=p2 lab=inn}
C {opin.sym} 4200 -700 0 0 {name=p3 lab=outp}
C {opin.sym} 4200 -200 0 0 {name=p4 lab=outn}
C {ipin.sym} -2900 -150 0 0 {name=p5 lab=vcm}
C {ipin.sym} -2900 -80 0 0 {name=p6 lab=ib}
C {iopin.sym} -2900 -800 0 1 {name=p7 lab=vdd}
C {iopin.sym} -2900 0 0 1 {name=p8 lab=vss}
N -2900 -800 4200 -800 {lab=vdd}
N -2900 0 4200 0 {lab=vss}

C {sg13g2_pr/rppd.sym} -2700 -630 0 0 {name=Rfp w=2e-6 l=42.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -2300 -630 0 0 {name=Cfp model=cap_cmim w=38.5e-6 l=38.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1900 -450 0 0 {name=Cw5 model=cparasitic C=20f spiceprefix=X}
T {R_TIA 5.6 kohm, gain margin at ss_hot on the drawn core} -2700 -740 0 0 0.2 0.2 {}
T {C_TIA 2.2 pF, feedback pole near 13 MHz, cuts the 40 MHz blocker swing} -2180 -640 0 0 0.2 0.2 {}
T {wire estimate} -1920 -460 0 1 0.2 0.2 {}
N -2900 -550 -1800 -550 {lab=inp}
C {sg13g2_pr/cap_cmim.sym} -2800 -400 0 0 {name=Cin model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
T {C_in 2.4 pF, shunts blocker current at 40 MHz, held small for the 8 MHz noise gain} -2830 -420 0 1 0.2 0.2 {}
N -2800 -550 -2800 -430 {lab=inp}
N -2800 -370 -2800 -250 {lab=inn}
N -2700 -600 -2700 -550 {lab=inp}
N -2300 -600 -2300 -550 {lab=inp}
N -1900 -550 -1900 -480 {lab=inp}
N -1900 -420 -1900 0 {lab=vss}
N -2700 -660 -2700 -700 {lab=outn}
N -2300 -660 -2300 -700 {lab=outn}
N -2700 -700 -2000 -700 {lab=outn}
C {lab_pin.sym} -2000 -700 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -1800 -550 0 1 {name=l2 lab=inp}

C {sg13g2_pr/rppd.sym} -2700 -330 0 0 {name=Rfn w=2e-6 l=42.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -2300 -330 0 0 {name=Cfn model=cap_cmim w=38.5e-6 l=38.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -2150 -150 0 0 {name=Cw6 model=cparasitic C=20f spiceprefix=X}
T {R_TIA 5.6 kohm, gain margin at ss_hot on the drawn core} -2700 -440 0 0 0.2 0.2 {}
T {C_TIA 2.2 pF, feedback pole near 13 MHz, cuts the 40 MHz blocker swing} -2180 -340 0 0 0.2 0.2 {}
T {wire estimate} -2170 -160 0 1 0.2 0.2 {}
N -2900 -250 -2050 -250 {lab=inn}
N -2700 -300 -2700 -250 {lab=inn}
N -2300 -300 -2300 -250 {lab=inn}
N -2150 -250 -2150 -180 {lab=inn}
N -2150 -120 -2150 0 {lab=vss}
N -2700 -360 -2700 -400 {lab=outp}
N -2300 -360 -2300 -400 {lab=outp}
N -2700 -400 -2000 -400 {lab=outp}
C {lab_pin.sym} -2000 -400 0 1 {name=l3 lab=outp}
C {lab_pin.sym} -2050 -250 0 1 {name=l4 lab=inn}

C {sg13g2_pr/sg13_lv_pmos.sym} -230 -700 0 1 {name=M3p l=0.25u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 -700 0 0 {name=M3n l=0.25u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load 0.4 mA at gm/ID near 8, L traded between flicker and mirror pole} -330 -730 0 1 0.2 0.2 {}
T {load 0.4 mA at gm/ID near 8, L traded between flicker and mirror pole} 330 -730 0 0 0.2 0.2 {}
N -250 -730 -250 -800 {lab=vdd}
N -250 -700 -270 -700 {lab=vdd}
N -270 -700 -270 -800 {lab=vdd}
N 250 -730 250 -800 {lab=vdd}
N 250 -700 270 -700 {lab=vdd}
N 270 -700 270 -800 {lab=vdd}
N -210 -700 210 -700 {lab=vcf}
C {lab_wire.sym} 0 -700 0 0 {name=l5 lab=vcf}

C {sg13g2_pr/sg13_lv_nmos.sym} -270 -350 0 0 {name=M1p l=0.3u w=640u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 270 -350 0 1 {name=M1n l=0.3u w=640u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.41 mA, gm 10.2 mS to cut load noise, area for flicker} -450 -370 0 1 0.2 0.2 {}
T {0.41 mA, gm 10.2 mS to cut load noise, area for flicker} 450 -370 0 0 0.2 0.2 {}
N -250 -670 -250 -380 {lab=d1p}
N 250 -670 250 -380 {lab=d1n}
C {lab_wire.sym} -250 -460 0 0 {name=l6 lab=d1p}
C {lab_wire.sym} 250 -460 0 1 {name=l7 lab=d1n}
N -290 -350 -340 -350 {lab=inp}
N 290 -350 340 -350 {lab=inn}
C {lab_pin.sym} -340 -350 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 340 -350 0 1 {name=l9 lab=inn}
N -250 -350 -160 -350 {lab=vss}
N 250 -350 160 -350 {lab=vss}
C {lab_pin.sym} -160 -350 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 160 -350 0 0 {name=l11 lab=vss}
N -250 -320 -250 -280 {lab=tail}
N 250 -320 250 -280 {lab=tail}
N -250 -280 250 -280 {lab=tail}
C {lab_wire.sym} 120 -280 0 0 {name=l12 lab=tail}

C {sg13g2_pr/sg13_lv_nmos.sym} -20 -180 0 0 {name=M0 l=0.5u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -130 -180 0 1 {name=Mb l=0.5u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 0.82 mA (48 units) at 0.32 V, matches the CM mirror} 80 -140 0 0 0.2 0.2 {}
T {bias diode, 50 uA from bias_tree, 3 units of 5 um} -230 -110 0 1 0.2 0.2 {}
N 0 -280 0 -210 {lab=tail}
N 0 -150 0 0 {lab=vss}
N 0 -180 20 -180 {lab=vss}
N 20 -180 20 0 {lab=vss}
N -110 -180 -40 -180 {lab=ib}
N -150 -210 -150 -240 {lab=ib}
N -150 -240 -80 -240 {lab=ib}
N -80 -240 -80 -180 {lab=ib}
C {lab_pin.sym} -150 -240 0 0 {name=l13 lab=ib}
N -150 -150 -150 0 {lab=vss}
N -150 -180 -170 -180 {lab=vss}
N -170 -180 -170 0 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} -1080 -620 0 1 {name=M6p l=0.13u w=70u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -620 0 0 {name=M6n l=0.13u w=70u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gm near 5.5 mS at 0.45 mA, V_SG near 0.55 V sets the first-stage level} -1180 -660 0 1 0.2 0.2 {}
T {gm near 5.5 mS at 0.45 mA, V_SG near 0.55 V sets the first-stage level} 1180 -660 0 0 0.2 0.2 {}
N -1100 -650 -1100 -800 {lab=vdd}
N -1100 -620 -1120 -620 {lab=vdd}
N -1120 -620 -1120 -800 {lab=vdd}
N 1100 -650 1100 -800 {lab=vdd}
N 1100 -620 1120 -620 {lab=vdd}
N 1120 -620 1120 -800 {lab=vdd}
N -1060 -620 -250 -620 {lab=d1p}
N 1060 -620 250 -620 {lab=d1n}
N -1100 -590 -1100 -210 {lab=aop}
N 1100 -590 1100 -210 {lab=aon}
C {lab_wire.sym} -1100 -300 0 0 {name=l14 lab=aop}
C {lab_wire.sym} 1100 -300 0 1 {name=l15 lab=aon}

C {sg13g2_pr/sg13_lv_nmos.sym} -1120 -180 0 0 {name=M7p l=0.5u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -180 0 1 {name=M7n l=0.5u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink near 0.45 mA, 20 units} -1130 -110 0 1 0.2 0.2 {}
T {sink near 0.45 mA, 20 units} 1130 -110 0 0 0.2 0.2 {}
N -1100 -150 -1100 0 {lab=vss}
N -1100 -180 -1080 -180 {lab=vss}
N -1080 -180 -1080 0 {lab=vss}
N 1100 -150 1100 0 {lab=vss}
N 1100 -180 1080 -180 {lab=vss}
N 1080 -180 1080 0 {lab=vss}
N -1140 -180 -1190 -180 {lab=ib}
N 1140 -180 1190 -180 {lab=ib}
C {lab_pin.sym} -1190 -180 0 0 {name=l16 lab=ib}
C {lab_pin.sym} 1190 -180 0 1 {name=l17 lab=ib}

C {sg13g2_pr/rppd.sym} -350 -500 1 0 {name=Rzp w=2e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 -500 3 1 {name=Rzn w=2e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -1000 -500 1 0 {name=Cmp model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 -500 3 1 {name=Cmn model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {nulling 430 ohm, zero beyond the second pole} -400 -540 0 1 0.2 0.2 {}
T {nulling 430 ohm, zero beyond the second pole} 400 -540 0 0 0.2 0.2 {}
T {Miller 1.95 pF, differential PM above 70 deg} -960 -540 0 0 0.2 0.2 {}
T {Miller 1.95 pF, differential PM above 70 deg} 960 -540 0 1 0.2 0.2 {}
N -250 -500 -320 -500 {lab=d1p}
N -380 -500 -970 -500 {lab=mp}
N -1030 -500 -1100 -500 {lab=aop}
N 250 -500 320 -500 {lab=d1n}
N 380 -500 970 -500 {lab=mn}
N 1030 -500 1100 -500 {lab=aon}
C {lab_wire.sym} -700 -500 0 0 {name=l18 lab=mp}
C {lab_wire.sym} 700 -500 0 1 {name=l19 lab=mn}

C {sg13g2_pr/sg13_lv_nmos.sym} -780 -180 0 0 {name=Msp l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -180 0 1 {name=Msn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -900 -250 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 900 -250 0 1 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
T {start-up pull-down, off in normal operation} -740 -280 0 0 0.2 0.2 {}
T {start-up pull-down, off in normal operation} 740 -280 0 1 0.2 0.2 {}
T {wire estimate} -930 -260 0 1 0.2 0.2 {}
T {wire estimate} 930 -260 0 0 0.2 0.2 {}
N -250 -420 -900 -420 {lab=d1p}
N -760 -420 -760 -210 {lab=d1p}
N -900 -420 -900 -280 {lab=d1p}
N -900 -220 -900 0 {lab=vss}
N 250 -420 900 -420 {lab=d1n}
N 760 -420 760 -210 {lab=d1n}
N 900 -420 900 -280 {lab=d1n}
N 900 -220 900 0 {lab=vss}
N -760 -150 -760 0 {lab=vss}
N -760 -180 -740 -180 {lab=vss}
N -740 -180 -740 0 {lab=vss}
N 760 -150 760 0 {lab=vss}
N 760 -180 740 -180 {lab=vss}
N 740 -180 740 0 {lab=vss}
N -800 -180 -850 -180 {lab=su}
N 800 -180 850 -180 {lab=su}
C {lab_pin.sym} -850 -180 0 0 {name=l20 lab=su}
C {lab_pin.sym} 850 -180 0 1 {name=l21 lab=su}

C {sg13g2_pr/rppd.sym} -1230 -400 1 0 {name=Rop w=40e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1230 -400 3 1 {name=Ron w=40e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} -1350 -300 0 0 {name=Cw3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1350 -300 0 1 {name=Cw4 model=cparasitic C=20f spiceprefix=X}
T {5 ohm loop break, wide so its pole with the pin load sits near 7 GHz} -1150 -440 0 1 0.2 0.2 {}
T {5 ohm loop break, wide so its pole with the pin load sits near 7 GHz} 1150 -440 0 0 0.2 0.2 {}
T {wire estimate} -1380 -310 0 1 0.2 0.2 {}
T {wire estimate} 1380 -310 0 0 0.2 0.2 {}
N -1100 -400 -1200 -400 {lab=aop}
N -1260 -400 -1400 -400 {lab=outp}
N -1350 -400 -1350 -330 {lab=outp}
N -1350 -270 -1350 0 {lab=vss}
N 1100 -400 1200 -400 {lab=aon}
N 1260 -400 1400 -400 {lab=outn}
N 1350 -400 1350 -330 {lab=outn}
N 1350 -270 1350 0 {lab=vss}
C {lab_pin.sym} -1400 -400 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 1400 -400 0 1 {name=l23 lab=outn}

C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -650 0 0 {name=Mpu l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -400 0 1 {name=Mdet l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak pull-up, 2 uA} 1880 -700 0 0 0.2 0.2 {}
T {holds su low once the output common mode is above 0.4 V} 1830 -340 0 0 0.2 0.2 {}
N 1800 -680 1800 -800 {lab=vdd}
N 1800 -650 1820 -650 {lab=vdd}
N 1820 -650 1820 -800 {lab=vdd}
N 1760 -650 1700 -650 {lab=vss}
N 1700 -650 1700 0 {lab=vss}
N 1800 -620 1800 -430 {lab=su}
N 1800 -520 1880 -520 {lab=su}
C {lab_pin.sym} 1880 -520 0 1 {name=l24 lab=su}
N 1800 -370 1800 0 {lab=vss}
N 1800 -400 1780 -400 {lab=vss}
N 1780 -400 1780 0 {lab=vss}
N 1840 -400 1880 -400 {lab=ocm}
C {lab_pin.sym} 1880 -400 0 1 {name=l25 lab=ocm}

C {sg13g2_pr/sg13_lv_pmos.sym} 2530 -700 0 0 {name=M5 l=0.25u w=8.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2970 -700 0 1 {name=M4 l=0.25u w=8.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy diode, balances the pair's drains} 2480 -760 0 1 0.2 0.2 {}
T {mirror diode at 75 uA, ratio trimmed so the pair balances at vcm} 3020 -760 0 0 0.2 0.2 {}
N 2550 -730 2550 -800 {lab=vdd}
N 2550 -700 2570 -700 {lab=vdd}
N 2570 -700 2570 -800 {lab=vdd}
N 2510 -700 2510 -640 {lab=vcr}
N 2510 -640 2550 -640 {lab=vcr}
N 2550 -670 2550 -480 {lab=vcr}
C {lab_wire.sym} 2550 -580 0 0 {name=l26 lab=vcr}
N 2950 -730 2950 -800 {lab=vdd}
N 2950 -700 2930 -700 {lab=vdd}
N 2930 -700 2930 -800 {lab=vdd}
N 2990 -700 2990 -640 {lab=vcf}
N 2990 -640 2950 -640 {lab=vcf}
N 2950 -670 2950 -480 {lab=vcf}
C {lab_wire.sym} 2950 -580 0 1 {name=l27 lab=vcf}

C {sg13g2_pr/sg13_lv_nmos.sym} 2970 -450 0 1 {name=Me1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2530 -450 0 0 {name=Me2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {error pair at 75 uA, narrow to hold the common-mode loop gain down} 2970 -530 0 0 0.2 0.2 {}
T {error pair at 75 uA, narrow to hold the common-mode loop gain down} 2530 -530 0 1 0.2 0.2 {}
N 2510 -450 2460 -450 {lab=vcm}
C {lab_pin.sym} 2460 -450 0 0 {name=l28 lab=vcm}
N 2550 -450 2640 -450 {lab=vss}
C {lab_pin.sym} 2640 -450 0 1 {name=l29 lab=vss}
N 2950 -450 2860 -450 {lab=vss}
C {lab_pin.sym} 2860 -450 0 0 {name=l30 lab=vss}
N 2550 -420 2550 -380 {lab=etail}
N 2950 -420 2950 -380 {lab=etail}
N 2550 -380 2950 -380 {lab=etail}
C {lab_wire.sym} 2680 -380 0 0 {name=l31 lab=etail}
N 2990 -450 3800 -450 {lab=ocm}
C {lab_wire.sym} 3250 -450 0 0 {name=l32 lab=ocm}

C {sg13g2_pr/sg13_lv_nmos.sym} 2730 -250 0 0 {name=M11 l=0.5u w=45u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
T {common-mode pair tail 150 uA, keeps the mirror pole high} 2800 -200 0 0 0.2 0.2 {}
N 2750 -380 2750 -280 {lab=etail}
N 2750 -220 2750 0 {lab=vss}
N 2750 -250 2770 -250 {lab=vss}
N 2770 -250 2770 0 {lab=vss}
N 2710 -250 2660 -250 {lab=ib}
C {lab_pin.sym} 2660 -250 0 0 {name=l33 lab=ib}

C {sg13g2_pr/rppd.sym} 3500 -600 0 0 {name=Rsp w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3800 -600 0 0 {name=Csp model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3500 -300 2 1 {name=Rsn w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3800 -300 2 1 {name=Csn model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {sense 20 kohm, light load beside R_TIA} 3480 -640 0 1 0.2 0.2 {}
T {0.1 pF, cancels the sense pole} 3920 -610 0 0 0.2 0.2 {}
T {sense 20 kohm, light load beside R_TIA} 3480 -290 0 1 0.2 0.2 {}
T {0.1 pF, cancels the sense pole} 3920 -310 0 0 0.2 0.2 {}
N 3400 -700 4200 -700 {lab=outp}
C {lab_pin.sym} 3400 -700 0 0 {name=l34 lab=outp}
N 3500 -630 3500 -700 {lab=outp}
N 3800 -630 3800 -700 {lab=outp}
N 3500 -570 3500 -450 {lab=ocm}
N 3800 -570 3800 -450 {lab=ocm}
N 3500 -330 3500 -450 {lab=ocm}
N 3800 -330 3800 -450 {lab=ocm}
N 3500 -270 3500 -200 {lab=outn}
N 3800 -270 3800 -200 {lab=outn}
N 3400 -200 4200 -200 {lab=outn}
C {lab_pin.sym} 3400 -200 0 0 {name=l35 lab=outn}
