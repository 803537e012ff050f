# Draws the short_pmos leaf cell

# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/leaf/draw_short_pmos.tcl
# The script writes short_pmos.mag beside itself, or into $LEAF_OUT where that is set.

source [file join [file dirname [file normalize [info script]]] common.tcl]

say "starting"
load short_pmos -force
select top cell
erase *

# Cell frame
# The cell is 3.18 um wide and 2.45 um tall. The n-well runs the full width,
# so abutted cells merge their wells, and stops 0.31 um short of the top and
# bottom edges.
set width 3.18
set height 2.45
rect nwell 0 0.31 $width 2.14

# N-well tie
# Draw the tie as nsd, not ntap, as pass_finger does. Keep it 0.33 um left
# of the p+ diffusion, the pSD margin round the pFET.
rect nsd 0.24 0.55 0.54 1.90
rect nsc 0.31 0.62 0.47 1.83
rect metal1 0.24 0.55 0.70 1.90
say "n-well tie drawn"

# Channel, W = 2 um along x, L = 0.5 um along y
rect pdiff 0.87 0.65 2.87 1.83
rect poly 0.67 0.99 3.05 1.49
say "device drawn"

# Gate feed and contact
# Run the gate down between the tie and the diffusion to a contact near the
# bottom edge. The n-well margins leave room for it below the diffusion.
rect poly 0.67 0.14 0.80 0.99
rect poly 0.67 0.14 1.25 0.44
rect pc 1.02 0.21 1.18 0.37
rect metal1 0.90 0.09 1.30 0.49

# Source and drain contact rows
# Keep the source row 0.26 um tall, 0.18 um over the gate pad, and widen it
# only at the S pad.
rect pdc 0.94 0.72 2.80 0.88
rect pdc 0.94 1.60 2.80 1.76
rect metal1 0.88 0.67 2.87 0.93
rect metal1 1.50 0.67 1.90 1.07
rect metal1 0.88 1.48 2.87 1.88
say "metal1 drawn"

# Ports
# Give each port a column of its own, B, G, S and D from the left at a
# 0.60 um pitch, so that a via stack can land on one without touching another.
pin D 1 metal1 2.10 1.48 2.50 1.88
pin G 2 metal1 0.90 0.09 1.30 0.49
pin S 3 metal1 1.50 0.67 1.90 1.07
pin B 4 metal1 0.30 0.55 0.70 1.90
say "ports D G S B made"

# Save the cell
save_cell short_pmos 0 0 $width $height
quit -noprompt
