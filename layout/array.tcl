set here [file dirname [file normalize [info script]]]
source $here/rows.tcl
source $here/bitcell.tcl

file mkdir build/layout/array
cd build/layout/array

bitcell::draw_core
bitcell::draw_tap

# Odd columns are mirrored sideways and odd rows turned upside down, so that
# neighbours share their edge contacts. A tap row lies under the bottom row
# and, where the top row stands upside down, over the top row too. A vss
# strap on metal2 beyond the right edge joins the vss lines, through the
# corner pads, and the tap rails; the vdd lines meet on the tap rails.
# A port listed in names is labelled with the name given there
proc draw_block {name rows columns {names {}}} {
    set width $bitcell::width
    set height $bitcell::height
    set tap_height $bitcell::tap_height
    set right [expr {$columns * $width}]
    set top [expr {$rows * $height}]
    load $name

    # cells
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {($row + $row % 2) * $height}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {($column + $column % 2) * $width}]
            set turn [lindex {0 h v 180} [expr {2 * ($row % 2) + $column % 2}]]
            box 0um 0um 0um 0um
            getcell bitcell_core $turn child 0 0 parent ${x}um ${y}um
        }
    }

    # tap rows
    set ends {0}
    if {$rows % 2 == 0} {
        lappend ends $top
    }
    foreach end $ends {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {($column + $column % 2) * $width}]
            set turn [lindex {0 h v 180} [expr {2 * ($end > 0) + $column % 2}]]
            box 0um 0um 0um 0um
            getcell bitcell_tap $turn child 0 0 parent ${x}um ${end}um
        }
    }

    # vss strap, fed from each vss edge and, through a via, each tap rail
    lassign $bitcell::vss_rail rail_low rail_high
    set via [expr {($rail_low + $rail_high) / 2}]
    set edges {}
    for {set row 1} {$row <= $rows} {incr row 2} {
        lappend edges [expr {$row * $height}]
    }
    set low [expr {$via - 0.15}]
    set high [expr {$rows % 2 ? [lindex $edges end] + 0.19 : $top - $via + 0.15}]
    rows::rect metal2 [expr {$right + 0.4}] $low [expr {$right + 0.7}] $high
    foreach y $edges {
        rows::rect metal2 $right [expr {$y - 0.19}] [expr {$right + 0.4}] [expr {$y + 0.19}]
    }
    foreach end $ends {
        set side [expr {$end > 0 ? -1 : 1}]
        set y1 [expr {$end + $side * $rail_low}]
        set y2 [expr {$end + $side * $rail_high}]
        rows::rect metal1 $right [expr {min($y1, $y2)}] [expr {$right + 0.7}] [expr {max($y1, $y2)}]
        set y [expr {$end + $side * $via}]
        rows::rect via1 [expr {$right + 0.45}] [expr {$y - 0.1}] [expr {$right + 0.65}] [expr {$y + 0.1}]
    }

    # ports in the order of spice/array.sp: bitlines at the bottom edge,
    # word lines at the left edge, vdd on the bottom tap rail, vss on the strap
    set places {}
    for {set column 0} {$column < $columns} {incr column} {
        set left [expr {$column * $width + $bitcell::bitline_x}]
        set mirrored [expr {($column + 1) * $width - $bitcell::bitline_x}]
        dict set places bl$column [expr {$column % 2 ? $mirrored : $left}]
        dict set places blb$column [expr {$column % 2 ? $left : $mirrored}]
    }
    set ports {}
    foreach base {bl blb} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend ports $base$column
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        lappend ports wl$row
    }
    lappend ports vdd vss

    set bottom [expr {-$tap_height}]
    set index 1
    foreach port $ports {
        if {[regexp {^wl(\d+)$} $port -> row]} {
            set y [expr {$row % 2 ? ($row + 1) * $height - $bitcell::wordline_y : $row * $height + $bitcell::wordline_y}]
            rows::rect metal3 -0.15 [expr {$y - 0.1}] 0.1 [expr {$y + 0.1}]
            set layer metal3
        } elseif {$port eq "vdd"} {
            lassign $bitcell::vdd_rail y1 y2
            rows::rect metal3 0 $y1 0.3 $y2
            set layer metal3
        } elseif {$port eq "vss"} {
            rows::rect metal2 [expr {$right + 0.4}] -0.5 [expr {$right + 0.7}] -0.2
            set layer metal2
        } else {
            set x [dict get $places $port]
            rows::rect metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$bottom + 0.3}]
            set layer metal2
        }
        label [expr {[dict exists $names $port] ? [dict get $names $port] : $port}] c $layer
        port make $index
        incr index
    }

    select top cell
    save $name
}

# the 16 by 16 array, then the cell on its own with the tap row under it,
# which ties its substrate and well for the checks of the cell alone
draw_block array 16 16
gds write ../array.gds
draw_block bitcell 1 1 {bl0 bl blb0 blb wl0 wl}
gds write ../bitcell.gds
quit -noprompt
