v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=1u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pcmp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {preamp tail 3 uA, three copies of the wide pcmp diode, low VDSAT under a baseline that tracks the csa} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 300 0 0 {name=M1 l=1u w=28u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 330 0 0 {name=l5 lab=a}
C {lab_pin.sym} -320 300 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -280 270 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -280 300 0 0 {name=l8 lab=tail}
T {preamp pair, weak inversion, 14 um2 for offset, 4 fingers for low drain C} -240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M2 l=1u w=28u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l9 lab=b}
C {lab_pin.sym} 280 300 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 320 270 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 320 300 0 0 {name=l12 lab=tail}
T {preamp pair, matches M1} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 600 0 0 {name=R1 w=0.5e-6 l=61e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 570 0 0 {name=l13 lab=a}
C {lab_pin.sym} -300 630 0 0 {name=l14 lab=vss}
T {preamp load 180k, gain 7, 5 ns} -260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 600 0 0 {name=R2 w=0.5e-6 l=61e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l15 lab=b}
C {lab_pin.sym} 300 630 0 0 {name=l16 lab=vss}
T {preamp load, matches R1} 340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=M18 l=5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -270 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -320 -300 0 0 {name=l18 lab=inn}
C {lab_pin.sym} -280 -330 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -280 -300 0 0 {name=l20 lab=vdd}
T {inn bypass 0.56 pF, holds inn against the pair kick through the DAC resistor} -240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M17 l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l21 lab=tail2}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 920 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l24 lab=vdd}
T {mirror stage tail 2 uA, two pbias units} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=M15 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 0 {name=l25 lab=d}
C {lab_pin.sym} 680 300 0 0 {name=l26 lab=a}
C {lab_pin.sym} 720 270 0 0 {name=l27 lab=tail2}
C {lab_pin.sym} 720 300 0 0 {name=l28 lab=tail2}
T {small pair, low load on a and b} 760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=M16 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 330 0 0 {name=l29 lab=e}
C {lab_pin.sym} 1080 300 0 0 {name=l30 lab=b}
C {lab_pin.sym} 1120 270 0 0 {name=l31 lab=tail2}
C {lab_pin.sym} 1120 300 0 0 {name=l32 lab=tail2}
T {small pair, matches M15} 1160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=M3 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l33 lab=e}
C {lab_pin.sym} 1080 600 0 0 {name=l34 lab=e}
C {lab_pin.sym} 1120 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1120 600 0 0 {name=l36 lab=vss}
T {mirror diode, 2 um L for offset} 1160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=M4 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l37 lab=d}
C {lab_pin.sym} 680 600 0 0 {name=l38 lab=e}
C {lab_pin.sym} 720 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 720 600 0 0 {name=l40 lab=vss}
T {mirror output, matches M3} 760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l41 lab=c}
C {lab_pin.sym} 1480 600 0 0 {name=l42 lab=d}
C {lab_pin.sym} 1520 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l44 lab=vss}
T {gain stage, trips near the mirror level} 1560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l45 lab=c}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 1520 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=vdd}
T {gain stage load, 0.5 uA, on only while firing} 1560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 330 0 0 {name=l57 lab=outa}
C {lab_pin.sym} 1880 300 0 0 {name=l58 lab=c}
C {lab_pin.sym} 1920 270 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1920 300 0 0 {name=l60 lab=vdd}
T {first output inverter, slow input} 1960 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=l61 lab=outa}
C {lab_pin.sym} 1880 600 0 0 {name=l62 lab=c}
C {lab_pin.sym} 1920 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1920 600 0 0 {name=l64 lab=vss}
T {first output inverter, slow input} 1960 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 300 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 330 0 0 {name=l65 lab=outb}
C {lab_pin.sym} 2280 300 0 0 {name=l66 lab=outa}
C {lab_pin.sym} 2320 270 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2320 300 0 0 {name=l68 lab=vdd}
T {inverter, drives the clock driver and the kick} 2360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 0 {name=l69 lab=outb}
C {lab_pin.sym} 2280 600 0 0 {name=l70 lab=outa}
C {lab_pin.sym} 2320 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2320 600 0 0 {name=l72 lab=vss}
T {inverter, drives the clock driver and the kick} 2360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 300 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 330 0 0 {name=l73 lab=out}
C {lab_pin.sym} 2680 300 0 0 {name=l74 lab=outb}
C {lab_pin.sym} 2720 270 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2720 300 0 0 {name=l76 lab=vdd}
T {clock driver for about 5 fF of clock pin and wire, edge near 0.1 ns} 2760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 600 0 0 {name=M14 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 0 {name=l77 lab=out}
C {lab_pin.sym} 2680 600 0 0 {name=l78 lab=outb}
C {lab_pin.sym} 2720 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2720 600 0 0 {name=l80 lab=vss}
T {clock driver for about 5 fF of clock pin and wire, edge near 0.1 ns} 2760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -600 0 0 {name=CH model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -630 0 0 {name=l61 lab=inn}
C {lab_pin.sym} 300 -570 0 0 {name=l62 lab=outb}
T {4.1 fF kick: inn rises about 8 mV for about 100 ns after out falls, against a second firing on a noisy return} 340 -560 0 0 0.2 0.2 {}
C {iopin.sym} -800 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 50 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 100 0 0 {name=p3 lab=inp}
C {ipin.sym} -800 150 0 0 {name=p4 lab=inn}
C {opin.sym} -800 200 0 0 {name=p5 lab=out}
C {ipin.sym} -800 250 0 0 {name=p6 lab=pbias}
C {ipin.sym} -800 300 0 0 {name=p7 lab=pcmp}
