v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 50 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 100 0 0 {name=p3 lab=vth}
C {opin.sym} -600 150 0 0 {name=p4 lab=bl}
C {ipin.sym} -600 200 0 0 {name=p5 lab=code0}
C {ipin.sym} -600 250 0 0 {name=p6 lab=code1}
C {ipin.sym} -600 300 0 0 {name=p7 lab=code2}
C {ipin.sym} -600 350 0 0 {name=p8 lab=code3}
C {ipin.sym} -600 400 0 0 {name=p9 lab=pbias}
C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=RBL w=0.5e-6 l=27.0e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} -300 -30 0 0 {name=l1 lab=bl}
C {lab_pin.sym} -300 30 0 0 {name=l2 lab=vth}
T {R_BL 56k, LSB 1.4 mV for the mismatch spread, 3 bends} -260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MU1 l=44u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=tap0}
C {lab_pin.sym} -20 -100 0 0 {name=l4 lab=pbias}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MU2 l=44u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l7 lab=tap1}
C {lab_pin.sym} 180 -100 0 0 {name=l8 lab=pbias}
C {lab_pin.sym} 220 -130 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 220 -100 0 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MU3 l=44u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l11 lab=tap1}
C {lab_pin.sym} 380 -100 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 420 -130 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 420 -100 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MU4 l=44u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 0 {name=l15 lab=tap2}
C {lab_pin.sym} 580 -100 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 620 -130 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MU5 l=44u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l19 lab=tap2}
C {lab_pin.sym} 780 -100 0 0 {name=l20 lab=pbias}
C {lab_pin.sym} 820 -130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 820 -100 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MU6 l=44u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l23 lab=tap2}
C {lab_pin.sym} 980 -100 0 0 {name=l24 lab=pbias}
C {lab_pin.sym} 1020 -130 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1020 -100 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MU7 l=44u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 0 {name=l27 lab=tap2}
C {lab_pin.sym} 1180 -100 0 0 {name=l28 lab=pbias}
C {lab_pin.sym} 1220 -130 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1220 -100 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MU8 l=44u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 0 {name=l31 lab=tap3}
C {lab_pin.sym} 1380 -100 0 0 {name=l32 lab=pbias}
C {lab_pin.sym} 1420 -130 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1420 -100 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MU9 l=44u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 0 {name=l35 lab=tap3}
C {lab_pin.sym} 1580 -100 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} 1620 -130 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1620 -100 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MU10 l=44u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 0 {name=l39 lab=tap3}
C {lab_pin.sym} 1780 -100 0 0 {name=l40 lab=pbias}
C {lab_pin.sym} 1820 -130 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1820 -100 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=MU11 l=44u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -70 0 0 {name=l43 lab=tap3}
C {lab_pin.sym} 1980 -100 0 0 {name=l44 lab=pbias}
C {lab_pin.sym} 2020 -130 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2020 -100 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=MU12 l=44u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -70 0 0 {name=l47 lab=tap3}
C {lab_pin.sym} 2180 -100 0 0 {name=l48 lab=pbias}
C {lab_pin.sym} 2220 -130 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2220 -100 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MU13 l=44u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -70 0 0 {name=l51 lab=tap3}
C {lab_pin.sym} 2380 -100 0 0 {name=l52 lab=pbias}
C {lab_pin.sym} 2420 -130 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2420 -100 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -100 0 0 {name=MU14 l=44u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -70 0 0 {name=l55 lab=tap3}
C {lab_pin.sym} 2580 -100 0 0 {name=l56 lab=pbias}
C {lab_pin.sym} 2620 -130 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2620 -100 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=MU15 l=44u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -70 0 0 {name=l59 lab=tap3}
C {lab_pin.sym} 2780 -100 0 0 {name=l60 lab=pbias}
C {lab_pin.sym} 2820 -130 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2820 -100 0 0 {name=l62 lab=vdd}
T {25 nA units, 1/40 of the pbias diode. l=44u, because l=40u gives 27.5 nA. sigma(I) about 0.4%} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MBL0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l63 lab=bl}
C {lab_pin.sym} -20 200 0 0 {name=l64 lab=codeb0}
C {lab_pin.sym} 20 170 0 0 {name=l65 lab=tap0}
C {lab_pin.sym} 20 200 0 0 {name=l66 lab=vdd}
T {steers to bl when code0 high} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MDUMP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l67 lab=vth}
C {lab_pin.sym} 280 200 0 0 {name=l68 lab=code0}
C {lab_pin.sym} 320 170 0 0 {name=l69 lab=tap0}
C {lab_pin.sym} 320 200 0 0 {name=l70 lab=vdd}
T {dumps into vth, so the string current does not move with the code} 360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MINVP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l71 lab=codeb0}
C {lab_pin.sym} -20 500 0 0 {name=l72 lab=code0}
C {lab_pin.sym} 20 470 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l74 lab=vdd}
T {code inverter} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MINVN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l75 lab=codeb0}
C {lab_pin.sym} -20 600 0 0 {name=l76 lab=code0}
C {lab_pin.sym} 20 630 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MBL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l79 lab=bl}
C {lab_pin.sym} 780 200 0 0 {name=l80 lab=codeb1}
C {lab_pin.sym} 820 170 0 0 {name=l81 lab=tap1}
C {lab_pin.sym} 820 200 0 0 {name=l82 lab=vdd}
T {steers to bl when code1 high} 860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MDUMP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 0 {name=l83 lab=vth}
C {lab_pin.sym} 1080 200 0 0 {name=l84 lab=code1}
C {lab_pin.sym} 1120 170 0 0 {name=l85 lab=tap1}
C {lab_pin.sym} 1120 200 0 0 {name=l86 lab=vdd}
T {dumps into vth, so the string current does not move with the code} 1160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MINVP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l87 lab=codeb1}
C {lab_pin.sym} 780 500 0 0 {name=l88 lab=code1}
C {lab_pin.sym} 820 470 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 820 500 0 0 {name=l90 lab=vdd}
T {code inverter} 860 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MINVN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l91 lab=codeb1}
C {lab_pin.sym} 780 600 0 0 {name=l92 lab=code1}
C {lab_pin.sym} 820 630 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MBL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l95 lab=bl}
C {lab_pin.sym} 1580 200 0 0 {name=l96 lab=codeb2}
C {lab_pin.sym} 1620 170 0 0 {name=l97 lab=tap2}
C {lab_pin.sym} 1620 200 0 0 {name=l98 lab=vdd}
T {steers to bl when code2 high} 1660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 200 0 0 {name=MDUMP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 230 0 0 {name=l99 lab=vth}
C {lab_pin.sym} 1880 200 0 0 {name=l100 lab=code2}
C {lab_pin.sym} 1920 170 0 0 {name=l101 lab=tap2}
C {lab_pin.sym} 1920 200 0 0 {name=l102 lab=vdd}
T {dumps into vth, so the string current does not move with the code} 1960 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MINVP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 530 0 0 {name=l103 lab=codeb2}
C {lab_pin.sym} 1580 500 0 0 {name=l104 lab=code2}
C {lab_pin.sym} 1620 470 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1620 500 0 0 {name=l106 lab=vdd}
T {code inverter} 1660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MINVN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l107 lab=codeb2}
C {lab_pin.sym} 1580 600 0 0 {name=l108 lab=code2}
C {lab_pin.sym} 1620 630 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MBL3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 0 {name=l111 lab=bl}
C {lab_pin.sym} 2380 200 0 0 {name=l112 lab=codeb3}
C {lab_pin.sym} 2420 170 0 0 {name=l113 lab=tap3}
C {lab_pin.sym} 2420 200 0 0 {name=l114 lab=vdd}
T {steers to bl when code3 high} 2460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 200 0 0 {name=MDUMP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 230 0 0 {name=l115 lab=vth}
C {lab_pin.sym} 2680 200 0 0 {name=l116 lab=code3}
C {lab_pin.sym} 2720 170 0 0 {name=l117 lab=tap3}
C {lab_pin.sym} 2720 200 0 0 {name=l118 lab=vdd}
T {dumps into vth, so the string current does not move with the code} 2760 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MINVP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 530 0 0 {name=l119 lab=codeb3}
C {lab_pin.sym} 2380 500 0 0 {name=l120 lab=code3}
C {lab_pin.sym} 2420 470 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2420 500 0 0 {name=l122 lab=vdd}
T {code inverter} 2460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MINVN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l123 lab=codeb3}
C {lab_pin.sym} 2380 600 0 0 {name=l124 lab=code3}
C {lab_pin.sym} 2420 630 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l126 lab=vss}
