v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling switch} -300 -300 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=on}
C {devices/ipin.sym} -300 -110 0 0 {name=p4 lab=on_b}
C {devices/iopin.sym} -300 -80 0 0 {name=p5 lab=avdd}
C {devices/iopin.sym} -300 -50 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=on}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {minimum L; Ron under 1 kOhm with the PMOS at ss, -40 C, 2.7 V} 50 -20 0 0 0.2 0.2 {}
T {channel charge about 10 fC, under 0.5 LSB of bend on 6 pF} 50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 150 0 0 {name=MP1 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=on_b}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=b}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=avdd}
T {about 2.7 times the NMOS width for equal Ron at mid-range,} 50 130 0 0 0.2 0.2 {}
T {so the two channel charges partly cancel} 50 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
T {wire from the driver} 430 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=C2 model=cparasitic C=150f spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l11 lab=b}
C {devices/lab_pin.sym} 600 30 0 0 {name=l12 lab=vss}
T {DAC top-plate routing over the 32 x 32 array, 2.3% of it} 630 -10 0 0 0.2 0.2 {}
