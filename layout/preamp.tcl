# device sizes, as in the schematic: finger width, length, fingers
set input {10 0.35 30}
set input_cascode {10 0.25 10}
set folding_source {16 2 26}
set source_cascode {20 0.5 20}
set source_diode {16 2 6}
set cascode_diode {16 2 1}
set folded_cascode {5 0.3 8}
set sink {5 10 2}
set tracking_diode {2 4 1}
set replica {15 0.3 10}
set bleed {0.15 10 1}

# resistors: 120 um rhigh drawn as two 60 um strips
set res_w 0.5
set rhigh_strip_l 60
set ref_strip_l 61.25
set casc_res_l 47
set vcas_res_l 16

set filter_fold 55
set filter_casc 65
set filter_sink 26
set filter_cascn 36
set filter_cascp 26
set feedback_cap 4.2
# C7's landing and bridge below are drawn for 6 um; at 5 or 7 um they break DRC
set cancel_cap 6

proc coord {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values [coord $xa] [coord $ya] [coord $xb] [coord $yb]
    paint $layer
}

# contacts from metal$from up to metal$to over one box
proc stack {x1 y1 x2 y2 from to} {
    for {set metal $from} {$metal < $to} {incr metal} {
        rect via$metal $x1 $y1 $x2 $y2
    }
}

proc place {cell x y name} {
    load preamp
    box values [coord $x] [coord $y] [coord $x] [coord $y]
    getcell $cell child 0 0
    identify $name
    select clear
}

source [file join [file dirname [info script]] labels.tcl]

# MOS with a guard ring and gate contacts at both ends; the kit's generator centres it on
# (x, y), with columns at a pitch of l + 0.38 um
proc mos {name type size x y {extra {}}} {
    global geometry
    lassign $size w l nf
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf guard 1 topc 1 botc 1 {*}$extra]
    place $cell $x $y $name
    set geometry($name) [list $x $y $w $l $nf [expr {$l + 0.38}]]
}

proc column {name k} {
    lassign $::geometry($name) x y w l nf p
    return [expr {$x + ($k - $nf / 2.0) * $p}]
}

proc gate {name i} {
    lassign $::geometry($name) x y w l nf p
    return [expr {$x + ($i + 0.5 - $nf / 2.0) * $p}]
}

# inner and outer edge of the guard ring's sides, from the centre
proc ring_side {name} {
    lassign $::geometry($name) x y w l nf p
    set diffusion [expr {$nf * $p / 2.0 + 0.15}]
    return [list [expr {$diffusion + 0.28}] [expr {$diffusion + 0.44}]]
}

# metal1 and metal2 across the gate pads of both rows; the metal2 bar keeps 0.21 um from the
# source and drain strips, which reach 0.03 um from the diffusion's end where l >= 0.5
proc gate_bars {name first last} {
    lassign $::geometry($name) x y w l nf p
    set x1 [expr {[gate $name $first] - 0.105}]
    set x2 [expr {[gate $name $last] + 0.105}]
    set h [expr {$w / 2.0}]
    foreach side {1 -1} {
        rect metal1 $x1 [expr {$y + $side * ($h + 0.115)}] $x2 [expr {$y + $side * ($h + 0.325)}]
        rect metal2 $x1 [expr {$y + $side * ($h + 0.18)}] $x2 [expr {$y + $side * ($h + 0.38)}]
    }
}

# metal2 from the top (side 1) or bottom (side -1) gate bar out through the ring, ending in a
# via2 under a metal3 pad at y_end
proc gate_exit {name x1 x2 side y_end} {
    lassign $::geometry($name) x y w l nf p
    set start [expr {$y + $side * ($w / 2.0 + 0.2)}]
    rect metal2 $x1 $start $x2 $y_end
    set inner [expr {$y_end - $side * 0.6}]
    rect via2 $x1 $inner $x2 $y_end
}

# via2 on the listed source/drain columns, under a metal3 strap
proc strap {name columns y1 y2 {x1 ""} {x2 ""}} {
    set xs {}
    foreach k $columns {
        set c [column $name $k]
        lappend xs $c
        rect via2 [expr {$c - 0.1}] $y1 [expr {$c + 0.1}] $y2
    }
    if {$x1 eq ""} { set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] }
    if {$x2 eq ""} { set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] }
    rect metal3 $x1 $y1 $x2 $y2
}

# metal1 tab on the outside of a ring side, with via1 and via2 up to metal3
proc ring_tab {name side y1 y2} {
    lassign $::geometry($name) x y w l nf p
    lassign [ring_side $name] inner outer
    set near [expr {$x + $side * $inner}]
    set far [expr {$x + $side * ($outer + 1.3)}]
    rect metal1 $near $y1 $far $y2
    set via_near [expr {$x + $side * ($outer + 0.5)}]
    set via_far [expr {$x + $side * ($outer + 1.1)}]
    stack $via_near [expr {$y1 + 0.1}] $via_far [expr {$y2 - 0.1}] 1 3
    rect metal3 [expr {$x + $side * ($inner - 0.5)}] $y1 $far $y2
}

# resistor pads: metal2 squares at y +- (l/2 + 0.24) from the strip's centre
proc pad_y {yc l end} { return [expr {$yc + $end * ($l / 2.0 + 0.24)}] }

proc pad_via {x y to} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    stack [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 2 $to
    if {$to >= 3} { rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] }
    if {$to >= 4} { rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] }
}

proc join_pads {x1 x2 y} {
    rect metal2 [expr {$x1 - 0.18}] [expr {$y - 0.185}] [expr {$x2 + 0.18}] [expr {$y + 0.185}]
}

# MIM top plate to a metal5 island beside the bottom plate: a TopMetal1 tab, TopVia1 and
# Via4 down to metal4 at via_x; the island keeps 0.6 um from the plate and Via4 0.81 um from
# the MIM
proc top_plate_landing {x1 y1 x2 y2 island_x1 island_x2 via_x} {
    rect metal6 $x1 $y1 $x2 $y2
    rect metal5 $island_x1 $y1 $island_x2 $y2
    set ym [expr {($y1 + $y2) / 2.0}]
    set xm [expr {($island_x1 + $island_x2) / 2.0}]
    rect via5 [expr {$xm - 0.5}] [expr {$ym - 0.5}] [expr {$xm + 0.5}] [expr {$ym + 0.5}]
    rect via4 [expr {$via_x - 0.3}] [expr {$ym - 0.3}] [expr {$via_x + 0.3}] [expr {$ym + 0.3}]
    rect metal4 [expr {$via_x - 0.4}] [expr {$ym - 0.4}] [expr {$via_x + 0.4}] [expr {$ym + 0.4}]
}

cellname create preamp
load preamp

# devices, each in its own guard ring; M1 has a dummy finger at each end. In M1, M2, M6, M4
# and M3 the source and drain strips take metal2 only at opposite ends, under their straps,
# so that fold and fold_source do not run side by side along the fingers (the generator's
# even columns are its drains).
mos M1 nmos [list [lindex $input 0] [lindex $input 1] [expr {[lindex $input 2] + 2}]] 0 0 {viadrn -30 viasrc +30}
mos M2 nmos $input_cascode -8 17 {viadrn +30 viasrc -30}
mos M6 pmos $folded_cascode 3.5 17 {viadrn -30 viasrc +30}
mos M7 nmos $sink 21.5 17
mos M8 nmos $sink 45.5 17
# narrow device: the generator's full-width gate metal comes within 0.16 um of its pads
mos M10 nmos $bleed 64 17 {polycov 80 viagate 0}
mos M4 pmos $source_cascode -3 40 {viadrn -25 viasrc +25}
mos M5 pmos $source_diode -26 40
mos M11 pmos $cascode_diode -40 40
mos M9 pmos $replica 21 40
mos M3 pmos $folding_source -3 62 {viadrn -25 viasrc +25}

set rhigh_strip [magic::gencell_makecell sg13g2::rhigh w $res_w l $rhigh_strip_l bar 0 guard 0]
set ref_strip [magic::gencell_makecell sg13g2::rppd w $res_w l $ref_strip_l bar 0 guard 0]
set casc_res [magic::gencell_makecell sg13g2::rppd w $res_w l $casc_res_l bar 0 guard 0]
set vcas_res [magic::gencell_makecell sg13g2::rppd w $res_w l $vcas_res_l bar 0 guard 0]
set cap_fold [magic::gencell_makecell sg13g2::cap_cmim w $filter_fold l $filter_fold]
set cap_casc [magic::gencell_makecell sg13g2::cap_cmim w $filter_casc l $filter_casc]
set cap_sink [magic::gencell_makecell sg13g2::cap_cmim w $filter_sink l $filter_sink]
set cap_cascn [magic::gencell_makecell sg13g2::cap_cmim w $filter_cascn l $filter_cascn]
set cap_cascp [magic::gencell_makecell sg13g2::cap_cmim w $filter_cascp l $filter_cascp]
set cap_feedback [magic::gencell_makecell sg13g2::cap_cmim w $feedback_cap l $feedback_cap]
set cap_cancel [magic::gencell_makecell sg13g2::cap_cmim w $cancel_cap l $cancel_cap]
load preamp

# M1: even columns are drain1, the rest AVSS, the outer two tied to the ring; gates 1 to 30
# are IN, the end ones dummies
set m1_drains {}
set m1_sources {}
for {set k 1} {$k < 32} {incr k} {
    if {$k % 2} { lappend m1_sources $k } else { lappend m1_drains $k }
}
gate_bars M1 1 30
foreach i {0 31} {
    set g [gate M1 $i]
    foreach side {1 -1} {
        rect metal1 [expr {$g - 0.105}] [expr {$side * 5.115}] [expr {$g + 0.105}] [expr {$side * 5.6}]
        rect metal2 [expr {$g - 0.105}] [expr {$side * 5.075}] [expr {$g + 0.105}] [expr {$side * 5.8}]
    }
}
strap M1 $m1_sources -4.0 -3.2 -13.6 13.6
foreach side {1 -1} {
    rect metal1 [expr {$side * 11.6}] -1.0 [expr {$side * 12.2}] 1.0
}
ring_tab M1 -1 -4.0 -3.2
ring_tab M1 1 -4.0 -3.2
strap M1 $m1_drains 3.2 4.0 -14.4

# IN: metal2 down from the bottom gate bar to Cf's bottom plate, over an AVSS plane with AVSS
# walls beside it
rect metal2 -1.2 -5.2 1.2 -7.8
stack -0.5 -7.8 0.5 -6.8 2 5
rect metal3 -0.6 -7.9 0.6 -6.7
rect metal4 -0.6 -7.9 0.6 -6.7
rect metal5 -0.7 -8.6 0.7 -6.6
place $cap_feedback 0 -11 C6
# the plane joins the ring through narrow stubs, as a wide plane would need 0.22 um from the
# gate bar along the ring (M1.e)
rect metal1 -4.5 -15.5 4.5 -5.95
foreach x {-3.5 3.5} {
    rect metal1 [expr {$x - 0.1}] -6.0 [expr {$x + 0.1}] -5.6
}
foreach side {1 -1} {
    stack [expr {$side * 1.9}] -8.2 [expr {$side * 2.5}] -6.2 1 3
}
rect metal6 -1.8 -12.8 1.8 -9.2

# drain1 up the left side to M2
rect metal3 -14.4 3.2 -13.6 13.2

# M2: even columns drain1, odd columns fold
set m2_even {0 2 4 6 8 10}
set m2_odd {1 3 5 7 9}
gate_bars M2 0 9
strap M2 $m2_even 12.4 13.2 -14.4
strap M2 $m2_odd 20.8 21.6 "" -1.6
gate_exit M2 -8.3 -7.7 1 24.6

# M6: even columns and its well on fold, odd columns OUT
gate_bars M6 0 7
strap M6 {0 2 4 6 8} 18.4 19.1 -2.4
ring_tab M6 -1 18.4 19.1
gate_exit M6 3.2 3.8 1 26.0

# fold: one metal4 riser from M6 and M2 to M4
rect metal4 -2.4 18.3 -1.6 31.4
foreach y {18.45 20.9 30.6} {
    rect via3 -2.3 $y -1.7 [expr {$y + 0.6}]
}

# M7 and M8: long sinks, columns 0 and 2 on AVSS
gate_bars M7 0 1
strap M7 {0 2} 18.4 19.1 "" 33.6
ring_tab M7 1 18.4 19.1
gate_exit M7 16.0 16.6 1 27.4
strap M6 {1 3 5 7} 15.0 15.7 "" 21.8
rect via2 21.4 15.0 21.6 15.7

gate_bars M8 0 1
strap M8 {0 2} 15.0 15.7 "" 57.6
ring_tab M8 1 15.0 15.7
strap M8 {1} 18.4 19.1 45.2 45.8
gate_exit M8 45.2 45.8 1 20.6
rect metal3 45.2 18.4 45.8 20.6
rect via3 45.3 20.0 45.7 20.5
rect metal4 45.2 19.9 45.8 28.8
rect via3 45.3 28.3 45.7 28.7

# M10: drain on the left to casc_p, source on the right to the ring
rect metal1 69.2 16.9 69.75 17.1
rect metal1 58.63 16.59 58.88 17.41
rect metal2 58.68 16.6 58.88 17.4
rect metal2 69.12 16.6 69.32 17.4
rect via2 58.68 16.7 58.88 17.3
rect metal3 58.4 16.6 59.0 17.4
rect via3 58.5 16.7 58.9 17.3
rect metal4 58.4 16.6 59.0 33.6
rect via3 58.5 32.9 58.9 33.5
rect metal1 63.5 17.2 64.5 17.41
rect via1 63.8 17.205 64.2 17.405
rect metal2 63.7 17.2 64.3 27.4
rect via2 63.7 26.8 64.3 27.4

# AVSS: metal1 bus below row two, with stubs to every nMOS ring
rect metal1 -13.0 8.6 130.0 9.4
rect metal1 6.0 5.55 6.8 8.7
rect metal1 -10.5 9.3 -9.7 11.41
rect metal1 13.0 9.3 13.8 13.95
rect metal1 37.0 9.3 37.8 13.95
rect metal1 60.0 9.3 60.8 16.35

# lanes between the rows: cascn_f, casc_p_f, sink_gate_f, IB_SINK
rect metal3 -8.3 24.0 107.0 24.6
rect metal3 3.2 25.4 105.8 26.0
rect metal3 16.0 26.8 104.6 27.4
rect metal3 45.2 28.2 101.3 28.8

# M4: odd columns fold, even columns fold_source; its gate is IB_CASC
set m4_odd {}
set m4_even {}
for {set k 0} {$k <= 20} {incr k} {
    if {$k % 2} { lappend m4_odd $k } else { lappend m4_even $k }
}
gate_bars M4 0 19
strap M4 $m4_odd 30.5 31.3
strap M4 $m4_even 48.6 49.4
set g [gate M4 0]
gate_exit M4 [expr {$g - 0.3}] [expr {$g + 0.3}] 1 52.4
rect metal3 -43.4 51.6 [expr {$g + 0.3}] 52.4

# AVDD rings: M11, M5 and M4 side by side, M4 to M3 above
rect metal1 -38.35 39.6 -33.6 40.4
rect metal1 -18.4 39.6 -12.3 40.4
rect metal1 -6.0 50.55 -5.2 53.45

# M5 and M11: AVDD sources on one strap, the diodes' drains and gates
gate_bars M5 0 5
gate_bars M11 0 0
strap M11 {0} 32.4 33.2 -41.5
strap M5 {0 2 4 6} 32.4 33.2 -41.5
ring_tab M5 1 32.4 33.2
strap M5 {1 3 5} 44.4 45.2 -49.3
gate_exit M5 -27.5 -26.9 1 49.8
rect metal3 -27.5 44.4 -26.9 49.8
strap M11 {1} 46.6 47.4 -46.3
gate_exit M11 -39.6 -39.0 1 49.8
rect metal3 -39.6 46.6 -39.0 49.8

# M9: VBL on even columns and the well, casc_p on odd columns and the gate
gate_bars M9 0 9
strap M9 {1 3 5 7 9} 32.8 33.6 "" 96.1
gate_exit M9 20.7 21.3 -1 30.4
rect metal3 20.7 30.4 21.3 33.6
strap M9 {0 2 4 6 8 10} 46.0 46.8
ring_tab M9 1 46.0 46.8

# M3: odd columns fold_source, even columns AVDD
set m3_odd {}
set m3_even {}
for {set k 0} {$k <= 26} {incr k} {
    if {$k % 2} { lappend m3_odd $k } else { lappend m3_even $k }
}
# M3's pads are long enough alone: one metal1 bar on the top row joins its gates
rect metal1 [expr {[gate M3 0] - 0.105}] 70.115 [expr {[gate M3 25] + 0.105}] 70.325
strap M3 $m3_odd 54.4 55.2
strap M3 $m3_even 68.6 69.4 "" 31.2
ring_tab M3 -1 68.6 69.4
ring_tab M3 1 68.6 69.4
foreach x {-9.0 1.0} {
    rect metal4 $x 48.6 [expr {$x + 0.8}] 55.2
    rect via3 [expr {$x + 0.2}] 48.7 [expr {$x + 0.6}] 49.3
    rect via3 [expr {$x + 0.2}] 54.5 [expr {$x + 0.6}] 55.1
}
# M3's gate leaves on metal3 from a via2 on its first pad, under metal2 AVDD shields laid over
# the ring's rows: the gate metal's fringe otherwise reaches the substrate in the extraction
set g [gate M3 0]
rect via2 [expr {$g - 0.3}] 70.12 [expr {$g + 0.3}] 70.32
rect metal3 [expr {$g - 0.3}] 70.1 [expr {$g + 0.3}] 72.6
rect metal3 -55.5 72.0 [expr {$g + 0.3}] 72.6
foreach {y1 y2} {70.59 70.9 53.1 53.41} {
    rect metal2 -35.63 $y1 29.63 $y2
}
foreach x {-35.63 29.03} {
    rect metal2 $x 53.1 [expr {$x + 0.6}] 70.9
}

# AVDD wells joined under and around M3, M4, M5 and M11, 1.8 um clear of M9's well on VBL
rect nwell -42.0 48.0 14.8 81.0
rect nwell 14.8 50.9 40.0 81.0
rect nwell 6.7 29.0 14.8 48.1
rect nwell -18.0 29.0 -12.7 51.0
rect nwell -37.9 31.0 -34.0 49.1

# AVDD riser from M3's strap to the bottom plates
stack 30.2 68.7 31.0 69.3 3 5
rect metal4 30.0 68.6 31.2 69.4
rect metal5 30.0 68.6 31.2 89.0

# left bank: R1, and R2 as two strips joined at the top, with both ends on M3's gate line:
# fold_gate_f (R2B) takes a via2 there, IB_FOLD (R2A) comes up on metal2 beneath the line
set y_left 72.3
set yc [expr {$y_left + $rhigh_strip_l / 2.0 + 0.24}]
place $rhigh_strip -49.0 $yc R2A
place $rhigh_strip -51.5 $yc R2B
join_pads -51.5 -49.0 [pad_y $yc $rhigh_strip_l 1]
pad_via -51.5 $y_left 3
rect metal2 -49.2 44.4 -48.8 [expr {$y_left + 0.2}]
rect via2 -49.2 44.6 -48.8 45.0
set yc [expr {47.0 + $casc_res_l / 2.0 + 0.24}]
place $casc_res -46.0 $yc R1
pad_via -46.0 [pad_y $yc $casc_res_l -1] 3
set r1_top [pad_y $yc $casc_res_l 1]
pad_via -46.0 $r1_top 3
rect metal3 -46.3 [expr {$r1_top - 0.35}] -42.6 [expr {$r1_top + 0.35}]

# R1 and R2 sit in an n-well on AVDD, their bodies in the schematic, tapped below them and
# tied to M11's ring. The well spreads under C1, the IB_CASC spine and M3's gate line too, as
# M3's gate must follow AVDD: the 17 fF that the first extraction gave from fold_gate_f to the
# substrate cost 11 dB of supply rejection at 1 MHz.
rect nwell -125.0 30.0 -41.9 141.0
rect nwell -42.0 37.4 -40.0 113.0
rect nwell -57.6 63.0 -34.0 81.0
rect nsubdiff -52.2 38.2 -45.2 39.6
rect nsubdiffcont -52.0 38.4 -45.4 39.4
rect metal1 -52.0 38.5 -41.7 39.3

# IB_CASC spine up the left side to C2's top plates
rect metal4 -43.4 51.6 -42.6 95.0
rect via3 -43.2 51.8 -42.8 52.2
rect via3 -43.2 [expr {$r1_top - 0.25}] -42.8 [expr {$r1_top + 0.25}]

# C1 at the end of M3's gate line, its bottom plate to C2A's by a metal5 bridge
set c1_x -85.7
place $cap_fold $c1_x 75 C1
# AVDD metal5 skirt beyond C1's bottom plate, and a TopMetal1 ring on AVDD around its top
# plate, open where the top plate's tab leaves: without the ring the extraction puts 4.4 fF
# from the top plate's fringe on the substrate
rect metal5 [expr {$c1_x - 32.0}] 43.0 [expr {$c1_x + 28.1}] 107.0
set ring_in [expr {27.3 + 1.64}]
set ring_out [expr {$ring_in + 1.64}]
rect metal6 [expr {$c1_x - $ring_out}] [expr {75 - $ring_out}] [expr {$c1_x + $ring_out}] [expr {75 - $ring_in}]
rect metal6 [expr {$c1_x - $ring_out}] [expr {75 + $ring_in}] [expr {$c1_x + $ring_out}] [expr {75 + $ring_out}]
rect metal6 [expr {$c1_x - $ring_out}] [expr {75 - $ring_out}] [expr {$c1_x - $ring_in}] [expr {75 + $ring_out}]
rect metal6 [expr {$c1_x + $ring_in}] [expr {75 - $ring_out}] [expr {$c1_x + $ring_out}] 69.16
rect metal6 [expr {$c1_x + $ring_in}] 75.44 [expr {$c1_x + $ring_out}] [expr {75 + $ring_out}]
set x_ring [expr {$c1_x - ($ring_in + $ring_out) / 2.0}]
rect via5 [expr {$x_ring - 0.5}] 74.5 [expr {$x_ring + 0.5}] 75.5
top_plate_landing [expr {$c1_x + 27.0}] 70.8 -54.1 73.8 -56.3 -54.1 -55.1
rect via3 -55.3 72.1 -54.9 72.5
rect metal5 -58.0 99.0 -39.5 102.5

# C2: four squares, top plates joined on TopMetal1, bottom plates on metal5
set c2_left -6.9
set c2_right 61.3
set c2_low 121.1
set c2_high 189.3
place $cap_casc $c2_left $c2_low C2A
place $cap_casc $c2_right $c2_low C2B
place $cap_casc $c2_left $c2_high C2C
place $cap_casc $c2_right $c2_high C2D
rect metal6 25.0 115.0 29.4 125.0
rect metal6 25.0 183.0 29.4 193.0
rect metal6 -12.0 153.0 -2.0 157.4
rect metal6 56.0 153.0 66.0 157.4
rect metal5 25.8 100.0 28.6 104.0
rect metal5 25.8 168.0 28.6 172.0
rect metal5 -30.0 153.8 -20.0 156.6
rect metal5 80.0 153.8 90.0 156.6
top_plate_landing -39.0 89.5 -43.6 92.5 -43.6 -41.0 -43.0

# right bank: R6, R4, R5, R7 and R3, bottoms on one row
set y_bank 21.0
set yc_rhigh [expr {$y_bank + $rhigh_strip_l / 2.0 + 0.24}]
set yc_ref [expr {$y_bank + $ref_strip_l / 2.0 + 0.24}]
set yc_vcas [expr {$y_bank + $vcas_res_l / 2.0 + 0.24}]
set top_rhigh [pad_y $yc_rhigh $rhigh_strip_l 1]
set top_ref [pad_y $yc_ref $ref_strip_l 1]
set top_vcas [pad_y $yc_vcas $vcas_res_l 1]
place $rhigh_strip 75.0 $yc_rhigh R6A
place $rhigh_strip 77.6 $yc_rhigh R6B
place $vcas_res 80.2 $yc_vcas R4
place $ref_strip 82.8 $yc_ref R5
place $rhigh_strip 93.2 $yc_rhigh R7A
place $rhigh_strip 95.8 $yc_rhigh R7B
place $rhigh_strip 98.4 $yc_rhigh R3A
place $rhigh_strip 101.0 $yc_rhigh R3B
join_pads 75.0 77.6 $top_rhigh
join_pads 93.2 95.8 $top_rhigh
join_pads 98.4 101.0 $top_rhigh
join_pads 80.2 82.8 $y_bank

# bank ends to the lanes on metal4
foreach {x y_lane} {75.0 24.6 93.2 26.0 98.4 27.4 101.0 28.8} {
    pad_via $x $y_bank 4
    rect metal4 [expr {$x - 0.3}] [expr {$y_bank - 0.3}] [expr {$x + 0.3}] $y_lane
    rect via3 [expr {$x - 0.2}] [expr {$y_lane - 0.5}] [expr {$x + 0.2}] [expr {$y_lane - 0.1}]
}
pad_via 95.8 $y_bank 4
rect metal4 95.5 [expr {$y_bank - 0.3}] 96.1 33.6
rect via3 95.6 32.9 96.0 33.5

# IB_VCAS: R6B's foot to R4's head
pad_via 77.6 $y_bank 4
rect metal4 77.3 [expr {$y_bank - 0.3}] 77.9 [expr {$top_vcas + 0.3}]
rect via3 77.4 [expr {$top_vcas - 0.2}] 77.8 [expr {$top_vcas + 0.2}]
pad_via 80.2 $top_vcas 3
rect metal3 77.3 [expr {$top_vcas - 0.3}] 80.5 [expr {$top_vcas + 0.3}]

# tracking: M12 beside R5's head, its source and ring on the AVSS bus
mos M12 nmos $tracking_diode 88.0 79.0
set drain [column M12 0]
join_pads 82.8 $drain $top_ref
rect metal2 [expr {$drain - 0.1}] 79.8 [expr {$drain + 0.39}] $top_ref
rect metal1 90.04 78.07 90.78 79.93
rect metal1 90.4 9.0 90.8 77.5

# C3, C5 and C4 right of the bank, above the lanes
place $cap_sink 121.6 44.6 C3
place $cap_cascp 121.6 74.6 C5
place $cap_cascn 126.6 109.6 C4
top_plate_landing 109.0 33.0 103.8 35.5 103.8 107.2 104.3
top_plate_landing 109.0 63.0 103.8 65.5 103.8 107.2 105.5
top_plate_landing 109.0 93.0 103.8 95.5 103.8 107.2 106.7
rect metal4 104.0 26.8 104.6 34.6
rect via3 104.1 26.9 104.5 27.3
rect metal4 105.2 25.4 105.8 64.6
rect via3 105.3 25.5 105.7 25.9
rect metal4 106.4 24.0 107.0 94.6
rect via3 106.5 24.1 106.9 24.5

# C7 right of C2B, its bottom plate joined to C2B's on metal5 and its top plate to C3's riser
place $cap_cancel 99.6 100.0 C7
rect metal5 94.0 98.5 96.4 101.5
top_plate_landing 102.2 98.75 106.0 101.25 104.0 106.0 104.3
rect metal4 104.0 34.6 104.6 100.4

# AVSS up to the caps' bottom plates
stack 125.2 8.7 126.8 9.3 1 5
rect metal5 125.0 8.6 127.0 32.0
rect metal5 118.0 57.0 122.0 62.0
rect metal5 118.0 87.0 122.0 92.0

# ports, in the schematic's order
port_label AVDD metal5 30.6 80.0 1
port_label AVSS metal1 20.0 9.0 2
port_label IN metal2 0.0 -7.0 3
port_label OUT metal3 8.0 15.35 4
port_label FB metal6 0.0 -11.0 5
port_label VBL metal3 [expr {21 + [lindex [ring_side M9] 1] + 1.0}] 46.4 6
port_label IB_FOLD metal3 -35.0 44.8 7
port_label IB_CASC metal4 -43.0 70.0 8
port_label IB_SINK metal3 70.0 28.5 9
port_label IB_VCAS metal3 79.0 $top_vcas 10
net_label fold metal4 -2.0 25.0
net_label fold_source metal3 0.0 49.0

# the empty start-up cell would be written too
catch {cellname delete (UNNAMED)}
select top cell
writeall force
gds write preamp.gds
puts [exec $::env(PYTHON_EXE) [file dirname [info script]]/resistor_marker.py preamp.gds preamp]
quit -noprompt
