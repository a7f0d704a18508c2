v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 50 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 100 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 150 0 0 {name=p3 lab=in}
C {iopin.sym} -400 200 0 0 {name=p4 lab=fb}
C {opin.sym} -400 250 0 0 {name=p5 lab=amp_out}
C {ipin.sym} -400 300 0 0 {name=p6 lab=ibn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Min l=0.35u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=x}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 2 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input, gm/Id near 22 at 6 uA, Cgg 30 fF against 250 fF Cdet} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=Mcas l=0.35u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 0 {name=l5 lab=amp_out}
C {lab_pin.sym} 20 120 0 0 {name=l6 lab=x}
C {lab_pin.sym} -20 150 2 0 {name=l7 lab=vcasc}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=vdd}
T {cascode, small drain cap on amp_out} 70 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mloadt l=2u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=amp_out}
C {lab_pin.sym} 20 330 0 0 {name=l10 lab=xload}
C {lab_pin.sym} -20 300 2 0 {name=l11 lab=ibn}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
T {self-cascode top, lifts load ro for A0 above 50 dB} 70 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=Mload l=10u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l13 lab=xload}
C {lab_pin.sym} 20 480 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -20 450 2 0 {name=l15 lab=ibn}
C {lab_pin.sym} 20 450 0 0 {name=l16 lab=vss}
T {load 6 uA, long and strong inversion for low noise} 70 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=Mdiodet l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l17 lab=ibn}
C {lab_pin.sym} 520 330 0 0 {name=l18 lab=xdiode}
C {lab_pin.sym} 480 300 2 0 {name=l19 lab=ibn}
C {lab_pin.sym} 520 300 0 0 {name=l20 lab=vss}
T {diode top, same density as load top} 570 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=Mdiode l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 0 {name=l21 lab=xdiode}
C {lab_pin.sym} 520 480 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 480 450 2 0 {name=l23 lab=ibn}
C {lab_pin.sym} 520 450 0 0 {name=l24 lab=vss}
T {diode 1 uA, one sixth of load} 570 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=Mcasn l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 0 {name=l25 lab=vcasc}
C {lab_pin.sym} 1020 480 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 980 450 2 0 {name=l27 lab=ibn}
C {lab_pin.sym} 1020 450 0 0 {name=l28 lab=vss}
T {sinks 0.5 uA for cascode bias} 1070 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=Mcasp l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 180 0 0 {name=l29 lab=vcasc}
C {lab_pin.sym} 1020 120 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 980 150 2 0 {name=l31 lab=vcasc}
C {lab_pin.sym} 1020 150 0 0 {name=l32 lab=vdd}
T {diode, VSG about VSG_cas + 0.18 V} 1070 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mcasdec l=5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1020 -30 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 980 0 2 0 {name=l35 lab=vcasc}
C {lab_pin.sym} 1020 0 0 0 {name=l36 lab=vdd}
T {filters cascode bias noise} 1070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=Mibndec l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 520 630 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 480 600 2 0 {name=l39 lab=ibn}
C {lab_pin.sym} 520 600 0 0 {name=l40 lab=vss}
T {filters ibn, stops Cgd x6 Miller on amp_out} 570 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=Cf model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l41 lab=fb}
C {lab_pin.sym} 500 30 0 0 {name=l42 lab=amp_out}
T {Cf 9.8 fF, bottom plate on amp_out} 540 -10 0 0 0.2 0.2 {}
