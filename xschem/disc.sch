v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -600 -460 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -600 -420 0 0 {name=p3 lab=OUT}
C {ipin.sym} -600 -380 0 0 {name=p4 lab=VTHR}
C {opin.sym} -600 -340 0 0 {name=p5 lab=HIT}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=IB_DISC}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=OUT}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=drain_in}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=tail}
T {weak inversion: 1.3 mV offset sigma,} 160 -40 0 0 0.2 0.2 {}
T {18 fF at OUT; own well on tail} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 580 -100 0 0 {name=l6 lab=VTHR}
C {lab_pin.sym} 620 -70 0 1 {name=l7 lab=drain_ref}
C {lab_pin.sym} 620 -100 0 1 {name=l8 lab=tail}
T {matches M1, same well} 560 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M3 l=4.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l9 lab=drain_in}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=drain_in}
C {lab_pin.sym} 220 230 0 1 {name=l11 lab=AVSS}
C {lab_pin.sym} 220 200 0 1 {name=l12 lab=AVSS}
T {long for 0.8 mV offset sigma;} 160 260 0 0 0.2 0.2 {}
T {V_GS leaves the pair 0.2 V} 160 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M4 l=4.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l13 lab=drain_ref}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=drain_in}
C {lab_pin.sym} 620 230 0 1 {name=l15 lab=AVSS}
C {lab_pin.sym} 620 200 0 1 {name=l16 lab=AVSS}
T {mirror of M3} 560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M5 l=0.75u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l17 lab=second}
C {lab_pin.sym} 1580 200 0 0 {name=l18 lab=drain_ref}
C {lab_pin.sym} 1620 230 0 1 {name=l19 lab=AVSS}
C {lab_pin.sym} 1620 200 0 1 {name=l20 lab=AVSS}
T {small for speed; W set so it} 1560 260 0 0 0.2 0.2 {}
T {trips at drain_ref = drain_in} 1560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=M6 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 1580 -400 0 0 {name=l22 lab=IB_DISC}
C {lab_pin.sym} 1620 -370 0 1 {name=l23 lab=second}
C {lab_pin.sym} 1620 -400 0 1 {name=l24 lab=AVDD}
T {second stage 5 uA, 1:2} 1560 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 1980 -100 0 0 {name=l26 lab=second}
C {lab_pin.sym} 2020 -70 0 1 {name=l27 lab=idle}
C {lab_pin.sym} 2020 -100 0 1 {name=l28 lab=AVDD}
T {inverter} 1960 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l29 lab=idle}
C {lab_pin.sym} 1980 200 0 0 {name=l30 lab=second}
C {lab_pin.sym} 2020 230 0 1 {name=l31 lab=AVSS}
C {lab_pin.sym} 2020 200 0 1 {name=l32 lab=AVSS}
T {inverter} 1960 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l33 lab=AVDD}
C {lab_pin.sym} 2380 -100 0 0 {name=l34 lab=idle}
C {lab_pin.sym} 2420 -70 0 1 {name=l35 lab=HIT}
C {lab_pin.sym} 2420 -100 0 1 {name=l36 lab=AVDD}
T {drives HIT and M13} 2360 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l37 lab=HIT}
C {lab_pin.sym} 2380 200 0 0 {name=l38 lab=idle}
C {lab_pin.sym} 2420 230 0 1 {name=l39 lab=AVSS}
C {lab_pin.sym} 2420 200 0 1 {name=l40 lab=AVSS}
T {drives HIT and M13} 2360 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M11 l=2u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l41 lab=AVDD}
C {lab_pin.sym} 780 -400 0 0 {name=l42 lab=IB_DISC}
C {lab_pin.sym} 820 -370 0 1 {name=l43 lab=steer}
C {lab_pin.sym} 820 -400 0 1 {name=l44 lab=AVDD}
T {0.35 uA: hysteresis} 760 -340 0 0 0.2 0.2 {}
T {2 I / gm = 8 mV} 760 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l45 lab=steer}
C {lab_pin.sym} 780 -100 0 0 {name=l46 lab=idle}
C {lab_pin.sym} 820 -70 0 1 {name=l47 lab=drain_in}
C {lab_pin.sym} 820 -100 0 1 {name=l48 lab=AVDD}
T {steers into drain_in} 760 -40 0 0 0.2 0.2 {}
T {while HIT is high} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l49 lab=steer}
C {lab_pin.sym} 1180 -100 0 0 {name=l50 lab=HIT}
C {lab_pin.sym} 1220 -70 0 1 {name=l51 lab=drain_ref}
C {lab_pin.sym} 1220 -100 0 1 {name=l52 lab=AVDD}
T {steers into drain_ref} 1160 -40 0 0 0.2 0.2 {}
T {while HIT is low} 1160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M14 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l53 lab=AVDD}
C {lab_pin.sym} -20 -400 0 0 {name=l54 lab=IB_DISC}
C {lab_pin.sym} 20 -370 0 1 {name=l55 lab=IB_DISC}
C {lab_pin.sym} 20 -400 0 1 {name=l56 lab=AVDD}
T {IB_DISC diode, 10 uA,} -40 -340 0 0 0.2 0.2 {}
T {fingers as the tail} -40 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M15 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l57 lab=AVDD}
C {lab_pin.sym} 380 -400 0 0 {name=l58 lab=IB_DISC}
C {lab_pin.sym} 420 -370 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 420 -400 0 1 {name=l60 lab=AVDD}
T {tail 10 uA, 1:1; wide, 76 mV} 360 -340 0 0 0.2 0.2 {}
T {above saturation at ss_cold} 360 -320 0 0 0.2 0.2 {}
T {output load} -250 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -250 -500 0 0 {name=C1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} -250 -530 0 1 {name=l200 lab=OUT}
C {lab_pin.sym} -250 -470 0 1 {name=l201 lab=AVSS}
T {0.2 pF on OUT: the folding cascode's drain
capacitance puts about 6 fC of each clock-edged
supply step onto OUT, which alone rings 35 mV;
this load damps it below the hysteresis; 0.5 pF
took the preamplifier's phase margin below 60 deg} -120 -540 0 0 0.2 0.2 {}
