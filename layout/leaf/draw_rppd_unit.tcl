# Draws the rppd_unit leaf cell

# Write beside this script, or into $LEAF_OUT where that is set
set here [file dirname [file normalize [info script]]]
if {[info exists env(LEAF_OUT)]} {set here [file normalize $env(LEAF_OUT)]}

# Start from an empty cell
load rppd_unit -silent
units microns
box values -5 -5 10 30
erase *
erase labels

# Segment geometry in um
set cell_w 1.90
set body_w 1.00
set body_l 20.00
set tap_h 0.34
set poly_y0 1.00
set head_l 0.43
set block_grow 0.18
set top_margin 0.16

# Derive the resistor's outline
set x0 [expr {($cell_w - $body_w) / 2.0}]
set x1 [expr {$x0 + $body_w}]
set body_y0 [expr {$poly_y0 + $head_l}]
set body_y1 [expr {$body_y0 + $body_l}]
set poly_y1 [expr {$body_y1 + $head_l}]
set cell_h [expr {$poly_y1 + $block_grow + $top_margin}]

# Paint substrate tap strip for BULK
box values 0 0 $cell_w $tap_h
paint psd
paint m1
# Keep the tap contacts 0.1 um off the edge, so that a row mirrored onto this one
# keeps Cnt.b across the shared strip
box values 0.17 0.10 [expr {$cell_w - 0.17}] 0.26
paint psc

# Paint resistor body and heads
box values $x0 $body_y0 $x1 $body_y1
paint pres
box values $x0 $poly_y0 $x1 $body_y0
paint poly
box values $x0 $body_y1 $x1 $poly_y1
paint poly

# Paint head contacts 0.2 um from the body, which Rppd.c asks for exactly
box values [expr {$x0 + 0.07}] [expr {$poly_y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$poly_y0 + 0.23}]
paint pc
box values [expr {$x0 + 0.07}] [expr {$poly_y1 - 0.23}] [expr {$x1 - 0.07}] [expr {$poly_y1 - 0.07}]
paint pc

# Paint head pads
set pad_a [list $x0 $poly_y0 $x1 [expr {$poly_y0 + 0.30}]]
set pad_b [list $x0 [expr {$poly_y1 - 0.30}] $x1 $poly_y1]
box values {*}$pad_a
paint m1
box values {*}$pad_b
paint m1

# Mark the EXTBlock area
# Give EXTBlock (111/0) as a mask hint, the poly grown by 0.18 um, because the kit's
# Magic output rule writes none for rppd. Pass the four numbers as separate words in um:
# a single quoted list leaves the property empty in this Magic.
property MASKHINTS_EXTBLOCK [expr {$x0 - $block_grow}] [expr {$poly_y0 - $block_grow}] \
    [expr {$x1 + $block_grow}] [expr {$poly_y1 + $block_grow}]

# Label ports on metal1
box values {*}$pad_a
label A c m1
select area label
port make 1
box values {*}$pad_b
label B c m1
select area label
port make 2
box values 0 0 $cell_w $tap_h
label BULK c m1
select area label
port make 3

# Mark the file as generated
property generated_by layout/leaf/draw_rppd_unit.tcl

# Fix the outline
property FIXED_BBOX 0 0 $cell_w $cell_h

# Save the cell
select clear
save $here/rppd_unit.mag
puts "draw_rppd_unit: wrote $here/rppd_unit.mag, $cell_w um x $cell_h um"
quit -noprompt
