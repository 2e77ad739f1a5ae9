#!/usr/bin/env tclsh
# usage: tclsh scripts/margin.tcl BUTTERFLY_FILE
#
# The file holds the two half-cell transfer curves of one sweep as ngspice
# wrdata writes them, four numbers a line: in1 out1 in2 out2. Curve 1 is the
# inverter that drives qb from q, curve 2 the one that drives q from qb. Both
# are drawn in the (q, qb) plane, curve 2 mirrored, and the read static noise
# margin is the side of the largest square that fits in the smaller lobe.
# Blank lines are skipped, and any other line that is not four numbers fails.

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval margin {}

proc margin::read_curves {path} {
    set first {}
    set second {}
    foreach row [table::read $path 4 "butterfly file"] {
        lassign $row in1 out1 in2 out2
        lappend first [list $in1 $out1]
        lappend second [list $out2 $in2]
    }
    if {[llength $first] < 3} {
        error "$path: too few points for a butterfly ([llength $first])"
    }
    return [list $first $second]
}

# turn the plane by 45 degrees: u along the diagonal, v across it
proc margin::rotate {points label} {
    set rotated {}
    foreach point $points {
        lassign $point x y
        lappend rotated [list [expr {($y - $x) / sqrt(2.0)}] [expr {($x + $y) / sqrt(2.0)}]]
    }
    set rotated [lsort -real -index 0 $rotated]
    set previous {}
    foreach point $rotated {
        set v [lindex $point 0]
        if {$previous ne "" && $v <= $previous} {
            error "curve $label is not single valued across the diagonal near v = [format %.4g $v]"
        }
        set previous $v
    }
    return $rotated
}

proc margin::interpolate {curve v} {
    set low 0
    set high [expr {[llength $curve] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $curve $middle 0] <= $v} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $curve $low] v0 u0
    lassign [lindex $curve $high] v1 u1
    expr {$u0 + ($u1 - $u0) * ($v - $v0) / ($v1 - $v0)}
}

# largest square side in each lobe, in volts. A lobe is a run of one sign of
# the distance between the curves along the diagonal, closed by a crossing at
# both ends. Runs that reach the end of the sweep lie beyond a stable point.
proc margin::lobes {first second} {
    set one [rotate $first 1]
    set two [rotate $second 2]
    set from [expr {max([lindex $one 0 0], [lindex $two 0 0])}]
    set to [expr {min([lindex $one end 0], [lindex $two end 0])}]
    if {$from >= $to} {
        error "curves do not overlap"
    }

    set grid {}
    foreach point [concat $one $two] {
        set v [lindex $point 0]
        if {$v >= $from && $v <= $to} {
            lappend grid $v
        }
    }
    set grid [lsort -real -unique $grid]

    # solver jitter at a crossing can leave specks of microvolts
    set floor 1e-5
    set lobes {}
    set sign 0
    set closed 0
    set peak 0.0
    foreach v $grid {
        set distance [expr {([interpolate $one $v] - [interpolate $two $v]) / sqrt(2.0)}]
        set here [expr {$distance > 1e-9 ? 1 : ($distance < -1e-9 ? -1 : 0)}]
        if {$here != $sign} {
            if {$sign != 0 && $closed && $peak >= $floor} {
                lappend lobes $peak
            }
            set closed [expr {$v > $from}]
            set sign $here
            set peak 0.0
        }
        set peak [expr {max($peak, abs($distance))}]
    }
    return $lobes
}

proc margin::read_snm {path} {
    lassign [read_curves $path] first second
    set lobes [lobes $first $second]
    if {[llength $lobes] != 2} {
        error "$path: curves form [llength $lobes] lobes, not the two of a bistable cell"
    }
    expr {1000.0 * min([lindex $lobes 0], [lindex $lobes 1])}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/margin.tcl BUTTERFLY_FILE"
        exit 2
    }
    if {[catch {margin::read_snm [lindex $argv 0]} snm]} {
        puts stderr "margin.tcl: $snm"
        exit 1
    }
    puts [format "read_snm_mv = %.1f" $snm]
}
