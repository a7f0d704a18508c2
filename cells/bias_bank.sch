v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 50 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 100 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 150 0 0 {name=p4 lab=ikrum}
C {opin.sym} -400 200 0 0 {name=p5 lab=pbias}
C {opin.sym} -400 250 0 0 {name=p6 lab=pkrum}
C {opin.sym} -400 300 0 0 {name=p7 lab=ibn_csa}
T {pbias: iref diode behind RC filter} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MREF l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 uA diode, VSG 0.48 V, reference size for pbias} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RBIAS w=0.5e-6 l=24.0e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=pbias}
T {50k, filter with CBIAS, tau 10 ns} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CBIAS model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 300 230 0 0 {name=l8 lab=vdd}
T {200 fF to vdd, holds VSG on supply steps} 340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MCSA l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l9 lab=ibn_csa}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vdd}
T {copy of MREF, 1 uA to csa} 60 280 0 0 0.2 0.2 {}
T {pkrum: ikrum diode behind RC filter} 0 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MKRUM l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l13 lab=ikrum}
C {lab_pin.sym} -20 700 0 0 {name=l14 lab=ikrum}
C {lab_pin.sym} 20 670 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l16 lab=vdd}
T {16 nA diode, same size as krummenacher tail} 60 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 700 0 0 {name=RKRUM w=0.5e-6 l=24.0e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 300 670 0 0 {name=l17 lab=ikrum}
C {lab_pin.sym} 300 730 0 0 {name=l18 lab=pkrum}
T {50k, filter with CKRUM} 340 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=CKRUM model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l19 lab=pkrum}
C {lab_pin.sym} 300 930 0 0 {name=l20 lab=vdd}
T {100 fF, small because 16 nA charges it at start-up} 340 880 0 0 0.2 0.2 {}
