# Draws the cmim_unit leaf cell

# Write beside this script, or into $LEAF_OUT where that is set
set here [file dirname [file normalize [info script]]]
if {[info exists env(LEAF_OUT)]} {set here [file normalize $env(LEAF_OUT)]}

# Start from an empty cell
load cmim_unit -silent
units microns
box values -5 -5 30 30
erase *
erase labels

# Plate geometry in um
set cell_size 21.20
set mim_lo 0.60
set mim_hi 20.60
set via_lo 0.80
set via_hi 20.40

# Paint bottom plate and top strap over the whole cell
# Both metals reach every side, so abutted units share their plates.
box values 0 0 $cell_size $cell_size
paint m5
paint m6

# Paint MIM and its top plate contact
box values $mim_lo $mim_lo $mim_hi $mim_hi
paint mimcap
box values $via_lo $via_lo $via_hi $via_hi
paint mimcc

# Label ports on the plates' metals
box values 0 $mim_hi $cell_size $cell_size
label PLUS c m6
select area label
port make 1
box values 0 0 $cell_size $mim_lo
label MINUS c m5
select area label
port make 2

# Mark the file as generated
property generated_by layout/leaf/draw_cmim_unit.tcl

# Fix the outline
property FIXED_BBOX 0 0 $cell_size $cell_size

# Save the cell
select clear
save $here/cmim_unit.mag
puts "draw_cmim_unit: wrote $here/cmim_unit.mag"
quit -noprompt
