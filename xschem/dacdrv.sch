v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC bottom-plate driver} -300 -300 0 0 0.5 0.5 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -170 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP1 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=vref}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 lab=vref}
T {sized for the MSB: 3.2 pF to 1/4 LSB in 12 ns needs Ron under 1 kOhm} 50 -80 0 0 0.2 0.2 {}
T {its gate swings to avdd, above vref, so it turns fully off} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN1 l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
T {full avdd gate drive; 3 um, so a falling plate trails a rising one and the} 50 50 0 0 0.2 0.2 {}
T {top plate dips less below vss at a trial (-0.34 V against -0.58 V with 6 um, tt)} 50 70 0 0 0.2 0.2 {}
