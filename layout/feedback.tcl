# device sizes, as in the schematic
set pair_w 0.5
set pair_l 2
set tail_w 1
set tail_l 24
set sink_w 0.5
set sink_l 4
set res_w 0.5
set res_segment_l 25
set res_segments 4
set cap_w 26

proc coord {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [coord $x1] [coord $y1] [coord $x2] [coord $y2]
    paint $layer
}

# a square contact of side 2 * half on its two metals
proc via {type x y {half 0.1}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal2 stub from a pad down or up to a metal3 bus, with its via2
proc stub {x y_from y_bus} {
    if {$y_bus < $y_from} {
        rect metal2 [expr {$x - 0.14}] [expr {$y_bus - 0.15}] [expr {$x + 0.14}] $y_from
    } else {
        rect metal2 [expr {$x - 0.14}] $y_from [expr {$x + 0.14}] [expr {$y_bus + 0.15}]
    }
    via via2 $x $y_bus
}

proc hbus {layer y x1 x2 {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc place {cell x y name {flip 0}} {
    box values [coord $x] [coord $y] [coord $x] [coord $y]
    getcell $cell child 0 0
    if {$flip} { sideways }
    identify $name
    select clear
}

source [file join [file dirname [info script]] labels.tcl]

cellname create feedback
load feedback

set pair [magic::gencell_makecell sg13g2::sg13_lv_pmos w $pair_w l $pair_l nf 1 botc 0]
set tail [magic::gencell_makecell sg13g2::sg13_lv_pmos w $tail_w l $tail_l nf 1 botc 0]
set sink [magic::gencell_makecell sg13g2::sg13_lv_nmos w $sink_w l $sink_l nf 1 topc 0 botc 1]
set res [magic::gencell_makecell sg13g2::rhigh w $res_w l $res_segment_l bar 0 guard 0]
set cap [magic::gencell_makecell sg13g2::cap_cmim w $cap_w l $cap_w]
load feedback

# generator pads: drain and source at -+(l/2 + 0.19), their centres 0.095 below the origin,
# the gate pad's centre w/2 + 0.125 above it (below it with botc)
set pair_pad [expr {$pair_l / 2.0 + 0.19}]
set tail_pad [expr {$tail_l / 2.0 + 0.19}]
set sink_pad [expr {$sink_l / 2.0 + 0.19}]

# bus rows, bottom up
set y_hold 1.3
set y_sink 2.2
set y_avss_low 3.2
set y_in 3.8
set y_avss_high 4.4
set y_common 5.0
set y_pair 6.8
set y_vbl 8.0
set y_out 8.6

# pair row: dummy, MK1, MK2, MK2, MK1, dummy at a 3 um pitch, one orientation
set pair_x0 3.0
set pair_pitch 3.0
set pair_roles {dummy in out out in dummy}
set pair_names {MD1 M1A M2A M2B M1B MD2}
set pair_pad_bottom [expr {$y_pair - $pair_w / 2.0 - 0.065}]
set pair_gate_y [expr {$y_pair + $pair_w / 2.0 + 0.125}]
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$pair_x0 + $k * $pair_pitch}]
    place $pair $x $y_pair [lindex $pair_names $k]
    set drain [expr {$x - $pair_pad}]
    set source [expr {$x + $pair_pad}]
    switch [lindex $pair_roles $k] {
        dummy {
            stub $drain [expr {$pair_pad_bottom + 0.1}] $y_common
            stub $source [expr {$pair_pad_bottom + 0.1}] $y_common
            # gate tied to its source
            rect metal2 [expr {$x + 0.5}] $pair_pad_bottom [expr {$source + 0.14}] [expr {$pair_gate_y + 0.145}]
        }
        in {
            stub $drain [expr {$pair_pad_bottom + 0.1}] $y_in
            stub $source [expr {$pair_pad_bottom + 0.1}] $y_common
            stub $x [expr {$pair_gate_y - 0.1}] $y_vbl
        }
        out {
            stub $drain [expr {$pair_pad_bottom + 0.1}] $y_avss_high
            stub $source [expr {$pair_pad_bottom + 0.1}] $y_common
            stub $x [expr {$pair_gate_y - 0.1}] $y_out
        }
    }
}
set pair_right [expr {$pair_x0 + 5 * $pair_pitch}]

# pair well on the common source, tapped at both ends
rect nwell 0.2 [expr {$y_pair - 0.8}] [expr {$pair_right + 2.8}] [expr {$y_pair + 0.8}]
foreach x_tap [list 0.75 [expr {$pair_right + 2.25}]] {
    rect nsd [expr {$x_tap - 0.3}] [expr {$y_pair - 0.4}] [expr {$x_tap + 0.3}] [expr {$y_pair + 0.4}]
    rect nsc [expr {$x_tap - 0.1}] [expr {$y_pair - 0.3}] [expr {$x_tap + 0.1}] [expr {$y_pair + 0.3}]
    rect metal1 [expr {$x_tap - 0.2}] [expr {$y_pair - 0.38}] [expr {$x_tap + 0.2}] [expr {$y_pair + 0.38}]
    via via1 $x_tap $y_pair
    rect metal2 [expr {$x_tap - 0.14}] [expr {$y_common - 0.15}] [expr {$x_tap + 0.14}] [expr {$y_pair + 0.2}]
    via via2 $x_tap $y_common
}

# sink at IN, gate contact below
set sink_x 10.0
place $sink $sink_x $y_sink M7
stub [expr {$sink_x - $sink_pad}] [expr {$y_sink + 0.1}] $y_in
stub [expr {$sink_x + $sink_pad}] [expr {$y_sink + 0.1}] $y_avss_low
stub $sink_x [expr {$y_sink - $sink_w / 2.0 - 0.05}] $y_hold

# substrate tap on AVSS, joined to both AVSS buses
set x_right 21.65
rect psd 0.4 0.2 [expr {$x_right - 0.4}] 0.7
rect psc 0.5 0.35 [expr {$x_right - 0.5}] 0.55
rect metal1 0.45 0.25 [expr {$x_right - 0.45}] 0.65
foreach x_tap [list 1.3 [expr {$x_right - 1.3}]] {
    via via1 $x_tap 0.45
    rect metal2 [expr {$x_tap - 0.14}] 0.3 [expr {$x_tap + 0.14}] [expr {$y_avss_high + 0.15}]
    via via2 $x_tap $y_avss_low
    via via2 $x_tap $y_avss_high
}

# IN between two AVSS buses
hbus metal3 $y_hold 0 [expr {$sink_x + 0.15}]
hbus metal3 $y_avss_low 0 $x_right
hbus metal3 $y_in 0 [expr {$pair_x0 + 4 * $pair_pitch - $pair_pad + 0.3}]
hbus metal3 $y_avss_high 0 $x_right
hbus metal3 $y_common 0.45 $x_right
hbus metal3 $y_vbl 0 [expr {$pair_right - 2.7}]
hbus metal3 $y_out 0 [expr {$pair_right - 5.7}]

# tail, flipped so that its drain faces the common column; diode above it
set tail_x 14.0
set x_column 27.0
set y_tail 10.6
set y_diode 12.6
set y_avdd 13.8
set y_res_end 14.8
place $tail $tail_x $y_tail M3 1
place $tail $tail_x $y_diode M5
set tail_drain [expr {$tail_x + $tail_pad}]
set tail_source [expr {$tail_x - $tail_pad}]
set diode_drain [expr {$tail_x - $tail_pad}]
set diode_source [expr {$tail_x + $tail_pad}]
set tail_pad_y [expr {$y_tail - 0.095}]
set diode_pad_y [expr {$y_diode - 0.095}]
set tail_gate_y [expr {$y_tail + $tail_w / 2.0 + 0.125}]
set diode_gate_y [expr {$y_diode + $tail_w / 2.0 + 0.125}]

# common column from the tail drain down to the common bus
rect metal2 [expr {$tail_drain - 0.1}] [expr {$tail_pad_y - 0.2}] [expr {$x_column + 0.14}] [expr {$tail_pad_y + 0.2}]
rect metal2 [expr {$x_column - 0.14}] [expr {$y_common - 0.15}] [expr {$x_column + 0.14}] [expr {$tail_pad_y + 0.2}]
via via2 $x_column $y_common
hbus metal3 $y_common [expr {$x_right - 0.1}] [expr {$x_column + 0.15}]

# AVDD well under the tail, the diode and the resistor, tapped at both ends
rect nwell 0.2 9.6 28.2 41.0
set x_avdd_tap 0.75
set x_avdd_tap2 27.6
foreach {x_tap y_tap} [list $x_avdd_tap $tail_pad_y $x_avdd_tap2 $diode_pad_y] {
    rect nsd [expr {$x_tap - 0.3}] [expr {$y_tap - 0.5}] [expr {$x_tap + 0.3}] [expr {$y_tap + 0.5}]
    rect nsc [expr {$x_tap - 0.1}] [expr {$y_tap - 0.4}] [expr {$x_tap + 0.1}] [expr {$y_tap + 0.4}]
    rect metal1 [expr {$x_tap - 0.2}] [expr {$y_tap - 0.48}] [expr {$x_tap + 0.2}] [expr {$y_tap + 0.48}]
    via via1 $x_tap $y_tap
}

# AVDD on metal4 below the capacitor: tail source through the left tap, diode source
# through the right one
rect metal2 [expr {$x_avdd_tap - 0.15}] [expr {$tail_pad_y - 0.2}] [expr {$tail_source + 0.1}] [expr {$tail_pad_y + 0.2}]
via via2 $x_avdd_tap $tail_pad_y
rect metal3 [expr {$x_avdd_tap - 0.15}] [expr {$tail_pad_y - 0.15}] [expr {$x_avdd_tap + 0.15}] [expr {$y_avdd + 0.15}]
via via3 $x_avdd_tap $y_avdd
rect metal2 [expr {$diode_source - 0.1}] [expr {$diode_pad_y - 0.2}] [expr {$x_avdd_tap2 + 0.15}] [expr {$diode_pad_y + 0.2}]
# riser clear of the diode's gate pad
set x_riser [expr {$diode_source + 0.55}]
rect metal2 [expr {$x_riser - 0.14}] [expr {$diode_pad_y - 0.2}] [expr {$x_riser + 0.14}] [expr {$y_avdd + 0.15}]
via via2 $x_riser $y_avdd
via via3 $x_riser $y_avdd
rect metal3 [expr {$x_riser - 0.15}] [expr {$y_avdd - 0.3}] [expr {$x_riser + 0.15}] [expr {$y_avdd + 0.25}]
hbus metal4 $y_avdd 0 [expr {$x_riser + 0.15}]

# diode: gate on its drain, and on to the first resistor segment
rect metal2 [expr {$diode_drain - 0.1}] [expr {$diode_pad_y - 0.2}] [expr {$diode_drain + 0.8}] [expr {$diode_gate_y + 0.145}]
rect metal2 [expr {$diode_drain - 0.1}] [expr {$diode_pad_y - 0.2}] [expr {$diode_drain + 0.37}] [expr {$y_res_end + 0.185}]

# rhigh segments in series, both free ends at the bottom: IB_TAIL on the first, tail_gate on the last
set res_x0 2.0
set res_pitch 1.6
# head pads sit 0.24 um beyond the body
set res_half [expr {$res_segment_l / 2.0 + 0.24}]
set res_y [expr {$y_res_end + $res_half}]
for {set k 0} {$k < $res_segments} {incr k} {
    place $res [expr {$res_x0 + $k * $res_pitch}] $res_y R1_$k
}
for {set k 0} {$k < $res_segments - 1} {incr k} {
    set x1 [expr {$res_x0 + $k * $res_pitch - 0.18}]
    set x2 [expr {$res_x0 + ($k + 1) * $res_pitch + 0.18}]
    if {$k % 2 == 0} {
        set y_joint [expr {$res_y + $res_half}]
    } else {
        set y_joint [expr {$res_y - $res_half}]
    }
    rect metal2 $x1 [expr {$y_joint - 0.185}] $x2 [expr {$y_joint + 0.185}]
}
set res_last [expr {$res_x0 + ($res_segments - 1) * $res_pitch}]

# IB_TAIL port above the AVDD bus
set y_ib [expr {$y_avdd + 0.6}]
via via2 [expr {$diode_drain + 0.13}] $y_ib
hbus metal3 $y_ib 0 [expr {$diode_drain + 0.28}]

# tail_gate: tail gate up to the last segment, across and up into the bottom plate
set x_drop 8.6
via via2 $res_last $tail_gate_y
rect metal3 [expr {$res_last - 0.15}] [expr {$tail_gate_y - 0.15}] [expr {$res_last + 0.15}] [expr {$y_res_end + 0.15}]
rect metal2 [expr {$res_last - 0.18}] [expr {$y_res_end - 0.4}] [expr {$res_last + 0.18}] [expr {$y_res_end + 0.185}]
via via2 $res_last $y_res_end
hbus metal3 $y_res_end [expr {$res_last - 0.15}] [expr {$x_drop + 0.15}]

# capacitor over the resistor, its bottom plate on tail_gate over a metal4 plane on AVDD
# that reaches 1.6 um past the plate. Without the plane, Magic gives the gate plate 3 fF to
# AVSS (either plate, well or not), which cost 0.8 dB of supply rejection at tt
set cap_x 14.0
set cap_y [expr {$y_res_end + 1.0 + $cap_w / 2.0 + 0.6}]
place $cap $cap_x $cap_y C2
set plate_half [expr {$cap_w / 2.0 + 0.6}]
rect metal4 [expr {$cap_x - $plate_half - 1.6}] [expr {$y_avdd - 0.15}] [expr {$cap_x + $plate_half + 1.6}] [expr {$cap_y + $plate_half + 1.6}]
box values [coord [expr {$x_drop - 0.7}]] [coord [expr {$y_res_end - 0.55}]] [coord [expr {$x_drop + 0.7}]] [coord [expr {$y_res_end + 2.6}]]
erase metal4
rect metal4 [expr {$x_drop - 0.3}] [expr {$y_res_end - 0.15}] [expr {$x_drop + 0.3}] [expr {$y_res_end + 2.2}]
via via3 $x_drop $y_res_end
via via4 $x_drop [expr {$y_res_end + 1.9}]
set x_stack 27.0
set y_stack [expr {$y_avdd}]
rect metal4 [expr {$x_riser - 0.15}] [expr {$y_stack - 0.45}] [expr {$x_stack + 0.45}] [expr {$y_stack + 0.45}]
via via4 $x_stack $y_stack 0.2
rect metal5 [expr {$x_stack - 0.6}] [expr {$y_stack - 0.6}] [expr {$x_stack + 0.6}] [expr {$y_stack + 0.6}]
via via5 $x_stack $y_stack 0.45
rect metal6 [expr {$x_stack - 1.6}] [expr {$y_stack - 0.9}] [expr {$x_stack + 0.9}] [expr {$y_res_end + 4.0}]

# ports, in the schematic's order, on the left edge
port_label AVDD metal4 0.1 $y_avdd 1
port_label AVSS metal3 0.1 $y_avss_low 2
port_label IN metal3 0.1 $y_in 3
port_label OUT metal3 0.1 $y_out 4
port_label VBL metal3 0.1 $y_vbl 5
port_label HOLD metal3 0.1 $y_hold 6
port_label IB_TAIL metal3 0.1 $y_ib 7
net_label common metal3 [expr {$x_column - 0.4}] $y_common
net_label tail_gate metal3 [expr {$x_drop - 0.6}] $y_res_end

# the empty start-up cell would be written too
catch {cellname delete (UNNAMED)}
select top cell
writeall force
gds write feedback.gds
puts [exec $::env(PYTHON_EXE) [file dirname [info script]]/resistor_marker.py feedback.gds feedback]
quit -noprompt
