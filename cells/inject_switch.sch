v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 50 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 100 0 0 {name=p3 lab=inj}
C {ipin.sym} -600 150 0 0 {name=p4 lab=vinj}
C {iopin.sym} -600 200 0 0 {name=p5 lab=in}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CINJ model=cap_cmim w=1.36e-6 l=1.36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=plate}
T {Cinj 3.0 fF, top plate on in} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MVINJ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=vinj}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=gate_vinj}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=plate}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=vss}
T {plate to vinj while inj low} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MVSS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=plate}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=gate_vss}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vss}
T {plate to vss while inj high} 660 -20 0 0 0.2 0.2 {}
T {break before make: each NOR waits for the other gate to fall} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MINP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=injb}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=inj}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l14 lab=vdd}
T {input inverter} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MINN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l15 lab=injb}
C {lab_pin.sym} -20 400 0 0 {name=l16 lab=inj}
C {lab_pin.sym} 20 430 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MNOR1PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l19 lab=nor1mid}
C {lab_pin.sym} 280 300 0 0 {name=l20 lab=injb}
C {lab_pin.sym} 320 270 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 320 300 0 0 {name=l22 lab=vdd}
T {series pmos keeps NOR threshold low} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MNOR1PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l23 lab=nor1}
C {lab_pin.sym} 280 400 0 0 {name=l24 lab=gate_vinj}
C {lab_pin.sym} 320 370 0 0 {name=l25 lab=nor1mid}
C {lab_pin.sym} 320 400 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MNOR1NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l27 lab=nor1}
C {lab_pin.sym} 280 500 0 0 {name=l28 lab=injb}
C {lab_pin.sym} 320 530 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 320 500 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNOR1NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l31 lab=nor1}
C {lab_pin.sym} 280 600 0 0 {name=l32 lab=gate_vinj}
C {lab_pin.sym} 320 630 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MD1AP l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l35 lab=nor1b}
C {lab_pin.sym} 580 300 0 0 {name=l36 lab=nor1}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l38 lab=vdd}
T {long channel for dead time} 660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MD1AN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l39 lab=nor1b}
C {lab_pin.sym} 580 400 0 0 {name=l40 lab=nor1}
C {lab_pin.sym} 620 430 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MD1BP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l43 lab=gate_vss}
C {lab_pin.sym} 880 300 0 0 {name=l44 lab=nor1b}
C {lab_pin.sym} 920 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 920 300 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MD1BN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l47 lab=gate_vss}
C {lab_pin.sym} 880 400 0 0 {name=l48 lab=nor1b}
C {lab_pin.sym} 920 430 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MNOR2PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 0 {name=l51 lab=nor2mid}
C {lab_pin.sym} 280 800 0 0 {name=l52 lab=inj}
C {lab_pin.sym} 320 770 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 320 800 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MNOR2PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=l55 lab=nor2}
C {lab_pin.sym} 280 900 0 0 {name=l56 lab=gate_vss}
C {lab_pin.sym} 320 870 0 0 {name=l57 lab=nor2mid}
C {lab_pin.sym} 320 900 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MNOR2NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l59 lab=nor2}
C {lab_pin.sym} 280 1000 0 0 {name=l60 lab=inj}
C {lab_pin.sym} 320 1030 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 320 1000 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MNOR2NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l63 lab=nor2}
C {lab_pin.sym} 280 1100 0 0 {name=l64 lab=gate_vss}
C {lab_pin.sym} 320 1130 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 320 1100 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MD2AP l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l67 lab=nor2b}
C {lab_pin.sym} 580 800 0 0 {name=l68 lab=nor2}
C {lab_pin.sym} 620 770 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MD2AN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l71 lab=nor2b}
C {lab_pin.sym} 580 900 0 0 {name=l72 lab=nor2}
C {lab_pin.sym} 620 930 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MD2BP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 0 {name=l75 lab=gate_vinj}
C {lab_pin.sym} 880 800 0 0 {name=l76 lab=nor2b}
C {lab_pin.sym} 920 770 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 920 800 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MD2BN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l79 lab=gate_vinj}
C {lab_pin.sym} 880 900 0 0 {name=l80 lab=nor2b}
C {lab_pin.sym} 920 930 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=l82 lab=vss}
