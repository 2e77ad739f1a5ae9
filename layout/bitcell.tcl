namespace eval bitcell {
    variable width 3.93
    variable height 1.09
    variable tap_height 0.85

    # the tap row's rails, bottom and top, with its top edge at y = 0
    variable vss_rail {-0.77 -0.51}
    variable vdd_rail {-0.6 -0.4}

    # centres of the lines near the left edge of a cell standing upright
    variable bitline_x 0.5
    variable wordline_y 0.5
}

# a rectangle of the left half and its mirror image in the right half
proc bitcell::pair {layer x1 y1 x2 y2} {
    variable width
    rows::rect $layer $x1 $y1 $x2 $y2
    rows::rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

# The 6T cell of spice/bitcell.sp. It stands on its bitline edge at y = 0,
# with its supply edge at the top. Contacts on the edges are shared with
# the cell mirrored across them, so each of those shapes reaches half into
# the neighbour. Rules are those of "SG13G2 Layout Rules", section 5.
proc bitcell::draw_core {} {
    variable width
    variable height
    variable bitline_x
    variable wordline_y
    set top $height
    set axis [expr {$width / 2}]
    set bitline_left [expr {$bitline_x - 0.1}]
    set bitline_right [expr {$bitline_x + 0.1}]
    load bitcell_core

    # nmos strip: bitline contact, access gate, storage contact, pull-down
    # gate, vss contact. A contact needs 0.3 um of diffusion (5.14, Cnt.a,
    # Cnt.c), so the 0.2 um access strip widens on both sides of its gate,
    # 0.07 um from the poly (5.8, Gat.d). The strip starts 0.27 um in from
    # the edge: the word-line contact on the edge keeps 0.14 um (Cnt.e), and
    # the pull-down gates of the two cells meeting at the edge end 0.18 um
    # beyond the diffusion (Gat.c) and 0.18 um apart (Gat.b)
    pair ndiff 0.27 -0.15 0.57 0.15
    pair ndiff 0.27 0.15 0.47 0.42
    pair ndiff 0.27 0.42 0.67 [expr {$top + 0.15}]

    # pmos strip, 0.62 um from the nmos: NWell keeps 0.31 um from N+ and
    # encloses P+ by 0.31 um (5.1, NW.d, NW.c)
    pair pdiff 1.29 0.22 1.59 0.52
    pair pdiff 1.29 0.52 1.49 0.94
    pair pdiff 1.29 0.94 1.59 [expr {$top + 0.15}]
    pair nwell 0.98 -0.09 $axis [expr {$top + 0.46}]

    # word line, with its contact shared on the edge; gates of the inverters
    pair poly -0.15 0.22 0.65 0.35
    pair poly -0.15 0.135 0.15 0.435
    pair poly 0.09 0.76 1.0 0.89
    pair poly 0.9 0.66 1.67 0.86

    # metal1: bitline and word-line landings, storage nodes, supply edge
    pair metal1 0.34 -0.13 0.7 0.13
    pair metal1 -0.15 0.135 0.15 0.435
    pair metal1 0.44 0.44 0.6 0.7
    pair metal1 0.44 0.44 1.25 0.6
    pair metal1 1.09 0.29 1.52 0.5
    pair metal1 1.36 0.24 1.52 0.5
    pair metal1 -0.15 [expr {$top - 0.105}] 0.55 [expr {$top + 0.105}]
    pair metal1 1.31 [expr {$top - 0.105}] $axis [expr {$top + 0.105}]

    # The crossing. Mirror-image paths from each storage node to the other
    # gate would meet on the axis, so here alone the halves differ: the left
    # gate's contact sits above the right gate's, whose poly turns down to
    # it, and each node's metal1 crosses the axis at its own height. The
    # upper link keeps 0.18 um from the vdd via's metal1 (5.16, M1.b), which
    # sets the cell's height
    rows::rect poly 1.66 0.57 1.96 0.87
    rows::rect poly 2.14 0.39 2.27 0.86
    rows::rect poly 1.97 0.09 2.27 0.39
    rows::rect metal1 1.36 0.11 2.2 0.37
    rows::rect metal1 1.68 0.64 2.57 0.8
    rows::rect metal1 2.41 0.24 2.57 0.8
    rows::rect metal1 2.41 0.44 2.84 0.6

    # bitlines and vdd run up on metal2, the word line and vss across on
    # metal3. The word line's pad on metal2 and the vss pad on the corner
    # that four cells share are as long as the least area needs (5.17, Mn.d)
    pair metal2 $bitline_left -0.15 $bitline_right $top
    pair metal2 -0.13 0.105 0.13 0.68
    pair metal2 -0.19 [expr {$top - 0.19}] 0.19 [expr {$top + 0.19}]
    pair metal2 [expr {$axis - 0.1}] 0 $axis [expr {$top + 0.15}]
    pair metal3 -0.15 [expr {$wordline_y - 0.1}] $axis [expr {$wordline_y + 0.1}]
    pair metal3 -0.15 [expr {$top - 0.1}] $axis [expr {$top + 0.1}]

    # contacts and vias, painted last over their layers
    pair polycont -0.08 0.205 0.08 0.365
    rows::rect polycont 1.73 0.64 1.89 0.8
    rows::rect polycont 2.04 0.16 2.2 0.32
    pair ndiffc 0.34 -0.08 0.5 0.08
    pair ndiffc 0.44 0.49 0.6 0.65
    pair ndiffc 0.34 [expr {$top - 0.08}] 0.5 [expr {$top + 0.08}]
    pair pdiffc 1.36 0.29 1.52 0.45
    pair pdiffc 1.36 [expr {$top - 0.08}] 1.52 [expr {$top + 0.08}]
    pair via1 $bitline_left -0.1 $bitline_right 0.1
    pair via1 -0.1 0.185 0.1 0.385
    pair via1 -0.1 [expr {$top - 0.1}] 0.1 [expr {$top + 0.1}]
    rows::rect via1 [expr {$axis - 0.1}] [expr {$top - 0.1}] [expr {$axis + 0.1}] [expr {$top + 0.1}]
    pair via2 -0.1 [expr {$wordline_y - 0.1}] 0.1 [expr {$wordline_y + 0.1}]
    pair via2 -0.1 [expr {$top - 0.1}] 0.1 [expr {$top + 0.1}]
    save bitcell_core
}

# One column of the tap row, abutting a cell's bitline edge from below with
# its top edge at y = 0. Its rails run through to the neighbours. The well
# tie is Magic's nsd, not its ntap, because Magic writes nBuLay under any
# well that holds an ntap and reads nBuLay in a well narrower than 2.28 um
# back as a pnp
proc bitcell::draw_tap {} {
    variable width
    variable tap_height
    variable bitline_x
    variable vss_rail
    variable vdd_rail
    set axis [expr {$width / 2}]
    set bottom [expr {-$tap_height}]
    lassign $vss_rail vss_low vss_high
    lassign $vdd_rail vdd_low vdd_high
    load bitcell_tap

    # substrate tie between the wells, 0.21 um below the bitline contacts'
    # diffusion (5.5, Act.b) and 0.24 um from the well (5.1, NW.f), with its
    # contacts 0.18 um from the neighbour's (5.14, Cnt.b)
    pair ptap 0 -0.79 0.74 -0.49
    pair metal1 0 $vss_low $axis $vss_high
    pair ptapc 0.09 -0.72 0.67 -0.56

    # well tie under the vdd line, enclosed by 0.24 um of well (5.1, NW.e)
    pair nwell 0.98 -0.6 $axis 0.21
    rows::rect nsd [expr {$axis - 0.25}] -0.36 [expr {$axis + 0.25}] -0.03
    rows::rect metal1 [expr {$axis - 0.185}] -0.32 [expr {$axis + 0.185}] -0.07
    rows::rect nsc [expr {$axis - 0.08}] -0.29 [expr {$axis + 0.08}] -0.13
    rows::rect via1 [expr {$axis - 0.1}] -0.31 [expr {$axis + 0.1}] -0.11

    # bitlines and vdd pass to the edge; a metal3 rail joins the vdd lines
    pair metal2 [expr {$bitline_x - 0.1}] $bottom [expr {$bitline_x + 0.1}] 0
    pair metal2 [expr {$axis - 0.1}] $bottom $axis 0
    pair metal3 0 $vdd_low $axis $vdd_high
    rows::rect via2 [expr {$axis - 0.1}] $vdd_low [expr {$axis + 0.1}] $vdd_high
    save bitcell_tap
}
