# culvert_test_mux: four transmission gates with their inverters, the select pull-downs and RX
# run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/culvert_test_mux.tcl

set draw [file join [file dirname [file normalize [info script]]] draw.tcl]
set out build/layout
file mkdir $out
cd $out
cellname create culvert_test_mux
load culvert_test_mux
box 0 0 0 0
snap internal

source $draw

# single-finger MOS with one gate contact, placed by the centre of its diffusion.
# With one contact the generator centres the cell between diffusion and contact, so the
# diffusion sits 0.155 um (nfet) or 0.18 um (pfet) off the origin, away from the contact.
proc mos {name generator x y w l contact} {
    set shift [expr {[string match *pfet* $generator] ? 0.18 : 0.155}]
    if {$contact eq "top"} {
        device $name $generator $x [expr {$y + $shift}] 0 w $w l $l nf 1 guard 0 topc 1 botc 0
    } else {
        device $name $generator $x [expr {$y - $shift}] 0 w $w l $l nf 1 guard 0 topc 0 botc 1
    }
}

# gate contact of a mos on met2: the pad is stretched away from the diffusion to enclose a via
proc gate_via {x y w contact pfet} {
    set sign [expr {$contact eq "top" ? 1 : -1}]
    set pad [expr {$y + $sign * ($w / 2.0 + ($pfet ? 0.32 : 0.275))}]
    set inner [expr {$pad - $sign * 0.115}]
    set outer [expr {$pad + $sign * 0.43}]
    rect metal1 [expr {$x - 0.16}] [expr {min($inner, $outer)}] [expr {$x + 0.16}] [expr {max($inner, $outer)}]
    set via_y [expr {$pad + $sign * 0.27}]
    via1 $x $via_y
    return $via_y
}

# tap line through (x1, y) to (x2, y), drawn like the generators' rings
proc tap_line {type x1 x2 y} {
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect ${type}diff $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect ${type}diffcont [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

# floorplan: the nfet row on the vss rail, the pfet row in one n-well under the vdd rail, a gap
# between them that carries test_out and the node taps, the pull-downs standing in a column at the
# right, the select tracks over the vss rail and RX lying under everything.
# Each channel is a gate column (MNk under MPk, strips joined straight up in met1) and an inverter
# column (MNIk under MPIk), with a corridor between them for sel_k.
set pitch 3.2
set first_gate 3.0
set nfet_bottom 1.15
set pfet_bottom 4.0
set vss_y 0.0
set vdd_y 11.4
set out_y 3.0
set node_y 3.8
set gate_sel_y 2.75
set rx_y -1.5
set pull_x 16.0
set pull_pitch 1.6
set pull_y 5.7

proc gate_x {k} { return [expr {$::first_gate + $::pitch * $k}] }
proc inverter_x {k} { return [expr {[gate_x $k] + 1.6}] }
proc corridor_x {k} { return [expr {[gate_x $k] + 0.8}] }
proc track_y {k} { return [expr {-0.2 + 0.8 * $k}] }
proc pull_down_x {k} { return [expr {$::pull_x + $::pull_pitch * $k}] }

# supply rails with their taps
set rail_left 0.2
set rail_right [expr {[pull_down_x 3] + 0.8}]
set well_left [expr {[gate_x 0] - 1.0}]
set well_right [expr {[inverter_x 3] + 1.0}]
rect metal1 $rail_left [expr {$vss_y - 0.25}] $rail_right [expr {$vss_y + 0.25}]
tap_line psub [expr {$rail_left + 0.3}] [expr {$rail_right - 0.3}] $vss_y
rect nwell $well_left 3.6 $well_right [expr {$vdd_y + 0.5}]
rect metal1 $well_left [expr {$vdd_y - 0.25}] $rail_right [expr {$vdd_y + 0.25}]
tap_line nsub [expr {$well_left + 0.4}] [expr {$well_right - 0.4}] $vdd_y

# gate nfet and pfet of each channel (w, l, model); the reasons are in the schematic
set channels {
    {1    0.15 sky130_fd_pr__nfet_01v8     0.42 0.15 sky130_fd_pr__pfet_01v8}
    {0.42 0.15 sky130_fd_pr__nfet_01v8     5    0.35 sky130_fd_pr__pfet_01v8_lvt}
    {0.42 0.15 sky130_fd_pr__nfet_01v8     5    0.35 sky130_fd_pr__pfet_01v8_lvt}
    {2    0.15 sky130_fd_pr__nfet_01v8_lvt 6    0.35 sky130_fd_pr__pfet_01v8_lvt}
}

set k 0
foreach channel $channels {
    lassign $channel wn ln nmodel wp lp pmodel
    set gx [gate_x $k]
    set ix [inverter_x $k]
    set cx [corridor_x $k]
    set ny [expr {$nfet_bottom + $wn / 2.0}]
    set py [expr {$pfet_bottom + $wp / 2.0}]

    # transmission gate: gate contacts outside, strips joined through the gap
    mos xmn$k $nmodel $gx $ny $wn $ln bottom
    mos xmp$k $pmodel $gx $py $wp $lp top
    set outer [expr {max($ln, $lp) / 2.0 + 0.26}]
    rect metal1 [expr {$gx - $outer}] $ny [expr {$gx - 0.105}] $py
    rect metal1 [expr {$gx + 0.105}] $ny [expr {$gx + $outer}] $py
    set nsel_y [gate_via $gx $ny $wn bottom 0]
    set psel_y [gate_via $gx $py $wp top 1]

    # local inverter: gates joined through the gap, sources to the rails
    set niy [expr {$nfet_bottom + 0.21}]
    set piy [expr {$pfet_bottom + 0.42}]
    mos xmni$k sky130_fd_pr__nfet_01v8 $ix $niy 0.42 0.15 top
    mos xmpi$k sky130_fd_pr__pfet_01v8 $ix $piy 0.84 0.15 bottom
    rect metal1 [expr {$ix - 0.145}] [expr {$niy + 0.37}] [expr {$ix + 0.145}] [expr {$piy - 0.625}]
    rect metal1 [expr {$ix - 0.335}] $vss_y [expr {$ix - 0.105}] $niy
    rect metal1 [expr {$ix - 0.335}] $piy [expr {$ix - 0.105}] $vdd_y
    foreach {y half} [list $niy 0.21 $piy 0.42] {
        rect metal1 [expr {$ix + 0.105}] [expr {$y - $half}] [expr {$ix + 0.66}] [expr {$y + $half}]
        via1 [expr {$ix + 0.5}] $y
    }

    # sel_k: inverter gates and the gate nfet, down the corridor to its track
    via1 [expr {$ix - 0.2}] $gate_sel_y
    rect metal2 [expr {$cx - 0.16}] [expr {$gate_sel_y - 0.15}] [expr {$ix - 0.2}] [expr {$gate_sel_y + 0.15}]
    rect metal2 $gx [expr {$nsel_y - 0.15}] [expr {$cx + 0.16}] [expr {$nsel_y + 0.15}]
    set corridor_bottom [expr {min([track_y $k], $nsel_y - 0.15)}]
    rect metal2 [expr {$cx - 0.16}] $corridor_bottom [expr {$cx + 0.16}] [expr {$gate_sel_y + 0.15}]
    via2 $cx [track_y $k]

    # sel_k_n: inverter drains up to the gate pfet's contact
    rect metal2 [expr {$ix + 0.34}] $niy [expr {$ix + 0.66}] $psel_y
    rect metal2 $gx [expr {$psel_y - 0.15}] [expr {$ix + 0.66}] [expr {$psel_y + 0.15}]

    # test_out and the node on the gate's two strips
    via1 [expr {$gx + 0.27}] $out_y
    via2 [expr {$gx + 0.27}] $out_y
    via1 [expr {$gx - 0.27}] $node_y
    incr k
}

# if_p, if_n and vbias_test leave at the top in met3
foreach k {1 2 3} name {if_p if_n vbias_test} {
    set x [expr {[gate_x $k] - 0.27}]
    via2 $x $node_y
    rect metal3 [expr {$x - 0.15}] $node_y [expr {$x + 0.15}] [expr {$vdd_y + 0.9}]
    pin $name metal3 $x [expr {$vdd_y + 0.65}]
}

# test_out bus across the gates
set out_right [expr {$well_right + 0.3}]
rect metal3 [gate_x 0] [expr {$out_y - 0.15}] $out_right [expr {$out_y + 0.15}]
pin test_out metal3 [expr {$out_right - 0.25}] $out_y

# pull-downs: L = 10 um standing between the rails, each gate contact carried up into the vdd rail.
# Turned by 90 degrees the diffusion sits 0.155 um left of the origin and the drain is on top.
set half_length 5.145
for {set k 0} {$k < 4} {incr k} {
    set x [pull_down_x $k]
    device xmd$k sky130_fd_pr__nfet_01v8 [expr {$x + 0.155}] $pull_y 90 w 0.42 l 10 nf 1 guard 0 topc 1 botc 0
    rect metal1 [expr {$x - 0.21}] $vss_y [expr {$x + 0.21}] [expr {$pull_y - $half_length}]
    rect metal1 [expr {$x + 0.37}] [expr {$pull_y - 4.98}] [expr {$x + 0.6}] $vdd_y
    set drain_y [expr {$pull_y + $half_length - 0.045}]
    via1 $x $drain_y
    rect metal2 [expr {$x - 0.16}] [track_y $k] [expr {$x + 0.16}] $drain_y
    via2 $x [track_y $k]
    rect metal3 [corridor_x $k] [expr {[track_y $k] - 0.15}] $x [expr {[track_y $k] + 0.15}]
    pin sel_$k metal3 $x [track_y $k]
}

# RX under the rows: x_mux at the left end rises to the x gate, x at the right end is the port.
# The x wire is the via on RX's terminal and nothing more, since x is the mixer's tail node.
set rx_x [expr {[gate_x 0] - 1.0 + 7.6}]
device xrx sky130_fd_pr__res_high_po_0p35 $rx_x $rx_y 90 w 0.35 l 13.2 nx 1 viagl 100 viagr 100
set mux_x [expr {$rx_x - 7.6}]
via1 $mux_x $rx_y
rect metal2 [expr {$mux_x - 0.15}] $rx_y [expr {$mux_x + 0.15}] [expr {$node_y + 0.15}]
rect metal2 [expr {$mux_x - 0.15}] [expr {$node_y - 0.15}] [expr {[gate_x 0] - 0.27}] [expr {$node_y + 0.15}]
via1 [expr {$rx_x + 7.6}] $rx_y
pin x metal2 [expr {$rx_x + 7.6}] $rx_y

# RX ring to the vss rail
rect metal1 [expr {$rx_x - 0.5}] [expr {$rx_y + 0.625}] [expr {$rx_x + 0.5}] $vss_y

# supplies
pin vdd metal1 [expr {$rail_right - 0.5}] $vdd_y
pin vss metal1 [expr {$rail_right - 0.5}] $vss_y

select top cell
gds write culvert_test_mux.gds
quit -noprompt
