v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Driver: folded summing stage, floating class-AB control, Miller-compensated push-pull output} -500 -1250 0 0 0.5 0.5 {}
T {Bias} 0 -1050 0 0 0.3 0.3 {}
T {Input pair and resistors} 1050 -1050 0 0 0.3 0.3 {}
T {Summing stage} 1900 -1050 0 0 0.3 0.3 {}
T {Class-AB control} 2700 -1050 0 0 0.3 0.3 {}
T {Output stage} 3450 -1050 0 0 0.3 0.3 {}
T {Power-down} 0 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -850 0 0 {name=MB0 l=1u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -880 0 0 {name=l1 lab=avdd}
C {devices/lab_pin.sym} -20 -850 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 -820 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 -850 0 0 {name=l4 lab=avdd}
T {ib diode, Vov 0.1 V: copies in 10 uA units need 0.15 V} 40 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=RB2 w=1e-6 l=66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l5 lab=avdd}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l6 lab=vbpr}
T {17 kOhm: top sources keep ib x RB2 across them; 67 dB at ff_hot with ib 12% high} 40 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -350 0 0 {name=MB6 l=1u w=36u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l7 lab=vbpr}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l8 lab=vbpc}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l9 lab=vbpc}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l10 lab=avdd}
T {replica of MP6 at its current density} 40 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 650 0 0 {name=MB5 l=3u w=15u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 0 {name=l11 lab=vbpc}
C {devices/lab_pin.sym} -20 650 0 0 {name=l12 lab=vbn}
C {devices/lab_pin.sym} 20 680 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 20 650 0 0 {name=l14 lab=vss}
T {10 uA out of the pmos cascode bias} 40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -850 0 0 {name=MB1 l=1u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 370 -880 0 0 {name=l15 lab=avdd}
C {devices/lab_pin.sym} 330 -850 0 0 {name=l16 lab=ib}
C {devices/lab_pin.sym} 370 -820 0 0 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 370 -850 0 0 {name=l18 lab=avdd}
T {10 uA to the nmos reference} 390 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 650 0 0 {name=MB2 l=3u w=15u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 370 620 0 0 {name=l19 lab=vbn}
C {devices/lab_pin.sym} 330 650 0 0 {name=l20 lab=vbn}
C {devices/lab_pin.sym} 370 680 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 370 650 0 0 {name=l22 lab=vss}
T {nmos reference, L 3u keeps its copies flat over avdd} 390 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -850 0 0 {name=MB3 l=1u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -880 0 0 {name=l23 lab=avdd}
C {devices/lab_pin.sym} 680 -850 0 0 {name=l24 lab=ib}
C {devices/lab_pin.sym} 720 -820 0 0 {name=l25 lab=vbnc}
C {devices/lab_pin.sym} 720 -850 0 0 {name=l26 lab=avdd}
T {10 uA into the nmos cascode bias} 740 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=MB4 l=1.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l27 lab=vbnc}
C {devices/lab_pin.sym} 680 400 0 0 {name=l28 lab=vbnc}
C {devices/lab_pin.sym} 720 430 0 0 {name=l29 lab=vbnr}
C {devices/lab_pin.sym} 720 400 0 0 {name=l30 lab=vss}
T {replica of MN4 at its current density} 740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 650 0 0 {name=RB1 w=1e-6 l=66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 620 0 0 {name=l31 lab=vbnr}
C {devices/lab_pin.sym} 700 680 0 0 {name=l32 lab=vss}
T {17 kOhm: fold nodes sit ib x RB1 above vss, margin split between MN2 and MN4} 740 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -850 0 0 {name=MT l=1u w=135u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -880 0 0 {name=l33 lab=avdd}
C {devices/lab_pin.sym} 1180 -850 0 0 {name=l34 lab=ib}
C {devices/lab_pin.sym} 1220 -820 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 1220 -850 0 0 {name=l36 lab=avdd}
T {tail 45 uA: slew 42 V/us at ss_cold} 1240 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 -600 0 0 {name=RS1 w=1e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1050 -630 0 0 {name=l37 lab=tail}
C {devices/lab_pin.sym} 1050 -570 0 0 {name=l38 lab=s1}
T {1.2 kOhm degeneration: ratio of slew to crossing} 1090 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -600 0 0 {name=RS2 w=1e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -630 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 1400 -570 0 0 {name=l40 lab=s2}
T {matches RS1} 1440 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -350 0 0 {name=MP1 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -380 0 0 {name=l41 lab=s1}
C {devices/lab_pin.sym} 1030 -350 0 0 {name=l42 lab=inn}
C {devices/lab_pin.sym} 1070 -320 0 0 {name=l43 lab=fold1}
C {devices/lab_pin.sym} 1070 -350 0 0 {name=l44 lab=tail}
T {input pair, 22 uA each} 1090 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -350 0 0 {name=MP2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -380 0 0 {name=l45 lab=s2}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=l46 lab=vcm}
C {devices/lab_pin.sym} 1420 -320 0 0 {name=l47 lab=fold2}
C {devices/lab_pin.sym} 1420 -350 0 0 {name=l48 lab=tail}
T {matches MP1} 1440 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 150 0 0 {name=RIN w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1050 120 0 0 {name=l49 lab=vin}
C {devices/lab_pin.sym} 1050 180 0 0 {name=l50 lab=inn}
T {10 kOhm: with the 10 kOhm tap, 20 kOhm in} 1090 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 150 0 0 {name=RF2 w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 120 0 0 {name=l51 lab=fbm}
C {devices/lab_pin.sym} 1300 180 0 0 {name=l52 lab=inn}
T {feedback 2 x 10 kOhm, same width as RIN} 1340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1550 150 0 0 {name=RF1 w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 120 0 0 {name=l53 lab=out}
C {devices/lab_pin.sym} 1550 180 0 0 {name=l54 lab=fbm}
T {matches RF2} 1590 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -850 0 0 {name=MP3 l=1u w=135u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -880 0 0 {name=l55 lab=avdd}
C {devices/lab_pin.sym} 1880 -850 0 0 {name=l56 lab=ib}
C {devices/lab_pin.sym} 1920 -820 0 0 {name=l57 lab=ctop1}
C {devices/lab_pin.sym} 1920 -850 0 0 {name=l58 lab=avdd}
T {45 uA equals the tail, so slew is even} 1940 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 -850 0 0 {name=MP4 l=1u w=135u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 -880 0 0 {name=l59 lab=avdd}
C {devices/lab_pin.sym} 2230 -850 0 0 {name=l60 lab=ib}
C {devices/lab_pin.sym} 2270 -820 0 0 {name=l61 lab=ctop2}
C {devices/lab_pin.sym} 2270 -850 0 0 {name=l62 lab=avdd}
T {matches MP3} 2290 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -600 0 0 {name=MP5 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -630 0 0 {name=l63 lab=ctop1}
C {devices/lab_pin.sym} 1880 -600 0 0 {name=l64 lab=vbpc}
C {devices/lab_pin.sym} 1920 -570 0 0 {name=l65 lab=fl_top}
C {devices/lab_pin.sym} 1920 -600 0 0 {name=l66 lab=avdd}
T {cascode, Vdsat 0.2 V at ff_hot above ga} 1940 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 -600 0 0 {name=MP6 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 -630 0 0 {name=l67 lab=ctop2}
C {devices/lab_pin.sym} 2230 -600 0 0 {name=l68 lab=vbpc}
C {devices/lab_pin.sym} 2270 -570 0 0 {name=l69 lab=ga}
C {devices/lab_pin.sym} 2270 -600 0 0 {name=l70 lab=avdd}
T {matches MP5} 2290 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -300 0 0 {name=MP7 l=1u w=13.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -330 0 0 {name=l71 lab=fl_top}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l72 lab=vbp_ab}
C {devices/lab_pin.sym} 1920 -270 0 0 {name=l73 lab=fl_bot}
C {devices/lab_pin.sym} 1920 -300 0 0 {name=l74 lab=avdd}
T {floating source on the mirror side, copy of MP8} 1940 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 150 0 0 {name=MN7 l=1u w=4.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 120 0 0 {name=l75 lab=fl_top}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l76 lab=vbn_ab}
C {devices/lab_pin.sym} 1920 180 0 0 {name=l77 lab=fl_bot}
C {devices/lab_pin.sym} 1920 150 0 0 {name=l78 lab=vss}
T {floating source on the mirror side, copy of MN8} 1940 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 400 0 0 {name=MN3 l=1.5u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l79 lab=fl_bot}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l80 lab=vbnc}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l81 lab=fold1}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l82 lab=vss}
T {cascode, Vdsat 0.18 V at ff_hot under gb} 1940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 400 0 0 {name=MN4 l=1.5u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 370 0 0 {name=l83 lab=gb}
C {devices/lab_pin.sym} 2230 400 0 0 {name=l84 lab=vbnc}
C {devices/lab_pin.sym} 2270 430 0 0 {name=l85 lab=fold2}
C {devices/lab_pin.sym} 2270 400 0 0 {name=l86 lab=vss}
T {matches MN3} 2290 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 650 0 0 {name=MN1 l=1.25u w=220u ng=22 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 620 0 0 {name=l87 lab=fold1}
C {devices/lab_pin.sym} 1880 650 0 0 {name=l88 lab=fl_bot}
C {devices/lab_pin.sym} 1920 680 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1920 650 0 0 {name=l90 lab=vss}
T {summing mirror, Vdsat 0.18 V at ff_hot
L 1.25u trades gain for the mirror pole} 1940 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 650 0 0 {name=MN2 l=1.25u w=220u ng=22 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 620 0 0 {name=l91 lab=fold2}
C {devices/lab_pin.sym} 2230 650 0 0 {name=l92 lab=fl_bot}
C {devices/lab_pin.sym} 2270 680 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2270 650 0 0 {name=l94 lab=vss}
T {matches MN1} 2290 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -850 0 0 {name=MB12 l=0.5u w=49u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -880 0 0 {name=l95 lab=avdd}
C {devices/lab_pin.sym} 2680 -850 0 0 {name=l96 lab=pmid}
C {devices/lab_pin.sym} 2720 -820 0 0 {name=l97 lab=pmid}
C {devices/lab_pin.sym} 2720 -850 0 0 {name=l98 lab=avdd}
T {MPO/6.5 in the pmos translinear loop} 2740 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -600 0 0 {name=MB11 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -630 0 0 {name=l99 lab=pmid}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l100 lab=vbp_ab}
C {devices/lab_pin.sym} 2720 -570 0 0 {name=l101 lab=vbp_ab}
C {devices/lab_pin.sym} 2720 -600 0 0 {name=l102 lab=avdd}
T {copy of MP8's current density} 2740 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -300 0 0 {name=MP8 l=1u w=13.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -330 0 0 {name=l103 lab=ga}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l104 lab=vbp_ab}
C {devices/lab_pin.sym} 2720 -270 0 0 {name=l105 lab=gb}
C {devices/lab_pin.sym} 2720 -300 0 0 {name=l106 lab=avdd}
T {class-AB control, about 22 uA at tt} 2740 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 150 0 0 {name=MN8 l=1u w=4.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 120 0 0 {name=l107 lab=ga}
C {devices/lab_pin.sym} 2680 150 0 0 {name=l108 lab=vbn_ab}
C {devices/lab_pin.sym} 2720 180 0 0 {name=l109 lab=gb}
C {devices/lab_pin.sym} 2720 150 0 0 {name=l110 lab=vss}
T {class-AB control, about 22 uA at tt} 2740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 650 0 0 {name=MB10 l=3u w=30u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 620 0 0 {name=l111 lab=vbp_ab}
C {devices/lab_pin.sym} 2680 650 0 0 {name=l112 lab=vbn}
C {devices/lab_pin.sym} 2720 680 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 2720 650 0 0 {name=l114 lab=vss}
T {20 uA out of the pmos stack, L 3u} 2740 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3050 -850 0 0 {name=MB7 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3070 -880 0 0 {name=l115 lab=avdd}
C {devices/lab_pin.sym} 3030 -850 0 0 {name=l116 lab=ib}
C {devices/lab_pin.sym} 3070 -820 0 0 {name=l117 lab=vbn_ab}
C {devices/lab_pin.sym} 3070 -850 0 0 {name=l118 lab=avdd}
T {20 uA into the nmos translinear stack} 3090 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3050 400 0 0 {name=MB8 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3070 370 0 0 {name=l119 lab=vbn_ab}
C {devices/lab_pin.sym} 3030 400 0 0 {name=l120 lab=vbn_ab}
C {devices/lab_pin.sym} 3070 430 0 0 {name=l121 lab=nmid}
C {devices/lab_pin.sym} 3070 400 0 0 {name=l122 lab=vss}
T {copy of MN8's current density} 3090 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3050 650 0 0 {name=MB9 l=0.5u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3070 620 0 0 {name=l123 lab=nmid}
C {devices/lab_pin.sym} 3030 650 0 0 {name=l124 lab=nmid}
C {devices/lab_pin.sym} 3070 680 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 3070 650 0 0 {name=l126 lab=vss}
T {MNO/9: quiescent current about 205 uA at tt} 3090 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3450 -850 0 0 {name=MPO l=0.5u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3470 -880 0 0 {name=l127 lab=avdd}
C {devices/lab_pin.sym} 3430 -850 0 0 {name=l128 lab=ga}
C {devices/lab_pin.sym} 3470 -820 0 0 {name=l129 lab=out}
C {devices/lab_pin.sym} 3470 -850 0 0 {name=l130 lab=avdd}
T {Vdsat 0.2 V for out 2.4 V at avdd 2.7 V} 3490 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3700 -350 0 0 {name=CM1 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3700 -380 0 0 {name=l131 lab=ga}
C {devices/lab_pin.sym} 3700 -320 0 0 {name=l132 lab=out}
T {Miller 0.26 pF; with the output Cgd the loop crosses 11 to 18 MHz} 3740 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3700 150 0 0 {name=CM2 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3700 120 0 0 {name=l133 lab=gb}
C {devices/lab_pin.sym} 3700 180 0 0 {name=l134 lab=out}
T {matches CM1} 3740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3450 650 0 0 {name=MNO l=0.5u w=450u ng=45 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3470 620 0 0 {name=l135 lab=out}
C {devices/lab_pin.sym} 3430 650 0 0 {name=l136 lab=gb}
C {devices/lab_pin.sym} 3470 680 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 3470 650 0 0 {name=l138 lab=vss}
T {wide, near weak inversion for gain at out 0.1 V} 3490 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l139 lab=avdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l140 lab=pd}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l141 lab=pdb}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l142 lab=avdd}
T {pd inverter} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 1000 0 0 {name=MS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 370 970 0 0 {name=l143 lab=avdd}
C {devices/lab_pin.sym} 330 1000 0 0 {name=l144 lab=pdb}
C {devices/lab_pin.sym} 370 1030 0 0 {name=l145 lab=ib}
C {devices/lab_pin.sym} 370 1000 0 0 {name=l146 lab=avdd}
T {pd: mirrors off} 390 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1000 0 0 {name=MS2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 0 {name=l147 lab=avdd}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l148 lab=pdb}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l149 lab=ga}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l150 lab=avdd}
T {pd: output pmos off} 740 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 1000 0 0 {name=MS3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 970 0 0 {name=l151 lab=avdd}
C {devices/lab_pin.sym} 1030 1000 0 0 {name=l152 lab=pdb}
C {devices/lab_pin.sym} 1070 1030 0 0 {name=l153 lab=vbp_ab}
C {devices/lab_pin.sym} 1070 1000 0 0 {name=l154 lab=avdd}
T {pd: pmos stack off} 1090 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1000 0 0 {name=MS4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l155 lab=avdd}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l156 lab=pdb}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l157 lab=vbpc}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l158 lab=avdd}
T {pd: pmos cascodes off} 1440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l159 lab=pdb}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l160 lab=pd}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l162 lab=vss}
T {pd inverter} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 1300 0 0 {name=MS5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 370 1270 0 0 {name=l163 lab=gb}
C {devices/lab_pin.sym} 330 1300 0 0 {name=l164 lab=pd}
C {devices/lab_pin.sym} 370 1330 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 370 1300 0 0 {name=l166 lab=vss}
T {pd: output nmos off} 390 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1300 0 0 {name=MS6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l167 lab=vbn}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l168 lab=pd}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 720 1300 0 0 {name=l170 lab=vss}
T {pd: nmos mirrors off} 740 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 1300 0 0 {name=MS7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 1270 0 0 {name=l171 lab=vbnc}
C {devices/lab_pin.sym} 1030 1300 0 0 {name=l172 lab=pd}
C {devices/lab_pin.sym} 1070 1330 0 0 {name=l173 lab=vss}
C {devices/lab_pin.sym} 1070 1300 0 0 {name=l174 lab=vss}
T {pd: nmos cascodes off} 1090 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1300 0 0 {name=MS8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l175 lab=vbn_ab}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l176 lab=pd}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l178 lab=vss}
T {pd: nmos stack off} 1440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 1300 0 0 {name=MS9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 1270 0 0 {name=l179 lab=fl_bot}
C {devices/lab_pin.sym} 1730 1300 0 0 {name=l180 lab=pd}
C {devices/lab_pin.sym} 1770 1330 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 1770 1300 0 0 {name=l182 lab=vss}
T {pd: folding sinks off} 1790 1340 0 0 0.2 0.2 {}
C {devices/iopin.sym} -500 -850 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -500 -810 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -770 0 0 {name=p3 lab=vin}
C {devices/ipin.sym} -500 -730 0 0 {name=p4 lab=vcm}
C {devices/opin.sym} -500 -690 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -500 -650 0 0 {name=p6 lab=ib}
C {devices/ipin.sym} -500 -610 0 0 {name=p7 lab=pd}
