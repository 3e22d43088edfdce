# culvert_core: transconductor, switching pair, loads and their MIM capacitors
# run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/culvert_core.tcl

set draw [file join [file dirname [file normalize [info script]]] draw.tcl]
set out build/layout
file mkdir $out
cd $out
cellname create culvert_core
load culvert_core
box 0 0 0 0
snap internal

source $draw

# floorplan: a band of devices at the bottom, the LO coupling and input MIMs above it,
# the IF filter and match MIMs on top, and the loads in a column at the left edge.
# The switching pair sits under the spine between CCP|CCN and CFP|CFN, so gp and gn,
# and if_p and if_n, leave it as mirror images.
set spine 34.61
set band_y 7.5
set row2_y 17.0
set row1_y 41.9

# switching pair: one diffusion of twelve fingers D D A A B B B B A A D D (M1A M2A M2B M1B with a dummy pair
# at each end). The pair's gates are 0 to 7 on strips 0 to 8, and the dummy gates are -2, -1, 8 and 9.
set sx $spine
set sy $band_y
device xsw sky130_fd_pr__nfet_01v8_lvt $sx $sy 0 w 5 l 0.2 nf 12 guard 0

proc sw_strip {k} { return [expr {$::sx - 1.96 + 0.49 * $k}] }
proc sw_gate {j} { return [expr {$::sx - 1.715 + 0.49 * $j}] }

# the generator contacts L = 0.2 gates at alternate ends: each finger pair is joined in poly
# above the row and wired there, the lower contacts only get metal for the area rule
for {set j -2} {$j < 10} {incr j 2} {
    rect poly [expr {[sw_gate $j] - 0.1}] [expr {$sy + 2.61}] [sw_gate [expr {$j + 1}]] [expr {$sy + 2.8}]
    rect metal1 [expr {[sw_gate $j] - 0.145}] [expr {$sy - 3.0}] [expr {[sw_gate $j] + 0.145}] [expr {$sy - 2.66}]
}

# gn on the inner pads, gp around it
rect metal1 [expr {[sw_gate 3] - 0.145}] [expr {$sy + 2.66}] [expr {[sw_gate 5] + 0.145}] [expr {$sy + 3.0}]
foreach j {1 7} {
    rect metal1 [expr {[sw_gate $j] - 0.145}] [expr {$sy + 2.66}] [expr {[sw_gate $j] + 0.145}] [expr {$sy + 3.62}]
}
rect metal1 [expr {[sw_gate 1] - 0.145}] [expr {$sy + 3.3}] [expr {[sw_gate 7] + 0.145}] [expr {$sy + 3.62}]
set gp_x [expr {$sx - 0.6}]
set gn_x [expr {$sx + 0.245}]
via1 $gp_x [expr {$sy + 3.46}]
via1 $gn_x [expr {$sy + 2.83}]

# sources (x) and drains onto met2
set x_y [expr {$sy - 1.5}]
set ifn_y $sy
set ifp_y [expr {$sy + 1.5}]
foreach k {0 2 4 6 8} { via1 [sw_strip $k] $x_y }
foreach k {1 7} { via1 [sw_strip $k] $ifp_y }
foreach k {3 5} { via1 [sw_strip $k] $ifn_y }

# dummies: gates and strips on x
# The dummies are tied to x rather than vss because they share the row's end strips, which are x.
# A dummy gate on vss would be a real device from x to vss, which LVS keeps and the schematic lacks.
foreach j {-1 9} {
    rect metal1 [expr {[sw_gate $j] - 0.145}] [expr {$sy + 2.66}] [expr {[sw_gate $j] + 0.145}] [expr {$sy + 3.0}]
}
rect metal1 [expr {[sw_strip -2] - 0.16}] [expr {$sy - 3.0}] [expr {[sw_strip -1] + 0.16}] [expr {$sy - 2.3}]
rect metal1 [expr {[sw_strip 8] - 0.16}] [expr {$sy - 3.0}] [expr {[sw_strip 10] + 0.16}] [expr {$sy - 2.3}]
foreach k {-2 -1 9 10} { via1 [sw_strip $k] $x_y }
guard_ring [expr {$sx - 4.2}] [expr {$sy - 3.4}] [expr {$sx + 4.2}] [expr {$sy + 4.1}]

# transconductor M3 right of the pair, x kept to one short met2 bus
set mx [expr {$sx + 8.5}]
set my $band_y
device xm3 sky130_fd_pr__nfet_01v8 $mx $my 0 w 9 l 0.5 nf 8 guard 1 viagt 100 viagb 100
proc m3_strip {k} { return [expr {$::mx - 3.16 + 0.79 * $k}] }
rect metal1 [expr {$mx - 2.995}] [expr {$my + 4.66}] [expr {$mx + 2.995}] [expr {$my + 4.98}]
rect metal1 [expr {$mx - 2.995}] [expr {$my - 4.98}] [expr {$mx + 2.995}] [expr {$my - 4.66}]
set s_y [expr {$my + 1.5}]
foreach k {1 3 5 7} { via1 [m3_strip $k] $x_y }
foreach k {0 2 4 6 8} { via1 [m3_strip $k] $s_y }
rect metal2 [expr {[sw_strip -2] - 0.16}] [expr {$x_y - 0.3}] [expr {[m3_strip 7] + 0.16}] [expr {$x_y + 0.3}]

# gate contacted at both ends, the two bars joined by a met3 strap that continues to g
set g_x [expr {$mx - 2.7}]
set g_route_y 15.5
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

# RG: five 17 um segments in series, snaking from g (top left) to vgm (bottom right)
set rgx [expr {$rx + 2.3 + 0.5 + 11.23}]
set rgy $band_y
device xrg sky130_fd_pr__res_high_po_1p41 $rgx $rgy 90 w 1.41 l 17 nx 5 viagl 100 viagr 100
set rg_left [expr {$rgx - 9.4975}]
set rg_right [expr {$rgx + 9.4975}]
proc rg_segment {i} { return [expr {$::rgy + ($i - 2) * 1.89}] }
foreach {x i} [list $rg_right 3  $rg_left 2  $rg_right 1  $rg_left 0] {
    rect metal1 [expr {$x - 1.0525}] [rg_segment $i] [expr {$x + 1.0525}] [rg_segment [expr {$i + 1}]]
}
via1 $rg_left [rg_segment 4]
via2 $rg_left [rg_segment 4]
rect metal3 [expr {$rg_left - 0.25}] [rg_segment 4] [expr {$rg_left + 0.25}] [expr {$g_y + 0.25}]
via1 $rg_right [rg_segment 0]
pin vgm metal2 $rg_right [rg_segment 0]

# RLOP (upper) and RLON (lower) left of the pair, vlocm at their left ends
set rlx [expr {$sx - 4.285 - 0.5 - 8.63}]
set rly 13.0
device xrlo sky130_fd_pr__res_high_po_1p41 $rlx $rly 90 w 1.41 l 11.8 nx 2 viagl 100 viagr 100
set rlo_left [expr {$rlx - 6.8975}]
set rlo_right [expr {$rlx + 6.8975}]
set rlop_y [expr {$rly + 0.945}]
set rlon_y [expr {$rly - 0.945}]
rect metal1 [expr {$rlo_left - 1.0525}] $rlon_y [expr {$rlo_left + 1.0525}] $rlop_y
via1 $rlo_left $rly
pin vlocm metal2 $rlo_left $rly

# gp: up to RLOP in met2, then into the CCP bottom plate at its corner on the spine
rect metal2 [expr {$gp_x - 0.2}] [expr {$sy + 3.46}] [expr {$gp_x + 0.2}] [expr {$g_route_y + 0.2}]
rect metal2 [expr {$rlo_right - 0.2}] [expr {$rlop_y - 0.2}] [expr {$gp_x + 0.2}] [expr {$rlop_y + 0.2}]
via1 $rlo_right $rlop_y
via2 $gp_x $g_route_y
rect metal3 [expr {$spine - 1.74}] [expr {$g_route_y - 0.25}] [expr {$gp_x + 0.25}] [expr {$g_route_y + 0.25}]
rect metal3 [expr {$spine - 1.74}] [expr {$g_route_y - 0.25}] [expr {$spine - 1.24}] [expr {$row2_y + 0.5}]

# gn: the mirror image into CCN, and to RLON in met3 under gp
rect metal2 [expr {$gn_x - 0.2}] [expr {$sy + 2.83}] [expr {$gn_x + 0.2}] [expr {$g_route_y + 0.2}]
via2 $gn_x $g_route_y
rect metal3 [expr {$gn_x - 0.25}] [expr {$g_route_y - 0.25}] [expr {$spine + 1.74}] [expr {$g_route_y + 0.25}]
rect metal3 [expr {$spine + 1.24}] [expr {$g_route_y - 0.25}] [expr {$spine + 1.74}] [expr {$row2_y + 0.5}]
via2 $gn_x $rlon_y
rect metal3 [expr {$rlo_right - 0.25}] [expr {$rlon_y - 0.25}] [expr {$gn_x + 0.25}] [expr {$rlon_y + 0.25}]
via1 $rlo_right $rlon_y
via2 $rlo_right $rlon_y

# g: from the M3 strap and RG along the top of the band into CINa
set cin_a_x 74.1
rect metal3 [expr {$g_x - 0.25}] [expr {$g_y - 0.25}] [expr {$cin_a_x - 11.38}] [expr {$g_y + 0.25}]
rect metal3 [expr {$cin_a_x - 11.88}] [expr {$g_y - 0.25}] [expr {$cin_a_x - 11.38}] [expr {$row2_y + 0.5}]

# vss shield between g and the gn plate of CCN: 2.2 fF from g to gn gave 3.4 mV of IF offset by LO self-mixing.
# The shield runs up the gap between CCN and CINa into the CFN bottom plate, which is on vss
set shield_x1 [expr {$cin_a_x - 13.85}]
set shield_x2 [expr {$cin_a_x - 12.35}]
rect metal3 [expr {$spine + 2.3}] [expr {$g_y + 0.8}] $shield_x2 [expr {$g_y + 1.3}]
rect metal3 $shield_x1 [expr {$g_y + 0.8}] $shield_x2 [expr {$row1_y + 0.1}]

# loads: D RLP RLN D, vdd at the top ends, if_p and if_n at the bottom ends
set lx 4.5
set ly 20.5
device xload sky130_fd_pr__res_high_po_1p41 $lx $ly 0 w 1.41 l 34.8 nx 4 viagt 100 viagb 100
set load_top [expr {$ly + 18.3975}]
set load_bottom [expr {$ly - 18.3975}]
set rlp_x [expr {$lx - 0.945}]
set rln_x [expr {$lx + 0.945}]
foreach centre [list [expr {$lx - 2.835}] [expr {$lx + 2.835}]] {
    rect metal1 [expr {$centre - 0.655}] [expr {$load_top}] [expr {$centre + 0.655}] [expr {$ly + 20.1}]
    rect metal1 [expr {$centre - 0.655}] [expr {$ly - 20.1}] [expr {$centre + 0.655}] [expr {$load_bottom}]
}
rect metal1 [expr {$rlp_x - 0.655}] [expr {$load_top - 0.5}] [expr {$rln_x + 0.655}] [expr {$load_top + 0.5}]
via1 $lx $load_top
pin vdd metal2 $lx $load_top

# if_p and if_n: equal met2 runs from the pair to the loads, met4 up the spine to CFP and CFN
set if_right [expr {[sw_strip 7] + 0.16}]
via1 $rlp_x $load_bottom
via1 $rln_x $load_bottom
rect metal2 [expr {$rlp_x - 0.2}] $load_bottom [expr {$rlp_x + 0.2}] [expr {$ifp_y + 0.3}]
rect metal2 [expr {$rln_x - 0.2}] $load_bottom [expr {$rln_x + 0.2}] [expr {$ifn_y + 0.3}]
rect metal2 [expr {$rlp_x - 0.2}] [expr {$ifp_y - 0.3}] $if_right [expr {$ifp_y + 0.3}]
rect metal2 [expr {$rln_x - 0.2}] [expr {$ifn_y - 0.3}] $if_right [expr {$ifn_y + 0.3}]
set ifp_spine [expr {$spine - 0.6}]
set ifn_spine [expr {$spine + 0.6}]
foreach {x y} [list $ifp_spine $ifp_y $ifn_spine $ifn_y] {
    via2 $x $y
    via3 $x $y
}
set if_top [expr {$row1_y + 2.1}]
rect metal4 [expr {$ifp_spine - 0.25}] [expr {$ifp_y - 0.25}] [expr {$ifp_spine + 0.25}] $if_top
rect metal4 [expr {$ifn_spine - 0.25}] [expr {$ifn_y - 0.25}] [expr {$ifn_spine + 0.25}] $if_top
rect metal4 [expr {$spine - 1.9}] [expr {$if_top - 1.0}] [expr {$ifp_spine + 0.25}] $if_top
rect metal4 [expr {$ifn_spine - 0.25}] [expr {$if_top - 1.0}] [expr {$spine + 1.9}] $if_top
pin if_p metal4 $ifp_spine [expr {$row2_y + 5.0}]
pin if_n metal4 $ifn_spine [expr {$row2_y + 5.0}]
pin x metal2 [expr {$sx + 4.7}] $x_y

# vss rail under the band, every ring tied to it
set rail_y -0.65
rect metal1 [expr {$lx - 4.2}] [expr {$rail_y - 0.25}] [expr {$rgx + 11.2}] [expr {$rail_y + 0.25}]
foreach {x top} [list [expr {$lx - 2.835}] [expr {$ly - 20.1}] $sx [expr {$sy - 3.4}] $mx [expr {$my - 5.3}] \
        $rx [expr {$my - 3.5}] $rgx [expr {$rgy - 5.0}] $rlx [expr {$rly - 2.2}]] {
    rect metal1 [expr {$x - 0.3}] $rail_y [expr {$x + 0.3}] $top
}
pin vss metal1 [expr {$sx + 2.0}] $rail_y

# MIM rows; mirrored cells ("h") put their bottom plate strip on the far side of the spine
set cc_half 11.93
set cin_half 11.88
set cf_half 15.93
device xccp sky130_fd_pr__cap_mim_m3_1 [expr {$spine - 1.25 - $cc_half}] [expr {$row2_y + 11.2}] h w 22 l 22
device xccn sky130_fd_pr__cap_mim_m3_1 [expr {$spine + 1.25 + $cc_half}] [expr {$row2_y + 11.2}] 0 w 22 l 22
device xcina sky130_fd_pr__cap_mim_m3_1 $cin_a_x [expr {$row2_y + 11.15}] h w 21.9 l 21.9
set cin_b_x [expr {$cin_a_x + 2 * $cin_half + 2.5}]
device xcinb sky130_fd_pr__cap_mim_m3_1 $cin_b_x [expr {$row2_y + 11.15}] 0 w 21.9 l 21.9
set cfp_x [expr {$spine - 1.25 - $cf_half}]
set cfn_x [expr {$spine + 1.25 + $cf_half}]
device xcfp sky130_fd_pr__cap_mim_m3_1 $cfp_x [expr {$row1_y + 15.2}] h w 30 l 30
device xcfn sky130_fd_pr__cap_mim_m3_1 $cfn_x [expr {$row1_y + 15.2}] 0 w 30 l 30
set cm_x [expr {$cfn_x + $cf_half + 2.5 + 14.93}]
device xcmatch sky130_fd_pr__cap_mim_m3_1 $cm_x [expr {$row1_y + 14.2}] 0 w 28 l 28

# LO inputs on the CCP and CCN top plates
pin lo_p metal4 [expr {$spine - 1.25 - $cc_half}] [expr {$row2_y + 11.2}]
pin lo_n metal4 [expr {$spine + 1.25 + $cc_half}] [expr {$row2_y + 11.2}]

# CINa and CINb in parallel, top plates on to CMATCH (rf_in)
set cin_gap [expr {$cin_a_x + $cin_half}]
rect metal3 [expr {$cin_gap - 0.3}] [expr {$row2_y + 3.0}] [expr {$cin_gap + 2.8}] [expr {$row2_y + 4.0}]
rect metal4 [expr {$cin_gap - 0.6}] [expr {$row2_y + 10.0}] [expr {$cin_gap + 3.1}] [expr {$row2_y + 12.0}]
rect metal4 [expr {$cin_a_x + 2.0}] [expr {$row2_y + 21.5}] [expr {$cin_a_x + 4.0}] [expr {$row1_y + 0.8}]
pin rf_in metal4 [expr {$cin_a_x + 3.0}] [expr {$row1_y - 1.25}]

# bottom plates of CFP, CFN and CMATCH joined in met3, down to the loads ring (vss)
rect metal3 [expr {$spine - 1.5}] [expr {$row1_y + 0.2}] [expr {$spine + 1.5}] [expr {$row1_y + 1.0}]
rect metal3 [expr {$cfn_x + $cf_half - 0.3}] [expr {$row1_y + 0.2}] [expr {$cfn_x + $cf_half + 2.8}] [expr {$row1_y + 1.0}]
rect metal3 [expr {$lx - 0.5}] [expr {$ly + 19.5}] [expr {$lx + 0.5}] [expr {$row1_y + 0.5}]
via2 $lx [expr {$ly + 19.9}]
via1 $lx [expr {$ly + 19.9}]

select top cell
gds write culvert_core.gds
quit -noprompt
