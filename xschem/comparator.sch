v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator: preamplifier, StrongARM latch, set-reset latch} -300 -450 0 0 0.5 0.5 {}
T {Bias} 0 -150 0 0 0.3 0.3 {}
T {Preamplifier} 350 -150 0 0 0.3 0.3 {}
T {StrongARM latch} 1050 -150 0 0 0.3 0.3 {}
T {Set-reset latch} 2100 -150 0 0 0.3 0.3 {}
T {Output} 3150 -150 0 0 0.3 0.3 {}
T {Wire loads} 0 1450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB0 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=avdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=avdd}
T {diode takes the 10 uA that the bias sinks} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 280 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} -20 250 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 20 220 0 0 {name=l7 lab=avdd}
C {devices/lab_pin.sym} 20 250 0 0 {name=l8 lab=avdd}
T {first 10 uA of the preamp tail} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MB2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} -20 500 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 20 470 0 0 {name=l11 lab=avdd}
C {devices/lab_pin.sym} 20 500 0 0 {name=l12 lab=avdd}
T {second 10 uA, a repeated instance} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 0 0 0 {name=MA1 l=0.6u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 370 30 0 0 {name=l13 lab=dp}
C {devices/lab_pin.sym} 330 0 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 370 -30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 370 0 0 0 {name=l16 lab=tail}
T {about 80 uS at 10 uA; wider pairs slow the overdrive recovery} 390 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 350 250 0 0 {name=RA1 w=0.5e-6 l=110e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 350 220 0 0 {name=l21 lab=dp}
C {devices/lab_pin.sym} 350 280 0 0 {name=l22 lab=vss}
T {57 kOhm: gain 4.5 to 4.8 over corners, output 0.45 to 0.76 V} 390 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MA2 l=0.6u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 0 {name=l17 lab=dm}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 lab=inm}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 720 0 0 0 {name=l20 lab=tail}
T {matches MA1} 740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 250 0 0 {name=RA2 w=0.5e-6 l=110e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 220 0 0 {name=l23 lab=dm}
C {devices/lab_pin.sym} 700 280 0 0 {name=l24 lab=vss}
T {matches RA1} 740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 0 0 0 {name=MSP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 30 0 0 {name=l25 lab=strobe_b}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l26 lab=strobe}
C {devices/lab_pin.sym} 1070 -30 0 0 {name=l27 lab=avdd}
C {devices/lab_pin.sym} 1070 0 0 0 {name=l28 lab=avdd}
T {strobe inverter drives the PMOS tail} 1090 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 200 0 0 {name=MSN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 170 0 0 {name=l29 lab=strobe_b}
C {devices/lab_pin.sym} 1030 200 0 0 {name=l30 lab=strobe}
C {devices/lab_pin.sym} 1070 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1070 200 0 0 {name=l32 lab=vss}
T {strobe inverter pull-down} 1090 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=ML0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l33 lab=lt}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l34 lab=strobe_b}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l35 lab=avdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l36 lab=avdd}
T {latch tail, on while strobe is high} 1440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 250 0 0 {name=ML1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 280 0 0 {name=l37 lab=xp}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l38 lab=dp}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l39 lab=lt}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l40 lab=avdd}
T {PMOS pair suits the low preamp output} 1440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 500 0 0 {name=ML3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l45 lab=op}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l46 lab=om}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l47 lab=xp}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l48 lab=avdd}
T {cross-coupled PMOS} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 750 0 0 {name=ML5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l53 lab=op}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l54 lab=om}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l56 lab=vss}
T {cross-coupled NMOS} 1440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1000 0 0 {name=MR1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l61 lab=op}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l62 lab=strobe_b}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l64 lab=vss}
T {reset op to vss while strobe is low} 1440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1250 0 0 {name=MR3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1220 0 0 {name=l69 lab=xp}
C {devices/lab_pin.sym} 1380 1250 0 0 {name=l70 lab=strobe_b}
C {devices/lab_pin.sym} 1420 1280 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1420 1250 0 0 {name=l72 lab=vss}
T {reset xp, so no charge is left from the last decision} 1440 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 250 0 0 {name=ML2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 280 0 0 {name=l41 lab=xm}
C {devices/lab_pin.sym} 1730 250 0 0 {name=l42 lab=dm}
C {devices/lab_pin.sym} 1770 220 0 0 {name=l43 lab=lt}
C {devices/lab_pin.sym} 1770 250 0 0 {name=l44 lab=avdd}
T {matches ML1} 1790 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 500 0 0 {name=ML4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 530 0 0 {name=l49 lab=om}
C {devices/lab_pin.sym} 1730 500 0 0 {name=l50 lab=op}
C {devices/lab_pin.sym} 1770 470 0 0 {name=l51 lab=xm}
C {devices/lab_pin.sym} 1770 500 0 0 {name=l52 lab=avdd}
T {matches ML3} 1790 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 750 0 0 {name=ML6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 720 0 0 {name=l57 lab=om}
C {devices/lab_pin.sym} 1730 750 0 0 {name=l58 lab=op}
C {devices/lab_pin.sym} 1770 780 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1770 750 0 0 {name=l60 lab=vss}
T {matches ML5} 1790 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 1000 0 0 {name=MR2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 970 0 0 {name=l65 lab=om}
C {devices/lab_pin.sym} 1730 1000 0 0 {name=l66 lab=strobe_b}
C {devices/lab_pin.sym} 1770 1030 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1770 1000 0 0 {name=l68 lab=vss}
T {reset om} 1790 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 1250 0 0 {name=MR4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 1220 0 0 {name=l73 lab=xm}
C {devices/lab_pin.sym} 1730 1250 0 0 {name=l74 lab=strobe_b}
C {devices/lab_pin.sym} 1770 1280 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1770 1250 0 0 {name=l76 lab=vss}
T {reset xm} 1790 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l77 lab=op_b}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l78 lab=op}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l79 lab=avdd}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l80 lab=avdd}
T {equal loads on both latch sides} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=MPN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l81 lab=op_b}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l82 lab=op}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l84 lab=vss}
T {inverter pull-down} 2140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 500 0 0 {name=MMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 530 0 0 {name=l85 lab=om_b}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l86 lab=om}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l87 lab=avdd}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l88 lab=avdd}
T {equal loads on both latch sides} 2140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 700 0 0 {name=MMN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l89 lab=om_b}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l90 lab=om}
C {devices/lab_pin.sym} 2120 730 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2120 700 0 0 {name=l92 lab=vss}
T {inverter pull-down} 2140 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 0 0 0 {name=MQ1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2470 30 0 0 {name=l93 lab=q}
C {devices/lab_pin.sym} 2430 0 0 0 {name=l94 lab=op_b}
C {devices/lab_pin.sym} 2470 -30 0 0 {name=l95 lab=avdd}
C {devices/lab_pin.sym} 2470 0 0 0 {name=l96 lab=avdd}
T {set-reset latch holds the decision for the cycle} 2490 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 250 0 0 {name=MQ2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2470 280 0 0 {name=l97 lab=q}
C {devices/lab_pin.sym} 2430 250 0 0 {name=l98 lab=q_b}
C {devices/lab_pin.sym} 2470 220 0 0 {name=l99 lab=avdd}
C {devices/lab_pin.sym} 2470 250 0 0 {name=l100 lab=avdd}
T {NAND on q} 2490 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2450 500 0 0 {name=MQ3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2470 470 0 0 {name=l101 lab=q}
C {devices/lab_pin.sym} 2430 500 0 0 {name=l102 lab=op_b}
C {devices/lab_pin.sym} 2470 530 0 0 {name=l103 lab=qn}
C {devices/lab_pin.sym} 2470 500 0 0 {name=l104 lab=vss}
T {NAND on q, series pull-down} 2490 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2450 750 0 0 {name=MQ4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2470 720 0 0 {name=l105 lab=qn}
C {devices/lab_pin.sym} 2430 750 0 0 {name=l106 lab=q_b}
C {devices/lab_pin.sym} 2470 780 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2470 750 0 0 {name=l108 lab=vss}
T {NAND on q, series pull-down} 2490 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MQ5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l109 lab=q_b}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l110 lab=om_b}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l111 lab=avdd}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l112 lab=avdd}
T {NAND on q_b} 2840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 250 0 0 {name=MQ6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 280 0 0 {name=l113 lab=q_b}
C {devices/lab_pin.sym} 2780 250 0 0 {name=l114 lab=q}
C {devices/lab_pin.sym} 2820 220 0 0 {name=l115 lab=avdd}
C {devices/lab_pin.sym} 2820 250 0 0 {name=l116 lab=avdd}
T {NAND on q_b} 2840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 500 0 0 {name=MQ7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 470 0 0 {name=l117 lab=q_b}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l118 lab=om_b}
C {devices/lab_pin.sym} 2820 530 0 0 {name=l119 lab=qbn}
C {devices/lab_pin.sym} 2820 500 0 0 {name=l120 lab=vss}
T {NAND on q_b, series pull-down} 2840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 750 0 0 {name=MQ8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 720 0 0 {name=l121 lab=qbn}
C {devices/lab_pin.sym} 2780 750 0 0 {name=l122 lab=q}
C {devices/lab_pin.sym} 2820 780 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2820 750 0 0 {name=l124 lab=vss}
T {NAND on q_b, series pull-down} 2840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3150 0 0 0 {name=MOP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3170 30 0 0 {name=l125 lab=out}
C {devices/lab_pin.sym} 3130 0 0 0 {name=l126 lab=q_b}
C {devices/lab_pin.sym} 3170 -30 0 0 {name=l127 lab=avdd}
C {devices/lab_pin.sym} 3170 0 0 0 {name=l128 lab=avdd}
T {output buffer into the down shifter} 3190 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3150 200 0 0 {name=MON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3170 170 0 0 {name=l129 lab=out}
C {devices/lab_pin.sym} 3130 200 0 0 {name=l130 lab=q_b}
C {devices/lab_pin.sym} 3170 230 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 3170 200 0 0 {name=l132 lab=vss}
T {output buffer pull-down} 3190 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3150 500 0 0 {name=MDP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3170 530 0 0 {name=l133 lab=q_dummy}
C {devices/lab_pin.sym} 3130 500 0 0 {name=l134 lab=q}
C {devices/lab_pin.sym} 3170 470 0 0 {name=l135 lab=avdd}
C {devices/lab_pin.sym} 3170 500 0 0 {name=l136 lab=avdd}
T {dummy buffer matches the load on q} 3190 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3150 700 0 0 {name=MDN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3170 670 0 0 {name=l137 lab=q_dummy}
C {devices/lab_pin.sym} 3130 700 0 0 {name=l138 lab=q}
C {devices/lab_pin.sym} 3170 730 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 3170 700 0 0 {name=l140 lab=vss}
T {dummy buffer pull-down} 3190 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=C1 C=20f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l141 lab=inp}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l142 lab=vss}
T {input wire, inp} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 350 1600 0 0 {name=C2 C=20f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 350 1570 0 0 {name=l143 lab=inm}
C {devices/lab_pin.sym} 350 1630 0 0 {name=l144 lab=vss}
T {input wire, inm} 390 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1600 0 0 {name=C3 C=8f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 700 1570 0 0 {name=l145 lab=dp}
C {devices/lab_pin.sym} 700 1630 0 0 {name=l146 lab=vss}
T {preamp to latch, dp} 740 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 1600 0 0 {name=C4 C=8f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1050 1570 0 0 {name=l147 lab=dm}
C {devices/lab_pin.sym} 1050 1630 0 0 {name=l148 lab=vss}
T {preamp to latch, dm} 1090 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1600 0 0 {name=C5 C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1400 1570 0 0 {name=l149 lab=op}
C {devices/lab_pin.sym} 1400 1630 0 0 {name=l150 lab=vss}
T {latch node op} 1440 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1750 1600 0 0 {name=C6 C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1750 1570 0 0 {name=l151 lab=om}
C {devices/lab_pin.sym} 1750 1630 0 0 {name=l152 lab=vss}
T {latch node om} 1790 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1600 0 0 {name=C7 C=3f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 2100 1570 0 0 {name=l153 lab=xp}
C {devices/lab_pin.sym} 2100 1630 0 0 {name=l154 lab=vss}
T {latch node xp} 2140 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2450 1600 0 0 {name=C8 C=3f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 2450 1570 0 0 {name=l155 lab=xm}
C {devices/lab_pin.sym} 2450 1630 0 0 {name=l156 lab=vss}
T {latch node xm} 2490 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1600 0 0 {name=C9 C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 2800 1570 0 0 {name=l157 lab=tail}
C {devices/lab_pin.sym} 2800 1630 0 0 {name=l158 lab=vss}
T {preamp tail} 2840 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3150 1600 0 0 {name=C10 C=10f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 3150 1570 0 0 {name=l159 lab=out}
C {devices/lab_pin.sym} 3150 1630 0 0 {name=l160 lab=vss}
T {output wire} 3190 1640 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=inm}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=strobe}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=avdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=vss}
