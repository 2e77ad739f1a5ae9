package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout kit_rules.tcl]
source [file join $root layout extblock.tcl]

set scratch [makeDirectory kit_rules_scratch]

proc layout {name rectangles} {
    set path [file join $::scratch $name.gds]
    gds::write_rectangles $path top $rectangles
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# figures printed by the check, as a dict
proc figures {path} {
    set result [dict create]
    foreach line [split [kitrules::check $path top] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# the script as a command: exit code and output
proc command {args} {
    set script [file join $::root layout kit_rules.tcl]
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code $output
}

# an N+ square at the origin and a tie of active under pSD starting x0 um
# to the right of its left edge, the farthest part of the square
proc tied {name x0 args} {
    layout $name [list {1 0 0 0 1 1} [list 1 0 $x0 0 [expr {$x0 + 1}] 1] \
        [list 14 0 [expr {$x0 - 0.2}] -0.2 [expr {$x0 + 1.2}] 1.2] {*}$args]
}

# stream format

test gds-real-1 {one and one half in excess-64 base-16} -body {
    binary scan [gds::real8_bytes 1.0] H* one
    binary scan [gds::real8_bytes 0.5] H* half
    list $one $half
} -result {4110000000000000 4080000000000000}

test gds-real-2 {reals survive a round trip, signs too} -body {
    set result {}
    foreach value {1e-9 0.001 -3.25 250.0} {
        lappend result [near [gds::real8 [gds::real8_bytes $value]] $value [expr {abs($value) * 1e-12}]]
    }
    set result
} -result {1 1 1 1}

test gds-roundtrip-1 {rectangles written are read back in um} -body {
    set library [gds::library [layout round {{8 0 0.5 1.25 3.0 2.0}}]]
    list [dict get $library dbu] [gds::layer_rectangles [gds::flatten $library top] 8/0]
} -result {0.001 {{0.5 1.25 3.0 2.0}}}

# a child rectangle 0..2 by 0..1 placed at 10 20, turned 90 degrees,
# with and without reflection about the x axis first
proc placed {name strans} {
    set path [file join $::scratch $name.gds]
    set date {2026 1 1 0 0 0 2026 1 1 0 0 0}
    set records [list [gds::record HEADER 2 600] [gds::record BGNLIB 2 $date] \
        [gds::record LIBNAME 6 test] [gds::record UNITS 5 {0.001 1e-9}] \
        [gds::record BGNSTR 2 $date] [gds::record STRNAME 6 child] \
        [gds::record BOUNDARY 0 {}] [gds::record LAYER 2 8] [gds::record DATATYPE 2 0] \
        [gds::record XY 3 {0 0 2000 0 2000 1000 0 1000 0 0}] [gds::record ENDEL 0 {}] \
        [gds::record ENDSTR 0 {}] \
        [gds::record BGNSTR 2 $date] [gds::record STRNAME 6 top] \
        [gds::record SREF 0 {}] [gds::record SNAME 6 child] [gds::record STRANS 1 $strans] \
        [gds::record ANGLE 5 90.0] [gds::record XY 3 {10000 20000}] [gds::record ENDEL 0 {}] \
        [gds::record ENDSTR 0 {}] [gds::record ENDLIB 0 {}]]
    gds::write_records $path $records
    gds::layer_rectangles [gds::flatten [gds::library $path] top] 8/0
}

test gds-place-1 {turned 90 degrees} -body {
    placed turned 0
} -result {{9.0 20.0 10.0 22.0}}

test gds-place-2 {reflected, then turned} -body {
    placed reflected 0x8000
} -result {{10.0 20.0 11.0 22.0}}

test gds-polygon-1 {an L shape is two rectangles} -body {
    gds::rectangles {0 0 4 0 4 1 1 1 1 3 0 3 0 0}
} -result {{0 0 4 1} {0 1 1 3}}

test gds-polygon-2 {a slanted edge is refused} -returnCodes error -body {
    gds::rectangles {0 0 4 0 3 2 0 2 0 0}
} -match glob -result {*not manhattan*}

test gds-missing-1 {a missing file fails} -returnCodes error -body {
    gds::library [file join $scratch nothing.gds]
} -match glob -result {cannot read*}

test gds-garbled-1 {text instead of a stream fails} -returnCodes error -body {
    set path [file join $scratch garbled.gds]
    set channel [open $path w]
    puts $channel "this is not a layout"
    close $channel
    gds::library $path
} -match glob -result {*}

test gds-garbled-2 {a stream cut before its end fails} -returnCodes error -body {
    set whole [layout whole {{8 0 0 0 1 1}}]
    set channel [open $whole rb]
    set data [read $channel]
    close $channel
    set path [file join $scratch cut.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 end-4]
    close $channel
    gds::library $path
} -match glob -result {*ENDLIB*}

# LU.b

test lu-b-1 {a tie 19 um away passes at 19 um} -body {
    set figures [figures [tied near 19]]
    list [near [dict get $figures lu_b_max_um] 19.0 0.01] [dict get $figures lu_b_nplus_um2]
} -result {1 1.000}

test lu-b-2 {a tie 21 um away is reported at 21 um} -body {
    set text [kitrules::check [tied far 21] top]
    list [regexp {lu_b_max_um = 21\.000} $text] [regexp {violation: LU\.b} $text]
} -result {1 1}

test lu-b-3 {the far end of a long N+ strip counts, not its near end} -body {
    set path [layout strip {{1 0 0 0 30 1} {1 0 -2 0 -1 1} {14 0 -2.2 -0.2 -0.8 1.2}}]
    near [dict get [figures $path] lu_b_max_um] 31.0 0.01
} -result 1

test lu-b-4 {N+ inside an n-well is a well tie, not measured} -body {
    set path [tied well 5 {1 0 60 0 61 1} {31 0 59 -1 62 2}]
    near [dict get [figures $path] lu_b_max_um] 5.0 0.01
} -result 1

test lu-b-5 {the nearer of two ties counts, in either order} -body {
    set first [layout ties_a {{1 0 0 0 1 1} {1 0 10 0 11 1} {1 0 30 0 31 1} {14 0 9 -1 32 2}}]
    set second [layout ties_b {{1 0 0 0 1 1} {1 0 30 0 31 1} {1 0 10 0 11 1} {14 0 9 -1 32 2}}]
    list [dict get [figures $first] lu_b_max_um] [dict get [figures $second] lu_b_max_um]
} -result {10.000 10.000}

test lu-b-6 {no substrate tie at all fails} -returnCodes error -body {
    kitrules::check [layout untied {{1 0 0 0 1 1}}] top
} -match glob -result {*no substrate tie*}

test lu-b-7 {no N+ at all fails rather than passing} -returnCodes error -body {
    kitrules::check [layout empty {{8 0 0 0 1 1}}] top
} -match glob -result {*nothing to measure*}

# wide-line spacing; a wide Metal1 line 0.5 um by 5 um and a 0.16 um line beside it

proc beside {name layer space args} {
    set wide [list $layer 0 0 0 5 0.5]
    set y [expr {0.5 + $space}]
    set narrow [list $layer 0 0 $y 5 [expr {$y + 0.16}]]
    if {"narrow_first" in $args} {
        set shapes [list $narrow $wide]
    } else {
        set shapes [list $wide $narrow]
    }
    layout $name [list {1 0 0 -30 1 -29} {1 0 2 -30 3 -29} {14 0 1.8 -30.2 3.2 -28.8} {*}$shapes]
}

test wide-1 {0.21 um beside a wide Metal1 line fails} -body {
    set figures [figures [beside m1_021 8 0.21]]
    list [dict get $figures metal1_e_space_um] [dict get $figures metal1_e_violations] \
        [dict get $figures wide_space_violations]
} -result {0.210 1 1}

test wide-2 {0.23 um beside a wide Metal1 line passes} -body {
    set figures [figures [beside m1_023 8 0.23]]
    list [dict get $figures metal1_e_space_um] [dict get $figures wide_space_violations]
} -result {0.230 0}

test wide-3 {the same two cases with the narrow line written first} -body {
    list [dict get [figures [beside m1_021_b 8 0.21 narrow_first]] wide_space_violations] \
        [dict get [figures [beside m1_023_b 8 0.23 narrow_first]] wide_space_violations]
} -result {1 0}

test wide-4 {the narrow line below the wide one, and to its left} -body {
    set below [layout below {{1 0 0 -30 1 -29} {1 0 2 -30 3 -29} {14 0 1.8 -30.2 3.2 -28.8}
        {8 0 0 0 5 0.5} {8 0 0 -0.37 5 -0.21}}]
    set left [layout left {{1 0 0 -30 1 -29} {1 0 2 -30 3 -29} {14 0 1.8 -30.2 3.2 -28.8}
        {8 0 0 0 0.5 5} {8 0 -0.37 0 -0.21 5}}]
    list [dict get [figures $below] metal1_e_violations] [dict get [figures $left] metal1_e_violations]
} -result {1 1}

test wide-5 {a parallel run of 0.8 um does not count} -body {
    set path [layout short_run {{1 0 0 -30 1 -29} {1 0 2 -30 3 -29} {14 0 1.8 -30.2 3.2 -28.8}
        {8 0 0 0 5 0.5} {8 0 1 0.71 1.8 0.87}}]
    dict get [figures $path] metal1_e_violations
} -result 0

test wide-6 {two lines of exactly 0.3 um are not wide} -body {
    set path [layout not_wide {{1 0 0 -30 1 -29} {1 0 2 -30 3 -29} {14 0 1.8 -30.2 3.2 -28.8}
        {8 0 0 0 5 0.3} {8 0 0 0.51 5 0.81}}]
    dict get [figures $path] metal1_e_violations
} -result 0

test wide-7 {a neighbour in three touching pieces keeps its whole run} -body {
    set path [layout pieces {{1 0 0 -30 1 -29} {1 0 2 -30 3 -29} {14 0 1.8 -30.2 3.2 -28.8}
        {8 0 0 0 5 0.5} {8 0 0 0.71 0.5 0.87} {8 0 0.5 0.71 0.6 1.5} {8 0 0.6 0.71 1.1 0.87}}]
    dict get [figures $path] metal1_e_violations
} -result 1

test wide-8 {Metal2 keeps 0.24 um, so 0.23 um fails there} -body {
    set figures [figures [beside m2_023 10 0.23]]
    list [dict get $figures metal2_e_space_um] [dict get $figures metal2_e_violations]
} -result {0.230 1}

test wide-9 {a 12 um plate needs 0.6 um over a 12 um run} -body {
    set path [layout plate {{1 0 0 -30 1 -29} {1 0 2 -30 3 -29} {14 0 1.8 -30.2 3.2 -28.8}
        {8 0 0 0 12 12} {8 0 0 12.5 12 12.8}}]
    set figures [figures $path]
    list [dict get $figures metal1_f_violations] [dict get $figures metal1_e_violations]
} -result {1 0}

test wide-10 {TopMetal2 keeps 5 um beside a 6 um line over a 60 um run} -body {
    set tie {{1 0 0 -30 1 -29} {1 0 2 -30 3 -29} {14 0 1.8 -30.2 3.2 -28.8}}
    set close [layout tm2_close [list {*}$tie {134 0 0 0 60 6} {134 0 0 10.9 60 12.9}]]
    set apart [layout tm2_apart [list {*}$tie {134 0 0 0 60 6} {134 0 0 11.1 60 13.1}]]
    list [dict get [figures $close] topmetal2_br_violations] [dict get [figures $apart] topmetal2_br_violations]
} -result {1 0}

# the script as a command

test command-1 {prints its figures and exits 0} -body {
    lassign [command [beside command_ok 8 0.23] top] code output
    list $code [regexp {wide_space_violations = 0} $output] [regexp {lu_b_max_um = } $output]
} -result {0 1 1}

test command-2 {a missing file exits 1} -body {
    lindex [command [file join $scratch nothing.gds] top] 0
} -result 1

test command-3 {a missing top cell exits 1} -body {
    lindex [command [beside command_cell 8 0.23] nocell] 0
} -result 1

test command-4 {a netlist that defines the cell is accepted} -body {
    set netlist [file join $::scratch top.spice]
    set channel [open $netlist w]
    puts $channel ".subckt top a b\n.ends"
    close $channel
    lindex [command [beside command_netlist 8 0.23] top $netlist] 0
} -result 0

test command-5 {a netlist of another cell fails} -body {
    set netlist [file join $::scratch other.spice]
    set channel [open $netlist w]
    puts $channel ".subckt nocell a b\n.ends"
    close $channel
    lindex [command [beside command_other 8 0.23] top $netlist] 0
} -result 1

test command-6 {a missing netlist fails} -body {
    lindex [command [beside command_nonet 8 0.23] top [file join $::scratch none.spice]] 0
} -result 1

# EXTBlock over rppd

test extblock-1 {the poly under a PolyRes marker is blocked, grown by 0.18 um} -body {
    set input [layout resistor {{5 0 0 0 1 10} {128 0 0 2 1 8} {8 0 0 0 1 0.5}}]
    set output [file join $scratch resistor_blocked.gds]
    extblock::patch $input $output
    gds::layer_rectangles [gds::flatten [gds::library $output] top] 111/0
} -result {{-0.18 -0.18 1.18 10.18}}

test extblock-2 {a layout with no resistor fails} -returnCodes error -body {
    extblock::patch [layout plain {{5 0 0 0 1 10}}] [file join $scratch plain_blocked.gds]
} -match glob -result {*no PolyRes*}

removeDirectory kit_rules_scratch
cleanupTests
