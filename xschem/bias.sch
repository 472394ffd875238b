v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1200 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -600 -1160 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -600 -1120 0 0 {name=p3 lab=IREF}
C {iopin.sym} -600 -1080 0 0 {name=p4 lab=IB_FOLD}
C {iopin.sym} -600 -1040 0 0 {name=p5 lab=IB_CASC}
C {iopin.sym} -600 -1000 0 0 {name=p6 lab=IB_SINK}
C {iopin.sym} -600 -960 0 0 {name=p7 lab=IB_VCAS}
C {iopin.sym} -600 -920 0 0 {name=p8 lab=IB_TAIL}
C {iopin.sym} -600 -880 0 0 {name=p9 lab=IB_HOLD}
C {iopin.sym} -600 -840 0 0 {name=p10 lab=IB_REPL}
C {iopin.sym} -600 -800 0 0 {name=p11 lab=IB_DISC}
T {reference and nmos sinks, unit finger 0.5u/4u at 1 uA} 0 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -1200 0 0 {name=Rtap w=0.5e-6 l=12e-6 model=rppd body=ncasc spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1230 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} 0 -1170 0 1 {name=l2 lab=ncasc}
T {gate of the narrow cascodes, 60 mV up} -20 -1145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -1000 0 0 {name=Rref w=0.5e-6 l=34e-6 model=rppd body=ncasc spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1030 0 1 {name=l3 lab=ncasc}
C {lab_pin.sym} 0 -970 0 1 {name=l4 lab=nbias}
T {17 k: bottom vds near 0.28 V; both over an n-well on ncasc,
which keeps the resistor models near their body while ngspice
steps gmin (on the substrate they turned the reference to NaN)} -20 -945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=Mrefcasc l=2u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l5 lab=nbias}
C {lab_pin.sym} -20 -800 0 0 {name=l6 lab=ncasc}
C {lab_pin.sym} 20 -770 0 1 {name=l7 lab=refmid}
C {lab_pin.sym} 20 -800 0 1 {name=l8 lab=AVSS}
T {2u/2u a finger at 1 uA} -20 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=Mref l=4u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l9 lab=refmid}
C {lab_pin.sym} -20 -600 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 20 -570 0 1 {name=l11 lab=AVSS}
C {lab_pin.sym} 20 -600 0 1 {name=l12 lab=AVSS}
T {reference, ten fingers for 10 uA} -20 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=Cref model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 1 {name=l13 lab=IREF}
C {lab_pin.sym} 0 -370 0 1 {name=l14 lab=AVSS}
T {holds the cascode gates against ripple} -20 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -800 0 0 {name=Mfoldcasc l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -830 0 1 {name=l15 lab=IB_FOLD}
C {lab_pin.sym} 540 -800 0 0 {name=l16 lab=IREF}
C {lab_pin.sym} 580 -770 0 1 {name=l17 lab=foldmid}
C {lab_pin.sym} 580 -800 0 1 {name=l18 lab=AVSS}
T {narrow: 10 fF on the preamp diode} 540 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -600 0 0 {name=Mfold l=4u w=30u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -630 0 1 {name=l19 lab=foldmid}
C {lab_pin.sym} 540 -600 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 580 -570 0 1 {name=l21 lab=AVSS}
C {lab_pin.sym} 580 -600 0 1 {name=l22 lab=AVSS}
T {60 fingers, 60 uA} 540 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -800 0 0 {name=Mdisccasc l=0.5u w=2.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -830 0 1 {name=l31 lab=IB_DISC}
C {lab_pin.sym} 1660 -800 0 0 {name=l32 lab=IREF}
C {lab_pin.sym} 1700 -770 0 1 {name=l33 lab=discmid}
C {lab_pin.sym} 1700 -800 0 1 {name=l34 lab=AVSS}
T {same density as the fold cascode} 1660 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -600 0 0 {name=Mdisc l=4u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -630 0 1 {name=l35 lab=discmid}
C {lab_pin.sym} 1660 -600 0 0 {name=l36 lab=nbias}
C {lab_pin.sym} 1700 -570 0 1 {name=l37 lab=AVSS}
C {lab_pin.sym} 1700 -600 0 1 {name=l38 lab=AVSS}
T {10 uA} 1660 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -800 0 0 {name=Mfeed1casc l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -830 0 1 {name=l39 lab=pbias1}
C {lab_pin.sym} 2220 -800 0 0 {name=l40 lab=IREF}
C {lab_pin.sym} 2260 -770 0 1 {name=l41 lab=feed1mid}
C {lab_pin.sym} 2260 -800 0 1 {name=l42 lab=AVSS}
T {narrow: little charge on pbias1} 2220 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -600 0 0 {name=Mfeed1 l=4u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -630 0 1 {name=l43 lab=feed1mid}
C {lab_pin.sym} 2220 -600 0 0 {name=l44 lab=nbias}
C {lab_pin.sym} 2260 -570 0 1 {name=l45 lab=AVSS}
C {lab_pin.sym} 2260 -600 0 1 {name=l46 lab=AVSS}
T {2 uA into the first pmos diode} 2220 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -800 0 0 {name=Mfeed2casc l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -830 0 1 {name=l47 lab=pbias2}
C {lab_pin.sym} 2780 -800 0 0 {name=l48 lab=ncasc}
C {lab_pin.sym} 2820 -770 0 1 {name=l49 lab=feed2mid}
C {lab_pin.sym} 2820 -800 0 1 {name=l50 lab=AVSS}
T {matches the reference cascode} 2780 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -600 0 0 {name=Mfeed2 l=4u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 1 {name=l51 lab=feed2mid}
C {lab_pin.sym} 2780 -600 0 0 {name=l52 lab=nbias}
C {lab_pin.sym} 2820 -570 0 1 {name=l53 lab=AVSS}
C {lab_pin.sym} 2820 -600 0 1 {name=l54 lab=AVSS}
T {4 uA into the nanoamp diode; four fingers, since its error reaches the tail} 2780 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 -600 0 0 {name=Mpcascsink l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -630 0 1 {name=l55 lab=pcasc}
C {lab_pin.sym} 3340 -600 0 0 {name=l56 lab=nbias}
C {lab_pin.sym} 3380 -570 0 1 {name=l57 lab=AVSS}
C {lab_pin.sym} 3380 -600 0 1 {name=l58 lab=AVSS}
T {1 uA for the pmos cascode gate} 3340 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -800 0 0 {name=Mpcascdiode l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -830 0 1 {name=l59 lab=AVDD}
C {lab_pin.sym} 3340 -800 0 0 {name=l60 lab=pcasc}
C {lab_pin.sym} 3380 -770 0 1 {name=l61 lab=pcasc}
C {lab_pin.sym} 3380 -800 0 1 {name=l62 lab=AVDD}
T {pcasc about 0.6 V below AVDD} 3340 -745 0 0 0.2 0.2 {}
T {pmos sources, unit finger 2u/1u at 0.5 uA} 3920 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 -1200 0 0 {name=Mdiode1 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 -1230 0 1 {name=l63 lab=AVDD}
C {lab_pin.sym} 3900 -1200 0 0 {name=l64 lab=pbias1}
C {lab_pin.sym} 3940 -1170 0 1 {name=l65 lab=diode1mid}
C {lab_pin.sym} 3940 -1200 0 1 {name=l66 lab=AVDD}
T {diode, four fingers for 2 uA} 3900 -1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 -1000 0 0 {name=Mdiode1casc l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 -1030 0 1 {name=l67 lab=diode1mid}
C {lab_pin.sym} 3900 -1000 0 0 {name=l68 lab=pcasc}
C {lab_pin.sym} 3940 -970 0 1 {name=l69 lab=pbias1}
C {lab_pin.sym} 3940 -1000 0 1 {name=l70 lab=AVDD}
T {matches the vcas cascode} 3900 -945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 -1200 0 0 {name=Msink l=1u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 -1230 0 1 {name=l71 lab=AVDD}
C {lab_pin.sym} 4460 -1200 0 0 {name=l72 lab=pbias1}
C {lab_pin.sym} 4500 -1170 0 1 {name=l73 lab=sinkmid}
C {lab_pin.sym} 4500 -1200 0 1 {name=l74 lab=AVDD}
T {ratio 5: 10 uA} 4460 -1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 -1000 0 0 {name=Msinkcasc l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 -1030 0 1 {name=l75 lab=sinkmid}
C {lab_pin.sym} 4460 -1000 0 0 {name=l76 lab=sinkgate}
C {lab_pin.sym} 4500 -970 0 1 {name=l77 lab=IB_SINK}
C {lab_pin.sym} 4500 -1000 0 1 {name=l78 lab=AVDD}
T {narrow: little charge on the preamp diode} 4460 -945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 -1200 0 0 {name=Msinkamp l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 -1230 0 1 {name=l79 lab=AVDD}
C {lab_pin.sym} 5020 -1200 0 0 {name=l80 lab=sinkmid}
C {lab_pin.sym} 5060 -1170 0 1 {name=l81 lab=sinkgate}
C {lab_pin.sym} 5060 -1200 0 1 {name=l82 lab=AVDD}
T {regulates sinkmid, weak inversion} 5020 -1145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5040 -1000 0 0 {name=Csinkgate model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5040 -1030 0 1 {name=l83 lab=sinkgate}
C {lab_pin.sym} 5040 -970 0 1 {name=l84 lab=AVDD}
T {sinkgate follows AVDD ripple} 5020 -945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 -800 0 0 {name=Msinkload l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 -830 0 1 {name=l85 lab=sinkgate}
C {lab_pin.sym} 5020 -800 0 0 {name=l86 lab=nbias}
C {lab_pin.sym} 5060 -770 0 1 {name=l87 lab=sinkload}
C {lab_pin.sym} 5060 -800 0 1 {name=l88 lab=AVSS}
T {two units in series, about 0.5 uA} 5020 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 -600 0 0 {name=Msinkload2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 -630 0 1 {name=l89 lab=sinkload}
C {lab_pin.sym} 5020 -600 0 0 {name=l90 lab=nbias}
C {lab_pin.sym} 5060 -570 0 1 {name=l91 lab=AVSS}
C {lab_pin.sym} 5060 -600 0 1 {name=l92 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -1200 0 0 {name=Mvcas l=1u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -1230 0 1 {name=l93 lab=AVDD}
C {lab_pin.sym} 5580 -1200 0 0 {name=l94 lab=pbias1}
C {lab_pin.sym} 5620 -1170 0 1 {name=l95 lab=vcasmid}
C {lab_pin.sym} 5620 -1200 0 1 {name=l96 lab=AVDD}
T {ratio 2.5: 5 uA} 5580 -1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -1000 0 0 {name=Mvcascasc l=1u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -1030 0 1 {name=l97 lab=vcasmid}
C {lab_pin.sym} 5580 -1000 0 0 {name=l98 lab=pcasc}
C {lab_pin.sym} 5620 -970 0 1 {name=l99 lab=IB_VCAS}
C {lab_pin.sym} 5620 -1000 0 1 {name=l100 lab=AVDD}
T {2u/1u a finger} 5580 -945 0 0 0.2 0.2 {}
T {nanoamp chain, pmos unit finger 2u/4u at 0.1 uA} 6160 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6160 -1200 0 0 {name=Mdiode2 l=4u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 -1230 0 1 {name=l101 lab=AVDD}
C {lab_pin.sym} 6140 -1200 0 0 {name=l102 lab=pbias2}
C {lab_pin.sym} 6180 -1170 0 1 {name=l103 lab=diode2mid}
C {lab_pin.sym} 6180 -1200 0 1 {name=l104 lab=AVDD}
T {diode, forty fingers for 4 uA} 6140 -1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6160 -1000 0 0 {name=Mdiode2casc l=2u w=40u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 -1030 0 1 {name=l105 lab=diode2mid}
C {lab_pin.sym} 6140 -1000 0 0 {name=l106 lab=pcasc}
C {lab_pin.sym} 6180 -970 0 1 {name=l107 lab=pbias2}
C {lab_pin.sym} 6180 -1000 0 1 {name=l108 lab=AVDD}
T {1u/2u a finger} 6140 -945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6720 -1200 0 0 {name=Mrepl l=4u w=22u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6740 -1230 0 1 {name=l109 lab=AVDD}
C {lab_pin.sym} 6700 -1200 0 0 {name=l110 lab=pbias2}
C {lab_pin.sym} 6740 -1170 0 1 {name=l111 lab=replmid}
C {lab_pin.sym} 6740 -1200 0 1 {name=l112 lab=AVDD}
T {eleven fingers: 1.1 uA tracks the tail} 6700 -1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6720 -1000 0 0 {name=Mreplcasc l=2u w=11u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6740 -1030 0 1 {name=l113 lab=replmid}
C {lab_pin.sym} 6700 -1000 0 0 {name=l114 lab=pcasc}
C {lab_pin.sym} 6740 -970 0 1 {name=l115 lab=IB_REPL}
C {lab_pin.sym} 6740 -1000 0 1 {name=l116 lab=AVDD}
T {1u/2u a finger} 6700 -945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7280 -1200 0 0 {name=Mnano l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7300 -1230 0 1 {name=l117 lab=AVDD}
C {lab_pin.sym} 7260 -1200 0 0 {name=l118 lab=pbias2}
C {lab_pin.sym} 7300 -1170 0 1 {name=l119 lab=nanomid}
C {lab_pin.sym} 7300 -1200 0 1 {name=l120 lab=AVDD}
T {one finger: 100 nA} 7260 -1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7280 -1000 0 0 {name=Mnanocasc l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7300 -1030 0 1 {name=l121 lab=nanomid}
C {lab_pin.sym} 7260 -1000 0 0 {name=l122 lab=pcasc}
C {lab_pin.sym} 7300 -970 0 1 {name=l123 lab=nanocasc}
C {lab_pin.sym} 7300 -1000 0 1 {name=l124 lab=AVDD}
T {1u/2u} 7260 -945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7280 -800 0 0 {name=Mnanocascdiode l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7300 -830 0 1 {name=l125 lab=nanocasc}
C {lab_pin.sym} 7260 -800 0 0 {name=l126 lab=nanocasc}
C {lab_pin.sym} 7300 -770 0 1 {name=l127 lab=nanobias}
C {lab_pin.sym} 7300 -800 0 1 {name=l128 lab=AVSS}
T {stacked diode: cascode gate one vgs up} 7260 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7280 -600 0 0 {name=Mnanodiode l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7300 -630 0 1 {name=l129 lab=nanobias}
C {lab_pin.sym} 7260 -600 0 0 {name=l130 lab=nanobias}
C {lab_pin.sym} 7300 -570 0 1 {name=l131 lab=AVSS}
C {lab_pin.sym} 7300 -600 0 1 {name=l132 lab=AVSS}
T {100 nA diode, 4u/16u for matching} 7260 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7840 -800 0 0 {name=Mtailcasc l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7860 -830 0 1 {name=l133 lab=IB_TAIL}
C {lab_pin.sym} 7820 -800 0 0 {name=l134 lab=nanocasc}
C {lab_pin.sym} 7860 -770 0 1 {name=l135 lab=tailmid}
C {lab_pin.sym} 7860 -800 0 1 {name=l136 lab=AVSS}
T {keeps tailmid at the diode voltage} 7820 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7840 -600 0 0 {name=Mtail l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7860 -630 0 1 {name=l137 lab=tailmid}
C {lab_pin.sym} 7820 -600 0 0 {name=l138 lab=nanobias}
C {lab_pin.sym} 7860 -570 0 1 {name=l139 lab=AVSS}
C {lab_pin.sym} 7860 -600 0 1 {name=l140 lab=AVSS}
T {1:1, 100 nA} 7820 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 -800 0 0 {name=Mholdcasc l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 -830 0 1 {name=l141 lab=IB_HOLD}
C {lab_pin.sym} 8380 -800 0 0 {name=l142 lab=nanocasc}
C {lab_pin.sym} 8420 -770 0 1 {name=l143 lab=holdmid}
C {lab_pin.sym} 8420 -800 0 1 {name=l144 lab=AVSS}
T {keeps holdmid at the diode voltage} 8380 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 -600 0 0 {name=Mhold l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 -630 0 1 {name=l145 lab=holdmid}
C {lab_pin.sym} 8380 -600 0 0 {name=l146 lab=nanobias}
C {lab_pin.sym} 8420 -570 0 1 {name=l147 lab=AVSS}
C {lab_pin.sym} 8420 -600 0 1 {name=l148 lab=AVSS}
T {1:1, 100 nA} 8380 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=Mcasc l=4u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l200 lab=IB_CASC}
C {lab_pin.sym} 1080 -200 0 0 {name=l201 lab=nbias}
C {lab_pin.sym} 1120 -170 0 1 {name=l202 lab=AVSS}
C {lab_pin.sym} 1120 -200 0 1 {name=l203 lab=AVSS}
T {10 uA for the folding cascode gate; no cascode, since that gate sits near 0.24 V at ss_cold} 1160 -210 0 0 0.2 0.2 {}
