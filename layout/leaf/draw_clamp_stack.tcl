# Draws the clamp_stack leaf cell

# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/leaf/draw_clamp_stack.tcl
# The script writes clamp_stack.mag beside itself, or into $LEAF_OUT where that is set.

source [file join [file dirname [file normalize [info script]]] common.tcl]

say "starting"
load clamp_stack -force
select top cell
erase *

# Cell frame
# The cell is 11.61 um wide and 1.28 um tall. The two 10 um channels are
# folded into a U under one gate, which keeps all of the n+ diffusion
# within 20 um of the tie (LU.b).
set width 11.61
set height 1.28

# Substrate tie
# Keep the tie 0.35 um left of the source and drain ends, over the 0.33 um
# pSD margin, so that the source contact falls inside the S column.
rect psd 0.18 0.19 0.48 1.09
rect psc 0.25 0.26 0.41 1.02
rect metal1 0.18 0.19 0.70 1.09
say "substrate tie drawn"

# Channels, W = 0.15 um along y, L = 10 um along x
# The lower channel runs from the source end, the upper one back to the
# drain end, and the strip at the right joins them as the middle node.
rect ndiff 1.13 0.27 11.43 0.42
rect ndiff 1.13 0.86 11.43 1.01
rect ndiff 11.27 0.27 11.43 1.01
rect poly 1.20 0.09 11.20 1.19
say "devices drawn"

# Source and drain ends
# End the 0.30 um contact heads 0.07 um short of the gate, the poly to
# diffusion spacing, so that the gate sees only the 0.15 um channel.
rect ndiff 0.83 0.19 1.13 0.49
rect ndiff 0.83 0.79 1.13 1.09
rect ndc 0.90 0.26 1.06 0.42
rect ndc 0.90 0.86 1.06 1.02

# Source pad and drain strap
rect metal1 0.90 0.14 1.30 0.54
rect metal1 0.90 0.74 1.90 1.14

# Gate contact between the channels
rect pc 2.22 0.56 2.38 0.72
rect metal1 2.10 0.44 2.50 0.84
say "metal1 drawn"

# Ports
# Give each port a column of its own, B, S, D and G from the left at a
# 0.60 um pitch, so that a via stack can land on one without touching another.
pin D 1 metal1 1.50 0.74 1.90 1.14
pin G 2 metal1 2.10 0.44 2.50 0.84
pin S 3 metal1 0.90 0.14 1.30 0.54
pin B 4 metal1 0.30 0.19 0.70 1.09
say "ports D G S B made"

# Save the cell
save_cell clamp_stack 0 0 $width $height
quit -noprompt
