v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference divider} -300 -300 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vref}
C {devices/opin.sym} -300 -170 0 0 {name=p2 lab=vcm}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l1 lab=vref}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l2 lab=vcm}
T {equal halves, 25 kOhm each: 50 uA from vref, so vcm recovers} 30 -110 0 0 0.2 0.2 {}
T {from the driver's slew in 150 ns, not 300 ns} 30 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R2 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l3 lab=vcm}
C {devices/lab_pin.sym} 0 130 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=40.0e-6 l=40.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 lab=vcm}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 lab=vss}
T {five 2.5 pF plates: over 10 pF at every corner,} 330 -40 0 0 0.2 0.2 {}
T {so comparator kickback and DAC steps barely move vcm} 330 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=40.0e-6 l=40.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=vcm}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C3 model=cap_cmim w=40.0e-6 l=40.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=vcm}
C {devices/lab_pin.sym} 500 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C4 model=cap_cmim w=40.0e-6 l=40.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 600 30 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C5 model=cap_cmim w=40.0e-6 l=40.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l13 lab=vcm}
C {devices/lab_pin.sym} 700 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 900 30 0 0 {name=l16 lab=vss}
T {wire to the comparator and driver} 930 -10 0 0 0.2 0.2 {}
