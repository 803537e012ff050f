# Draws the third_finger leaf cell

# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/leaf/draw_third_finger.tcl
# The script writes third_finger.mag beside itself, or into $LEAF_OUT where that is set.

source [file join [file dirname [file normalize [info script]]] common.tcl]

say "starting"
load third_finger -force
select top cell
erase *

# Cell frame
# The cell is 2.80 um wide and 1.48 um tall, with the tie, source, gate and
# drain side by side in the four port columns.
set width 2.80
set height 1.48

# Substrate tie
# Keep the tie 0.35 um left of the n+ diffusion, over the 0.33 um pSD margin,
# so that the source contacts fall inside the S column.
rect psd 0.18 0.27 0.48 1.02
rect psc 0.25 0.34 0.41 0.95
rect metal1 0.18 0.27 0.70 1.02
say "substrate tie drawn"

# Channel, W = 0.75 um along y, L = 1 um along x
rect ndiff 0.83 0.27 2.51 1.02
rect poly 1.17 0.09 2.17 1.39
say "device drawn"

# Gate contact above the diffusion
rect pc 1.62 1.16 1.78 1.32
rect metal1 1.50 0.99 1.90 1.39

# Source and drain contact columns
rect ndc 0.90 0.34 1.06 0.95
rect ndc 2.28 0.34 2.44 0.95
rect metal1 0.90 0.27 1.30 1.02
rect metal1 2.10 0.27 2.50 1.02
say "metal1 drawn"

# Ports
# Give each port a column of its own, B, S, G and D from the left at a
# 0.60 um pitch, so that a via stack can land on one without touching another.
pin D 1 metal1 2.10 0.27 2.50 1.02
pin G 2 metal1 1.50 0.99 1.90 1.39
pin S 3 metal1 0.90 0.27 1.30 1.02
pin B 4 metal1 0.30 0.27 0.70 1.02
say "ports D G S B made"

# Save the cell
save_cell third_finger 0 0 $width $height
quit -noprompt
