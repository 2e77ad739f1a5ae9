package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts margin.tcl]

proc case {name} {
    file join $::root tests cases $name
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# run the script as a command, return exit code, stdout and stderr
proc command {path} {
    set script [file join $::root scripts margin.tcl]
    set code [catch {exec [info nameofexecutable] $script $path 2>@1} output options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code $output
}

# two step inverters switching at 0.5 V, 20 mV ramps: each lobe is 0.49 V square
test margin-known-1 {symmetric steps give 490 mV} -body {
    near [margin::read_snm [case margin_equal.txt]] 490.0 0.5
} -result 1

# thresholds 0.4 V and 0.7 V: lobes of 291.96 and 591.96 mV
test margin-order-1 {smaller lobe above the diagonal} -body {
    near [margin::read_snm [case margin_upper_small.txt]] 291.96 0.5
} -result 1

test margin-order-2 {smaller lobe below the diagonal} -body {
    near [margin::read_snm [case margin_lower_small.txt]] 291.96 0.5
} -result 1

test margin-order-3 {both lobes found, in order along the diagonal} -body {
    lassign [margin::read_curves [case margin_upper_small.txt]] first second
    lassign [margin::lobes $first $second] below above
    list [near $below 0.59196 0.0005] [near $above 0.29196 0.0005]
} -result {1 1}

test margin-order-4 {lobes swap when the thresholds swap} -body {
    lassign [margin::read_curves [case margin_lower_small.txt]] first second
    lassign [margin::lobes $first $second] below above
    list [near $below 0.29196 0.0005] [near $above 0.59196 0.0005]
} -result {1 1}

# output levels inside the rails leave 10 mV slivers beyond the stable points
test margin-tails-1 {slivers past the stable points are not lobes} -body {
    near [margin::read_snm [case margin_tails.txt]] 430.82 0.5
} -result 1

test margin-command-1 {command prints the figure} -body {
    command [case margin_upper_small.txt]
} -result {0 {read_snm_mv = 292.0}}

test margin-missing-1 {missing file fails} -body {
    margin::read_snm [case margin_absent.txt]
} -returnCodes error -match glob -result {cannot read butterfly file *}

test margin-missing-2 {missing file gives no figure} -body {
    lassign [command [case margin_absent.txt]] code output
    list $code [string match *read_snm_mv* $output]
} -result {1 0}

test margin-garbled-1 {garbled number fails} -body {
    margin::read_snm [case margin_garbled.txt]
} -returnCodes error -match glob -result {*line 41: not a number*}

test margin-garbled-2 {short line fails} -body {
    margin::read_snm [case margin_short_line.txt]
} -returnCodes error -match glob -result {*line 61: expected 4 columns*}

test margin-garbled-3 {garbled file gives no figure} -body {
    lassign [command [case margin_garbled.txt]] code output
    list $code [string match *read_snm_mv* $output]
} -result {1 0}

# a half cell that never drives high: one crossing, the cell has flipped
test margin-lobes-1 {monostable curves fail} -body {
    margin::read_snm [case margin_one_lobe.txt]
} -returnCodes error -match glob -result {*0 lobes, not the two*}

cleanupTests
