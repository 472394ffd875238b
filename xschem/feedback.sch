v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=IN}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=OUT}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=VBL}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=HOLD}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=IB_TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1A l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=common}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=VBL}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=common}
T {MK1, 50 nA, well on the common source;
1u/2u in two halves, drawn ABBA with
MK2 between two shorted dummies, so
OUT sees 9 fF} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M1B l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l42 lab=common}
C {lab_pin.sym} -20 120 0 0 {name=l43 lab=VBL}
C {lab_pin.sym} 20 150 0 1 {name=l44 lab=IN}
C {lab_pin.sym} 20 120 0 1 {name=l45 lab=common}
T {as M1A} 60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2A l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l12 lab=common}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 320 30 0 1 {name=l14 lab=AVSS}
C {lab_pin.sym} 320 0 0 1 {name=l15 lab=common}
T {MK2, same as MK1} 360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 120 0 0 {name=M2B l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l46 lab=common}
C {lab_pin.sym} 280 120 0 0 {name=l47 lab=OUT}
C {lab_pin.sym} 320 150 0 1 {name=l48 lab=AVSS}
C {lab_pin.sym} 320 120 0 1 {name=l49 lab=common}
T {as M2A} 360 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -300 0 0 {name=M3 l=24u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -330 0 1 {name=l16 lab=AVDD}
C {lab_pin.sym} 130 -300 0 0 {name=l17 lab=tail_gate}
C {lab_pin.sym} 170 -270 0 1 {name=l18 lab=common}
C {lab_pin.sym} 170 -300 0 1 {name=l19 lab=AVDD}
T {tail, 100 nA; one long device keeps
80 mV above Vdsat at ss_cold; 24 um
long for a low output conductance,
1 um wide so that its drain junction
to AVDD stays near 1 fF} 210 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -100 -450 0 0 {name=R1 w=0.5u l=100u model=rhigh body=AVDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -480 0 1 {name=l24 lab=IB_TAIL}
C {lab_pin.sym} -100 -420 0 1 {name=l25 lab=tail_gate}
T {270 k: keeps the bias line capacitance off the tail gate} -60 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 50 -450 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 50 -480 0 1 {name=l26 lab=AVDD}
C {lab_pin.sym} 50 -420 0 1 {name=l27 lab=tail_gate}
T {1 pF to AVDD: the nanoamp gate follows ripple to 0.1%} 90 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=M5 l=24u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l28 lab=AVDD}
C {lab_pin.sym} -320 -300 0 0 {name=l29 lab=IB_TAIL}
C {lab_pin.sym} -280 -270 0 1 {name=l30 lab=IB_TAIL}
C {lab_pin.sym} -280 -300 0 1 {name=l31 lab=AVDD}
T {tail diode, copy of M3; 1:1 from IB_TAIL} -240 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M7 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=IN}
C {lab_pin.sym} -20 250 0 0 {name=l37 lab=HOLD}
C {lab_pin.sym} 20 280 0 1 {name=l38 lab=AVSS}
C {lab_pin.sym} 20 250 0 1 {name=l39 lab=AVSS}
T {sink at IN, I_K/2 plus leakage, 55 nA in weak inversion} 60 240 0 0 0.2 0.2 {}
