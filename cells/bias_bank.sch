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
C {opin.sym} -400 350 0 0 {name=p8 lab=vref}
C {iopin.sym} -400 400 0 0 {name=p9 lab=vth}
C {opin.sym} -400 450 0 0 {name=p10 lab=pcmp}
T {baseline and threshold: replica of the csa input device, then R1 and R2, then a sink} 1000 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MREP l=0.35u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=rep}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=rep}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
T {replica diode, L and current density of the csa input device (1.125 uA)} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=R1 w=0.5e-6 l=43.4e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l25 lab=rep}
C {lab_pin.sym} 1000 230 0 0 {name=l26 lab=vth}
T {R1 100k, most of the 0.12 V between the replica and vref} 1040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=R2 w=0.5e-6 l=6.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l27 lab=vth}
C {lab_pin.sym} 1000 430 0 0 {name=l28 lab=string}
T {R2 3.4k, vth 5 mV above vref at 1.5 uA, which centres the 1500 e- target in the trim range} 1040 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MSINK l=8u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l29 lab=string}
C {lab_pin.sym} 980 600 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 1020 630 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l32 lab=vss}
T {string sink 1.5 uA; the DAC adds 375 nA into vth at every code} 1060 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RFILT w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l33 lab=string}
C {lab_pin.sym} 1400 430 0 0 {name=l34 lab=vref}
T {200k with CREF, vref corner near 0.4 MHz, below the Krummenacher corner} 1440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MCREF l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l36 lab=vref}
C {lab_pin.sym} 1420 630 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1420 600 0 0 {name=l38 lab=vdd}
T {about 1.5 pF to vdd, so vref follows vdd} 1460 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MCVTH l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l40 lab=vth}
C {lab_pin.sym} 1820 630 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1820 600 0 0 {name=l42 lab=vdd}
T {filters vth, which feeds bl without a series resistor} 1860 620 0 0 0.2 0.2 {}
T {sinks from an NMOS diode fed by a copy of MREF} 0 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l43 lab=nbias}
C {lab_pin.sym} -20 1200 0 0 {name=l44 lab=pbias}
C {lab_pin.sym} 20 1170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l46 lab=vdd}
T {copy of MREF, 1 uA} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MND l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l47 lab=nbias}
C {lab_pin.sym} -20 1400 0 0 {name=l48 lab=nbias}
C {lab_pin.sym} 20 1430 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l50 lab=vss}
T {NMOS diode, long for low noise on the string} 60 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MSCMP l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l51 lab=pcmp}
C {lab_pin.sym} 380 1400 0 0 {name=l52 lab=nbias}
C {lab_pin.sym} 420 1430 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 420 1400 0 0 {name=l54 lab=vss}
T {1 uA into the comparator tail diode} 460 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPCMP l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l55 lab=pcmp}
C {lab_pin.sym} 380 1200 0 0 {name=l56 lab=pcmp}
C {lab_pin.sym} 420 1170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 420 1200 0 0 {name=l58 lab=vdd}
T {wide diode near weak inversion, low VDSAT for the comparator tail} 460 1180 0 0 0.2 0.2 {}
