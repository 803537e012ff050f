# Draws the short_nmos leaf cell

# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/leaf/draw_short_nmos.tcl
# The script writes short_nmos.mag beside itself, or into $LEAF_OUT where that is set.

source [file join [file dirname [file normalize [info script]]] common.tcl]

say "starting"
load short_nmos -force
select top cell
erase *

# Cell frame
# The cell is 3.62 um wide and 1.54 um tall, with its diffusion 0.18 um
# inside the top and bottom edges.
set width 3.62
set height 1.54

# Substrate tie
# Keep the tie 0.33 um left of the n+ diffusion, the pSD margin round the nFET.
rect psd 0.18 0.18 0.48 1.36
rect psc 0.25 0.25 0.41 1.29
rect metal1 0.18 0.18 0.70 1.36
say "substrate tie drawn"

# Channel, W = 2 um along x, L = 0.5 um along y
rect ndiff 0.81 0.18 2.81 1.36
rect poly 0.63 0.52 3.27 1.02
say "device drawn"

# Gate contact beyond the diffusion
# Stop the source and drain rows 0.18 um short of the gate pad, which sits
# level with the gate in a column of its own.
rect pc 3.04 0.69 3.20 0.85
rect metal1 2.92 0.57 3.32 0.97

# Source and drain contact rows
# Keep the rows 0.26 um tall and widen them only at the S and D pads. A
# wider row along the edge would need 0.22 um to the row of a flipped
# neighbour, not 0.18 um (M1.e).
rect ndc 0.88 0.25 2.74 0.41
rect ndc 0.88 1.13 2.74 1.29
rect metal1 0.88 0.20 2.74 0.46
rect metal1 0.90 0.09 1.30 0.49
rect metal1 0.88 1.08 2.74 1.34
rect metal1 1.50 1.05 1.90 1.45
say "metal1 drawn"

# Ports
# Give each port a column of its own, B, S and D from the left at a 0.60 um
# pitch and G beyond the rows, so that a via stack can land on one without
# touching another.
pin D 1 metal1 1.50 1.05 1.90 1.45
pin G 2 metal1 2.92 0.57 3.32 0.97
pin S 3 metal1 0.90 0.09 1.30 0.49
pin B 4 metal1 0.30 0.18 0.70 1.36
say "ports D G S B made"

# Save the cell
save_cell short_nmos 0 0 $width $height
quit -noprompt
