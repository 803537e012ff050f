# Draws the pass_finger leaf cell

# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/leaf/draw_pass_finger.tcl
# The script writes pass_finger.mag beside itself, or into $LEAF_OUT where that is set.

source [file join [file dirname [file normalize [info script]]] common.tcl]

say "starting"
load pass_finger -force
select top cell
erase *

# Cell frame
# The cell is 1.50 um wide and 11.60 um tall. The n-well fills the frame,
# so fingers stepped at 1.50 um merge their wells.
set pitch 1.50
set height 11.60
rect nwell 0 0 $pitch $height

# N-well tie
# Draw the tie as nsd, not ntap. Magic writes nBuLay over the whole well
# of an ntap, and reads a well that narrow back as a pnpMPA.
rect nsd 0.24 0.24 1.26 0.70
rect nsc 0.31 0.39 1.19 0.55
say "n-well tie drawn"

# Channel, W = 10 um along y, L = 0.2 um along x
rect pdiff 0.31 1.10 1.19 11.10
rect poly 0.65 0.92 0.85 11.19
say "device drawn"

# Gate head and contact
rect poly 0.60 11.19 0.90 11.49
rect pc 0.67 11.26 0.83 11.42

# Source and drain contact columns
rect pdc 0.38 1.17 0.54 10.89
rect pdc 0.96 1.17 1.12 10.89

# Source strip and rail
# The rail runs the full width at the bottom edge and joins the tie to
# the source, so abutted fingers share it.
rect metal1 0 0 $pitch 0.70
rect metal1 0.11 0.70 0.64 10.94

# Drain strip
rect metal1 0.86 1.10 1.39 10.94

# Gate rail along the top edge
rect metal1 0 11.16 $pitch $height
say "metal1 drawn"

# Ports
pin D 1 metal1 0.86 5.90 1.39 6.20
pin G 2 metal1 0 11.16 $pitch $height
pin S 3 metal1 0 0 $pitch 0.70
say "ports D G S made"

# Save the cell
save_cell pass_finger 0 0 $pitch $height
quit -noprompt
