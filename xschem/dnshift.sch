v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifter, avdd to dvdd} -300 -450 0 0 0.5 0.5 {}
T {Thick-oxide inverter on dvdd} 0 -150 0 0 0.3 0.3 {}
T {Core output inverter} 400 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=dvdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=dvdd}
T {wide, because its gate swings to avdd but its source is only dvdd} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {thick gate takes the avdd swing} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MOP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=mid}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=dvdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=dvdd}
T {core inverter restores polarity and edge on dvdd} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l13 lab=out}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 420 230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l16 lab=vss}
T {half the PMOS width for equal edges} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 450 0 0 {name=C1 C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 0 420 0 0 {name=l17 lab=mid}
C {devices/lab_pin.sym} 0 480 0 0 {name=l18 lab=vss}
T {wire load on mid} 40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 450 0 0 {name=C2 C=3f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 400 420 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 400 480 0 0 {name=l20 lab=vss}
T {wire load on out} 440 490 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -180 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=dvdd}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=vss}
