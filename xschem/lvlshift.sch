v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifter, dvdd to avdd} -300 -450 0 0 0.5 0.5 {}
T {Input on dvdd} 0 -150 0 0 0.3 0.3 {}
T {Cross-coupled stage on avdd} 400 -150 0 0 0.3 0.3 {}
T {Output buffers} 1200 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=in_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=dvdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=dvdd}
T {core inverter on dvdd makes in_b} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=in_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {half the PMOS width} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP1 l=0.8u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l17 lab=xa}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=xb}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l19 lab=avdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=avdd}
T {long narrow PMOS loses the fight to the pull-down} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=MN1 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l9 lab=xa}
C {devices/lab_pin.sym} 380 250 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 420 280 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 250 0 0 {name=l12 lab=vss}
T {3 ns needs 2.2 um and a flip 1.5 um at sf, -40 C, 3.6 V against 1.08 V} 440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP2 l=0.8u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l21 lab=xb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 lab=xa}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l23 lab=avdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l24 lab=avdd}
T {matches MP1} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 250 0 0 {name=MN2 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l13 lab=xb}
C {devices/lab_pin.sym} 780 250 0 0 {name=l14 lab=in_b}
C {devices/lab_pin.sym} 820 280 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 820 250 0 0 {name=l16 lab=vss}
T {matches MN1} 840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MOP l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=xa}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l27 lab=avdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=avdd}
T {output buffer for a switch or DAC driver} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=xa}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=vss}
T {output buffer pull-down} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MBP l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l33 lab=out_b}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 lab=xb}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l35 lab=avdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=avdd}
T {out_b buffer, equal to the out buffer} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MBN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l37 lab=out_b}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l38 lab=xb}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l40 lab=vss}
T {out_b buffer pull-down} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 550 0 0 {name=C1 C=3f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 400 520 0 0 {name=l41 lab=xa}
C {devices/lab_pin.sym} 400 580 0 0 {name=l42 lab=vss}
T {wire load on xa} 440 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 550 0 0 {name=C2 C=3f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 800 520 0 0 {name=l43 lab=xb}
C {devices/lab_pin.sym} 800 580 0 0 {name=l44 lab=vss}
T {wire load on xb} 840 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 550 0 0 {name=C3 C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1200 520 0 0 {name=l45 lab=out}
C {devices/lab_pin.sym} 1200 580 0 0 {name=l46 lab=vss}
T {wire load on out} 1240 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 550 0 0 {name=C4 C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1600 520 0 0 {name=l47 lab=out_b}
C {devices/lab_pin.sym} 1600 580 0 0 {name=l48 lab=vss}
T {wire load on out_b} 1640 590 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -180 0 0 {name=p2 lab=out}
C {devices/opin.sym} -300 -160 0 0 {name=p3 lab=out_b}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=dvdd}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=avdd}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vss}
