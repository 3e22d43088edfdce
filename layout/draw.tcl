# drawing procedures shared by the layout scripts, lengths in um

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.5
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}

# wires of a given width along x or along y
proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc pin {name layer x y} {
    square $layer $x $y 0.5
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make
}

# an inner net's name, kept by the extraction
proc tag {name layer x y} {
    box [expr {$x - 0.05}]um [expr {$y - 0.05}]um [expr {$x + 0.05}]um [expr {$y + 0.05}]um
    label $name c $layer
}

# kit generator, cell origin placed at (x, y)
proc device {name generator x y orientation args} {
    set parameters [magic::gencell_defaults $generator sky130 [dict create {*}$args]]
    if {[dict get $parameters class] eq "capacitor"} {
        foreach side {w l} {
            if {[dict get $parameters $side] > 30} {
                error "$name: MIM side over 30 um, the generator would clamp it"
            }
        }
    }
    set parameters [sky130::${generator}_check $parameters]
    set cell [magic::gencell_makecell sky130::$generator {*}$parameters]
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    identify $name
}

# tap ring through the centre line (x1, y1) to (x2, y2): ptap on vss, or ntap on vdd inside its own nwell
proc guard_ring {x1 y1 x2 y2 {kind p}} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    foreach {a b c d vertical} [list $x1 $y1 $x1 $y2 1  $x2 $y1 $x2 $y2 1  $x1 $y1 $x2 $y1 0  $x1 $y2 $x2 $y2 0] {
        rect locali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect metal1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
        if {$vertical} {
            set contact [list [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]]
        } else {
            set contact [list [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]]
        }
        rect ${diff}cont {*}$contact
        rect viali {*}$contact
        rect $diff [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    }
}
