set tail_w 1.0
set tail_l 2.0
set diode_fingers 10
set pair_l 4.0
set vbl_w 1.02
set out_w 1.0
set cascode_w 0.2
set cascode_l 10.0
set mirror_w 4.0
set mirror_l 10.0
set hold_cap_w 46.0
set hold_cap_l 47.0
set replica_w 0.5
set replica_l 4.0
set replica_fingers 10
set trim_w 0.5
set trim_l 6.0
set switch_w 0.3
set switch_l 2.0
set inverter_w 0.15
set inverter_l 2.0
set pullup_w 0.5
set pullup_l 1.0
set delay_cap 36.0
set discharge_w 0.15
set discharge_l 10.0

set top holder
cellname create $top
load $top
set vias {}

# drawing

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# vias are painted last, over their pads, so that no wire paints over a cut
proc via {level x y} {
    lappend ::vias [list $level [snap $x] [snap $y]]
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc paint_vias {} {
    foreach item $::vias {
        lassign $item level x y
        set lower [expr {$level == 1 ? 0.15 : 0.2}]
        rect metal$level [expr {$x - $lower}] [expr {$y - $lower}] [expr {$x + $lower}] [expr {$y + $lower}]
        set upper metal[expr {$level + 1}]
        rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    foreach item [lsort -index 0 $::vias] {
        lassign $item level x y
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc tap {kind x1 x2 y} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.12}] [expr {$x2 - 0.1}] [expr {$y + 0.12}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.17}] [expr {$x2 - 0.05}] [expr {$y + 0.17}]
}

proc vtap {kind x y1 y2} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diffusion [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect $contact [expr {$x - 0.12}] [expr {$y1 + 0.1}] [expr {$x + 0.12}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$x - 0.17}] [expr {$y1 + 0.05}] [expr {$x + 0.17}] [expr {$y2 - 0.05}]
}

proc label_port {name layer x y number} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$number > 0} {
        port make $number
    }
}

# devices

proc extent {cell layer {window {-500 -500 500 500}}} {
    load $cell
    lassign $window x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select clear
    select area $layer
    set result [select bbox]
    select clear
    return $result
}

proc device {type args} {
    # the gate contact stops short of the drain contacts, which a full one nears diagonally
    set cell [magic::gencell_makecell sg13g2::$type {*}$args botc 0 viagate 0 polycov 70]
    set fingers [expr {[dict exists $args nf] ? [dict get $args nf] : 1}]
    set contact [expr {[string match *pmos $type] ? "pdiffc" : "ndiffc"}]
    lassign [extent $cell $contact] x1 - x2 -
    set first [expr {$x1 + 0.08}]
    set step [expr {($x2 - 0.08 - $first) / $fingers}]
    set columns {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend columns [expr {$first + $i * $step}]
    }
    set column [list [expr {$first - 0.05}] -500 [expr {$first + 0.05}] 500]
    lassign [extent $cell metal2 $column] - pad_bottom - pad_top
    lassign [extent $cell metal1 $column] - metal_bottom - metal_top
    lassign [extent $cell metal1 [list [expr {$first + 0.16}] -500 [expr {$first + $step - 0.16}] 500]] \
        gate_x1 gate_bottom - gate_top
    set bottom 500
    set top -500
    foreach layer {poly metal1 metal2} {
        lassign [extent $cell $layer] - b - t
        set bottom [expr {min($bottom, $b)}]
        set top [expr {max($top, $t)}]
    }
    set bar_bottom [expr {max($gate_bottom, $metal_top + 0.2)}]
    set bar_top [expr {max($gate_top, $bar_bottom + 0.3)}]

    # narrow devices get their contact metals grown downwards to the minimum areas
    set metal_low [expr {min($metal_bottom, $metal_top - 0.32)}]
    set pad_low [expr {min($pad_bottom, $pad_top - 0.5)}]
    set bottom [expr {min($bottom, $pad_low)}]
    load $::top
    return [dict create cell $cell columns $columns margin [expr {$gate_x1 - $first}] \
        pad [list $pad_bottom $pad_top] gate [list $gate_bottom $gate_top] \
        bar [list $bar_bottom $bar_top] bottom $bottom top [expr {max($top, $bar_top)}] \
        grown [list $metal_low $metal_top $pad_low $pad_top]]
}

proc place {device x y name} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell [dict get $device cell] child 0 0
    identify $name
}

# a row of abutted series segments, or one fingered device; x is the first node, y the
# row's top
proc row {device x y names} {
    set columns [dict get $device columns]
    set origin_y [expr {$y - [dict get $device top]}]
    set origin_x [expr {$x - [lindex $columns 0]}]
    set pitch [expr {[lindex $columns end] - [lindex $columns 0]}]
    set nodes {}
    set k 0
    foreach name $names {
        place $device [snap [expr {$origin_x + $k * $pitch}]] [snap $origin_y] $name
        incr k
    }
    if {[llength $names] == 1} {
        foreach column $columns {
            lappend nodes [expr {$origin_x + $column}]
        }
    } else {
        for {set i 0} {$i <= [llength $names]} {incr i} {
            lappend nodes [expr {$x + $i * $pitch}]
        }
    }
    lassign [dict get $device grown] metal_low metal_top pad_low pad_top
    foreach x $nodes {
        rect metal1 [expr {$x - 0.15}] [expr {$metal_low + $origin_y}] [expr {$x + 0.15}] [expr {$metal_top + $origin_y}]
        rect metal2 [expr {$x - 0.15}] [expr {$pad_low + $origin_y}] [expr {$x + 0.15}] [expr {$pad_top + $origin_y}]
    }
    lassign [dict get $device pad] a b
    set pad [expr {($a + $b) / 2.0 + $origin_y}]
    lassign [dict get $device gate] gate_bottom gate_top
    lassign [dict get $device bar] bar_bottom bar_top
    return [dict create nodes $nodes pad $pad margin [dict get $device margin] \
        gate [list [expr {$gate_bottom + $origin_y}] [expr {$gate_top + $origin_y}]] \
        bar [list [expr {$bar_bottom + $origin_y}] [expr {$bar_top + $origin_y}]] \
        bottom [expr {[dict get $device bottom] + $origin_y}]]
}

proc node {row i} {
    return [lindex [dict get $row nodes] $i]
}

proc pad {row} {
    return [dict get $row pad]
}

proc bar {row} {
    lassign [dict get $row bar] a b
    return [expr {($a + $b) / 2.0}]
}

# joins every gate of a row on metal1, from x1 to x2 (by default the row's own span)
proc gates {row {x1 {}} {x2 {}}} {
    set nodes [dict get $row nodes]
    set margin [dict get $row margin]
    lassign [dict get $row gate] gate_bottom -
    lassign [dict get $row bar] bar_bottom bar_top
    for {set i 0} {$i < [llength $nodes] - 1} {incr i} {
        rect metal1 [expr {[lindex $nodes $i] + $margin}] $gate_bottom \
            [expr {[lindex $nodes [expr {$i + 1}]] - $margin}] $bar_top
    }
    if {$x1 eq ""} {set x1 [expr {[lindex $nodes 0] + $margin}]}
    if {$x2 eq ""} {set x2 [expr {[lindex $nodes end] - $margin}]}
    rect metal1 $x1 $bar_bottom $x2 $bar_top
}

# a node's metal2 pad taken up to the row's gate bar
proc diode {row i} {
    set x [node $row $i]
    vwire metal2 $x [pad $row] [bar $row] 0.4
    via 1 $x [bar $row]
}

# a node's metal2 pad joined to the same node of another row
proc link {row1 row2 i} {
    vwire metal2 [node $row1 $i] [pad $row1] [pad $row2] 0.2
}

# the same across other rows' pads, on metal3
proc bridge {row1 row2 i} {
    set x [node $row1 $i]
    via 2 $x [pad $row1]
    via 2 $x [pad $row2]
    vwire metal3 $x [pad $row1] [pad $row2]
}

proc names {prefix first last} {
    set result {}
    set step [expr {$last >= $first ? 1 : -1}]
    for {set i $first} {$i != $last + $step} {incr i $step} {
        lappend result ${prefix}$i
    }
    return $result
}

# device cells

set pair_vbl [device sg13_lv_pmos w $vbl_w l $pair_l]
set pair_out [device sg13_lv_pmos w $out_w l $pair_l]
set diode [device sg13_lv_pmos w $tail_w l $tail_l nf $diode_fingers]
set tail [device sg13_lv_pmos w $tail_w l $tail_l]
set cascode [device sg13_lv_nmos w $cascode_w l $cascode_l]
set mirror [device sg13_lv_nmos w $mirror_w l $mirror_l]
set discharge [device sg13_lv_nmos w $discharge_w l $discharge_l]
set replica [device sg13_lv_nmos w $replica_w l $replica_l nf $replica_fingers]
set trim [device sg13_lv_nmos w $trim_w l $trim_l]
set switch [device sg13_lv_nmos w $switch_w l $switch_l]
set inverter_n [device sg13_lv_nmos w $inverter_w l $inverter_l]
set inverter_p [device sg13_lv_pmos w $inverter_w l $inverter_l]
set pullup [device sg13_lv_pmos w $pullup_w l $pullup_l]
set hold_cap [magic::gencell_makecell sg13g2::cap_cmim w $hold_cap_w l $hold_cap_l]
set delay_cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $delay_cap l $delay_cap]
load $top

set gap 0.5
set hold_x -3.0
set release_x -1.5
set cascode_x 2.0
set row_span [expr {5 * (max($cascode_l, $mirror_l, $discharge_l) + 0.44)}]
set right_x [expr {$row_span + 2.4}]
set avdd_x [expr {$right_x + 2.0}]

# input pair, each side two series halves in common centroid, in its own well on tail, with
# dummies at both ends

set pair_x 4.0
set y 0.0
set pair {}
foreach {name device} [list MPD_1 $pair_out MP1_1 $pair_vbl MP2_1 $pair_out \
        MP2_2 $pair_out MP1_2 $pair_vbl MPD_2 $pair_out] {
    set r [row $device $pair_x $y [list $name]]
    lappend pair $r
    set y [expr {[dict get $r bottom] - $gap}]
}
lassign $pair dummy_top vbl_drain out_drain out_source vbl_source dummy_bottom
set pair_bottom [dict get $dummy_bottom bottom]
set middle_x [node $dummy_top 1]
set center_x [expr {($pair_x + $middle_x) / 2.0}]
set vbl_x [expr {$center_x - 0.8}]
set out_x [expr {$center_x + 0.8}]
set well_tap_x [expr {$middle_x + 1.2}]

foreach r [list $dummy_top $dummy_bottom] {
    gates $r {} [expr {$middle_x + 0.15}]
    via 1 $middle_x [bar $r]
    rect metal2 [expr {$middle_x - 0.2}] [pad $r] [expr {$middle_x + 0.2}] [bar $r]
    hwire metal2 [pad $r] $pair_x $well_tap_x
    via 1 $well_tap_x [pad $r]
}
foreach r [list $vbl_drain $vbl_source] {
    gates $r
    stack 1 3 $vbl_x [bar $r]
}
foreach r [list $out_drain $out_source] {
    gates $r
    stack 1 3 $out_x [bar $r]
}
bridge $vbl_drain $vbl_source 1
link $out_drain $out_source 1
vwire metal2 $pair_x [pad $out_source] [pad $dummy_bottom] 0.2
hwire metal2 [pad $vbl_drain] $pair_x $cascode_x
via 2 $cascode_x [pad $vbl_drain]
hwire metal2 [pad $out_drain] $pair_x 0
via 2 0 [pad $out_drain]
set pair_top 1.0
vwire metal3 $vbl_x [bar $vbl_source] $pair_top
vwire metal3 $out_x [bar $out_source] $pair_top
vtap n $well_tap_x [expr {$pair_bottom + 0.2}] -0.2
vwire metal2 $well_tap_x [pad $dummy_top] [pad $dummy_bottom]
rect nwell [expr {$pair_x - 0.7}] [expr {$pair_bottom - 0.4}] [expr {$well_tap_x + 0.6}] 0.4

# tail: the diode's fingers and the ten series segments, on one pitch

set diode_x [expr {$well_tap_x + 3.3}]
set ib_hold_x [expr {$diode_x - 0.9}]
set md [row $diode $diode_x 0.0 {MD}]
gates $md [expr {$ib_hold_x - 0.15}]
set supply_y [expr {[dict get $md bottom] - 0.5}]
set last [expr {[llength [dict get $md nodes]] - 1}]
for {set i 0} {$i <= $last} {incr i} {
    if {$i % 2} {
        diode $md $i
    } else {
        vwire metal1 [node $md $i] [pad $md] $supply_y
    }
}
set diode_end [node $md $last]
tap n [expr {$diode_x - 0.5}] [expr {$diode_end + 0.5}] $supply_y
set mt [row $tail $diode_x [expr {$supply_y - 0.8}] [names MT 10 1]]
gates $mt [expr {$ib_hold_x - 0.15}]
vwire metal2 [node $mt 10] [pad $mt] $supply_y 0.2
via 1 [node $mt 10] $supply_y
vwire metal2 $ib_hold_x [bar $mt] $pair_top
via 1 $ib_hold_x [bar $md]
via 1 $ib_hold_x [bar $mt]
via 2 [node $mt 0] [pad $mt]
hwire metal3 [pad $mt] [node $mt 0] $well_tap_x
via 2 $well_tap_x [pad $mt]
rect nwell [expr {$diode_x - 0.8}] [expr {[dict get $mt bottom] - 0.4}] [expr {$diode_end + 0.8}] 0.4

# supply to the bottom well
hwire metal1 $supply_y [expr {$diode_end + 0.5}] $avdd_x 0.34
stack 1 4 $avdd_x $supply_y

# cascodes: rows A B B A, chains snaking through each pair of rows

set y [expr {min($pair_bottom, [dict get $mt bottom]) - 1.4}]
set c0 [row $cascode 0.0 $y [names MC1_ 1 5]]
set y [expr {[dict get $c0 bottom] - $gap}]
set c1 [row $cascode 0.0 $y [names MC2_ 1 5]]
set cascode_pitch [expr {[node $c0 1] - [node $c0 0]}]
set y [expr {[dict get $c1 bottom] - $gap}]
set c2 [row $cascode $cascode_pitch $y [names MC2_ 9 6]]
set y [expr {[dict get $c2 bottom] - $gap}]
set c3 [row $cascode $cascode_pitch $y [names MC1_ 9 6]]
set gate_c [expr {$cascode_pitch / 2.0 - 1.0}]
gates $c0
gates $c1
gates $c2 [expr {$gate_c - 0.15}]
gates $c3 [expr {$gate_c - 0.15}]
vwire metal2 $gate_c [bar $c0] [bar $c3]
foreach r [list $c0 $c1 $c2 $c3] {
    via 1 $gate_c [bar $r]
}
bridge $c0 $c3 5
link $c1 $c2 5
hwire metal2 [pad $c0] 0 $gate_c
rect metal2 [expr {$gate_c - 0.2}] [pad $c0] [expr {$gate_c + 0.2}] [bar $c0]
via 2 $cascode_x [pad $c0]
vwire metal3 $cascode_x [pad $vbl_drain] [pad $c0]
via 2 0 [pad $c1]
vwire metal3 0 [pad $out_drain] [pad $c1]
hwire metal3 [pad $out_drain] 0 $hold_x
via 2 $hold_x [pad $out_drain]

set y [expr {[dict get $c3 bottom] - 0.8}]
set strips [list $y]
set y [expr {$y - 0.8}]

# mirror: rows A B B A, a substrate strip, A B B A

set m {}
foreach {index prefix first last} {0 MN1_ 1 5 1 MN2_ 1 5 2 MN2_ 10 6 3 MN1_ 10 6 \
        4 MN1_ 11 15 5 MN2_ 11 15 6 MN2_ 20 16 7 MN1_ 20 16} {
    set r [row $mirror 0.0 $y [names $prefix $first $last]]
    lappend m $r
    set y [expr {[dict get $r bottom] - $gap}]
    if {$index == 3} {
        set y [expr {$y - 0.3}]
        lappend strips $y
        set y [expr {$y - 0.8}]
    }
}
lassign $m m0 m1 m2 m3 m4 m5 m6 m7
set y [expr {$y - 0.3}]
lappend strips $y
set y [expr {$y - 0.8}]
set mirror_pitch [expr {[node $m0 1] - [node $m0 0]}]
set gate_m [expr {$mirror_pitch / 2.0 + 1.0}]
foreach r $m {
    gates $r
    via 1 $gate_m [bar $r]
}
vwire metal2 $gate_m [pad $c3] [bar $m7]
hwire metal2 [pad $c3] $gate_m $cascode_pitch
hwire metal2 [pad $m0] 0 $gate_m
bridge $m0 $m3 5
link $m1 $m2 5
bridge $m4 $m7 5
link $m5 $m6 5
link $m3 $m4 0
bridge $m2 $m5 0
link $m6 $m7 0
vwire metal2 0 [pad $m7] [lindex $strips 2] 0.2
via 1 0 [lindex $strips 2]

# copy into the second mirror
via 2 $cascode_pitch [pad $c2]
vwire metal3 $cascode_pitch [pad $c2] [pad $m1]
hwire metal3 [pad $m1] 0 $cascode_pitch
via 2 0 [pad $m1]

# release timer's discharge chain

set k {}
foreach {prefix first last} {MK 1 5 MK 10 6 MK 11 15 MK 20 16} {
    set r [row $discharge 0.0 $y [names $prefix $first $last]]
    lappend k $r
    set y [expr {[dict get $r bottom] - $gap}]
}
lassign $k k0 k1 k2 k3
set y [expr {$y - 0.3}]
lappend strips $y
set y [expr {$y - 0.8}]
set discharge_pitch [expr {[node $k0 1] - [node $k0 0]}]
set gate_k [expr {$discharge_pitch / 2.0 + 1.0}]
foreach r $k {
    gates $r
    via 1 $gate_k [bar $r]
}
link $k0 $k1 5
link $k1 $k2 0
link $k2 $k3 5
vwire metal2 0 [pad $k3] [lindex $strips 3] 0.2
via 1 0 [lindex $strips 3]
hwire metal2 [pad $k0] 0 $release_x
via 2 $release_x [pad $k0]

# replica, two rows of fingers around a substrate strip

set ra [row $replica 0.0 $y {MR_1}]
set y [expr {[dict get $ra bottom] - $gap - 0.3}]
lappend strips $y
set y [expr {$y - 0.8}]
set rb [row $replica 0.0 $y {MR_2}]
set y [expr {[dict get $rb bottom] - $gap - 0.2}]
gates $ra
gates $rb
set last [expr {[llength [dict get $ra nodes]] - 1}]
for {set i 0} {$i <= $last} {incr i} {
    if {$i % 2} {
        diode $ra $i
        diode $rb $i
    } else {
        vwire metal1 [node $ra $i] [pad $ra] [lindex $strips 4]
        vwire metal2 [node $rb $i] [pad $rb] [lindex $strips 4] 0.2
        via 1 [node $rb $i] [lindex $strips 4]
    }
}
via 1 $gate_k [bar $ra]
via 1 $gate_k [bar $rb]

# trim, switch and the inverter's nMOS

set trim_x 4.0
set mrt [row $trim $trim_x $y {MRT1 MRT2}]
set ms [row $switch [expr {$trim_x - 1.0 - 2.0 * [lindex [dict get $switch columns] 1]}] $y {MS}]
set inverter_x [expr {[node $mrt 2] + 1.6}]
set mi2 [row $inverter_n $inverter_x $y {MI2}]
set y [expr {min([dict get $mrt bottom], [dict get $ms bottom], [dict get $mi2 bottom]) - $gap - 0.3}]
lappend strips $y
gates $mrt [expr {$trim_x - 0.15}]
diode $mrt 0
via 1 $gate_k [bar $mrt]
vwire metal2 $gate_k [bar $k0] [bar $mrt]
vwire metal2 [node $mrt 2] [pad $mrt] $y 0.2
via 1 [node $mrt 2] $y
hwire metal2 [pad $ms] [node $ms 1] $trim_x
vwire metal2 $trim_x [pad $ms] [pad $mrt] 0.2
gates $ms
set switch_gate [expr {([node $ms 0] + [node $ms 1]) / 2.0}]
stack 1 3 $switch_gate [bar $ms]
hwire metal3 [bar $ms] $switch_gate $release_x
hwire metal2 [pad $ms] [node $ms 0] $hold_x
via 2 $hold_x [pad $ms]
gates $mi2
vwire metal2 [node $mi2 1] [pad $mi2] $y 0.2
via 1 [node $mi2 1] $y
set y [expr {$y - 1.2}]

# inverter's pMOS and the pull-up in a well on AVDD

set mi1 [row $inverter_p $inverter_x $y {MI1}]
set pullup_x [expr {[node $mi1 1] + 1.6}]
set mu [row $pullup $pullup_x $y {MU}]
gates $mi1
gates $mu
set supply_bottom [expr {min([dict get $mi1 bottom], [dict get $mu bottom]) - 0.8}]
foreach r [list $mi1 $mu] {
    vwire metal1 [node $r 1] [pad $r] $supply_bottom
}
tap n [expr {$inverter_x - 0.6}] [expr {[node $mu 1] + 0.6}] $supply_bottom
rect nwell [expr {$inverter_x - 0.9}] [expr {$supply_bottom - 0.6}] \
    [expr {[node $mu 1] + 0.9}] [expr {$y + 0.4}]
link $mi2 $mi1 0
set por_x [expr {$inverter_x + ([node $mi1 1] - $inverter_x) / 2.0 + 0.5}]
vwire metal2 $por_x [bar $mi2] [expr {$supply_bottom - 1.0}]
via 1 $por_x [bar $mi2]
via 1 $por_x [bar $mi1]
set pullup_gate [expr {($pullup_x + [node $mu 1]) / 2.0}]
stack 1 3 $pullup_gate [bar $mu]
hwire metal3 [bar $mu] $inverter_x $pullup_gate
via 2 $inverter_x [bar $mu]
rect metal2 [expr {$inverter_x - 0.2}] [pad $mi1] [expr {$inverter_x + 0.2}] [bar $mu]
set pullup_y [expr {$supply_bottom - 0.6}]
via 2 $pullup_x [expr {[pad $mu] - 0.1}]
vwire metal3 $pullup_x [expr {[pad $mu] - 0.1}] $pullup_y
hwire metal3 $pullup_y $release_x $pullup_x
hwire metal1 $supply_bottom [expr {[node $mu 1] + 0.6}] $avdd_x 0.34
stack 1 4 $avdd_x $supply_bottom
vwire metal4 $avdd_x $supply_y $supply_bottom
set bottom [expr {$supply_bottom - 1.0}]

# substrate strips on AVSS

set strip_left -1.15
set avss_x -0.85
foreach strip $strips {
    tap p $strip_left [expr {$right_x + 0.3}] $strip
    via 1 $right_x $strip
}
vwire metal2 $right_x [lindex $strips 0] [lindex $strips end]

# hold capacitors beside the mirror, top plates to HOLD through an island on the right

proc plate_island {x y via_x} {
    rect metal5 [expr {$x - 1.1}] [expr {$y - 1.5}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    via 4 $via_x [expr {$y - 1.1}]
    via 3 $via_x [expr {$y - 1.1}]
}

lassign [extent $hold_cap metal5] cap_x1 cap_y1 cap_x2 cap_y2
load $top
set cap_x [expr {-6.0 - $cap_x2}]
set c1_y [expr {1.0 - $cap_y2}]
set c2_y [expr {$c1_y + $cap_y1 - 2.0 - $cap_y2}]
foreach {name cy} [list C1 $c1_y C2 $c2_y] {
    place [dict create cell $hold_cap] $cap_x $cy $name

    # bottom plate to the substrate strip farthest from the top plate's island, within the plate
    set strip ""
    foreach candidate $strips {
        set distance [expr {abs($candidate - $cy - 1.1)}]
        if {abs($candidate - $cy) < $cap_y2 - 3.0 && ($strip eq "" || $distance > abs($strip - $cy - 1.1))} {
            set strip $candidate
        }
    }
    set island_x [expr {$hold_x - 0.6}]
    rect metal6 [expr {$cap_x + $cap_x2 - 5.0}] [expr {$cy - 2.0}] [expr {$island_x + 1.4}] [expr {$cy + 2.0}]
    plate_island $island_x [expr {$cy + 1.1}] $hold_x
    rect metal5 [expr {$cap_x + $cap_x2 - 1.0}] [expr {$strip - 1.0}] [expr {$avss_x + 0.3}] [expr {$strip + 1.0}]
    stack 1 5 $avss_x $strip
}
set hold_low [expr {min([pad $ms], $c2_y)}]
vwire metal3 $hold_x [pad $out_drain] $hold_low 0.4

# release capacitor on the right, top plate down to an island below it

lassign [extent $delay_cap_cell metal5] delay_x1 delay_y1 delay_x2 delay_y2
load $top
set delay_x [expr {$avdd_x + 2.4 - $delay_x1}]
set delay_y [expr {$bottom - $delay_y1}]
place [dict create cell $delay_cap_cell] $delay_x $delay_y CD
set island_y [expr {$bottom - 2.2}]
rect metal6 [expr {$delay_x - 2.0}] [expr {$island_y - 1.0}] [expr {$delay_x + 2.0}] [expr {$delay_y - 10.0}]
plate_island $delay_x $island_y $delay_x
set release_y [expr {$island_y - 1.1}]
hwire metal3 $release_y $release_x $delay_x
vwire metal3 $release_x [pad $k0] $release_y
set avss_tab [lindex $strips 2]
rect metal5 [expr {$avdd_x + 0.8}] [expr {$avss_tab - 1.0}] [expr {$delay_x + $delay_x1 + 1.0}] [expr {$avss_tab + 1.0}]
stack 3 5 [expr {$avdd_x + 1.2}] $avss_tab
hwire metal3 $avss_tab $right_x [expr {$avdd_x + 1.2}]
via 2 $right_x $avss_tab

paint_vias

# ports in the schematic's order, and the release node that benches read

label_port AVDD metal4 $avdd_x [expr {($supply_y + $supply_bottom) / 2.0}] 1
label_port AVSS metal2 $right_x [expr {[lindex $strips 0] - 0.6}] 2
label_port OUT metal3 $out_x $pair_top 3
label_port VBL metal3 $vbl_x $pair_top 4
label_port HOLD metal3 $hold_x [expr {[pad $out_drain] - 0.6}] 5
label_port IB_HOLD metal2 $ib_hold_x $pair_top 6
label_port IB_REPL metal2 $gate_k [expr {[bar $k0] - 0.6}] 7
label_port POR metal2 $por_x [expr {$supply_bottom - 1.0}] 8
label_port release metal3 $release_x [expr {[pad $k0] - 0.6}] 0

select top cell
writeall force
gds write $top
quit -noprompt
