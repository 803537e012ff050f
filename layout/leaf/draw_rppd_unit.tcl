# Draws the rppd_unit leaf cell

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Start from an empty cell
load rppd_unit -silent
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
rect psd 0 0 $cell_w $tap_h
rect m1 0 0 $cell_w $tap_h
# Keep the tap contacts 0.1 um off the edge, so that a row mirrored onto this one
# keeps Cnt.b across the shared strip
rect psc 0.17 0.10 [expr {$cell_w - 0.17}] 0.26

# Paint resistor body and heads
rect pres $x0 $body_y0 $x1 $body_y1
rect poly $x0 $poly_y0 $x1 $body_y0
rect poly $x0 $body_y1 $x1 $poly_y1

# Paint head contacts 0.2 um from the body, which Rppd.c asks for exactly
rect pc [expr {$x0 + 0.07}] [expr {$poly_y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$poly_y0 + 0.23}]
rect pc [expr {$x0 + 0.07}] [expr {$poly_y1 - 0.23}] [expr {$x1 - 0.07}] [expr {$poly_y1 - 0.07}]

# Paint head pads
set pad_a [list $x0 $poly_y0 $x1 [expr {$poly_y0 + 0.30}]]
set pad_b [list $x0 [expr {$poly_y1 - 0.30}] $x1 $poly_y1]
rect m1 {*}$pad_a
rect m1 {*}$pad_b

# Mark the EXTBlock area
# Give EXTBlock (111/0) as a mask hint, the poly grown by 0.18 um, because the kit's
# Magic output rule writes none for rppd. Pass the four numbers as separate words in um:
# a single quoted list leaves the property empty in this Magic.
property MASKHINTS_EXTBLOCK [expr {$x0 - $block_grow}] [expr {$poly_y0 - $block_grow}] \
    [expr {$x1 + $block_grow}] [expr {$poly_y1 + $block_grow}]

# Label ports on metal1
pin A 1 m1 {*}$pad_a
pin B 2 m1 {*}$pad_b
pin BULK 3 m1 0 0 $cell_w $tap_h

# Save the cell
save_cell rppd_unit 0 0 $cell_w $cell_h
say "$cell_w um x $cell_h um"
quit -noprompt
