v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {tail 2 uA, two pbias units} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 300 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 330 0 0 {name=l5 lab=a}
C {lab_pin.sym} -320 300 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -280 270 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -280 300 0 0 {name=l8 lab=tail}
T {pair, weak inversion, 10 um2 for offset} -240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l9 lab=b}
C {lab_pin.sym} 280 300 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 320 270 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 320 300 0 0 {name=l12 lab=tail}
T {pair, matches M1} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 600 0 0 {name=M3 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 0 {name=l13 lab=a}
C {lab_pin.sym} -320 600 0 0 {name=l14 lab=a}
C {lab_pin.sym} -280 630 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -280 600 0 0 {name=l16 lab=vss}
T {mirror diode, long L for low gm/I} -240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M4 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l17 lab=b}
C {lab_pin.sym} 280 600 0 0 {name=l18 lab=a}
C {lab_pin.sym} 320 630 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l20 lab=vss}
T {mirror output, matches M3} 360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l21 lab=c}
C {lab_pin.sym} 680 600 0 0 {name=l22 lab=b}
C {lab_pin.sym} 720 630 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 720 600 0 0 {name=l24 lab=vss}
T {second stage, low C on b} 760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 0 {name=l25 lab=c}
C {lab_pin.sym} 680 300 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 720 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 720 300 0 0 {name=l28 lab=vdd}
T {second stage load, 1 uA} 760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M7 l=6u w=0.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l29 lab=hys}
C {lab_pin.sym} 280 0 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 320 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l32 lab=vdd}
T {hysteresis current, about 60 nA} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l33 lab=b}
C {lab_pin.sym} 280 -300 0 0 {name=l34 lab=outb}
C {lab_pin.sym} 320 -330 0 0 {name=l35 lab=hys}
C {lab_pin.sym} 320 -300 0 0 {name=l36 lab=vdd}
T {hysteresis switch} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 330 0 0 {name=l37 lab=outa}
C {lab_pin.sym} 1080 300 0 0 {name=l38 lab=c}
C {lab_pin.sym} 1120 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1120 300 0 0 {name=l40 lab=vdd}
T {first output inverter, slow input} 1160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l41 lab=outa}
C {lab_pin.sym} 1080 600 0 0 {name=l42 lab=c}
C {lab_pin.sym} 1120 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1120 600 0 0 {name=l44 lab=vss}
T {first output inverter, slow input} 1160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l45 lab=outb}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=outa}
C {lab_pin.sym} 1520 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=vdd}
T {feedback inverter, drives M8} 1560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l49 lab=outb}
C {lab_pin.sym} 1480 600 0 0 {name=l50 lab=outa}
C {lab_pin.sym} 1520 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l52 lab=vss}
T {feedback inverter, drives M8} 1560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 300 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 330 0 0 {name=l53 lab=out}
C {lab_pin.sym} 1880 300 0 0 {name=l54 lab=outb}
C {lab_pin.sym} 1920 270 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1920 300 0 0 {name=l56 lab=vdd}
T {clock driver, sharp edge into the counter} 1960 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=l57 lab=out}
C {lab_pin.sym} 1880 600 0 0 {name=l58 lab=outb}
C {lab_pin.sym} 1920 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1920 600 0 0 {name=l60 lab=vss}
T {clock driver, sharp edge into the counter} 1960 640 0 0 0.2 0.2 {}
C {iopin.sym} -800 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 50 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 100 0 0 {name=p3 lab=inp}
C {ipin.sym} -800 150 0 0 {name=p4 lab=inn}
C {opin.sym} -800 200 0 0 {name=p5 lab=out}
C {ipin.sym} -800 250 0 0 {name=p6 lab=pbias}
