v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -700 -380 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -700 -360 0 0 {name=p3 lab=IN}
C {iopin.sym} -700 -340 0 0 {name=p4 lab=OUT}
C {iopin.sym} -700 -320 0 0 {name=p5 lab=FB}
C {iopin.sym} -700 -310 0 0 {name=p9 lab=VBL}
C {iopin.sym} -700 -300 0 0 {name=p6 lab=IB_FOLD}
C {iopin.sym} -700 -290 0 0 {name=p10 lab=IB_CASC}
C {iopin.sym} -700 -280 0 0 {name=p7 lab=IB_SINK}
C {iopin.sym} -700 -260 0 0 {name=p8 lab=IB_VCAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.35u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=drain1}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=AVSS}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=AVSS}
T {input device, gm/Id about 23 at 240 uA, 30 fingers} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M2 l=0.25u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l13 lab=fold}
C {lab_pin.sym} -20 150 0 0 {name=l14 lab=cascn_f}
C {lab_pin.sym} 20 180 0 1 {name=l15 lab=drain1}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=AVSS}
T {input cascode, holds the input drain and keeps Cgd off the fold} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M3 l=2u w=416u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} -20 -150 0 0 {name=l18 lab=fold_gate_f}
C {lab_pin.sym} 20 -120 0 1 {name=l19 lab=fold_source}
C {lab_pin.sym} 20 -150 0 1 {name=l20 lab=AVDD}
T {folding source 250 uA, 4.33 x the diode; wide for a Vdsat near 0.2 V, which 1.08 V allows} 60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M4 l=0.5u w=400u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=fold_source}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=IB_CASC}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=fold}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=AVDD}
T {folding-source cascode; wider loads its gate and costs supply rejection} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -150 0 0 {name=M5 l=2u w=96u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -180 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} -420 -150 0 0 {name=l26 lab=IB_FOLD}
C {lab_pin.sym} -380 -120 0 1 {name=l27 lab=IB_FOLD}
C {lab_pin.sym} -380 -150 0 1 {name=l28 lab=AVDD}
T {diode of the folding source, 60 uA from IB_FOLD} -340 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -550 -150 0 0 {name=M11 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -530 -180 0 1 {name=l81 lab=AVDD}
C {lab_pin.sym} -570 -150 0 0 {name=l82 lab=casc_ref}
C {lab_pin.sym} -530 -120 0 1 {name=l83 lab=casc_ref}
C {lab_pin.sym} -530 -150 0 1 {name=l84 lab=AVDD}
C {sg13g2_pr/rppd.sym} -400 -30 0 0 {name=R1 w=0.5u l=47u model=rppd body=AVDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -60 0 1 {name=l29 lab=casc_ref}
C {lab_pin.sym} -400 0 0 1 {name=l30 lab=IB_CASC}
T {cascode-bias diode, 10 uA from IB_CASC, density of M3} -700 -160 0 0 0.2 0.2 {}
T {cascode gate one diode and R1 below AVDD, source Vsd near Vdsat plus 0.08 V} -360 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -250 -150 0 0 {name=R2 w=0.5u l=120u model=rhigh body=AVDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} -250 -180 0 1 {name=l31 lab=IB_FOLD}
C {lab_pin.sym} -250 -120 0 1 {name=l32 lab=fold_gate_f}
T {330 k noise filter, body on AVDD so the gate follows ripple} -210 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -250 -30 0 0 {name=C1 model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
C {lab_pin.sym} -250 -60 0 1 {name=l33 lab=fold_gate_f}
C {lab_pin.sym} -250 0 0 1 {name=l34 lab=AVDD}
T {4.5 pF to AVDD, filter corner 100 kHz} -210 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 100 0 0 {name=C2A model=cap_cmim w=65u l=65u m=1 spiceprefix=X}
C {lab_pin.sym} -400 70 0 1 {name=l35 lab=IB_CASC}
C {lab_pin.sym} -400 130 0 1 {name=l36 lab=AVDD}
T {25 pF as four squares, one MIM being at most 5625 um2: the cascode gate must follow AVDD at 1 MHz against the gate load of M4} -360 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 200 0 0 {name=C2B model=cap_cmim w=65u l=65u m=1 spiceprefix=X}
C {lab_pin.sym} -400 170 0 1 {name=l85 lab=IB_CASC}
C {lab_pin.sym} -400 230 0 1 {name=l86 lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} -400 300 0 0 {name=C2C model=cap_cmim w=65u l=65u m=1 spiceprefix=X}
C {lab_pin.sym} -400 270 0 1 {name=l87 lab=IB_CASC}
C {lab_pin.sym} -400 330 0 1 {name=l88 lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} -400 400 0 0 {name=C2D model=cap_cmim w=65u l=65u m=1 spiceprefix=X}
C {lab_pin.sym} -400 370 0 1 {name=l89 lab=IB_CASC}
C {lab_pin.sym} -400 430 0 1 {name=l90 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M6 l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l37 lab=fold}
C {lab_pin.sym} 380 0 0 0 {name=l38 lab=casc_p_f}
C {lab_pin.sym} 420 30 0 1 {name=l39 lab=OUT}
C {lab_pin.sym} 420 0 0 1 {name=l40 lab=fold}
T {folded cascode 10 uA, well on its source} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M7 l=10u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=sink_gate_f}
C {lab_pin.sym} 420 230 0 1 {name=l43 lab=AVSS}
C {lab_pin.sym} 420 200 0 1 {name=l44 lab=AVSS}
T {long output sink 10 uA, ro about 0.6 MOhm} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M8 l=10u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l45 lab=IB_SINK}
C {lab_pin.sym} 680 200 0 0 {name=l46 lab=IB_SINK}
C {lab_pin.sym} 720 230 0 1 {name=l47 lab=AVSS}
C {lab_pin.sym} 720 200 0 1 {name=l48 lab=AVSS}
T {sink diode, 10 uA from IB_SINK, 1:1} 760 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 50 0 0 {name=R3 w=0.5u l=120u model=rhigh body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 20 0 1 {name=l49 lab=IB_SINK}
C {lab_pin.sym} 700 80 0 1 {name=l50 lab=sink_gate_f}
T {noise filter} 740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 50 0 0 {name=C3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 850 20 0 1 {name=l51 lab=sink_gate_f}
C {lab_pin.sym} 850 80 0 1 {name=l52 lab=AVSS}
T {1 pF} 890 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 350 0 0 {name=C7 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 850 320 0 1 {name=l91 lab=sink_gate_f}
C {lab_pin.sym} 850 380 0 1 {name=l92 lab=AVDD}
T {55 fF to AVDD: M7 draws the ripple current that the folding source adds to the fold} 890 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -250 0 0 {name=R4 w=0.5u l=16u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -280 0 1 {name=l53 lab=IB_VCAS}
C {lab_pin.sym} 1100 -220 0 1 {name=l54 lab=ref}
T {input cascode gate 40 mV above ref} 1140 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -50 0 0 {name=R5 w=0.5u l=61.25u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -80 0 1 {name=l55 lab=ref}
C {lab_pin.sym} 1100 -20 0 1 {name=l56 lab=tracking}
T {32 k over the diode: ref about 0.6 V at tt} 1140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M12 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l500 lab=tracking}
C {lab_pin.sym} 1080 100 0 0 {name=l501 lab=tracking}
C {lab_pin.sym} 1120 130 0 1 {name=l502 lab=AVSS}
C {lab_pin.sym} 1120 100 0 1 {name=l503 lab=AVSS}
T {diode: the cascode gate follows the nMOS
threshold, so the input device's drain holds
its place over process; the resistors carry
only 0.19 V, so their corner moves it little} 1160 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -150 0 0 {name=M9 l=0.3u w=150u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=l57 lab=VBL}
C {lab_pin.sym} 1280 -150 0 0 {name=l58 lab=casc_p}
C {lab_pin.sym} 1320 -120 0 1 {name=l59 lab=casc_p}
C {lab_pin.sym} 1320 -150 0 1 {name=l60 lab=VBL}
T {1/150 the density of M6: fold sits about 0.19 V above VBL, tracking its Vdsat} 1360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 50 0 0 {name=M10 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 20 0 1 {name=l61 lab=casc_p}
C {lab_pin.sym} 1280 50 0 0 {name=l62 lab=sink_gate_f}
C {lab_pin.sym} 1320 80 0 1 {name=l63 lab=AVSS}
C {lab_pin.sym} 1320 50 0 1 {name=l64 lab=AVSS}
T {about 0.15 uA from the sink mirror, triode at low casc_p is harmless} 1360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 -250 0 0 {name=R6 w=0.5u l=120u model=rhigh body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -280 0 1 {name=l65 lab=IB_VCAS}
C {lab_pin.sym} 1500 -220 0 1 {name=l66 lab=cascn_f}
T {noise filter} 1540 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1650 -250 0 0 {name=C4 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1650 -280 0 1 {name=l67 lab=cascn_f}
C {lab_pin.sym} 1650 -220 0 1 {name=l68 lab=AVSS}
T {2 pF, an AC ground well above the cascode Cgs} 1690 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 -50 0 0 {name=R7 w=0.5u l=120u model=rhigh body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -80 0 1 {name=l69 lab=casc_p}
C {lab_pin.sym} 1500 -20 0 1 {name=l70 lab=casc_p_f}
T {noise filter} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1650 -50 0 0 {name=C5 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1650 -80 0 1 {name=l71 lab=casc_p_f}
C {lab_pin.sym} 1650 -20 0 1 {name=l72 lab=AVSS}
T {1 pF} 1690 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -250 0 0 {name=C6 model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -280 0 1 {name=l73 lab=FB}
C {lab_pin.sym} 400 -220 0 1 {name=l74 lab=IN}
T {Cf 27 fF, bottom plate on IN; FB joins OUT a level up} 440 -260 0 0 0.2 0.2 {}
