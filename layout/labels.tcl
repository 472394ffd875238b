proc port_label {name layer x y number} {
    box values [coord [expr {$x - 0.05}]] [coord [expr {$y - 0.05}]] [coord [expr {$x + 0.05}]] [coord [expr {$y + 0.05}]]
    label $name c $layer
    port make $number
}

proc net_label {name layer x y} {
    box values [coord [expr {$x - 0.05}]] [coord [expr {$y - 0.05}]] [coord [expr {$x + 0.05}]] [coord [expr {$y + 0.05}]]
    label $name c $layer
}
