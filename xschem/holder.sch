v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=OUT}
C {ipin.sym} -600 -610 0 0 {name=p4 lab=VBL}
C {opin.sym} -600 -580 0 0 {name=p5 lab=HOLD}
C {iopin.sym} -600 -550 0 0 {name=p6 lab=IB_HOLD}
C {iopin.sym} -600 -520 0 0 {name=p7 lab=IB_REPL}
T {tail bias} -20 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MD l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=IB_HOLD}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=IB_HOLD}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=AVDD}
T {diode, ten 1u/2u units
for the 1:100 tail} 110 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -700 0 0 {name=MT1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -730 0 1 {name=l5 lab=AVDD}
C {lab_pin.sym} 480 -700 0 0 {name=l6 lab=IB_HOLD}
C {lab_pin.sym} 520 -670 0 1 {name=l7 lab=stack1}
C {lab_pin.sym} 520 -700 0 1 {name=l8 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=MT2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l9 lab=stack1}
C {lab_pin.sym} 480 -600 0 0 {name=l10 lab=IB_HOLD}
C {lab_pin.sym} 520 -570 0 1 {name=l11 lab=stack2}
C {lab_pin.sym} 520 -600 0 1 {name=l12 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=MT3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l13 lab=stack2}
C {lab_pin.sym} 480 -500 0 0 {name=l14 lab=IB_HOLD}
C {lab_pin.sym} 520 -470 0 1 {name=l15 lab=stack3}
C {lab_pin.sym} 520 -500 0 1 {name=l16 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MT4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l17 lab=stack3}
C {lab_pin.sym} 480 -400 0 0 {name=l18 lab=IB_HOLD}
C {lab_pin.sym} 520 -370 0 1 {name=l19 lab=stack4}
C {lab_pin.sym} 520 -400 0 1 {name=l20 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MT5 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l21 lab=stack4}
C {lab_pin.sym} 480 -300 0 0 {name=l22 lab=IB_HOLD}
C {lab_pin.sym} 520 -270 0 1 {name=l23 lab=stack5}
C {lab_pin.sym} 520 -300 0 1 {name=l24 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MT6 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l25 lab=stack5}
C {lab_pin.sym} 480 -200 0 0 {name=l26 lab=IB_HOLD}
C {lab_pin.sym} 520 -170 0 1 {name=l27 lab=stack6}
C {lab_pin.sym} 520 -200 0 1 {name=l28 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MT7 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l29 lab=stack6}
C {lab_pin.sym} 480 -100 0 0 {name=l30 lab=IB_HOLD}
C {lab_pin.sym} 520 -70 0 1 {name=l31 lab=stack7}
C {lab_pin.sym} 520 -100 0 1 {name=l32 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MT8 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l33 lab=stack7}
C {lab_pin.sym} 480 0 0 0 {name=l34 lab=IB_HOLD}
C {lab_pin.sym} 520 30 0 1 {name=l35 lab=stack8}
C {lab_pin.sym} 520 0 0 1 {name=l36 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MT9 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l37 lab=stack8}
C {lab_pin.sym} 480 100 0 0 {name=l38 lab=IB_HOLD}
C {lab_pin.sym} 520 130 0 1 {name=l39 lab=stack9}
C {lab_pin.sym} 520 100 0 1 {name=l40 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MT10 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l41 lab=stack9}
C {lab_pin.sym} 480 200 0 0 {name=l42 lab=IB_HOLD}
C {lab_pin.sym} 520 230 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 520 200 0 1 {name=l44 lab=AVDD}
T {tail, ten units in series:
1 nA} 610 -710 0 0 0.2 0.2 {}
T {input pair} 980 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=MP1 l=8u w=1.02u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 980 -700 0 0 {name=l46 lab=VBL}
C {lab_pin.sym} 1020 -670 0 1 {name=l47 lab=cascode}
C {lab_pin.sym} 1020 -700 0 1 {name=l48 lab=tail}
T {as MP2, 2% wider for the
mirror's gate leakage, 10 pA
at tt; a larger MP1 would
load the tail and add input
capacitance at 1 MHz} 1110 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -450 0 0 {name=MP2 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -480 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 980 -450 0 0 {name=l50 lab=OUT}
C {lab_pin.sym} 1020 -420 0 1 {name=l51 lab=HOLD}
C {lab_pin.sym} 1020 -450 0 1 {name=l52 lab=tail}
T {8 um2: 1.1 mV sigma with
9.6 fF on OUT; OUT low
lifts HOLD; wells on tail} 1110 -460 0 0 0.2 0.2 {}
T {cascoded nMOS mirror} 1480 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -700 0 0 {name=MC1_1 l=10u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 1 {name=l53 lab=cascode}
C {lab_pin.sym} 1480 -700 0 0 {name=l54 lab=cascode}
C {lab_pin.sym} 1520 -670 0 1 {name=l55 lab=upper1}
C {lab_pin.sym} 1520 -700 0 1 {name=l56 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -600 0 0 {name=MC1_2 l=10u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l57 lab=upper1}
C {lab_pin.sym} 1480 -600 0 0 {name=l58 lab=cascode}
C {lab_pin.sym} 1520 -570 0 1 {name=l59 lab=upper2}
C {lab_pin.sym} 1520 -600 0 1 {name=l60 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -500 0 0 {name=MC1_3 l=10u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l61 lab=upper2}
C {lab_pin.sym} 1480 -500 0 0 {name=l62 lab=cascode}
C {lab_pin.sym} 1520 -470 0 1 {name=l63 lab=upper3}
C {lab_pin.sym} 1520 -500 0 1 {name=l64 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=MC1_4 l=10u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l65 lab=upper3}
C {lab_pin.sym} 1480 -400 0 0 {name=l66 lab=cascode}
C {lab_pin.sym} 1520 -370 0 1 {name=l67 lab=upper4}
C {lab_pin.sym} 1520 -400 0 1 {name=l68 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MC1_5 l=10u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l69 lab=upper4}
C {lab_pin.sym} 1480 -300 0 0 {name=l70 lab=cascode}
C {lab_pin.sym} 1520 -270 0 1 {name=l71 lab=upper5}
C {lab_pin.sym} 1520 -300 0 1 {name=l72 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MC1_6 l=10u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l73 lab=upper5}
C {lab_pin.sym} 1480 -200 0 0 {name=l74 lab=cascode}
C {lab_pin.sym} 1520 -170 0 1 {name=l75 lab=upper6}
C {lab_pin.sym} 1520 -200 0 1 {name=l76 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=MC1_7 l=10u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l77 lab=upper6}
C {lab_pin.sym} 1480 -100 0 0 {name=l78 lab=cascode}
C {lab_pin.sym} 1520 -70 0 1 {name=l79 lab=upper7}
C {lab_pin.sym} 1520 -100 0 1 {name=l80 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MC1_8 l=10u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l81 lab=upper7}
C {lab_pin.sym} 1480 0 0 0 {name=l82 lab=cascode}
C {lab_pin.sym} 1520 30 0 1 {name=l83 lab=upper8}
C {lab_pin.sym} 1520 0 0 1 {name=l84 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MC1_9 l=10u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l85 lab=upper8}
C {lab_pin.sym} 1480 100 0 0 {name=l86 lab=cascode}
C {lab_pin.sym} 1520 130 0 1 {name=l87 lab=mirror}
C {lab_pin.sym} 1520 100 0 1 {name=l88 lab=AVSS}
T {cascode diode, nine 0.2u/10u
segments: holds MN1 and MN2
at one drain voltage; long
enough to stay saturated
at ff_hot} 1610 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN1_1 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l89 lab=mirror}
C {lab_pin.sym} 1480 300 0 0 {name=l90 lab=mirror}
C {lab_pin.sym} 1520 330 0 1 {name=l91 lab=diode1}
C {lab_pin.sym} 1520 300 0 1 {name=l92 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MN1_2 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l93 lab=diode1}
C {lab_pin.sym} 1480 400 0 0 {name=l94 lab=mirror}
C {lab_pin.sym} 1520 430 0 1 {name=l95 lab=diode2}
C {lab_pin.sym} 1520 400 0 1 {name=l96 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MN1_3 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l97 lab=diode2}
C {lab_pin.sym} 1480 500 0 0 {name=l98 lab=mirror}
C {lab_pin.sym} 1520 530 0 1 {name=l99 lab=diode3}
C {lab_pin.sym} 1520 500 0 1 {name=l100 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MN1_4 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l101 lab=diode3}
C {lab_pin.sym} 1480 600 0 0 {name=l102 lab=mirror}
C {lab_pin.sym} 1520 630 0 1 {name=l103 lab=diode4}
C {lab_pin.sym} 1520 600 0 1 {name=l104 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=MN1_5 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l105 lab=diode4}
C {lab_pin.sym} 1480 700 0 0 {name=l106 lab=mirror}
C {lab_pin.sym} 1520 730 0 1 {name=l107 lab=diode5}
C {lab_pin.sym} 1520 700 0 1 {name=l108 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MN1_6 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l109 lab=diode5}
C {lab_pin.sym} 1480 800 0 0 {name=l110 lab=mirror}
C {lab_pin.sym} 1520 830 0 1 {name=l111 lab=diode6}
C {lab_pin.sym} 1520 800 0 1 {name=l112 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MN1_7 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l113 lab=diode6}
C {lab_pin.sym} 1480 900 0 0 {name=l114 lab=mirror}
C {lab_pin.sym} 1520 930 0 1 {name=l115 lab=diode7}
C {lab_pin.sym} 1520 900 0 1 {name=l116 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MN1_8 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l117 lab=diode7}
C {lab_pin.sym} 1480 1000 0 0 {name=l118 lab=mirror}
C {lab_pin.sym} 1520 1030 0 1 {name=l119 lab=diode8}
C {lab_pin.sym} 1520 1000 0 1 {name=l120 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1100 0 0 {name=MN1_9 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l121 lab=diode8}
C {lab_pin.sym} 1480 1100 0 0 {name=l122 lab=mirror}
C {lab_pin.sym} 1520 1130 0 1 {name=l123 lab=diode9}
C {lab_pin.sym} 1520 1100 0 1 {name=l124 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MN1_10 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l125 lab=diode9}
C {lab_pin.sym} 1480 1200 0 0 {name=l126 lab=mirror}
C {lab_pin.sym} 1520 1230 0 1 {name=l127 lab=diode10}
C {lab_pin.sym} 1520 1200 0 1 {name=l128 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MN1_11 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 1 {name=l129 lab=diode10}
C {lab_pin.sym} 1480 1300 0 0 {name=l130 lab=mirror}
C {lab_pin.sym} 1520 1330 0 1 {name=l131 lab=diode11}
C {lab_pin.sym} 1520 1300 0 1 {name=l132 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MN1_12 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l133 lab=diode11}
C {lab_pin.sym} 1480 1400 0 0 {name=l134 lab=mirror}
C {lab_pin.sym} 1520 1430 0 1 {name=l135 lab=diode12}
C {lab_pin.sym} 1520 1400 0 1 {name=l136 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MN1_13 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l137 lab=diode12}
C {lab_pin.sym} 1480 1500 0 0 {name=l138 lab=mirror}
C {lab_pin.sym} 1520 1530 0 1 {name=l139 lab=diode13}
C {lab_pin.sym} 1520 1500 0 1 {name=l140 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=MN1_14 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l141 lab=diode13}
C {lab_pin.sym} 1480 1600 0 0 {name=l142 lab=mirror}
C {lab_pin.sym} 1520 1630 0 1 {name=l143 lab=diode14}
C {lab_pin.sym} 1520 1600 0 1 {name=l144 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1700 0 0 {name=MN1_15 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1670 0 1 {name=l145 lab=diode14}
C {lab_pin.sym} 1480 1700 0 0 {name=l146 lab=mirror}
C {lab_pin.sym} 1520 1730 0 1 {name=l147 lab=diode15}
C {lab_pin.sym} 1520 1700 0 1 {name=l148 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MN1_16 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l149 lab=diode15}
C {lab_pin.sym} 1480 1800 0 0 {name=l150 lab=mirror}
C {lab_pin.sym} 1520 1830 0 1 {name=l151 lab=diode16}
C {lab_pin.sym} 1520 1800 0 1 {name=l152 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1900 0 0 {name=MN1_17 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1870 0 1 {name=l153 lab=diode16}
C {lab_pin.sym} 1480 1900 0 0 {name=l154 lab=mirror}
C {lab_pin.sym} 1520 1930 0 1 {name=l155 lab=diode17}
C {lab_pin.sym} 1520 1900 0 1 {name=l156 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=MN1_18 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l157 lab=diode17}
C {lab_pin.sym} 1480 2000 0 0 {name=l158 lab=mirror}
C {lab_pin.sym} 1520 2030 0 1 {name=l159 lab=diode18}
C {lab_pin.sym} 1520 2000 0 1 {name=l160 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2100 0 0 {name=MN1_19 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 1 {name=l161 lab=diode18}
C {lab_pin.sym} 1480 2100 0 0 {name=l162 lab=mirror}
C {lab_pin.sym} 1520 2130 0 1 {name=l163 lab=diode19}
C {lab_pin.sym} 1520 2100 0 1 {name=l164 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2200 0 0 {name=MN1_20 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 1 {name=l165 lab=diode19}
C {lab_pin.sym} 1480 2200 0 0 {name=l166 lab=mirror}
C {lab_pin.sym} 1520 2230 0 1 {name=l167 lab=AVSS}
C {lab_pin.sym} 1520 2200 0 1 {name=l168 lab=AVSS}
T {diode, twenty 4u/10u segments:
800 um2 for matching, low
gate voltage for headroom
and gate leakage} 1610 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -700 0 0 {name=MC2_1 l=10u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -730 0 1 {name=l169 lab=HOLD}
C {lab_pin.sym} 2280 -700 0 0 {name=l170 lab=cascode}
C {lab_pin.sym} 2320 -670 0 1 {name=l171 lab=lower1}
C {lab_pin.sym} 2320 -700 0 1 {name=l172 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -600 0 0 {name=MC2_2 l=10u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -630 0 1 {name=l173 lab=lower1}
C {lab_pin.sym} 2280 -600 0 0 {name=l174 lab=cascode}
C {lab_pin.sym} 2320 -570 0 1 {name=l175 lab=lower2}
C {lab_pin.sym} 2320 -600 0 1 {name=l176 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -500 0 0 {name=MC2_3 l=10u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -530 0 1 {name=l177 lab=lower2}
C {lab_pin.sym} 2280 -500 0 0 {name=l178 lab=cascode}
C {lab_pin.sym} 2320 -470 0 1 {name=l179 lab=lower3}
C {lab_pin.sym} 2320 -500 0 1 {name=l180 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -400 0 0 {name=MC2_4 l=10u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -430 0 1 {name=l181 lab=lower3}
C {lab_pin.sym} 2280 -400 0 0 {name=l182 lab=cascode}
C {lab_pin.sym} 2320 -370 0 1 {name=l183 lab=lower4}
C {lab_pin.sym} 2320 -400 0 1 {name=l184 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -300 0 0 {name=MC2_5 l=10u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=l185 lab=lower4}
C {lab_pin.sym} 2280 -300 0 0 {name=l186 lab=cascode}
C {lab_pin.sym} 2320 -270 0 1 {name=l187 lab=lower5}
C {lab_pin.sym} 2320 -300 0 1 {name=l188 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -200 0 0 {name=MC2_6 l=10u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=l189 lab=lower5}
C {lab_pin.sym} 2280 -200 0 0 {name=l190 lab=cascode}
C {lab_pin.sym} 2320 -170 0 1 {name=l191 lab=lower6}
C {lab_pin.sym} 2320 -200 0 1 {name=l192 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -100 0 0 {name=MC2_7 l=10u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 1 {name=l193 lab=lower6}
C {lab_pin.sym} 2280 -100 0 0 {name=l194 lab=cascode}
C {lab_pin.sym} 2320 -70 0 1 {name=l195 lab=lower7}
C {lab_pin.sym} 2320 -100 0 1 {name=l196 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MC2_8 l=10u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l197 lab=lower7}
C {lab_pin.sym} 2280 0 0 0 {name=l198 lab=cascode}
C {lab_pin.sym} 2320 30 0 1 {name=l199 lab=lower8}
C {lab_pin.sym} 2320 0 0 1 {name=l200 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=MC2_9 l=10u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l201 lab=lower8}
C {lab_pin.sym} 2280 100 0 0 {name=l202 lab=cascode}
C {lab_pin.sym} 2320 130 0 1 {name=l203 lab=copy}
C {lab_pin.sym} 2320 100 0 1 {name=l204 lab=AVSS}
T {as MC1} 2410 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=MN2_1 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l205 lab=copy}
C {lab_pin.sym} 2280 300 0 0 {name=l206 lab=mirror}
C {lab_pin.sym} 2320 330 0 1 {name=l207 lab=output1}
C {lab_pin.sym} 2320 300 0 1 {name=l208 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=MN2_2 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l209 lab=output1}
C {lab_pin.sym} 2280 400 0 0 {name=l210 lab=mirror}
C {lab_pin.sym} 2320 430 0 1 {name=l211 lab=output2}
C {lab_pin.sym} 2320 400 0 1 {name=l212 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 500 0 0 {name=MN2_3 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=l213 lab=output2}
C {lab_pin.sym} 2280 500 0 0 {name=l214 lab=mirror}
C {lab_pin.sym} 2320 530 0 1 {name=l215 lab=output3}
C {lab_pin.sym} 2320 500 0 1 {name=l216 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=MN2_4 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l217 lab=output3}
C {lab_pin.sym} 2280 600 0 0 {name=l218 lab=mirror}
C {lab_pin.sym} 2320 630 0 1 {name=l219 lab=output4}
C {lab_pin.sym} 2320 600 0 1 {name=l220 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 700 0 0 {name=MN2_5 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 670 0 1 {name=l221 lab=output4}
C {lab_pin.sym} 2280 700 0 0 {name=l222 lab=mirror}
C {lab_pin.sym} 2320 730 0 1 {name=l223 lab=output5}
C {lab_pin.sym} 2320 700 0 1 {name=l224 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 800 0 0 {name=MN2_6 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 1 {name=l225 lab=output5}
C {lab_pin.sym} 2280 800 0 0 {name=l226 lab=mirror}
C {lab_pin.sym} 2320 830 0 1 {name=l227 lab=output6}
C {lab_pin.sym} 2320 800 0 1 {name=l228 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 900 0 0 {name=MN2_7 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 870 0 1 {name=l229 lab=output6}
C {lab_pin.sym} 2280 900 0 0 {name=l230 lab=mirror}
C {lab_pin.sym} 2320 930 0 1 {name=l231 lab=output7}
C {lab_pin.sym} 2320 900 0 1 {name=l232 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1000 0 0 {name=MN2_8 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 1 {name=l233 lab=output7}
C {lab_pin.sym} 2280 1000 0 0 {name=l234 lab=mirror}
C {lab_pin.sym} 2320 1030 0 1 {name=l235 lab=output8}
C {lab_pin.sym} 2320 1000 0 1 {name=l236 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1100 0 0 {name=MN2_9 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1070 0 1 {name=l237 lab=output8}
C {lab_pin.sym} 2280 1100 0 0 {name=l238 lab=mirror}
C {lab_pin.sym} 2320 1130 0 1 {name=l239 lab=output9}
C {lab_pin.sym} 2320 1100 0 1 {name=l240 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1200 0 0 {name=MN2_10 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 1 {name=l241 lab=output9}
C {lab_pin.sym} 2280 1200 0 0 {name=l242 lab=mirror}
C {lab_pin.sym} 2320 1230 0 1 {name=l243 lab=output10}
C {lab_pin.sym} 2320 1200 0 1 {name=l244 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1300 0 0 {name=MN2_11 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1270 0 1 {name=l245 lab=output10}
C {lab_pin.sym} 2280 1300 0 0 {name=l246 lab=mirror}
C {lab_pin.sym} 2320 1330 0 1 {name=l247 lab=output11}
C {lab_pin.sym} 2320 1300 0 1 {name=l248 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1400 0 0 {name=MN2_12 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 1 {name=l249 lab=output11}
C {lab_pin.sym} 2280 1400 0 0 {name=l250 lab=mirror}
C {lab_pin.sym} 2320 1430 0 1 {name=l251 lab=output12}
C {lab_pin.sym} 2320 1400 0 1 {name=l252 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1500 0 0 {name=MN2_13 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1470 0 1 {name=l253 lab=output12}
C {lab_pin.sym} 2280 1500 0 0 {name=l254 lab=mirror}
C {lab_pin.sym} 2320 1530 0 1 {name=l255 lab=output13}
C {lab_pin.sym} 2320 1500 0 1 {name=l256 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1600 0 0 {name=MN2_14 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1570 0 1 {name=l257 lab=output13}
C {lab_pin.sym} 2280 1600 0 0 {name=l258 lab=mirror}
C {lab_pin.sym} 2320 1630 0 1 {name=l259 lab=output14}
C {lab_pin.sym} 2320 1600 0 1 {name=l260 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1700 0 0 {name=MN2_15 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1670 0 1 {name=l261 lab=output14}
C {lab_pin.sym} 2280 1700 0 0 {name=l262 lab=mirror}
C {lab_pin.sym} 2320 1730 0 1 {name=l263 lab=output15}
C {lab_pin.sym} 2320 1700 0 1 {name=l264 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1800 0 0 {name=MN2_16 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1770 0 1 {name=l265 lab=output15}
C {lab_pin.sym} 2280 1800 0 0 {name=l266 lab=mirror}
C {lab_pin.sym} 2320 1830 0 1 {name=l267 lab=output16}
C {lab_pin.sym} 2320 1800 0 1 {name=l268 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1900 0 0 {name=MN2_17 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1870 0 1 {name=l269 lab=output16}
C {lab_pin.sym} 2280 1900 0 0 {name=l270 lab=mirror}
C {lab_pin.sym} 2320 1930 0 1 {name=l271 lab=output17}
C {lab_pin.sym} 2320 1900 0 1 {name=l272 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2000 0 0 {name=MN2_18 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1970 0 1 {name=l273 lab=output17}
C {lab_pin.sym} 2280 2000 0 0 {name=l274 lab=mirror}
C {lab_pin.sym} 2320 2030 0 1 {name=l275 lab=output18}
C {lab_pin.sym} 2320 2000 0 1 {name=l276 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2100 0 0 {name=MN2_19 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2070 0 1 {name=l277 lab=output18}
C {lab_pin.sym} 2280 2100 0 0 {name=l278 lab=mirror}
C {lab_pin.sym} 2320 2130 0 1 {name=l279 lab=output19}
C {lab_pin.sym} 2320 2100 0 1 {name=l280 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2200 0 0 {name=MN2_20 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2170 0 1 {name=l281 lab=output19}
C {lab_pin.sym} 2280 2200 0 0 {name=l282 lab=mirror}
C {lab_pin.sym} 2320 2230 0 1 {name=l283 lab=AVSS}
C {lab_pin.sym} 2320 2200 0 1 {name=l284 lab=AVSS}
T {as MN1; pulls HOLD down} 2410 290 0 0 0.2 0.2 {}
T {hold capacitor} 3080 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3100 -700 0 0 {name=C1 model=cap_cmim w=46u l=47u m=1 spiceprefix=X}
C {lab_pin.sym} 3100 -730 0 1 {name=l285 lab=HOLD}
C {lab_pin.sym} 3100 -670 0 1 {name=l286 lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 3300 -700 0 0 {name=C2 model=cap_cmim w=46u l=47u m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -730 0 1 {name=l287 lab=HOLD}
C {lab_pin.sym} 3300 -670 0 1 {name=l288 lab=AVSS}
T {6.5 pF with the 1 nA tail:
unity gain under 1 kHz,
slew under 0.2 mV/us} 3080 -640 0 0 0.2 0.2 {}
T {preset} 3780 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -700 0 0 {name=MR l=4u w=10u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -730 0 1 {name=l289 lab=IB_REPL}
C {lab_pin.sym} 3780 -700 0 0 {name=l290 lab=IB_REPL}
C {lab_pin.sym} 3820 -670 0 1 {name=l291 lab=AVSS}
C {lab_pin.sym} 3820 -700 0 1 {name=l292 lab=AVSS}
T {replica, 20 fingers
of the sink} 3910 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -450 0 0 {name=MRT1 l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -480 0 1 {name=l293 lab=IB_REPL}
C {lab_pin.sym} 3780 -450 0 0 {name=l294 lab=IB_REPL}
C {lab_pin.sym} 3820 -420 0 1 {name=l295 lab=trim1}
C {lab_pin.sym} 3820 -450 0 1 {name=l296 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -350 0 0 {name=MRT2 l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -380 0 1 {name=l297 lab=trim1}
C {lab_pin.sym} 3780 -350 0 0 {name=l298 lab=IB_REPL}
C {lab_pin.sym} 3820 -320 0 1 {name=l299 lab=AVSS}
C {lab_pin.sym} 3820 -350 0 1 {name=l300 lab=AVSS}
T {trim, a sink finger at three
times its length: the sink's
drain sits 45 mV above its
gate and DIBL adds 3%} 3910 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -150 0 0 {name=MS l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -180 0 1 {name=l301 lab=HOLD}
C {lab_pin.sym} 3780 -150 0 0 {name=l302 lab=release}
C {lab_pin.sym} 3820 -120 0 1 {name=l303 lab=IB_REPL}
C {lab_pin.sym} 3820 -150 0 1 {name=l304 lab=AVSS}
T {switch, long: little charge,
little leakage at ff_hot;
no leak while the replica
sits at HOLD} 3910 -160 0 0 0.2 0.2 {}
T {release} 4580 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 4600 -650 0 0 {name=CU model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 4600 -680 0 1 {name=l305 lab=AVDD}
C {lab_pin.sym} 4600 -620 0 1 {name=l306 lab=release}
T {2 pF from AVDD: release rises
with the supply, so the preset
needs no power-on latch and no
DC path runs into the holder} 4710 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 0 0 0 {name=MK1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 1 {name=l319 lab=release}
C {lab_pin.sym} 4580 0 0 0 {name=l320 lab=IB_REPL}
C {lab_pin.sym} 4620 30 0 1 {name=l321 lab=delay1}
C {lab_pin.sym} 4620 0 0 1 {name=l322 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 100 0 0 {name=MK2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 70 0 1 {name=l323 lab=delay1}
C {lab_pin.sym} 4580 100 0 0 {name=l324 lab=IB_REPL}
C {lab_pin.sym} 4620 130 0 1 {name=l325 lab=delay2}
C {lab_pin.sym} 4620 100 0 1 {name=l326 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 200 0 0 {name=MK3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 170 0 1 {name=l327 lab=delay2}
C {lab_pin.sym} 4580 200 0 0 {name=l328 lab=IB_REPL}
C {lab_pin.sym} 4620 230 0 1 {name=l329 lab=delay3}
C {lab_pin.sym} 4620 200 0 1 {name=l330 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 300 0 0 {name=MK4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 270 0 1 {name=l331 lab=delay3}
C {lab_pin.sym} 4580 300 0 0 {name=l332 lab=IB_REPL}
C {lab_pin.sym} 4620 330 0 1 {name=l333 lab=delay4}
C {lab_pin.sym} 4620 300 0 1 {name=l334 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 400 0 0 {name=MK5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 370 0 1 {name=l335 lab=delay4}
C {lab_pin.sym} 4580 400 0 0 {name=l336 lab=IB_REPL}
C {lab_pin.sym} 4620 430 0 1 {name=l337 lab=delay5}
C {lab_pin.sym} 4620 400 0 1 {name=l338 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 500 0 0 {name=MK6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 470 0 1 {name=l339 lab=delay5}
C {lab_pin.sym} 4580 500 0 0 {name=l340 lab=IB_REPL}
C {lab_pin.sym} 4620 530 0 1 {name=l341 lab=delay6}
C {lab_pin.sym} 4620 500 0 1 {name=l342 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 600 0 0 {name=MK7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 570 0 1 {name=l343 lab=delay6}
C {lab_pin.sym} 4580 600 0 0 {name=l344 lab=IB_REPL}
C {lab_pin.sym} 4620 630 0 1 {name=l345 lab=delay7}
C {lab_pin.sym} 4620 600 0 1 {name=l346 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 700 0 0 {name=MK8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 670 0 1 {name=l347 lab=delay7}
C {lab_pin.sym} 4580 700 0 0 {name=l348 lab=IB_REPL}
C {lab_pin.sym} 4620 730 0 1 {name=l349 lab=delay8}
C {lab_pin.sym} 4620 700 0 1 {name=l350 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 800 0 0 {name=MK9 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 770 0 1 {name=l351 lab=delay8}
C {lab_pin.sym} 4580 800 0 0 {name=l352 lab=IB_REPL}
C {lab_pin.sym} 4620 830 0 1 {name=l353 lab=delay9}
C {lab_pin.sym} 4620 800 0 1 {name=l354 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 900 0 0 {name=MK10 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 870 0 1 {name=l355 lab=delay9}
C {lab_pin.sym} 4580 900 0 0 {name=l356 lab=IB_REPL}
C {lab_pin.sym} 4620 930 0 1 {name=l357 lab=delay10}
C {lab_pin.sym} 4620 900 0 1 {name=l358 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1000 0 0 {name=MK11 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 970 0 1 {name=l359 lab=delay10}
C {lab_pin.sym} 4580 1000 0 0 {name=l360 lab=IB_REPL}
C {lab_pin.sym} 4620 1030 0 1 {name=l361 lab=delay11}
C {lab_pin.sym} 4620 1000 0 1 {name=l362 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1100 0 0 {name=MK12 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 1070 0 1 {name=l363 lab=delay11}
C {lab_pin.sym} 4580 1100 0 0 {name=l364 lab=IB_REPL}
C {lab_pin.sym} 4620 1130 0 1 {name=l365 lab=delay12}
C {lab_pin.sym} 4620 1100 0 1 {name=l366 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1200 0 0 {name=MK13 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 1170 0 1 {name=l367 lab=delay12}
C {lab_pin.sym} 4580 1200 0 0 {name=l368 lab=IB_REPL}
C {lab_pin.sym} 4620 1230 0 1 {name=l369 lab=delay13}
C {lab_pin.sym} 4620 1200 0 1 {name=l370 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1300 0 0 {name=MK14 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 1270 0 1 {name=l371 lab=delay13}
C {lab_pin.sym} 4580 1300 0 0 {name=l372 lab=IB_REPL}
C {lab_pin.sym} 4620 1330 0 1 {name=l373 lab=delay14}
C {lab_pin.sym} 4620 1300 0 1 {name=l374 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1400 0 0 {name=MK15 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 1370 0 1 {name=l375 lab=delay14}
C {lab_pin.sym} 4580 1400 0 0 {name=l376 lab=IB_REPL}
C {lab_pin.sym} 4620 1430 0 1 {name=l377 lab=delay15}
C {lab_pin.sym} 4620 1400 0 1 {name=l378 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1500 0 0 {name=MK16 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 1470 0 1 {name=l379 lab=delay15}
C {lab_pin.sym} 4580 1500 0 0 {name=l380 lab=IB_REPL}
C {lab_pin.sym} 4620 1530 0 1 {name=l381 lab=delay16}
C {lab_pin.sym} 4620 1500 0 1 {name=l382 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1600 0 0 {name=MK17 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 1570 0 1 {name=l383 lab=delay16}
C {lab_pin.sym} 4580 1600 0 0 {name=l384 lab=IB_REPL}
C {lab_pin.sym} 4620 1630 0 1 {name=l385 lab=delay17}
C {lab_pin.sym} 4620 1600 0 1 {name=l386 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1700 0 0 {name=MK18 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 1670 0 1 {name=l387 lab=delay17}
C {lab_pin.sym} 4580 1700 0 0 {name=l388 lab=IB_REPL}
C {lab_pin.sym} 4620 1730 0 1 {name=l389 lab=delay18}
C {lab_pin.sym} 4620 1700 0 1 {name=l390 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1800 0 0 {name=MK19 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 1770 0 1 {name=l391 lab=delay18}
C {lab_pin.sym} 4580 1800 0 0 {name=l392 lab=IB_REPL}
C {lab_pin.sym} 4620 1830 0 1 {name=l393 lab=delay19}
C {lab_pin.sym} 4620 1800 0 1 {name=l394 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1900 0 0 {name=MK20 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 1870 0 1 {name=l395 lab=delay19}
C {lab_pin.sym} 4580 1900 0 0 {name=l396 lab=IB_REPL}
C {lab_pin.sym} 4620 1930 0 1 {name=l397 lab=AVSS}
C {lab_pin.sym} 4620 1900 0 1 {name=l398 lab=AVSS}
T {discharge, twenty 0.15u/10u
segments on the replica's gate:
a few pA, carried only once
IREF runs: MS opens about
2 ms after that} 4710 -10 0 0 0.2 0.2 {}
