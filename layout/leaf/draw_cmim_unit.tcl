# Draws the cmim_unit leaf cell

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Start from an empty cell
load cmim_unit -silent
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
rect m5 0 0 $cell_size $cell_size
rect m6 0 0 $cell_size $cell_size

# Paint MIM and its top plate contact
rect mimcap $mim_lo $mim_lo $mim_hi $mim_hi
rect mimcc $via_lo $via_lo $via_hi $via_hi

# Label ports on the plates' metals
pin PLUS 1 m6 0 $mim_hi $cell_size $cell_size
pin MINUS 2 m5 0 0 $cell_size $mim_lo

# Save the cell
save_cell cmim_unit 0 0 $cell_size $cell_size
quit -noprompt
