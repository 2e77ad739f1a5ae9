# Two of the kit's layout rules, measured on a GDS after flattening
# (SG13G2 Layout Rules, section 7.2, LU.b; sections 5.16, 5.17 and 5.25,
# M1.e, M1.f, Mn.e, Mn.f and TM2.bR).

source [file join [file dirname [file normalize [info script]]] gds.tcl]

namespace eval kitrules {
    variable layers {
        activ 1/0 psd 14/0 nsd_block 7/21 nwell 31/0 pwell_block 46/21
        metal1 8/0 metal2 10/0 metal3 30/0 metal4 50/0 metal5 67/0 topmetal2 134/0
    }

    # name layer width run space: a line wider than width, beside another
    # shape over a parallel run above run, keeps at least space
    variable wide_rules {
        metal1_e metal1 0.3 1.0 0.22
        metal1_f metal1 10.0 10.0 0.6
        metal2_e metal2 0.39 1.0 0.24
        metal2_f metal2 10.0 10.0 0.6
        metal3_e metal3 0.39 1.0 0.24
        metal3_f metal3 10.0 10.0 0.6
        metal4_e metal4 0.39 1.0 0.24
        metal4_f metal4 10.0 10.0 0.6
        metal5_e metal5 0.39 1.0 0.24
        metal5_f metal5 10.0 10.0 0.6
        topmetal2_br topmetal2 5.0 50.0 5.0
    }

    variable tie_distance_um 20.0
    variable sample_um 0.1
    variable bin_um 5.0
    variable epsilon 1e-6
}

# rectangle arithmetic, {x1 y1 x2 y2}

proc kitrules::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}

# a minus b, as up to four rectangles
proc kitrules::cut {a b} {
    if {![overlap $a $b]} {
        return [list $a]
    }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set pieces {}
    if {$by1 > $ay1} {
        lappend pieces [list $ax1 $ay1 $ax2 $by1]
    }
    if {$by2 < $ay2} {
        lappend pieces [list $ax1 $by2 $ax2 $ay2]
    }
    set bottom [expr {max($ay1, $by1)}]
    set top [expr {min($ay2, $by2)}]
    if {$bx1 > $ax1} {
        lappend pieces [list $ax1 $bottom $bx1 $top]
    }
    if {$bx2 < $ax2} {
        lappend pieces [list $bx2 $bottom $ax2 $top]
    }
    return $pieces
}

proc kitrules::subtract {rectangles cutters} {
    foreach cutter $cutters {
        set next {}
        foreach rectangle $rectangles {
            lappend next {*}[cut $rectangle $cutter]
        }
        set rectangles $next
    }
    return $rectangles
}

proc kitrules::intersect {rectangles masks} {
    set result {}
    foreach a $rectangles {
        lassign $a ax1 ay1 ax2 ay2
        foreach b $masks {
            if {[overlap $a $b]} {
                lassign $b bx1 by1 bx2 by2
                lappend result [list [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}] \
                    [expr {min($ax2, $bx2)}] [expr {min($ay2, $by2)}]]
            }
        }
    }
    return $result
}

proc kitrules::point_distance {x y rectangle} {
    lassign $rectangle x1 y1 x2 y2
    set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0.0)}]
    set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0.0)}]
    expr {hypot($dx, $dy)}
}

# LU.b

# largest distance from any point of N+ active in the p-well to the nearest
# p+ tap in the p-well; returns {distance nplus_area x y}
proc kitrules::tie_distance {shapes} {
    variable layers
    variable sample_um
    foreach {name key} $layers {
        set $name [gds::layer_rectangles $shapes $key]
    }
    set outside [concat $nwell $pwell_block]
    set nplus [subtract [subtract $activ [concat $psd $nsd_block]] $outside]
    set ties [subtract [intersect $activ $psd] $outside]
    if {[llength $nplus] == 0} {
        error "no N+ active outside a well: LU.b has nothing to measure"
    }
    if {[llength $ties] == 0} {
        error "N+ active outside a well but no substrate tie at all"
    }

    set worst -1.0
    set where {}
    set area 0.0
    foreach rectangle $nplus {
        lassign $rectangle x1 y1 x2 y2
        set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set half [expr {hypot($x2 - $x1, $y2 - $y1) / 2.0}]

        # only ties that can be nearest to some point of this rectangle
        set nearest Inf
        foreach tie $ties {
            set nearest [expr {min($nearest, [point_distance $cx $cy $tie])}]
        }
        set candidates {}
        foreach tie $ties {
            if {[point_distance $cx $cy $tie] <= $nearest + 2.0 * $half + 1e-9} {
                lappend candidates $tie
            }
        }

        set columns [expr {max(1, int(ceil(($x2 - $x1) / $sample_um)))}]
        set rows [expr {max(1, int(ceil(($y2 - $y1) / $sample_um)))}]
        for {set i 0} {$i <= $columns} {incr i} {
            set x [expr {$x1 + ($x2 - $x1) * $i / double($columns)}]
            for {set j 0} {$j <= $rows} {incr j} {
                set y [expr {$y1 + ($y2 - $y1) * $j / double($rows)}]
                set distance Inf
                foreach tie $candidates {
                    set distance [expr {min($distance, [point_distance $x $y $tie])}]
                }
                if {$distance > $worst} {
                    set worst $distance
                    set where [list $x $y]
                }
            }
        }
    }
    list $worst $area {*}$where
}

# wide-line spacing

# groups of touching rectangles, as a list of component numbers
proc kitrules::components {rectangles} {
    set count [llength $rectangles]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    set order [lsort -real -index 0 -indices $rectangles]
    for {set n 0} {$n < $count} {incr n} {
        set i [lindex $order $n]
        lassign [lindex $rectangles $i] ax1 ay1 ax2 ay2
        for {set m [expr {$n + 1}]} {$m < $count} {incr m} {
            set j [lindex $order $m]
            lassign [lindex $rectangles $j] bx1 by1 bx2 by2
            if {$bx1 > $ax2} {
                break
            }
            if {$by1 <= $ay2 && $ay1 <= $by2} {
                set root_i [find parent $i]
                set root_j [find parent $j]
                if {$root_i != $root_j} {
                    lset parent $root_i $root_j
                }
            }
        }
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [find parent $i]
    }
    return $result
}

proc kitrules::find {parentName i} {
    upvar 1 $parentName parent
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

# pieces of one component that abut with equal extent are joined, so that a
# wire cut into strips is measured as one line
proc kitrules::join_strips {rectangles} {
    set count -1
    while {[llength $rectangles] != $count} {
        set count [llength $rectangles]
        set rectangles [join_along $rectangles 0 1]
        set rectangles [join_along $rectangles 1 0]
    }
    return $rectangles
}

# join pieces with equal extent on one axis that abut on the other; axis 0
# joins vertically (equal x1 and x2), axis 1 horizontally
proc kitrules::join_along {rectangles axis other} {
    set lowEdge $axis
    set highEdge [expr {$axis + 2}]
    set otherLow $other
    set otherHigh [expr {$other + 2}]
    set groups [dict create]
    foreach rectangle $rectangles {
        dict lappend groups "[lindex $rectangle $lowEdge] [lindex $rectangle $highEdge]" $rectangle
    }
    set result {}
    dict for {key group} $groups {
        set current ""
        foreach rectangle [lsort -real -index $otherLow $group] {
            if {$current ne "" && [lindex $rectangle $otherLow] <= [lindex $current $otherHigh]} {
                lset current $otherHigh [expr {max([lindex $current $otherHigh], [lindex $rectangle $otherHigh])}]
            } else {
                if {$current ne ""} {
                    lappend result $current
                }
                set current $rectangle
            }
        }
        lappend result $current
    }
    return $result
}

proc kitrules::interval_length {intervals} {
    set total 0.0
    set end -Inf
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval low high
        if {$high <= $end} {
            continue
        }
        set total [expr {$total + $high - max($low, $end)}]
        set end $high
    }
    return $total
}

# one layer's shapes as joined pieces, their component labels, and a grid
# of bins for neighbour searches
proc kitrules::prepare {rectangles} {
    variable bin_um
    set labels [components $rectangles]
    set members [dict create]
    foreach rectangle $rectangles label $labels {
        dict lappend members $label $rectangle
    }
    set pieces {}
    set owners {}
    dict for {label group} $members {
        foreach piece [join_strips $group] {
            lappend pieces $piece
            lappend owners $label
        }
    }
    set bins [dict create]
    set index 0
    foreach piece $pieces {
        lassign $piece x1 y1 x2 y2
        for {set i [expr {int(floor($x1 / $bin_um))}]} {$i <= int(floor($x2 / $bin_um))} {incr i} {
            for {set j [expr {int(floor($y1 / $bin_um))}]} {$j <= int(floor($y2 / $bin_um))} {incr j} {
                dict lappend bins $i,$j $index
            }
        }
        incr index
    }
    list $pieces $owners $bins
}

proc kitrules::neighbours {bins box} {
    variable bin_um
    lassign $box x1 y1 x2 y2
    set found {}
    for {set i [expr {int(floor($x1 / $bin_um))}]} {$i <= int(floor($x2 / $bin_um))} {incr i} {
        for {set j [expr {int(floor($y1 / $bin_um))}]} {$j <= int(floor($y2 / $bin_um))} {incr j} {
            if {[dict exists $bins $i,$j]} {
                lappend found {*}[dict get $bins $i,$j]
            }
        }
    }
    lsort -integer -unique $found
}

# smallest space between a line wider than width and another component over
# a parallel run above run, searched up to radius; returns {space count}
# where count is the number of places below the rule's space
proc kitrules::wide_space {prepared width run space radius} {
    variable epsilon
    lassign $prepared pieces owners bins
    set smallest Inf
    set violations 0
    foreach a $pieces owner $owners {
        lassign $a ax1 ay1 ax2 ay2
        if {min($ax2 - $ax1, $ay2 - $ay1) <= $width + $epsilon} {
            continue
        }

        # facing pieces of other components, by component and side
        set groups [dict create]
        set box [list [expr {$ax1 - $radius}] [expr {$ay1 - $radius}] \
            [expr {$ax2 + $radius}] [expr {$ay2 + $radius}]]
        foreach index [neighbours $bins $box] {
            set other [lindex $owners $index]
            if {$other == $owner} {
                continue
            }
            lassign [lindex $pieces $index] bx1 by1 bx2 by2
            set low_x [expr {max($ax1, $bx1)}]
            set high_x [expr {min($ax2, $bx2)}]
            set low_y [expr {max($ay1, $by1)}]
            set high_y [expr {min($ay2, $by2)}]
            if {$high_x > $low_x && $by1 >= $ay2} {
                dict lappend groups $other/top [list [expr {$by1 - $ay2}] $low_x $high_x]
            } elseif {$high_x > $low_x && $by2 <= $ay1} {
                dict lappend groups $other/bottom [list [expr {$ay1 - $by2}] $low_x $high_x]
            } elseif {$high_y > $low_y && $bx1 >= $ax2} {
                dict lappend groups $other/right [list [expr {$bx1 - $ax2}] $low_y $high_y]
            } elseif {$high_y > $low_y && $bx2 <= $ax1} {
                dict lappend groups $other/left [list [expr {$ax1 - $bx2}] $low_y $high_y]
            }
        }

        # the gap at which the facing run first exceeds the rule's run
        dict for {key facing} $groups {
            set intervals {}
            foreach item [lsort -real -index 0 $facing] {
                lassign $item gap low high
                if {$gap > $radius} {
                    break
                }
                lappend intervals [list $low $high]
                if {[interval_length $intervals] > $run + $epsilon} {
                    set smallest [expr {min($smallest, $gap)}]
                    if {$gap < $space - $epsilon} {
                        incr violations
                    }
                    break
                }
            }
        }
    }
    list $smallest $violations
}

proc kitrules::check {path top} {
    variable layers
    variable wide_rules
    variable tie_distance_um
    set shapes [gds::flatten [gds::library $path] $top]
    set lines {}

    lassign [tie_distance $shapes] distance area x y
    lappend lines [format "lu_b_nplus_um2 = %.3f" $area]
    lappend lines [format "lu_b_max_um = %.3f" $distance]
    if {$distance > $tie_distance_um} {
        lappend lines [format "violation: LU.b, N+ at (%.3f, %.3f) lies %.3f um from a tie" $x $y $distance]
    }

    set total 0
    foreach {name layer width run space} $wide_rules {
        if {![info exists prepared($layer)]} {
            set prepared($layer) [prepare [gds::layer_rectangles $shapes [dict get $layers $layer]]]
        }
        set radius [expr {2.0 * $space + 1.0}]
        lassign [wide_space $prepared($layer) $width $run $space $radius] smallest count
        if {$smallest ne "Inf"} {
            lappend lines [format "%s_space_um = %.3f" $name $smallest]
        }
        lappend lines "${name}_violations = $count"
        incr total $count
    }
    lappend lines "wide_space_violations = $total"
    join $lines \n
}

# the netlist simulated for the same cell must define it, so the figures
# cannot belong to another layout than the one signed off
proc kitrules::same_cell {netlist top} {
    if {![file readable $netlist]} {
        error "cannot read netlist $netlist"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+$top\\s" $text]} {
        error "netlist $netlist does not define $top"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {2 3}} {
        puts stderr "usage: tclsh kit_rules.tcl LAYOUT.gds TOPCELL ?NETLIST?"
        exit 2
    }
    lassign $argv layout top netlist
    if {[catch {
        if {$netlist ne ""} {
            kitrules::same_cell $netlist $top
        }
        kitrules::check $layout $top
    } result]} {
        puts stderr "kit_rules: $result"
        exit 1
    }
    puts $result
}
