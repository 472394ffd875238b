# device sizes, as in the schematic: finger width, length, fingers
set diode {1 2 10}
set tail {1 2 1}
set vbl_half {0.51 8 1}
set out_half {0.5 8 1}
set cascode {0.2 10 1}
set mirror {4 10 1}
set replica {0.5 4 10}
set trim {0.5 6 1}
set switch {0.3 2 1}
set discharge {0.15 10 1}
set hold_cap {46 47}
set release_cap {36 36}

set top holder
cellname create $top
load $top
set vias {}

proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }
proc coord {value} { return [format %.3fum [snap $value]] }

proc rect {layer x1 y1 x2 y2} {
    box values [coord [expr {min($x1, $x2)}]] [coord [expr {min($y1, $y2)}]] \
        [coord [expr {max($x1, $x2)}]] [coord [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# vias go in last, so that no wire paints over a cut; lower 0 lands on a kit pad
proc via {level x y {lower 0.4} {upper 0.4}} { lappend ::vias [list $level $x $y $lower $upper] }

proc stack {from to x y {size 0.4}} {
    for {set level $from} {$level < $to} {incr level} { via $level $x $y $size $size }
}

proc paint_vias {} {
    foreach item $::vias {
        lassign $item level x y lower upper
        if {$lower > 0} {
            set h [expr {$lower / 2.0}]
            rect metal$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
        set h [expr {$upper / 2.0}]
        rect metal[expr {$level + 1}] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    foreach item $::vias {
        lassign $item level x y
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc extent {cell layer} {
    load $cell
    box values -300um -300um 300um 300um
    select clear
    select area $layer
    set result [select bbox]
    select clear
    return $result
}

# a generated MOS, gate contacts above (side 1) or below (-1), with its measured geometry
proc device {type size side args} {
    lassign $size w l nf
    set contacts [expr {$side > 0 ? "topc 1 botc 0" : "topc 0 botc 1"}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf {*}$contacts {*}$args]
    set contact [expr {$type eq "pmos" ? "pdiffc" : "ndiffc"}]
    lassign [extent $cell $contact] cx1 cy1 cx2 cy2
    lassign [extent $cell metal2] - my1 - my2
    set centre [expr {($cy1 + $cy2) / 2.0}]
    set first [expr {$cx1 + 0.08}]
    set pitch [expr {($cx2 - $cx1 - 0.16) / $nf}]
    set gate [expr {$side > 0 ? $my2 - $centre : $centre - $my1}]
    load $::top
    return [dict create cell $cell first $first pitch $pitch centre $centre gate $gate \
        side $side nf $nf]
}

# first contact column at x, contacts centred on y; returns the contact columns
proc place {device x y name} {
    set ox [expr {$x - [dict get $device first]}]
    set oy [expr {$y - [dict get $device centre]}]
    box values [coord $ox] [coord $oy] [coord $ox] [coord $oy]
    getcell [dict get $device cell] child 0 0
    identify $name
    select clear
    set columns {}
    for {set k 0} {$k <= [dict get $device nf]} {incr k} {
        lappend columns [expr {$x + $k * [dict get $device pitch]}]
    }
    return $columns
}

# metal2 over a row's gate strips, clear of the pads
proc gate_bar {device y x1 x2 clear {extra 0.2}} {
    set side [dict get $device side]
    set inner [expr {$y + $side * $clear}]
    set outer [expr {$y + $side * ([dict get $device gate] + $extra)}]
    rect metal2 $x1 $inner $x2 $outer
    return [expr {($inner + $outer) / 2.0}]
}

# pad up to its gate bar, widened to join the gate strips it passes
proc riser {device x y y_bar {from ""}} {
    set side [dict get $device side]
    vwire metal2 $x $y $y_bar 0.2
    set strip [expr {$y + $side * ([dict get $device gate] - 0.29)}]
    if {$from ne ""} { set strip $from }
    rect metal2 [expr {$x - 0.35}] $strip [expr {$x + 0.35}] $y_bar
}

# least-area tab beside a stack
proc tab {x y direction metals} {
    foreach metal $metals {
        rect $metal [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + $direction * 0.5}]
    }
}

proc pad {x y1 y2} { rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }

proc substrate_tap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect psc [expr {$x1 + 0.15}] [expr {$y - 0.1}] [expr {$x2 - 0.15}] [expr {$y + 0.1}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
}

proc well_tap {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect nsc [expr {$x1 + 0.15}] [expr {$y - 0.1}] [expr {$x2 - 0.15}] [expr {$y + 0.1}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
}

source [file join [file dirname [info script]] labels.tcl]

# two chains zigzag through a pair of rows, one starting in each row, so that every row
# and column alternates between them; at each inner column boundary one crosses down on
# metal2 and the other up on metal1
proc zlinks {xs y_top y_bottom offset vias} {
    set y_mid [expr {($y_top + $y_bottom) / 2.0}]
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set boundary [expr {([lindex $xs [expr {$k - 1}]] + [lindex $xs $k]) / 2.0}]
        set left [expr {$boundary - $offset}]
        set right [expr {$boundary + $offset}]
        vwire metal2 $left $y_top $y_mid 0.2
        hwire metal2 $y_mid $left $right 0.2
        vwire metal2 $right $y_mid $y_bottom 0.2
        vwire metal1 $left $y_bottom $y_mid 0.3
        hwire metal1 $y_mid $left $right 0.2
        vwire metal1 $right $y_mid $y_top 0.3
        if {$vias} {
            via 1 $left $y_top 0.3 0.3
            via 1 $right $y_bottom 0.3 0.3
        }
    }
}

set mirror_top [device nmos $mirror 1]
set mirror_bottom [device nmos $mirror -1]
# the full gate contact of a narrow device comes within 0.16 um of its pads
set narrow {polycov 80 viagate 80 viasrc 0 viadrn 0}
set cascode_top [device nmos $cascode 1 {*}$narrow]
set cascode_bottom [device nmos $cascode -1 {*}$narrow]
set discharge_row [device nmos $discharge 1 {*}$narrow]
set replica_top [device nmos $replica 1]
set replica_bottom [device nmos $replica -1]
set trim_row [device nmos $trim 1 viasrc 0 viadrn 0]
set switch_row [device nmos $switch 1 viasrc 0 viadrn 0]
set diode_row [device pmos $diode 1]
set tail_row [device pmos $tail -1]
set vbl_row [device pmos $vbl_half -1]
set out_row [device pmos $out_half 1]
set hold_cell [magic::gencell_makecell sg13g2::cap_cmim w [lindex $hold_cap 0] l [lindex $hold_cap 1]]
set release_cell [magic::gencell_makecell sg13g2::cap_cmim w [lindex $release_cap 0] l [lindex $release_cap 1]]
load $top

set x_start 4.0
set column_pitch 10.98
set columns {}
for {set k 0} {$k < 4} {incr k} { lappend columns [expr {$x_start + ($k + 0.5) * $column_pitch}] }
set x_right [expr {$x_start + 4 * $column_pitch}]
set x_hold 1.2
set x_left 0.2

# tail bias in an AVDD well
set y_diode 100.0
set y_avdd [expr {$y_diode - 1.25}]
set y_tail [expr {$y_avdd - 1.25}]
set diode_x 14.0
set diode_pads [place $diode_row $diode_x $y_diode MD]
set tail_pads [place $tail_row $diode_x $y_tail MT1]
set step [dict get $tail_row pitch]
for {set k 1} {$k < 10} {incr k} {
    place $tail_row [expr {$diode_x + $k * $step}] $y_tail MT[expr {$k + 1}]
}
set tail_start $diode_x
set tail_end [expr {$diode_x + 10 * $step}]
set diode_end [lindex $diode_pads end]

# IB_HOLD gate bars
set diode_bar [gate_bar $diode_row $y_diode [expr {$diode_x - 0.3}] [expr {$diode_end + 0.3}] 0.72]
set tail_bar [gate_bar $tail_row $y_tail [expr {$tail_start + 0.6}] [expr {$tail_end - 0.6}] 0.72]
set x_ib_hold [expr {$diode_x - 1.0}]
vwire metal3 $x_ib_hold $tail_bar $diode_bar
hwire metal2 $diode_bar $x_left $diode_x 0.3
hwire metal2 $tail_bar $x_ib_hold [expr {$tail_start + 0.8}] 0.3
stack 2 3 $x_ib_hold $diode_bar
stack 2 3 $x_ib_hold $tail_bar

set k 0
foreach x $diode_pads {
    if {$k % 2} {
        riser $diode_row $x $y_diode $diode_bar
    } else {
        vwire metal2 $x $y_diode $y_avdd 0.2
    }
    incr k
}
well_tap [expr {$diode_x - 0.6}] [expr {$diode_end + 0.6}] $y_avdd
hwire metal2 $y_avdd $x_left [expr {$diode_end + 0.4}] 0.4
foreach x [list [expr {$diode_x - 0.3}] [expr {$diode_x + 6.0}] [expr {$diode_x + 13.0}] [expr {$diode_end + 0.3}]] {
    via 1 $x $y_avdd
}
vwire metal2 $tail_start $y_tail $y_avdd 0.2
rect nwell [expr {$diode_x - 1.2}] [expr {$y_tail - 0.95}] [expr {$diode_end + 1.2}] [expr {$y_diode + 0.95}]

# input pair, ABBA: MP1 and MP2 each as two parallel halves, which LVS merges. Cells of two
# widths cannot share a contact, so MP1's halves stand apart
set y_tail_bus [expr {$y_tail - 3.3}]
set y_pair [expr {$y_tail_bus - 1.3}]
set pair_step [dict get $vbl_row pitch]
set x_cascode_left 13.5
set x_mp1_tail_left [expr {$x_cascode_left + $pair_step}]
set x_mp2_tail_left [expr {$x_mp1_tail_left + 0.6}]
set x_hold_drain [expr {$x_mp2_tail_left + $pair_step}]
set x_mp2_tail_right [expr {$x_hold_drain + $pair_step}]
set x_mp1_tail_right [expr {$x_mp2_tail_right + 0.6}]
set x_cascode_right [expr {$x_mp1_tail_right + $pair_step}]
place $vbl_row $x_cascode_left $y_pair MP1A
place $out_row $x_mp2_tail_left $y_pair MP2A
place $out_row $x_hold_drain $y_pair MP2B
place $vbl_row $x_mp1_tail_right $y_pair MP1B
# VBL bar lowered under MP2 for the HOLD pad's least area
gate_bar $vbl_row $y_pair [expr {$x_cascode_left + 0.25}] [expr {$x_mp1_tail_left - 0.25}] 0.475
gate_bar $vbl_row $y_pair [expr {$x_mp1_tail_right + 0.25}] [expr {$x_cascode_right - 0.25}] 0.475
set vbl_bar [expr {$y_pair - 0.975}]
rect metal2 [expr {$x_cascode_left + 0.25}] [expr {$vbl_bar - 0.175}] [expr {$x_cascode_right - 0.25}] [expr {$vbl_bar + 0.175}]
set out_bar [gate_bar $out_row $y_pair [expr {$x_mp2_tail_left + 0.25}] [expr {$x_mp2_tail_right - 0.25}] 0.475]
hwire metal2 $vbl_bar $x_left [expr {$x_cascode_left + 0.4}] 0.3
hwire metal2 $out_bar $x_left [expr {$x_mp2_tail_left + 0.4}] 0.3
rect metal2 [expr {$x_hold_drain - 0.1}] [expr {$y_pair - 0.56}] [expr {$x_hold_drain + 0.1}] $y_pair
rect metal2 [expr {$x_cascode_left - 0.5}] [expr {$y_pair - 0.225}] $x_cascode_left [expr {$y_pair + 0.225}]
rect metal2 $x_cascode_right [expr {$y_pair - 0.225}] [expr {$x_cascode_right + 0.5}] [expr {$y_pair + 0.225}]

# tail bus over the well tap
set tail_left [expr {($x_mp1_tail_left + $x_mp2_tail_left) / 2.0}]
set tail_right [expr {($x_mp2_tail_right + $x_mp1_tail_right) / 2.0}]
foreach {xa xb} [list $x_mp1_tail_left $x_mp2_tail_left $x_mp2_tail_right $x_mp1_tail_right] {
    rect metal1 [expr {$xa - 0.1}] [expr {$y_pair - 0.17}] [expr {$xb + 0.1}] [expr {$y_pair + 0.17}]
    rect metal2 [expr {$xa - 0.1}] [expr {$y_pair - 0.22}] [expr {$xb + 0.1}] [expr {$y_pair + 0.22}]
}
well_tap [expr {$tail_left - 0.5}] [expr {$tail_right + 0.5}] $y_tail_bus
hwire metal3 $y_tail_bus $tail_left $tail_right 0.3
foreach x [list $tail_left [expr {$tail_left + 6.0}] [expr {$tail_right - 6.0}] $tail_right] {
    stack 1 3 $x $y_tail_bus
}
foreach x [list $tail_left $tail_right] {
    vwire metal3 $x $y_pair $y_tail_bus
    via 2 $x $y_pair
}
vwire metal3 $tail_end $y_tail $y_tail_bus
via 2 $tail_end $y_tail 0
rect nwell [expr {$x_cascode_left - 0.65}] [expr {$y_pair - 0.65}] [expr {$x_cascode_right + 0.65}] [expr {$y_tail_bus + 0.6}]

# HOLD to the left on metal4
via 2 $x_hold_drain $y_pair 0
via 3 $x_hold_drain $y_pair
hwire metal4 $y_pair $x_hold $x_hold_drain 0.4

set y_tap1 [expr {$y_pair - 1.6}]
substrate_tap [expr {$x_start + 0.5}] [expr {$x_right - 0.5}] $y_tap1

# cascodes, MC1 against MC2, over the three right columns
set cascode_xs [lrange $columns 1 3]
set cascode_offset [expr {$column_pitch / 2.0 - [dict get $cascode_top pitch] / 2.0}]
set cascode_half [expr {[dict get $cascode_top pitch] / 2.0}]
set y_cascode [expr {$y_tap1 - 1.2}]
set cascode_rows {}
set y $y_cascode
for {set p 0} {$p < 3} {incr p} {
    set y_top $y
    set y_bottom [expr {$y - 1.0}]
    lappend cascode_rows $y_top $y_bottom
    for {set k 0} {$k < 3} {incr k} {
        set x [expr {[lindex $cascode_xs $k] - $cascode_half}]
        place $cascode_top $x $y_top MCT${p}_$k
        place $cascode_bottom $x $y_bottom MCB${p}_$k
        foreach xp [list $x [expr {$x + 2 * $cascode_half}]] {
            pad $xp [expr {$y_top - 0.15}] [expr {$y_top + 0.2}]
            pad $xp [expr {$y_bottom - 0.2}] [expr {$y_bottom + 0.15}]
        }
    }
    zlinks $cascode_xs $y_top $y_bottom $cascode_offset 1
    set y [expr {$y_bottom - 1.3}]
}
set cascode_left [expr {[lindex $cascode_xs 0] - $cascode_half}]
set cascode_right [expr {[lindex $cascode_xs 2] + $cascode_half}]

set cascode_bars {}
lappend cascode_bars [gate_bar $cascode_top [lindex $cascode_rows 0] [expr {$x_cascode_left - 0.3}] [expr {$x_cascode_right + 0.3}] 0.4]
for {set p 0} {$p < 2} {incr p} {
    set y_upper [lindex $cascode_rows [expr {2 * $p + 1}]]
    set y_lower [lindex $cascode_rows [expr {2 * $p + 2}]]
    rect metal2 [expr {$cascode_left + 0.5}] [expr {$y_lower + 0.4}] [expr {$cascode_right - 0.5}] [expr {$y_upper - 0.4}]
    lappend cascode_bars [expr {($y_upper + $y_lower) / 2.0}]
}
lappend cascode_bars [gate_bar $cascode_bottom [lindex $cascode_rows 5] [expr {$cascode_left + 0.5}] [expr {$cascode_right - 0.5}] 0.4]
set x_cascode_spine [lindex $cascode_xs 1]
vwire metal3 $x_cascode_spine [lindex $cascode_bars 0] [lindex $cascode_bars end]
foreach y $cascode_bars { via 2 $x_cascode_spine $y }

# cascode drains onto the top bar
set y_row [lindex $cascode_rows 0]
via 1 $cascode_left $y_row 0.3 0.3
vwire metal2 $cascode_left $y_row [lindex $cascode_bars 0] 0.2
foreach x [list $x_cascode_left $x_cascode_right] {
    vwire metal3 $x $y_pair [lindex $cascode_bars 0]
    via 2 $x $y_pair 0
    via 2 $x [lindex $cascode_bars 0]
}

# MC2 drain to HOLD
stack 1 4 $cascode_left [lindex $cascode_rows 1] 0.3
tab $cascode_left [lindex $cascode_rows 1] 1 {metal2 metal3}
hwire metal4 [lindex $cascode_rows 1] $x_hold $cascode_left 0.4

# row ends joined between pairs: top rows on metal3, bottom rows on a metal2 track
proc side_links {x_end direction y_upper_top y_upper_bottom y_lower_top y_lower_bottom metal2_pads} {
    set x_track [expr {$x_end + $direction * 0.75}]
    vwire metal3 $x_end $y_upper_top $y_lower_top
    if {$metal2_pads} {
        via 2 $x_end $y_upper_top 0
        via 2 $x_end $y_lower_top 0
    } else {
        stack 1 3 $x_end $y_upper_top 0.3
        stack 1 3 $x_end $y_lower_top 0.3
        tab $x_end $y_upper_top -1 metal2
        tab $x_end $y_lower_top -1 metal2
        via 1 $x_end $y_upper_bottom 0.3 0.3
        via 1 $x_end $y_lower_bottom 0.3 0.3
    }
    hwire metal2 $y_upper_bottom $x_end $x_track 0.3
    hwire metal2 $y_lower_bottom $x_end $x_track 0.3
    vwire metal2 $x_track $y_upper_bottom $y_lower_bottom 0.3
}
side_links $cascode_right 1 {*}[lrange $cascode_rows 0 3] 0
side_links $cascode_left -1 {*}[lrange $cascode_rows 2 5] 0

# mirror, MN1 against MN2: four columns, five pairs of rows
set mirror_offset [expr {$column_pitch / 2.0 - [dict get $mirror_top pitch] / 2.0}]
set mirror_half [expr {[dict get $mirror_top pitch] / 2.0}]
set y_mirror [expr {[lindex $cascode_rows 5] - 3.55}]
set mirror_rows {}
set y $y_mirror
for {set p 0} {$p < 5} {incr p} {
    set y_top $y
    set y_bottom [expr {$y - 4.7}]
    lappend mirror_rows $y_top $y_bottom
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {[lindex $columns $k] - $mirror_half}]
        place $mirror_top $x $y_top MNT${p}_$k
        place $mirror_bottom $x $y_bottom MNB${p}_$k
    }
    zlinks $columns $y_top $y_bottom $mirror_offset 0
    set y [expr {$y_bottom - [lindex {5.04 5.6 5.04 5.04 0} $p]}]
}
set mirror_left [expr {[lindex $columns 0] - $mirror_half}]
set mirror_right [expr {[lindex $columns 3] + $mirror_half}]

set mirror_bars {}
lappend mirror_bars [gate_bar $mirror_top [lindex $mirror_rows 0] $mirror_left $mirror_right 2.22]
for {set p 0} {$p < 4} {incr p} {
    set y_upper [lindex $mirror_rows [expr {2 * $p + 1}]]
    set y_lower [lindex $mirror_rows [expr {2 * $p + 2}]]
    rect metal2 $mirror_left [expr {$y_lower + 2.22}] $mirror_right [expr {$y_upper - 2.22}]
    lappend mirror_bars [expr {($y_upper + $y_lower) / 2.0}]
}
lappend mirror_bars [gate_bar $mirror_bottom [lindex $mirror_rows 9] [expr {$mirror_left + 0.7}] $mirror_right 2.22]
# one tap across the middle keeps every part within 20 um of a tie (LU.b)
set y_tap_mirror [lindex $mirror_bars 2]
substrate_tap [expr {$x_start - 1.6}] [expr {$x_right + 0.5}] $y_tap_mirror
set x_tie 2.6
set x_mirror_spine [lindex $columns 1]
vwire metal3 $x_mirror_spine [lindex $mirror_bars 0] [lindex $mirror_bars end]
foreach y $mirror_bars { via 2 $x_mirror_spine $y }

# MN1 diode
riser $mirror_top $mirror_right [lindex $mirror_rows 0] [lindex $mirror_bars 0]

# mirror and copy from the cascodes
set y_cascode_end [lindex $cascode_rows 4]
set y_copy_end [lindex $cascode_rows 5]
vwire metal3 $mirror_right $y_cascode_end [lindex $mirror_rows 0]
stack 1 3 $cascode_right $y_cascode_end 0.3
tab $cascode_right $y_cascode_end -1 metal2
via 2 $mirror_right [lindex $mirror_rows 0] 0
set x_copy [expr {$mirror_right + 0.75}]
via 1 $cascode_right $y_copy_end 0.3 0.3
hwire metal2 $y_copy_end $cascode_right $x_copy 0.3
vwire metal2 $x_copy $y_copy_end [lindex $mirror_rows 1] 0.3
hwire metal2 [lindex $mirror_rows 1] $mirror_right $x_copy 0.3

side_links $mirror_left -1 {*}[lrange $mirror_rows 0 3] 1
side_links $mirror_right 1 {*}[lrange $mirror_rows 2 5] 1
side_links $mirror_left -1 {*}[lrange $mirror_rows 4 7] 1
side_links $mirror_right 1 {*}[lrange $mirror_rows 6 9] 1

# AVSS ends
set y_tap2 [expr {[lindex $mirror_rows 9] - 3.2}]
substrate_tap [expr {$x_start - 0.5}] [expr {$x_right + 0.5}] $y_tap2
vwire metal3 $mirror_left [lindex $mirror_rows 8] $y_tap2
via 2 $mirror_left [lindex $mirror_rows 8] 0
via 2 $mirror_left [lindex $mirror_rows 9] 0
stack 1 3 $mirror_left $y_tap2

# replica, two rows of ten fingers
set y_replica [expr {$y_tap2 - 1.3}]
set y_tap3 [expr {$y_replica - 0.9}]
set y_replica_low [expr {$y_replica - 1.8}]
set replica_x 4.1
set replica_pads [place $replica_top $replica_x $y_replica MR1]
place $replica_bottom $replica_x $y_replica_low MR2
set replica_end [lindex $replica_pads end]
set replica_bar [gate_bar $replica_top $y_replica [expr {$replica_x - 0.1}] [expr {$replica_end + 0.1}] 0.47]
set replica_low_bar [gate_bar $replica_bottom $y_replica_low [expr {$replica_x - 0.1}] [expr {$replica_end + 0.1}] 0.47]
substrate_tap [expr {$replica_x - 0.4}] [expr {$replica_end + 0.4}] $y_tap3
hwire metal2 $y_tap3 [expr {$replica_x - 0.2}] [expr {$replica_end + 0.2}] 0.4
set k 0
foreach x $replica_pads {
    if {$k % 2} {
        vwire metal2 $x $y_replica $y_replica_low 0.2
    } else {
        riser $replica_top $x $y_replica $replica_bar
        riser $replica_bottom $x $y_replica_low $replica_low_bar
    }
    if {$k % 4 == 1} { via 1 $x $y_tap3 }
    incr k
}

# switch and trim pair
set y_trim [expr {$y_replica_low - 1.9}]
set y_tap4 [expr {$y_trim - 1.0}]
set switch_x 4.3
set switch_pads [place $switch_row $switch_x $y_trim MS]
set trim_x [expr {[lindex $switch_pads 1] + 0.75}]
set trim_pads [place $trim_row $trim_x $y_trim MRT1]
lappend trim_pads [lindex [place $trim_row [lindex $trim_pads 1] $y_trim MRT2] 1]
set trim_bar [gate_bar $trim_row $y_trim [expr {$trim_x - 0.35}] [expr {[lindex $trim_pads 2] - 0.3}] 0.4 0.15]
foreach x [concat $switch_pads [lindex $trim_pads 1]] {
    pad $x [expr {$y_trim - 0.25}] [expr {$y_trim + 0.1}]
}
rect metal1 [lindex $switch_pads 1] [expr {$y_trim - 0.1}] $trim_x [expr {$y_trim + 0.1}]
via 1 $trim_x $y_trim 0.3 0.3
riser $trim_row $trim_x $y_trim $trim_bar $y_trim
substrate_tap [expr {$switch_x - 0.4}] [expr {$x_right - 0.5}] $y_tap4
pad [lindex $trim_pads 2] $y_tap4 $y_trim

# switch drain to HOLD
pad $switch_x [expr {$y_trim - 0.45}] $y_trim
stack 1 4 $switch_x [expr {$y_trim - 0.25}]
hwire metal4 [expr {$y_trim - 0.25}] $x_hold $switch_x 0.4

# release chain, five rows of four
set discharge_x [expr {$switch_x + [dict get $switch_row pitch] / 2.0}]
set discharge_step [dict get $discharge_row pitch]
set y_discharge [expr {$y_tap4 - 1.1}]
set discharge_rows {}
set discharge_bars {}
for {set r 0} {$r < 5} {incr r} {
    set y [expr {$y_discharge - $r * 1.1}]
    lappend discharge_rows $y
    for {set k 0} {$k < 4} {incr k} {
        place $discharge_row [expr {$discharge_x + $k * $discharge_step}] $y MK${r}_$k
    }
    for {set k 0} {$k <= 4} {incr k} {
        pad [expr {$discharge_x + $k * $discharge_step}] [expr {$y - 0.25}] [expr {$y + 0.1}]
    }
    lappend discharge_bars [gate_bar $discharge_row $y [expr {$discharge_x + 1.3}] \
        [expr {$discharge_x + 4 * $discharge_step - 1.3}] 0.2]
    if {$r > 0} {
        set x [expr {$r % 2 ? $discharge_x + 4 * $discharge_step : $discharge_x}]
        pad $x $y [lindex $discharge_rows [expr {$r - 1}]]
    }
}
set discharge_end [expr {$discharge_x + 4 * $discharge_step}]
set y_tap5 [expr {[lindex $discharge_rows end] - 1.0}]
substrate_tap [expr {$switch_x - 0.4}] [expr {$x_right - 0.5}] $y_tap5
pad $discharge_end $y_tap5 [lindex $discharge_rows end]

# release from the switch gate
set y_release [lindex $discharge_rows 0]
set switch_gate [expr {$y_trim + [dict get $switch_row gate] - 0.145}]
via 2 $discharge_x $switch_gate 0
vwire metal3 $discharge_x $switch_gate $y_release
stack 1 4 $discharge_x $y_release

# IB_REPL spine
set x_repl 15.0
set repl_bars [concat [list $replica_bar $replica_low_bar $trim_bar] $discharge_bars]
vwire metal3 $x_repl $replica_bar [lindex $repl_bars end]
foreach y $repl_bars { via 2 $x_repl $y }
hwire metal3 $replica_bar $x_left $x_repl 0.3

# C1 and C2 over the devices on their AVSS plates; CU beside them
proc place_cap {cell x y name} {
    box values [coord $x] [coord $y] [coord $x] [coord $y]
    getcell $cell child 0 0
    identify $name
    select clear
}

proc landing {x1 x2 y1 y2 x_top y_top x_down y_down} {
    rect metal6 $x1 $y1 $x2 $y2
    rect via5 [expr {$x_top - 0.5}] [expr {$y_top - 0.5}] [expr {$x_top + 0.5}] [expr {$y_top + 0.5}]
    rect metal4 [expr {$x_down - 0.4}] [expr {$y_down - 0.4}] [expr {$x_down + 0.4}] [expr {$y_down + 0.4}]
    rect via4 [expr {$x_down - 0.3}] [expr {$y_down - 0.3}] [expr {$x_down + 0.3}] [expr {$y_down + 0.3}]
}

set hold_half_x [expr {[lindex $hold_cap 0] / 2.0 + 0.6}]
set hold_half_y [expr {[lindex $hold_cap 1] / 2.0 + 0.6}]
set release_half [expr {[lindex $release_cap 0] / 2.0 + 0.6}]
set x_caps [expr {3.0 + $hold_half_x}]
set y_c1 [expr {$diode_bar + 0.6 - $hold_half_y}]
set y_c2 [expr {$y_c1 - 2 * $hold_half_y - 0.6}]
set x_cu [expr {$x_caps + $hold_half_x + 0.6 + $release_half}]
set y_cu [expr {$y_c2 - $hold_half_y + $release_half}]
place_cap $hold_cell $x_caps $y_c1 C1
place_cap $hold_cell $x_caps $y_c2 C2
place_cap $release_cell $x_cu $y_cu CU

# HOLD spine and top plates
set mim_left [expr {$x_caps - [lindex $hold_cap 0] / 2.0}]
foreach y [list $y_c1 $y_c2] {
    rect metal5 $x_left [expr {$y - 1.5}] [expr {$x_left + 2.0}] [expr {$y + 1.5}]
    landing $x_left [expr {$mim_left + 2.0}] [expr {$y - 1.5}] [expr {$y + 1.5}] \
        [expr {$x_left + 0.9}] [expr {$y + 0.6}] $x_hold [expr {$y - 0.8}]
}
vwire metal4 $x_hold $y_pair [expr {$y_c2 - 0.8}] 0.4

# AVDD to CU's top plate
set x_avdd [expr {$x_cu - $release_half + 3.6}]
set y_island [expr {$y_cu + $release_half + 0.6}]
set tab_left [expr {$x_cu - $release_half + 1.2}]
rect metal5 $tab_left $y_island [expr {$tab_left + 3.0}] [expr {$y_island + 2.0}]
landing $tab_left [expr {$tab_left + 3.0}] [expr {$y_cu + $release_half - 2.6}] [expr {$y_island + 2.0}] \
    [expr {$tab_left + 1.0}] [expr {$y_island + 1.0}] $x_avdd [expr {$y_island + 1.0}]
set x_avdd_via [expr {$diode_end + 0.2}]
stack 2 4 $x_avdd_via $y_avdd
hwire metal4 $y_avdd $x_avdd_via $x_avdd 0.4
vwire metal4 $x_avdd $y_avdd [expr {$y_island + 1.0}] 0.4

# release to CU's bottom plate
set x_release [expr {$x_cu - $release_half + 8.0}]
hwire metal4 $y_release $discharge_x $x_release 0.4
via 4 $x_release $y_release

# AVSS up to the bottom plates
foreach {x y} [list 8.0 $y_tap1 40.0 $y_tap1 40.0 $y_tap2 40.0 $y_tap4 40.0 $y_tap5] {
    stack 1 5 $x $y
}
stack 2 5 28.4 $y_tap3

# AVSS port on the lower tap, tied up to the middle one
hwire metal1 $y_tap2 $x_left $x_start 0.4
vwire metal1 $x_tie $y_tap2 $y_tap_mirror 0.4

# ports, in the schematic's order, and the inner nets that benches read
port_label AVDD metal2 [expr {$x_left + 0.2}] $y_avdd 1
port_label AVSS metal1 [expr {$x_left + 0.2}] $y_tap2 2
port_label OUT metal2 [expr {$x_left + 0.2}] $out_bar 3
port_label VBL metal2 [expr {$x_left + 0.2}] $vbl_bar 4
port_label HOLD metal4 $x_hold [expr {($y_c1 + $y_c2) / 2.0}] 5
port_label IB_HOLD metal2 [expr {$x_left + 0.2}] $diode_bar 6
port_label IB_REPL metal3 [expr {$x_left + 0.2}] $replica_bar 7
net_label release metal4 [expr {$x_release - 1.0}] $y_release
net_label tail metal3 [expr {($tail_left + $tail_right) / 2.0}] $y_tail_bus
net_label cascode metal3 $x_cascode_spine [lindex $cascode_bars 0]
net_label mirror metal3 $x_mirror_spine [lindex $mirror_bars 1]
net_label copy metal2 $x_copy [expr {[lindex $mirror_rows 0] - 1.0}]

paint_vias

# the empty start-up cell would be written too
catch {cellname delete (UNNAMED)}
select top cell
writeall force
gds write holder.gds
quit -noprompt
