# Draws the mirror pair leaf cells

# Run from the project root with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/leaf/draw_mirror.tcl
# It writes mirror_core_X, mirror_dummy_X and mirror_pair_X (X = p, n) beside itself,
# or into $LEAF_OUT where that is set.

source [file join [file dirname [file normalize [info script]]] common.tcl]
addpath $leaf_out

# Start from empty cells, since load would read an earlier drawing back in
foreach kind {p n} {
    foreach part {core dummy pair} {
        file delete -force $leaf_out/mirror_${part}_$kind.mag
    }
}

# Device unit
set gate_length 2.0
set gate_width 2.0

# Diffusion and contact rules
set end_diff 0.34
set mid_diff 0.38
set cont_edge 0.07
set cont_size 0.16
set gate_over 0.18
set half_gap 0.12

# Rows from the bottom
set tap_height 1.0
set tap_gap 0.60
set top_margin 0.46

# Rails on metal2, drains over the diffusion and gates over the heads
set rail_height 0.26
set rail_drain_a 0.33
set rail_source 0.87
set rail_drain_b 1.41
set rail_gate_a -0.35
set rail_gate_b 0.09

# Set the polarity layers and margins
proc polarity {kind} {
    global diff cont tap tapc well edge_x tap_x bottom
    if {$kind eq "p"} {
        set diff pdiff
        set cont pdc
        set tap ntap
        set tapc ntapc
        set well nwell
        # Keep 0.31 um of n-well round the p+ diffusion and 0.24 um round the tie.
        set edge_x 0.31
        set tap_x 0.24
        set bottom 0.24
    } else {
        set diff ndiff
        set cont ndc
        set tap ptap
        set tapc ptapc
        set well ""
        set edge_x $::half_gap
        set tap_x $::half_gap
        set bottom $::half_gap
    }
}

# Derive the row heights
proc rows {} {
    global bottom tap_height tap_gap gate_width top_margin
    global tap_y0 tap_y1 diff_y0 diff_y1 cell_top
    set tap_y0 $bottom
    set tap_y1 [expr {$tap_y0 + $tap_height}]
    set diff_y0 [expr {$tap_y1 + $tap_gap}]
    set diff_y1 [expr {$diff_y0 + $gate_width}]
    set cell_top [expr {$diff_y1 + $top_margin}]
}

# Paint one source or drain contact column
proc column {center} {
    global cont cont_size diff_y0 diff_y1 cont_edge
    set x0 [expr {$center - $cont_size / 2}]
    set x1 [expr {$center + $cont_size / 2}]
    rect m1 $x0 [expr {$diff_y0 + 0.02}] $x1 [expr {$diff_y1 - 0.02}]
    rect $cont $x0 [expr {$diff_y0 + $cont_edge}] $x1 [expr {$diff_y1 - $cont_edge}]
}

# Drop a via1 from a metal1 column or pad to a rail
proc via {x_center y_center} {
    rect m1 [expr {$x_center - 0.105}] [expr {$y_center - 0.145}] \
        [expr {$x_center + 0.105}] [expr {$y_center + 0.145}]
    rect via1 [expr {$x_center - 0.1}] [expr {$y_center - 0.1}] \
        [expr {$x_center + 0.1}] [expr {$y_center + 0.1}]
}

# Paint a gate stripe with its contact head and metal1 pad
proc gate {x0 head} {
    global gate_length gate_over diff_y0 diff_y1
    set x1 [expr {$x0 + $gate_length}]
    if {$head eq "top"} {
        set y0 [expr {$diff_y0 - $gate_over}]
        set y1 [expr {$diff_y1 + 0.37}]
        set cont_y0 [expr {$diff_y1 + 0.14}]
        set pad_y0 [expr {$diff_y1 + 0.11}]
    } else {
        set y0 [expr {$diff_y0 - 0.37}]
        set y1 [expr {$diff_y1 + $gate_over}]
        set cont_y0 [expr {$diff_y0 - 0.30}]
        set pad_y0 [expr {$diff_y0 - 0.37}]
    }
    rect poly $x0 $y0 $x1 $y1
    rect m1 [expr {$x0 + 0.07}] $pad_y0 [expr {$x1 - 0.07}] [expr {$pad_y0 + 0.26}]
    rect pc [expr {$x0 + 0.12}] $cont_y0 [expr {$x1 - 0.12}] [expr {$cont_y0 + 0.16}]
}

# Paint the tie strip with its metal1 rail
proc tie {x0 x1 cont_x0 cont_x1} {
    global tap tapc tap_y0 tap_y1 cont_edge
    rect $tap $x0 $tap_y0 $x1 $tap_y1
    rect m1 $x0 $tap_y0 $x1 $tap_y1
    rect $tapc $cont_x0 [expr {$tap_y0 + $cont_edge}] $cont_x1 [expr {$tap_y1 - $cont_edge}]
}

# Paint a metal2 rail
proc rail {name x0 x1} {
    global rail_height
    set y0 [rail_bottom $name]
    rect m2 $x0 $y0 $x1 [expr {$y0 + $rail_height}]
}

# Place a rail's lower edge
proc rail_bottom {name} {
    global diff_y0 diff_y1
    switch $name {
        DA { return [expr {$diff_y0 + $::rail_drain_a}] }
        S  { return [expr {$diff_y0 + $::rail_source}] }
        DB { return [expr {$diff_y0 + $::rail_drain_b}] }
        GA { return [expr {$diff_y0 + $::rail_gate_a}] }
        GB { return [expr {$diff_y1 + $::rail_gate_b}] }
    }
}

# Find a rail's centre line
proc rail_center {name} {
    return [expr {[rail_bottom $name] + $::rail_height / 2}]
}

# Draw the A-B core with a shared source
proc draw_core {kind} {
    global diff well core_width half_gap end_diff mid_diff gate_length
    global diff_y0 diff_y1 cell_top
    set cell mirror_core_$kind
    say "drawing $cell"
    load $cell -silent

    # Place the diffusion and both gates, which set the core pitch
    set x0 $half_gap
    set gate_a [expr {$x0 + $end_diff}]
    set gate_b [expr {$gate_a + $gate_length + $mid_diff}]
    set x1 [expr {$gate_b + $gate_length + $end_diff}]
    set core_width [expr {$x1 + $half_gap}]
    rect $diff $x0 $diff_y0 $x1 $diff_y1

    # Contact gate A below and gate B above, so that each drain rail lies
    # next to its own gate rail and the coupling stays symmetric.
    gate $gate_a bottom
    gate $gate_b top

    # Contact drain A, source and drain B
    set drain_a [expr {$x0 + 0.15}]
    set source [expr {$gate_a + $gate_length + $mid_diff / 2}]
    set drain_b [expr {$x1 - 0.15}]
    column $drain_a
    column $source
    column $drain_b

    # Lay the rails and drop the vias
    foreach name {DA S DB GA GB} {
        rail $name 0 $core_width
    }
    via $drain_a [rail_center DA]
    via $source [rail_center S]
    via $drain_b [rail_center DB]
    via [expr {$gate_a + $gate_length / 2}] [rail_center GA]
    via [expr {$gate_b + $gate_length / 2}] [rail_center GB]

    # Tie the body. Stop the tie contacts 0.10 um short of both edges, so that
    # the cuts of abutting cores keep their 0.18 um spacing.
    tie 0 $core_width 0.10 [expr {$core_width - 0.10}]
    if {$well ne ""} {
        rect $well 0 0 $core_width $cell_top
    }

    save_cell $cell 0 0 $core_width $cell_top
}

# Draw the end dummy, its outer side on the left
proc draw_dummy {kind} {
    global diff well half_gap end_diff gate_length edge_x tap_x
    global diff_y0 diff_y1 cell_top dummy_width
    set cell mirror_dummy_$kind
    say "drawing $cell"
    load $cell -silent

    set x0 $edge_x
    set gate_x [expr {$x0 + $end_diff}]
    set x1 [expr {$gate_x + $gate_length + $end_diff}]
    set dummy_width [expr {$x1 + $half_gap}]
    rect $diff $x0 $diff_y0 $x1 $diff_y1
    gate $gate_x top

    # Short gate, source and drain together
    set left [expr {$x0 + 0.15}]
    set right [expr {$x1 - 0.15}]
    column $left
    column $right
    rect m1 [expr {$left - 0.08}] [expr {$diff_y1 - 0.02}] [expr {$right + 0.08}] [expr {$diff_y1 + 0.37}]

    # Join the source rail
    rail S 0 $dummy_width
    via $left [rail_center S]
    via $right [rail_center S]

    # Tie the body
    tie $tap_x $dummy_width [expr {$tap_x + 0.07}] [expr {$dummy_width - 0.10}]
    if {$well ne ""} {
        rect $well 0 0 $dummy_width $cell_top
    }

    save_cell $cell 0 0 $dummy_width $cell_top
}

# Place dummy, core and mirrored dummy
proc draw_pair {kind} {
    global dummy_width core_width rail_height tap_y0 tap_y1 cell_top
    set cell mirror_pair_$kind
    say "drawing $cell"
    load $cell -silent

    set core_x $dummy_width
    set right_x [expr {$core_x + $core_width}]
    set width [expr {$right_x + $dummy_width}]

    box values 0 0 0 0
    getcell mirror_dummy_$kind
    identify dummy_left
    box values $core_x 0 $core_x 0
    getcell mirror_core_$kind
    identify core
    box values $right_x 0 $right_x 0
    getcell mirror_dummy_$kind
    sideways
    identify dummy_right
    select clear

    # Label the ports in port order, each on a patch of metal over its rail or the tie
    set core_x1 [expr {$core_x + $core_width}]
    set index 1
    foreach name {DA GA DB GB S} {
        set y0 [rail_bottom $name]
        set x0 $core_x
        set x1 $core_x1
        if {$name eq "S"} {
            set x0 0
            set x1 $width
        }
        set y1 [expr {$y0 + $rail_height}]
        rect m2 $x0 $y0 $x1 $y1
        pin $name $index m2 $x0 $y0 $x1 $y1
        incr index
    }
    rect m1 $core_x $tap_y0 $core_x1 $tap_y1
    pin B $index m1 $core_x $tap_y0 $core_x1 $tap_y1

    save_cell $cell 0 0 $width $cell_top
    say "$cell is [format %.2f $width] um by [format %.2f $cell_top] um"
}

foreach kind {p n} {
    polarity $kind
    rows
    draw_core $kind
    draw_dummy $kind
    draw_pair $kind
}

say "done"
quit -noprompt
