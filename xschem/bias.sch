v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier bias} -300 -480 0 0 0.5 0.5 {}
T {core: K = 4, I = 1/(2 beta R^2), about 10 uA} 0 -420 0 0 0.25 0.25 {}
T {long L for matching and output resistance} 0 -390 0 0 0.25 0.25 {}
T {start-up: pulls pg low while ng sits below Vth} 800 -420 0 0 0.25 0.25 {}
T {MS2 trickle about 1 uA, cut by MS5 in power-down} 800 -390 0 0 0.25 0.25 {}
T {power-down: pg to avdd, ng to vss, start-up held off} 0 380 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -360 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -300 -330 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -300 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} -300 -270 0 0 {name=p4 lab=ib_drv}
C {devices/iopin.sym} -300 -240 0 0 {name=p5 lab=ib_cmp}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MP1 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l1 lab=avdd}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l2 lab=avdd}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l3 lab=pg}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l4 lab=ng}
T {mirror: L = 2u, Vsg about 1.05 V} 50 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -250 0 0 {name=MP2 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l5 lab=avdd}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l6 lab=avdd}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l7 lab=pg}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l8 lab=pg}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -50 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l9 lab=ng}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l10 lab=ng}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l12 lab=vss}
T {unit: Vov 0.41 V at 10 uA} 50 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -50 0 0 {name=MN2 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l13 lab=pg}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l14 lab=ng}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l15 lab=rs}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l16 lab=vss}
T {four units, K = 4} 250 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=R1 w=0.5e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 70 0 0 {name=l17 lab=rs}
C {devices/lab_pin.sym} 200 130 0 0 {name=l18 lab=vss}
T {about 20 kOhm sets 10 uA} 220 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -50 0 0 {name=MN3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l19 lab=ib_drv}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l20 lab=ng}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l22 lab=vss}
T {1:1 sink to the driver} 450 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -50 0 0 {name=MN4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l23 lab=ib_cmp}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l24 lab=ng}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l26 lab=vss}
T {1:1 sink to the comparator} 650 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MS5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l27 lab=avdd}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l28 lab=avdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l29 lab=pd}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l30 lab=sx}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -150 0 0 {name=MS2 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l31 lab=sx}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l32 lab=avdd}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l34 lab=st}
T {weak pull-up, L = 50u} 850 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MS3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l35 lab=st}
C {devices/lab_pin.sym} 780 0 0 0 {name=l36 lab=ng}
C {devices/lab_pin.sym} 820 30 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l38 lab=vss}
T {strong against MS2 once ng is up} 850 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MS4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l39 lab=st}
C {devices/lab_pin.sym} 980 0 0 0 {name=l40 lab=pd}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l43 lab=pg}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l44 lab=st}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l46 lab=vss}
T {kick: opens the PMOS mirror} 1050 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MI1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l47 lab=avdd}
C {devices/lab_pin.sym} 20 250 0 0 {name=l48 lab=avdd}
C {devices/lab_pin.sym} -20 250 0 0 {name=l49 lab=pd}
C {devices/lab_pin.sym} 20 280 0 0 {name=l50 lab=pdb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 340 0 0 {name=MI2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 310 0 0 {name=l51 lab=pdb}
C {devices/lab_pin.sym} -20 340 0 0 {name=l52 lab=pd}
C {devices/lab_pin.sym} 20 370 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 20 340 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=MPD l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l55 lab=avdd}
C {devices/lab_pin.sym} 320 250 0 0 {name=l56 lab=avdd}
C {devices/lab_pin.sym} 280 250 0 0 {name=l57 lab=pdb}
C {devices/lab_pin.sym} 320 280 0 0 {name=l58 lab=pg}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 250 0 0 {name=MND l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 0 {name=l59 lab=ng}
C {devices/lab_pin.sym} 480 250 0 0 {name=l60 lab=pd}
C {devices/lab_pin.sym} 520 280 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 520 250 0 0 {name=l62 lab=vss}
