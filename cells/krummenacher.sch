v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 50 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 100 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 150 0 0 {name=p3 lab=in}
C {ipin.sym} -400 200 0 0 {name=p4 lab=amp_out}
C {ipin.sym} -400 250 0 0 {name=p5 lab=vref}
C {ipin.sym} -400 300 0 0 {name=p6 lab=pkrum}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -150 0 0 {name=Mtail l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -120 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 270 -180 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 230 -150 2 0 {name=l3 lab=pkrum}
C {lab_pin.sym} 270 -150 0 0 {name=l4 lab=vdd}
T {tail 16 nA, copy of the pkrum diode} 320 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mref l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=tail}
C {lab_pin.sym} -20 0 2 0 {name=l7 lab=vref}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
T {pair, long narrow for V_lin and headroom} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=Mout l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l9 lab=mirror}
C {lab_pin.sym} 520 -30 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 480 0 2 0 {name=l11 lab=amp_out}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=vdd}
T {pair, matched to Mref} 570 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mmirt l=1.6u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=in}
C {lab_pin.sym} 20 230 0 0 {name=l14 lab=xm1}
C {lab_pin.sym} -20 200 2 0 {name=l15 lab=mirror}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
T {self-cascode top, holds xm1 near diode drain} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=Mmir1 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l17 lab=xm1}
C {lab_pin.sym} 20 380 0 0 {name=l18 lab=xm2}
C {lab_pin.sym} -20 350 2 0 {name=l19 lab=mirror}
C {lab_pin.sym} 20 350 0 0 {name=l20 lab=vss}
T {mirror stack, 60 um2, near strong inversion so that the mirror ratio holds at hot and fast corners} 70 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mmir2 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l21 lab=xm2}
C {lab_pin.sym} 20 530 0 0 {name=l22 lab=xm3}
C {lab_pin.sym} -20 500 2 0 {name=l23 lab=mirror}
C {lab_pin.sym} 20 500 0 0 {name=l24 lab=vss}
T {mirror stack} 70 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=Mmir3 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 0 {name=l25 lab=xm3}
C {lab_pin.sym} 20 680 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -20 650 2 0 {name=l27 lab=mirror}
C {lab_pin.sym} 20 650 0 0 {name=l28 lab=vss}
T {mirror stack} 70 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=Mdiodet l=1.6u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l29 lab=mirror}
C {lab_pin.sym} 520 230 0 0 {name=l30 lab=xd1}
C {lab_pin.sym} 480 200 2 0 {name=l31 lab=mirror}
C {lab_pin.sym} 520 200 0 0 {name=l32 lab=vss}
T {diode top, matches Mmirt} 570 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 350 0 0 {name=Mdiode1 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 320 0 0 {name=l33 lab=xd1}
C {lab_pin.sym} 520 380 0 0 {name=l34 lab=xd2}
C {lab_pin.sym} 480 350 2 0 {name=l35 lab=mirror}
C {lab_pin.sym} 520 350 0 0 {name=l36 lab=vss}
T {diode stack, matches mirror stack} 570 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=Mdiode2 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l37 lab=xd2}
C {lab_pin.sym} 520 530 0 0 {name=l38 lab=xd3}
C {lab_pin.sym} 480 500 2 0 {name=l39 lab=mirror}
C {lab_pin.sym} 520 500 0 0 {name=l40 lab=vss}
T {diode stack} 570 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 650 0 0 {name=Mdiode3 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 620 0 0 {name=l41 lab=xd3}
C {lab_pin.sym} 520 680 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 480 650 2 0 {name=l43 lab=mirror}
C {lab_pin.sym} 520 650 0 0 {name=l44 lab=vss}
T {diode stack} 570 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 350 0 0 {name=CF model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 320 0 0 {name=l45 lab=mirror}
C {lab_pin.sym} 1000 380 0 0 {name=l46 lab=vss}
T {C_F 0.5 pF, holds mirror current during a hit; small enough to settle 50 us after power-up} 1040 340 0 0 0.2 0.2 {}
