# LEF abstract and extracted netlist of one drawn block, from the GDS that its layout script wrote
# run from the repository root with the cell's name in VIEW_CELL:
#   VIEW_CELL=culvert_core magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/views.tcl

set cell $::env(VIEW_CELL)
set out build/views
file mkdir $out
file copy -force build/layout/$cell.gds $out/$cell.gds
cd $out

gds readonly true
gds read $cell.gds
load $cell
select top cell

# the abstract hides the inside under obstructions and keeps the labelled ports as pins
lef write $cell.lef -hide

extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $cell.spice
foreach ext [glob -nocomplain *.ext] { file delete $ext }
quit -noprompt
