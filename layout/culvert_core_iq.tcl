# culvert_core_iq: transconductor, I and Q switching pairs, interdigitated loads and their MIM capacitors
# run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/culvert_core_iq.tcl

set draw [file join [file dirname [file normalize [info script]]] draw.tcl]
set out build/layout
file mkdir $out
cd $out
cellname create culvert_core_iq
load culvert_core_iq
box 0 0 0 0
snap internal

source $draw

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

proc via_stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# floorplan: the transconductor at the bottom, the switch row above it on the spine, the loads array above
# the row, the coupling capacitors in a column each side, the IF filter capacitors along the top and the input
# capacitors in a column at the right. I outputs and Q outputs leave the row as mirror images about the spine.
set spine 48.0
set my 7.5
set sy 19.0

# switch row: sixteen units of two fingers between two dummy gates at each end, in one diffusion
# unit u holds gates 2u and 2u+1 around its drain strip 2u+1; A = if_i_p, B = if_i_n, C = if_q_p, D = if_q_n
# each switch has its four units' centroid on the spine, and three of its unit neighbours lead it by
# a quarter period and three lag it
set units {A C D B D B C B A C A D A D C B}
set sx $spine
device xsw sky130_fd_pr__nfet_01v8_lvt $sx $sy 0 w 5 l 0.2 nf 36 guard 0

proc sw_strip {k} { return [expr {$::sx - 7.84 + 0.49 * $k}] }
proc sw_gate {j} { return [expr {$::sx - 7.595 + 0.49 * $j}] }

# L = 0.2 gates are contacted at alternate ends: each unit's pair is joined in poly above the row and wired
# there, the lower contacts only get metal for the area rule
for {set j -2} {$j < 34} {incr j 2} {
    rect poly [expr {[sw_gate $j] - 0.1}] [expr {$sy + 2.61}] [sw_gate [expr {$j + 1}]] [expr {$sy + 2.8}]
    rect metal1 [expr {[sw_gate $j] - 0.145}] [expr {$sy - 3.0}] [expr {[sw_gate $j] + 0.145}] [expr {$sy - 2.66}]
}

# row tracks in met2 across the diffusion, gate tracks above it
set track_y [dict create x [expr {$sy - 2.0}] A [expr {$sy - 1.0}] B $sy C [expr {$sy + 1.0}] D [expr {$sy + 2.0}]]
set gate_y [dict create B [expr {$sy + 3.7}] D [expr {$sy + 4.5}] C [expr {$sy + 5.3}] A [expr {$sy + 6.1}]]

# sources on x, each drain onto its output's track, each gate pad up to its switch's gate track
for {set k 0} {$k <= 32} {incr k 2} { via1 [sw_strip $k] [dict get $track_y x] }
for {set u 0} {$u < 16} {incr u} {
    set switch [lindex $units $u]
    via1 [sw_strip [expr {2 * $u + 1}]] [dict get $track_y $switch]
    set x [sw_gate [expr {2 * $u + 1}]]
    set y [dict get $gate_y $switch]
    rect metal1 [expr {$x - 0.145}] [expr {$sy + 2.66}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    via1 $x $y
}

# dummies: gates and strips on x, as in the single core's row
foreach j {-1 33} {
    rect metal1 [expr {[sw_gate $j] - 0.145}] [expr {$sy + 2.66}] [expr {[sw_gate $j] + 0.145}] [expr {$sy + 3.0}]
}
rect metal1 [expr {[sw_strip -2] - 0.16}] [expr {$sy - 3.0}] [expr {[sw_strip -1] + 0.16}] [expr {$sy - 2.3}]
rect metal1 [expr {[sw_strip 32] - 0.16}] [expr {$sy - 3.0}] [expr {[sw_strip 34] + 0.16}] [expr {$sy - 2.3}]
foreach k {-2 -1 33 34} { via1 [sw_strip $k] [dict get $track_y x] }

# track extents: x over the whole row, each output from its first to its last drain
rect metal2 [expr {[sw_strip -2] - 0.16}] [expr {[dict get $track_y x] - 0.3}] [expr {[sw_strip 34] + 0.16}] [expr {[dict get $track_y x] + 0.3}]
foreach switch {A B C D} {
    set first [lsearch -exact $units $switch]
    set last [lsearch -exact -all $units $switch]
    set last [lindex $last end]
    set y [dict get $track_y $switch]
    rect metal2 [expr {[sw_strip [expr {2 * $first + 1}]] - 0.16}] [expr {$y - 0.3}] [expr {[sw_strip [expr {2 * $last + 1}]] + 0.16}] [expr {$y + 0.3}]
}
guard_ring [expr {$sx - 10.1}] [expr {$sy - 3.4}] [expr {$sx + 10.1}] [expr {$sy + 6.9}]

# bias resistors of the gates: two 11.8 um units a gate in one array left of the row, vlocm at the bottom
set rlx [expr {$spine - 20.1}]
set rly [expr {$sy + 3.7 - 1.5 - 6.8975}]
device xrlo sky130_fd_pr__res_high_po_1p41 $rlx $rly 0 w 1.41 l 11.8 nx 8 viagt 100 viagb 100
proc rlo_column {c} { return [expr {$::rlx - 6.615 + 1.89 * $c}] }
set rlo_top [expr {$rly + 6.8975}]
set rlo_bottom [expr {$rly - 6.8975}]
set rlo_nets {C C B B D D A A}

# gate tracks from the left end of the bias array to the coupling capacitors' risers
set riser [dict create B [expr {$spine - 11.7}] C [expr {$spine - 10.9}] D [expr {$spine + 11.7}] A [expr {$spine + 10.9}]]
foreach switch {A B C D} {
    set y [dict get $gate_y $switch]
    set left [rlo_column [lsearch -exact $rlo_nets $switch]]
    set right [expr {[dict get $riser $switch] + 0.25}]
    if {$right < $spine} { set right [expr {[sw_gate 33] + 0.16}] }
    rect metal2 [expr {$left - 0.2}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}
for {set c 0} {$c < 8} {incr c} {
    set x [rlo_column $c]
    set y [dict get $gate_y [lindex $rlo_nets $c]]
    via12 $x $rlo_top
    rect metal3 [expr {$x - 0.25}] [expr {$rlo_top - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via2 $x $y
}
rect metal1 [expr {[rlo_column 0] - 0.655}] [expr {$rlo_bottom - 0.3}] [expr {[rlo_column 7] + 0.655}] [expr {$rlo_bottom + 0.3}]
via1 [rlo_column 0] $rlo_bottom
pin vlocm metal2 [rlo_column 0] $rlo_bottom

# transconductor M3 under the row, x up to the row's x track in met4
set mx $spine
device xm3 sky130_fd_pr__nfet_01v8 $mx $my 0 w 9 l 0.5 nf 8 guard 1 viagt 100 viagb 100
proc m3_strip {k} { return [expr {$::mx - 3.16 + 0.79 * $k}] }
rect metal1 [expr {$mx - 2.995}] [expr {$my + 4.66}] [expr {$mx + 2.995}] [expr {$my + 4.98}]
rect metal1 [expr {$mx - 2.995}] [expr {$my - 4.98}] [expr {$mx + 2.995}] [expr {$my - 4.66}]
set x_y [expr {$my - 1.5}]
set s_y [expr {$my + 1.5}]
foreach k {1 3 5 7} { via1 [m3_strip $k] $x_y }
foreach k {0 2 4 6 8} { via1 [m3_strip $k] $s_y }
rect metal2 [expr {[m3_strip 1] - 0.16}] [expr {$x_y - 0.3}] [expr {[m3_strip 7] + 0.16}] [expr {$x_y + 0.3}]
set x_riser [expr {$mx - 1.9}]
foreach y [list $x_y [dict get $track_y x]] {
    via2 $x_riser $y
    via3 $x_riser $y
}
rect metal4 [expr {$x_riser - 0.25}] [expr {$x_y - 0.25}] [expr {$x_riser + 0.25}] [expr {[dict get $track_y x] + 0.25}]
pin x metal2 [expr {[m3_strip 5]}] $x_y

# gate contacted at both ends, the two bars joined by a met3 strap at the right that continues to g
set g_x [expr {$mx + 2.7}]
set g_y 13.9
foreach y [list [expr {$my + 4.82}] [expr {$my - 4.82}]] {
    via1 $g_x $y
    via2 $g_x $y
}
rect metal3 [expr {$g_x - 0.25}] [expr {$my - 4.82}] [expr {$g_x + 0.25}] [expr {$g_y + 0.25}]

# source degeneration RS1 RS2 beside M3
set rx [expr {$mx + 6.515}]
device xrs sky130_fd_pr__res_high_po_1p41 $rx $my 0 w 1.41 l 1.66 nx 2 viagt 100 viagb 100
foreach centre [list [expr {$rx - 0.945}] [expr {$rx + 0.945}]] {
    rect metal1 [expr {$centre - 0.655}] [expr {$my - 3.4}] [expr {$centre + 0.655}] [expr {$my - 2.8}]
    via1 $centre $s_y
}
rect metal2 [expr {[m3_strip 0] - 0.16}] [expr {$s_y - 0.3}] [expr {$rx + 0.945 + 0.16}] [expr {$s_y + 0.3}]

# RG: five 17 um segments in series, from g (top left) to vgm (bottom right)
set rgx [expr {$rx + 2.3 + 0.5 + 11.23}]
set rgy $my
device xrg sky130_fd_pr__res_high_po_1p41 $rgx $rgy 90 w 1.41 l 17 nx 5 viagl 100 viagr 100
set rg_left [expr {$rgx - 9.4975}]
set rg_right [expr {$rgx + 9.4975}]
proc rg_segment {i} { return [expr {$::rgy + ($i - 2) * 1.89}] }
foreach {x i} [list $rg_right 3  $rg_left 2  $rg_right 1  $rg_left 0] {
    rect metal1 [expr {$x - 1.0525}] [rg_segment $i] [expr {$x + 1.0525}] [rg_segment [expr {$i + 1}]]
}
via12 $rg_left [rg_segment 4]
rect metal3 [expr {$rg_left - 0.25}] [rg_segment 4] [expr {$rg_left + 0.25}] [expr {$g_y + 0.25}]
via1 $rg_right [rg_segment 0]
pin vgm metal2 $rg_right [rg_segment 0]

# loads: D IP QN QP IN QN IP IN QP D, each load two halves in series joined at the top,
# vdd on the outer halves' lower ends and the outputs on the inner ones'
set lx $spine
set ly [expr {$sy + 6.9 + 0.7 + 20.43}]
device xload sky130_fd_pr__res_high_po_1p41 $lx $ly 0 w 1.41 l 35.4 nx 10 viagt 100 viagb 100
proc load_column {c} { return [expr {$::lx - 8.505 + 1.89 * $c}] }
set load_top [expr {$ly + 18.6975}]
set load_bottom [expr {$ly - 18.6975}]
set load_ring [expr {$ly + 20.345}]

# joins at the top: IP and QN nested in met2, QP and IN nested in met3
foreach {a b layer level} {1 6 metal2 1.9  2 5 metal2 1.1  3 8 metal3 2.1  4 7 metal3 1.1} {
    set y [expr {$load_top + $level}]
    foreach c [list $a $b] {
        set x [load_column $c]
        via1 $x $load_top
        if {$layer eq "metal3"} { via2 $x $load_top }
        rect $layer [expr {$x - 0.25}] $load_top [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    rect $layer [expr {[load_column $a] - 0.25}] [expr {$y - 0.25}] [expr {[load_column $b] + 0.25}] [expr {$y + 0.25}]
}

# dummies on the ring at both ends
foreach c {0 9} {
    set x [load_column $c]
    rect metal1 [expr {$x - 0.655}] $load_top [expr {$x + 0.655}] $load_ring
    rect metal1 [expr {$x - 0.655}] [expr {$ly - 20.345}] [expr {$x + 0.655}] $load_bottom
}

# vdd bar in met2 under the lower ends
set vdd_y [expr {$load_bottom - 1.2}]
foreach c {1 2 7 8} {
    set x [load_column $c]
    via1 $x $load_bottom
    rect metal2 [expr {$x - 0.2}] [expr {$vdd_y - 0.2}] [expr {$x + 0.2}] $load_bottom
}
rect metal2 [expr {[load_column 1] - 0.2}] [expr {$vdd_y - 0.2}] [expr {[load_column 8] + 0.2}] [expr {$vdd_y + 0.2}]
pin vdd metal2 [load_column 1] $vdd_y

# outputs: met4 from each row track straight up past the loads' lower ends to the filter capacitors
set if_column [dict create C 3 B 4 D 5 A 6]
set cf_bottom [expr {$ly + 20.43 + 30.0}]
foreach switch {A B C D} {
    set x [load_column [dict get $if_column $switch]]
    set y [dict get $track_y $switch]
    via2 $x $y
    via3 $x $y
    via_stack $x $load_bottom
}

# vss straps from the row's ring to the loads' ring
foreach x [list [expr {$spine - 7.0}] [expr {$spine + 7.0}]] {
    rect metal1 [expr {$x - 0.3}] [expr {$sy + 6.9}] [expr {$x + 0.3}] [expr {$ly - 20.345}]
}

# coupling capacitors: one column each side, lower and upper; B (lo_i_n) and C (lo_q_p) on the left,
# D (lo_q_n) and A (lo_i_p) on the right as their mirror images
# 1.34 um from each capacitor's plate to the other gate's riser
set cc_gap 13.8
set cc_half_x 15.93
set cc_half_y 15.2
set cc_lower [expr {$ly - 20.43 + 1.0 + $cc_half_y}]
set cc_upper [expr {$cc_lower + 2 * $cc_half_y + 2.5}]
set cc_left [expr {$spine - $cc_gap - $cc_half_x}]
set cc_right [expr {$spine + $cc_gap + $cc_half_x}]
device xccb sky130_fd_pr__cap_mim_m3_1 $cc_left $cc_lower h w 30 l 30
device xccc sky130_fd_pr__cap_mim_m3_1 $cc_left $cc_upper h w 30 l 30
device xccd sky130_fd_pr__cap_mim_m3_1 $cc_right $cc_lower 0 w 30 l 30
device xcca sky130_fd_pr__cap_mim_m3_1 $cc_right $cc_upper 0 w 30 l 30
pin lo_i_n metal4 $cc_left $cc_lower
pin lo_q_p metal4 $cc_left $cc_upper
pin lo_q_n metal4 $cc_right $cc_lower
pin lo_i_p metal4 $cc_right $cc_upper

# gate risers in met3 beside the loads, each into its capacitor's bottom plate
foreach {switch centre} [list B $cc_lower C $cc_upper D $cc_lower A $cc_upper] {
    set x [dict get $riser $switch]
    set y [dict get $gate_y $switch]
    via2 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] $centre
    if {$x < $spine} {
        rect metal3 [expr {$spine - $cc_gap - 0.1}] [expr {$centre - 0.25}] [expr {$x + 0.25}] [expr {$centre + 0.25}]
    } else {
        rect metal3 [expr {$x - 0.25}] [expr {$centre - 0.25}] [expr {$spine + $cc_gap + 0.1}] [expr {$centre + 0.25}]
    }
}

# filter capacitors along the top, mirrored about the spine: IN and QN inner, QP and IP outer
set cf_half_x 11.53
set cf_half_y 10.8
set cc_top [expr {$cc_upper + $cc_half_y}]
set outer_turn [expr {$cc_top + 1.0}]
set cf_y [expr {$cc_top + 2.6 + $cf_half_y}]
set cf_inner [expr {1.25 + $cf_half_x}]
set cf_outer [expr {$cf_inner + 2 * $cf_half_x + 2.5}]
device xcfb sky130_fd_pr__cap_mim_m3_1 [expr {$spine - $cf_inner}] $cf_y h w 21.2 l 21.2
device xcfc sky130_fd_pr__cap_mim_m3_1 [expr {$spine - $cf_outer}] $cf_y h w 21.2 l 21.2
device xcfd sky130_fd_pr__cap_mim_m3_1 [expr {$spine + $cf_inner}] $cf_y 0 w 21.2 l 21.2
device xcfa sky130_fd_pr__cap_mim_m3_1 [expr {$spine + $cf_outer}] $cf_y 0 w 21.2 l 21.2

# inner outputs straight up beside the spine and into the inner plates, outer ones across above the
# coupling capacitors and up into the outer plates
foreach switch {A B C D} {
    set x [load_column [dict get $if_column $switch]]
    set y [dict get $track_y $switch]
    if {$switch in {B D}} {
        rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$cf_y + 0.25}]
        set plate [expr {$x < $spine ? $spine - 1.25 - 0.6 : $spine + 1.25 + 0.6}]
        rect metal4 [expr {min($x, $plate) - 0.25}] [expr {$cf_y - 0.25}] [expr {max($x, $plate) + 0.25}] [expr {$cf_y + 0.25}]
    } else {
        set plate [expr {$x < $spine ? $spine - $cf_outer : $spine + $cf_outer}]
        rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$outer_turn + 0.25}]
        rect metal4 [expr {min($x, $plate) - 0.25}] [expr {$outer_turn - 0.25}] [expr {max($x, $plate) + 0.25}] [expr {$outer_turn + 0.25}]
        rect metal4 [expr {$plate - 0.25}] [expr {$outer_turn - 0.25}] [expr {$plate + 0.25}] $cf_y
    }
}
pin if_q_p metal4 [expr {$spine - $cf_outer}] $cf_y
pin if_i_n metal4 [expr {$spine - $cf_inner}] $cf_y
pin if_q_n metal4 [expr {$spine + $cf_inner}] $cf_y
pin if_i_p metal4 [expr {$spine + $cf_outer}] $cf_y

# bottom plates of the filter capacitors joined along their top edge, then down the left edge to vss
set cf_top [expr {$cf_y + $cf_half_y}]
rect metal3 [expr {$spine - $cf_outer - $cf_half_x}] [expr {$cf_top - 0.8}] [expr {$spine + $cf_outer + $cf_half_x}] $cf_top
set left_edge [expr {$spine - $cf_outer - $cf_half_x + 0.4}]
rect metal3 [expr {$left_edge - 0.4}] -0.9 [expr {$left_edge + 0.4}] [expr {$cf_y - $cf_half_y + 1.0}]

# input capacitors and the match in a column at the right: CINA and CINB on g, their top plates and CMATCH's on rf_in
set column_x [expr {$spine + $cc_gap + 2 * $cc_half_x + 2.5}]
set cin_half_x 11.88
set cin_half_y 11.15
set cm_half_x 14.93
set cm_half_y 14.2
set cin_x [expr {$column_x + $cin_half_x}]
set cin_a_y [expr {1.0 + $cin_half_y}]
set cin_b_y [expr {$cin_a_y + 2 * $cin_half_y + 2.5}]
set cm_x [expr {$column_x + $cm_half_x}]
set cm_y [expr {$cin_b_y + $cin_half_y + 2.5 + $cm_half_y}]
device xcina sky130_fd_pr__cap_mim_m3_1 $cin_x $cin_a_y 0 w 21.9 l 21.9
device xcinb sky130_fd_pr__cap_mim_m3_1 $cin_x $cin_b_y 0 w 21.9 l 21.9
device xcmatch sky130_fd_pr__cap_mim_m3_1 $cm_x $cm_y 0 w 28 l 28
rect metal3 $column_x [expr {$cin_a_y + $cin_half_y - 0.2}] [expr {$column_x + 2.0}] [expr {$cin_b_y - $cin_half_y + 0.2}]
rect metal4 [expr {$cin_x - 5.5}] $cin_a_y [expr {$cin_x - 4.5}] $cm_y
pin rf_in metal4 $cm_x $cm_y

# g: from the M3 strap and RG along the top of the band into CINA
rect metal3 [expr {$g_x - 0.25}] [expr {$g_y - 0.25}] [expr {$column_x + 0.5}] [expr {$g_y + 0.25}]

# CMATCH's bottom plate down the right edge to vss
set right_edge [expr {$cm_x + $cm_half_x - 0.4}]
rect metal3 [expr {$right_edge - 0.4}] -0.9 [expr {$right_edge + 0.4}] $cm_y

# vss rail under the band, every ring and the two edge straps tied to it
set rail_y -0.65
rect metal1 [expr {$left_edge - 0.4}] [expr {$rail_y - 0.25}] [expr {$right_edge + 0.4}] [expr {$rail_y + 0.25}]
foreach x [list $left_edge $right_edge] {
    via1 $x $rail_y
    via2 $x $rail_y
}
foreach {x top} [list $rlx [expr {$rly - 8.66}] $mx [expr {$my - 5.3}] $rx [expr {$my - 3.5}] $rgx [expr {$rgy - 5.0}]] {
    rect metal1 [expr {$x - 0.3}] $rail_y [expr {$x + 0.3}] $top
}
rect metal1 [expr {$mx - 5.3}] [expr {$my + 5.0}] [expr {$mx - 4.7}] [expr {$sy - 3.4}]
pin vss metal1 [expr {$mx - 8.0}] $rail_y

select top cell
gds write culvert_core_iq.gds
quit -noprompt
