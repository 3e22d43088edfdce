# culvert_bias: beta multiplier, start-up, vgm, vlocm and vbias_test branches
# run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/culvert_bias.tcl

set draw [file join [file dirname [file normalize [info script]]] draw.tcl]
set out build/layout
file mkdir $out
cd $out
cellname create culvert_bias
load culvert_bias
box 0 0 0 0
snap internal

source $draw

# floorplan, from the bottom: RX across the block, the vss rail, the nmos band (matched row, resistor array,
# small devices), a routing channel, the pmos band in one nwell, then MSP and the two MIM capacitors

# RX1 (upper bar, xr to xr2) and RX2 (lower bar, xr2 to vss), turned to lie along the block
set rxx 48.0
set rxy 2.8
device xrx sky130_fd_pr__res_high_po_1p41 $rxx $rxy 90 w 1.41 l 85 nx 2 viagl 100 viagr 100
set rx_left [expr {$rxx - 43.4975}]
set rx_right [expr {$rxx + 43.4975}]
rect metal1 [expr {$rx_right - 1.0525}] [expr {$rxy - 1.6}] [expr {$rx_right + 1.0525}] [expr {$rxy + 1.6}]
rect metal1 [expr {$rx_left - 1.0525}] [expr {$rxy - 2.2}] [expr {$rx_left + 1.0525}] [expr {$rxy - 0.8}]
set xr_y 5.45
via1 $rx_left [expr {$rxy + 0.945}]
vwire metal2 $rx_left [expr {$rxy + 0.945}] $xr_y 0.3

# vss rail, joined to every ring of the nmos band and to RX's ring
set rail_y 6.15
foreach x {10.0 50.0 90.0} {
    vwire metal1 $x 4.95 $rail_y 0.6
}

# matched nmos row: MK (K), MREF (R) and shorted dummies (D) in three diffusions at the 2.29 um gate pitch,
# D K K K K D | D R R D | D K K K K D, unit finger W = 12 L = 2
set row_y 15.0
set row_x 22.0
set island_step 12.34
set islands [list [expr {$row_x - $island_step}] 6 $row_x 4 [expr {$row_x + $island_step}] 6]
foreach {centre fingers} $islands name {xmkl xmref xmkr} {
    device $name sky130_fd_pr__nfet_01v8 $centre $row_y 0 w 12 l 2 nf $fingers guard 0
}
proc row_strip {centre fingers k} { return [expr {$centre - 1.145 * $fingers + 2.29 * $k}] }
proc row_gate {centre fingers j} { return [expr {$centre - 1.145 * ($fingers - 1) + 2.29 * $j}] }

set nb1_y [expr {$row_y + 6.9}]
set pb_y [expr {$row_y + 3.0}]
set nrb_y [expr {$row_y - 3.0}]
set vss_row_y [expr {$row_y - 4.4}]
set first [lindex $islands 0]
set last [lindex $islands 4]
hwire metal1 [expr {[row_gate $first 6 1] - 0.3}] [expr {[row_gate $last 6 4] + 0.3}] $nb1_y 0.3

foreach {centre fingers} $islands {
    set outer [expr {$fingers - 1}]
    # active gates up to the nb1 bar
    for {set j 1} {$j < $outer} {incr j} {
        set x [row_gate $centre $fingers $j]
        rect metal1 [expr {$x - 0.3}] [expr {$row_y + 6.3}] [expr {$x + 0.3}] $nb1_y
    }
    # end dummies: gate to the outer strip on the lower pad
    set left [row_strip $centre $fingers 0]
    set right [row_strip $centre $fingers $fingers]
    rect metal1 [expr {$left - 0.115}] [expr {$row_y - 6.39}] [expr {$left + 0.41}] [expr {$row_y - 5.8}]
    rect metal1 [expr {$right - 0.41}] [expr {$row_y - 6.39}] [expr {$right + 0.115}] [expr {$row_y - 5.8}]
}

# MK: drains on pb, sources and the dummies' strips on nrb
foreach centre [list [lindex $islands 0] [lindex $islands 4]] {
    foreach k {0 1 3 5 6} { via1 [row_strip $centre 6 $k] $nrb_y }
    foreach k {2 4} { via1 [row_strip $centre 6 $k] $pb_y }
}
hwire metal2 [row_strip $first 6 2] [row_strip $last 6 4] $pb_y 0.4

# MREF: drain on nb1 joined to both gates above the row, sources and dummies on vss
rect metal1 [expr {$row_x - 0.2}] [expr {$row_y + 5.9}] [expr {$row_x + 0.2}] [expr {$row_y + 6.39}]
foreach k {0 1 3 4} { via1 [row_strip $row_x 4 $k] $vss_row_y }
hwire metal2 [row_strip $row_x 4 0] [row_strip $row_x 4 4] $vss_row_y 0.4
set ring_bottom 7.4
set ring_top 23.3
vwire metal2 $row_x $vss_row_y $ring_bottom 0.4
via1 $row_x $ring_bottom
guard_ring 0.9 $ring_bottom 43.1 $ring_top
vwire metal1 10.0 $rail_y $ring_bottom 0.6

# resistor array: RB (A) and the vgm replica RRG (B) in eight units each, 1.66 um long,
# D A A B B B B A A A A B B B B A A D, each a series chain through the heads of neighbouring units
set ax 62.5
set ay 12.0
device xres sky130_fd_pr__res_high_po_1p41 $ax $ay 0 w 1.41 l 1.66 nx 18 viagt 100 viagb 100
proc bar {k} { return [expr {$::ax - 16.065 + 1.89 * $k}] }
set head_top [list [expr {$ay + 0.775}] [expr {$ay + 2.88}]]
set head_bottom [list [expr {$ay - 2.88}] [expr {$ay - 0.775}]]
set track_rb [expr {$ay - 2.45}]
set track_rrg [expr {$ay - 1.85}]
set terminal_y [expr {$ay - 1.2}]

# neighbouring units joined in met1 across their heads
foreach {a b side} {16 15 top  10 9 top  8 7 top  2 1 top  14 13 top  12 11 top  6 5 top  4 3 top
                    9 8 bottom  13 12 bottom  5 4 bottom} {
    lassign [set head_$side] y1 y2
    rect metal1 [expr {[bar $b] - 0.655}] $y1 [expr {[bar $a] + 0.655}] $y2
}

# units apart joined in met2, RB and RRG on their own tracks
foreach {a b track} [list 15 10 $track_rb  7 2 $track_rb  11 6 $track_rrg] {
    via1 [bar $a] $track
    via1 [bar $b] $track
    hwire metal2 [bar $a] [bar $b] $track 0.3
}

# chain ends on vss, and the dummies' heads on the ring
foreach k {1 3} {
    rect metal1 [expr {[bar $k] - 0.655}] [expr {$ay - 3.5}] [expr {[bar $k] + 0.655}] [expr {$ay - 2.8}]
}
foreach k {0 17} {
    rect metal1 [expr {[bar $k] - 0.655}] [expr {$ay - 3.5}] [expr {[bar $k] + 0.655}] [expr {$ay - 2.8}]
    rect metal1 [expr {[bar $k] - 0.655}] [expr {$ay + 2.8}] [expr {[bar $k] + 0.655}] [expr {$ay + 3.5}]
}
vwire metal1 60.0 $rail_y [expr {$ay - 3.5}] 0.6

# nrb: MK's sources across the row and over the array into RB's first unit
hwire metal2 [row_strip $first 6 0] [bar 16] $nrb_y 0.4
via1 [bar 16] $terminal_y
vwire metal2 [bar 16] $terminal_y $nrb_y 0.4
tag nrb metal2 [expr {$row_x - 6.0}] $nrb_y

# small nmos devices, each in its own ring, their rings strapped down to the vss rail
set sy 16.0
set msd_x 84.2
set msu_x 88.6
set mrs_x 92.4
set mbt_x 95.9
set mrg_x 99.4
set mrg_w 4.5
set mrg_fingers 1
device xmsd sky130_fd_pr__nfet_01v8 $msd_x $sy 0 w 4 l 2 nf 1 guard 1 viagb 100
device xmrs sky130_fd_pr__nfet_01v8_lvt $mrs_x $sy 0 w 2.5 l 0.2 nf 1 guard 1 viagb 100
device xmbt sky130_fd_pr__nfet_01v8 $mbt_x $sy 0 w 4 l 0.5 nf 1 guard 1 viagb 100
set mrg_half [expr {$mrg_w / $mrg_fingers / 2.0}]
device xmrg sky130_fd_pr__nfet_01v8 $mrg_x $sy 0 w [expr {2 * $mrg_half}] l 0.5 nf $mrg_fingers guard 1 viagb 100
hwire metal1 1.0 [expr {$mrg_x + 1.6}] $rail_y 0.5
pin vss metal1 50.0 $rail_y
foreach {x half} [list $msd_x 2.0 $mrs_x 1.25 $mbt_x 2.0 $mrg_x $mrg_half] {
    rect metal1 [expr {$x - 0.3}] $rail_y [expr {$x + 0.3}] [expr {$sy - $half - 0.8}]
}

# diodes: MRS and MBT gates to their drains on the right
rect metal1 [expr {$mrs_x + 0.05}] [expr {$sy + 1.1}] [expr {$mrs_x + 0.36}] [expr {$sy + 1.64}]
rect metal1 $mbt_x [expr {$sy + 1.85}] [expr {$mbt_x + 0.51}] [expr {$sy + 2.39}]
# lower gate contact of MRS grown for the met1 area rule
rect metal1 [expr {$mrs_x - 0.145}] [expr {$sy - 1.75}] [expr {$mrs_x + 0.145}] [expr {$sy - 1.41}]

# MRG, the vgm replica diode: sources on nrg1 below, drains joined to the gates above
proc mrg_strip {k} { return [expr {$::mrg_x - 0.395 * $::mrg_fingers + 0.79 * $k}] }
set mrg_source_y [expr {$sy - $mrg_half + 0.5}]
set mrg_drain_y [expr {$sy + $mrg_half - 0.5}]
set mrg_last_gate [expr {$mrg_x + 0.395 * ($mrg_fingers - 1)}]
set mrg_last_drain [expr {$mrg_fingers - 1 + $mrg_fingers % 2}]
set mrg_last_source [expr {$mrg_fingers - $mrg_fingers % 2}]
rect metal1 [expr {$mrg_x - 0.395 * ($mrg_fingers - 1) - 0.23}] [expr {$sy + $mrg_half + 0.16}] \
    [expr {max($mrg_last_gate + 0.23, [mrg_strip $mrg_last_drain] + 0.115)}] [expr {$sy + $mrg_half + 0.39}]
for {set k 0} {$k <= $mrg_fingers} {incr k} {
    set x [mrg_strip $k]
    if {$k % 2} {
        rect metal1 [expr {$x - 0.115}] [expr {$sy + $mrg_half - 0.1}] [expr {$x + 0.115}] [expr {$sy + $mrg_half + 0.25}]
        via1 $x $mrg_drain_y
    } else {
        via1 $x $mrg_source_y
    }
}
set mrg_drain_x [mrg_strip 1]
hwire metal2 [mrg_strip 0] [mrg_strip $mrg_last_source] $mrg_source_y 0.3
hwire metal2 $mrg_drain_x [mrg_strip $mrg_last_drain] $mrg_drain_y 0.3

# MSD and MBT sources on their rings
foreach x [list [expr {$msd_x - 1.145}] [expr {$mbt_x - 0.395}]] {
    via1 $x $sy
    vwire metal2 $x $sy [expr {$sy - 2.8}] 0.3
    via1 $x [expr {$sy - 2.8}]
}

# st: MSD drain, up to MSP
set st_y [expr {$sy - 0.81}]
set st_x 86.6
via1 [expr {$msd_x + 1.145}] $st_y
hwire metal2 [expr {$msd_x + 1.145}] $st_x $st_y 0.3
via2 $st_x $st_y
tag st metal2 $st_x $st_y

# nrg1: RRG's first unit to the MRG sources
via1 [bar 14] $terminal_y
via2 [bar 14] $terminal_y
via2 [mrg_strip 0] $mrg_source_y
hwire metal3 [bar 14] [mrg_strip 0] $terminal_y 0.5
vwire metal3 [mrg_strip 0] $terminal_y $mrg_source_y 0.5
tag nrg1 metal3 80.0 $terminal_y

# xr: RX1 along the bottom and up to the MRS source
via1 [expr {$mrs_x - 0.245}] [expr {$sy - 0.5}]
hwire metal2 $rx_left [expr {$mrs_x - 0.245}] $xr_y 0.3
vwire metal2 [expr {$mrs_x - 0.245}] $xr_y [expr {$sy - 0.5}] 0.3
tag xr metal2 30.0 $xr_y

# routing channel between the bands, one track each, higher for devices further right:
# nb1 to MSD's gate, vlocm to MRS, vbias_test to MBT and vgm to MRG
set nb1_track 24.2
set vlocm_track 24.8
set vbias_track 25.4
set vgm_track 26.0
via1 [expr {$row_x + 16.0}] $nb1_y
vwire metal2 [expr {$row_x + 16.0}] $nb1_y $nb1_track 0.3
hwire metal2 [expr {$row_x + 16.0}] $msd_x $nb1_track 0.3
via1 $msd_x [expr {$sy + 2.28}]
vwire metal2 $msd_x [expr {$sy + 2.28}] $nb1_track 0.3
via1 [expr {$mrs_x + 0.245}] [expr {$sy + 0.6}]
vwire metal2 [expr {$mrs_x + 0.245}] [expr {$sy + 0.6}] $vlocm_track 0.3
via1 [expr {$mbt_x + 0.395}] $sy
vwire metal2 [expr {$mbt_x + 0.395}] $sy $vbias_track 0.3
vwire metal2 $mrg_drain_x $mrg_drain_y $vgm_track 0.3
tag nb1 metal1 $row_x $nb1_y

# pmos band: MP1/MP2 (A/B), MP3/MP4 (C/E) and MP5 (F) rows at L = 4 um, each with a shorted dummy at both
# ends: D A B B A D, D C C E E D and D F F F F D. MP1 holds the row's ends, so its dummies are on nb1.
set py 31.0
set p12_x 15.4
set p34_x 43.83
set p5_x 72.26
device xp12 sky130_fd_pr__pfet_01v8 $p12_x $py 0 w 8 l 4 nf 6 guard 0
device xp34 sky130_fd_pr__pfet_01v8 $p34_x $py 0 w 6 l 4 nf 6 guard 0
device xp5 sky130_fd_pr__pfet_01v8 $p5_x $py 0 w 4.8 l 4 nf 6 guard 0
proc pstrip {centre fingers k} { return [expr {$centre - 2.145 * $fingers + 4.29 * $k}] }
proc pgate {centre fingers j} { return [expr {$centre - 2.145 * ($fingers - 1) + 4.29 * $j}] }

set vdd_y [expr {$py - 1.0}]
set drain_y [expr {$py + 1.0}]
set pb_track [expr {$py + 3.9}]
hwire metal2 0.9 88.2 $vdd_y 0.4
foreach {centre fingers w sources} [list $p12_x 6 8 {2 4} $p34_x 6 6 {0 1 3 5 6} $p5_x 6 4.8 {0 1 3 5 6}] {
    set half [expr {$w / 2.0}]
    foreach k $sources { via1 [pstrip $centre $fingers $k] $vdd_y }
    # gate bar over the active fingers, to pb above
    set bar_y [expr {$py + $half + 0.32}]
    rect metal1 [expr {[pgate $centre $fingers 1] - 1.98}] [expr {$py + $half + 0.205}] \
        [expr {[pgate $centre $fingers [expr {$fingers - 2}]] + 1.98}] [expr {$py + $half + 0.435}]
    via1 $centre $bar_y
    vwire metal2 $centre $bar_y $pb_track 0.32
    # end dummies: gate to the outer strip on the lower pad
    set left [pstrip $centre $fingers 0]
    set right [pstrip $centre $fingers $fingers]
    rect metal1 [expr {$left - 0.115}] [expr {$py - $half - 0.435}] [expr {$left + 0.45}] [expr {$py - $half + 0.2}]
    rect metal1 [expr {$right - 0.45}] [expr {$py - $half - 0.435}] [expr {$right + 0.115}] [expr {$py - $half + 0.2}]
}
hwire metal2 [expr {$p12_x - 2.0}] $p5_x $pb_track 0.3
tag pb metal2 [expr {$p12_x + 8.0}] $pb_track

# MP2 drain to the gates (diode), MP1 drains and the dummies on nb1 and down to the row's nb1 bar
rect metal1 [expr {$p12_x - 0.115}] [expr {$py + 3.9}] [expr {$p12_x + 0.115}] [expr {$py + 4.3}]
foreach k {0 1 5 6} { via1 [pstrip $p12_x 6 $k] $drain_y }
hwire metal2 [pstrip $p12_x 6 0] [pstrip $p12_x 6 6] $drain_y 0.4
set nb1_x [pstrip $p12_x 6 1]
via2 $nb1_x $drain_y
vwire metal3 $nb1_x $drain_y $nb1_y 0.5
via2 $nb1_x $nb1_y
hwire metal2 $nb1_x [expr {$nb1_x + 0.55}] $nb1_y 0.4
via1 [expr {$nb1_x + 0.55}] $nb1_y

# pb: the row's pb bus up to the gate track
set pb_x [expr {$row_x + 8.0}]
via2 $pb_x $pb_y
vwire metal3 $pb_x $pb_y $pb_track 0.5
via2 $pb_x $pb_track

# MP3 on vgm, MP4 on vlocm, each down to its channel track
set vgm_x [pstrip $p34_x 6 2]
set vlocm_x [pstrip $p34_x 6 4]
set cap_via_y 37.2
foreach {x track} [list $vgm_x $vgm_track $vlocm_x $vlocm_track] {
    via1 $x $drain_y
    via2 $x $drain_y
    via2 $x $track
    vwire metal3 $x $track $cap_via_y 0.5
}
hwire metal2 $vgm_x $mrg_drain_x $vgm_track 0.3
hwire metal2 $vlocm_x [expr {$mrs_x + 0.245}] $vlocm_track 0.3

# MP5 on vbias_test, down to MBT
set vbias_x [pstrip $p5_x 6 2]
foreach k {2 4} { via1 [pstrip $p5_x 6 $k] $drain_y }
hwire metal2 $vbias_x [pstrip $p5_x 6 4] $drain_y 0.4
via2 $vbias_x $drain_y
vwire metal3 $vbias_x $drain_y $vbias_track 0.5
via2 $vbias_x $vbias_track
hwire metal2 $vbias_x [expr {$mbt_x + 0.395}] $vbias_track 0.3
pin vbias_test metal2 $p5_x $drain_y

# one nwell and ntap ring on vdd around the three rows
set nring_bottom 25.9
set nring_top 36.0
set nring_right 86.5
guard_ring 0.9 $nring_bottom $nring_right $nring_top n
foreach x [list 0.9 $nring_right] { via1 $x $vdd_y }
pin vdd metal1 50.0 $nring_top

# MSU: start-up injection from vdd into nb1 while st is high
device xmsu sky130_fd_pr__nfet_01v8 $msu_x $sy 0 w 1 l 1 nf 1 guard 1 viagb 100
rect metal1 [expr {$msu_x - 0.3}] $rail_y [expr {$msu_x + 0.3}] [expr {$sy - 1.3}]
via1 $msu_x $st_y
hwire metal2 $st_x $msu_x $st_y 0.3
via1 [expr {$msu_x + 0.645}] $sy
vwire metal2 [expr {$msu_x + 0.645}] $sy $nb1_track 0.3
hwire metal2 $msd_x [expr {$msu_x + 0.645}] $nb1_track 0.3
set vdd_x [expr {$msu_x - 0.645}]
via1 $vdd_x [expr {$sy + 0.2}]
via2 $vdd_x [expr {$sy + 0.2}]
vwire metal3 $vdd_x [expr {$sy + 0.2}] $vdd_y 0.5
via2 $vdd_x $vdd_y

# start-up pull-up: MSP1 and MSP2 as one diffusion, vdd | MSP1 | st1 | MSP2 | st, gates on vss
set msp_x 88.0
set msp_y 39.3
device xmsp sky130_fd_pr__pfet_01v8 $msp_x $msp_y 0 w 0.42 l 8 nf 2 guard 1 viagl 100
rect metal1 [expr {$msp_x - 8.8}] [expr {$msp_y - 0.2}] [expr {$msp_x - 8.2}] [expr {$msp_y + 0.2}]
via1 [expr {$msp_x - 8.8}] $msp_y
vwire metal2 [expr {$msp_x - 8.8}] $msp_y $nring_top 0.3
via1 [expr {$msp_x - 8.8}] $nring_top
set msp_gate_y [expr {$msp_y + 0.53}]
rect metal1 [expr {$msp_x - 8.125}] [expr {$msp_y + 0.415}] [expr {$msp_x + 8.125}] [expr {$msp_y + 0.645}]
via1 [expr {$msp_x + 8.29}] $msp_y
hwire metal2 [expr {$msp_x + 8.29}] $st_x $msp_y 0.3
via2 $st_x $msp_y
vwire metal3 $st_x $st_y $msp_y 0.5

# vss from MSD's ring up to the MSP gates and the MIM bottom plates
set vss_x 89.3
set vss_top 56.9
set vss_y [expr {$sy - 2.8}]
via1 [expr {$msd_x + 0.8}] $vss_y
via2 [expr {$msd_x + 0.8}] $vss_y
hwire metal3 [expr {$msd_x + 0.8}] $vss_x $vss_y 0.5
via1 $vss_x $msp_gate_y
via2 $vss_x $msp_gate_y
vwire metal3 $vss_x $vss_y $vss_top 0.5

# CDGM (vgm) and CDLO (vlocm); top plates reached in met4 from below, bottom plates by their met4 strips
set cap_y 47.0
set cdgm_x 41.0
set cdlo_x 61.0
device xcdgm sky130_fd_pr__cap_mim_m3_1 $cdgm_x $cap_y 0 w 16 l 16
device xcdlo sky130_fd_pr__cap_mim_m3_1 $cdlo_x $cap_y 0 w 16 l 16
via3 $vgm_x $cap_via_y
vwire metal4 $vgm_x $cap_via_y [expr {$cap_y - 7.4}] 0.5
via3 $vlocm_x $cap_via_y
hwire metal4 $vlocm_x [expr {$cdlo_x - 5.0}] $cap_via_y 0.5
vwire metal4 [expr {$cdlo_x - 5.0}] $cap_via_y [expr {$cap_y - 7.4}] 0.5
foreach x [list $cdgm_x $cdlo_x] {
    set strip [expr {$x + 8.67}]
    rect metal4 [expr {$strip - 0.24}] [expr {$cap_y + 8.0}] [expr {$strip + 0.24}] [expr {$vss_top + 0.25}]
    via3 $strip $vss_top
}
hwire metal3 [expr {$cdgm_x + 8.67}] $vss_x $vss_top 0.5
pin vgm metal4 $cdgm_x $cap_y
pin vlocm metal4 $cdlo_x $cap_y

select top cell
gds write culvert_bias.gds
quit -noprompt
