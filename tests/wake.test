package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [makeDirectory wake_scratch]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# The bench takes the first point after the current's last one outside the
# band, on a grid of at most 10 ns, so a figure may be up to that late.
proc settles {value expected} {
    expr {$value >= $expected - 0.002 && $value <= $expected + 0.012}
}

# the bench's parameters, run and measurement, copied from the product
proc bench {} {
    set path [file join $::root benches wake.sp]
    set file [open $path]
    set text [read $file]
    close $file
    set netlist {}
    set control {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match .control* $line]} {
            set inside 1
        }
        if {$inside} {
            lappend control $line
        } elseif {[regexp {^\.(param|csparam|tran) } $line]} {
            lappend netlist $line
        }
        if {[string match .endc* $line]} {
            set inside 0
        }
    }
    if {[llength $netlist] == 0 || ![string match .endc* [lindex $control end]]} {
        error "wake.sp: no parameters or no whole .control block"
    }
    list [join $netlist \n] [join $control \n]
}

# time constant that brings a jump of overshoot times the final current
# into the 2 % band after wake seconds
proc tau {wake overshoot} {
    expr {$wake / log(abs($overshoot) / 0.02)}
}

# Both rows draw 100 uA awake, 0.5 uA asleep, and jump to 1.5 times their
# final 100 uA at SLEEP falling, settling in 0.3 us; the jump is carried by
# the start-up branch.
set defaults [dict create vdd 1.2 \
    asleep_low 0 asleep_sleep 0.5e-6 asleep_final 100e-6 asleep_overshoot 0.5 \
    asleep_tau [tau 0.3e-6 0.5] asleep_hold 0 asleep_bump 0 asleep_bump_end 1e-6 \
    entered_low 0 entered_awake 100e-6 entered_ripple 0 entered_sleep 0.5e-6 entered_final 100e-6 \
    entered_overshoot 0.5 entered_tau [tau 0.3e-6 0.5] entered_hold 0]

# run the synthetic rows under the bench's measurement, leaving out the
# named devices; ngspice's output
proc wake {name overrides {dropped {}}} {
    lassign [bench] netlist control
    set deck [list "wake test $name"]
    dict for {key value} [dict merge $::defaults $overrides] {
        lappend deck ".param $key=$value"
    }
    lappend deck $netlist
    set file [open [file join $::root tests cases wake_rows.sp]]
    set rows [read $file]
    close $file
    set keep 1
    foreach line [split $rows \n] {
        if {![string match +* $line]} {
            regexp {^\S*} $line device
            set keep [expr {$device ni $dropped}]
        }
        if {$keep} {
            lappend deck $line
        }
    }
    lappend deck $control .end
    set path [file join $::scratch $name.sp]
    set file [open $path w]
    puts $file [join $deck \n]
    close $file

    # ngspice may exit non-zero on a failed measurement, but must have run
    if {[catch {exec ngspice -b $path 2>@1} output options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "ngspice did not run: $output"
        }
    }
    return $output
}

# figures printed as "name = number"
proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc printed {output name} {
    regexp -line "^$name =" $output
}

proc verdict {output} {
    if {![regexp -line {^wake: awake .*$} $output line]} {
        error "no guard line in the output"
    }
    return $line
}

# known answers: 0.5 exp(-t / tau) = 0.02 at t = tau ln 25
test wake-known-1 {jump to 1.5 times the final current settling in 0.3 us} -body {
    set result [figures [wake known_short {}]]
    list [settles [dict get $result wake_us] 0.3] [settles [dict get $result wake_powerup_us] 0.3] \
        [settles [dict get $result wake_awake_us] 0.3] [near [dict get $result wake_reference_ua] 100 0.01] \
        [near [dict get $result bias_sleep_ua] 0.5 0.001]
} -result {1 1 1 1 1}

test wake-known-2 {twice the time constant gives twice the wake-up} -body {
    set result [figures [wake known_long [dict create asleep_tau [tau 0.6e-6 0.5] entered_tau [tau 0.6e-6 0.5]]]]
    list [settles [dict get $result wake_us] 0.6] [settles [dict get $result wake_powerup_us] 0.6] \
        [settles [dict get $result wake_awake_us] 0.6]
} -result {1 1 1}

# in the band after 0.2 us, out again by 5 % from 0.25 to 0.5 us
test wake-known-3 {the row must stay in the band, not just reach it} -body {
    set result [figures [wake known_bump [dict create asleep_tau [tau 0.2e-6 0.5] \
        asleep_bump 0.05 asleep_bump_end 0.5e-6 entered_tau [tau 0.1e-6 0.5]]]]
    list [settles [dict get $result wake_powerup_us] 0.5] [settles [dict get $result wake_us] 0.5]
} -result {1 1}

# the later of the two rows, one settling from above and one from below
# (1 - exp(-t / tau) within 2 % at t = tau ln 50), with unequal sleep currents
test wake-order-1 {row asleep from power-up the later} -body {
    set result [figures [wake order_powerup [dict create asleep_tau [tau 0.4e-6 0.5] \
        entered_overshoot -1 entered_tau [tau 0.2e-6 -1] entered_sleep 1e-6]]]
    list [settles [dict get $result wake_us] 0.4] [settles [dict get $result wake_powerup_us] 0.4] \
        [settles [dict get $result wake_awake_us] 0.2] [near [dict get $result bias_sleep_ua] 1 0.001]
} -result {1 1 1 1}

test wake-order-2 {row that slept after running the later} -body {
    set result [figures [wake order_awake [dict create asleep_overshoot -1 asleep_tau [tau 0.2e-6 -1] \
        asleep_sleep 1e-6 entered_tau [tau 0.4e-6 0.5]]]]
    list [settles [dict get $result wake_us] 0.4] [settles [dict get $result wake_powerup_us] 0.2] \
        [settles [dict get $result wake_awake_us] 0.4] [near [dict get $result bias_sleep_ua] 1 0.001]
} -result {1 1 1 1}

# Ib is taken as a 60th of the awake 100 uA, so 1 uA left in a start-up
# branch is 0.6 of it; the row's total current is unchanged.
test wake-startup-1 {start-up branch of the row asleep from power-up still on} -body {
    set output [wake startup_powerup [dict create asleep_hold 1e-6 entered_hold 0.25e-6]]
    list [printed $output wake_us] [near [dict get [figures $output] wake_startup_fraction] 0.6 0.001] \
        [verdict $output]
} -result {0 1 {wake: awake 1, off in sleep 1, falls 1, finals 0, windows 1; no figure}}

test wake-startup-2 {start-up branch of the row that slept after running still on} -body {
    set output [wake startup_awake [dict create asleep_hold 0.25e-6 entered_hold 1e-6]]
    list [printed $output wake_us] [near [dict get [figures $output] wake_startup_fraction] 0.6 0.001] \
        [verdict $output]
} -result {0 1 {wake: awake 1, off in sleep 1, falls 1, finals 0, windows 1; no figure}}

test wake-final-1 {final current 20 % under the awake one} -body {
    set output [wake final_low [dict create asleep_final 80e-6]]
    list [printed $output wake_us] [verdict $output]
} -result {0 {wake: awake 1, off in sleep 1, falls 1, finals 0, windows 1; no figure}}

test wake-final-2 {final current 20 % over the awake one} -body {
    set output [wake final_high [dict create entered_final 120e-6]]
    list [printed $output wake_us] [verdict $output]
} -result {0 {wake: awake 1, off in sleep 1, falls 1, finals 0, windows 1; no figure}}

# 5 uA is 5 % of the final current, inside no band
test wake-sleep-1 {row asleep from power-up not off in sleep} -body {
    set output [wake sleep_powerup [dict create asleep_sleep 5e-6]]
    list [printed $output wake_us] [printed $output bias_sleep_ua] [verdict $output]
} -result {0 0 {wake: awake 1, off in sleep 0, falls 1, finals 1, windows 1; no figure}}

test wake-sleep-2 {row that slept after running not off in sleep} -body {
    set output [wake sleep_awake [dict create entered_sleep 5e-6]]
    list [printed $output wake_us] [printed $output bias_sleep_ua] [verdict $output]
} -result {0 0 {wake: awake 1, off in sleep 0, falls 1, finals 1, windows 1; no figure}}

test wake-before-1 {awake current rippling by 5 % before sleep} -body {
    set output [wake ripple [dict create entered_ripple 0.05]]
    list [printed $output wake_us] [verdict $output]
} -result {0 {wake: awake 0, off in sleep 1, falls 1, finals 1, windows 1; no figure}}

test wake-fall-1 {SLEEP that never falls} -body {
    set output [wake no_fall [dict create asleep_low 1.2]]
    list [printed $output wake_us] [verdict $output]
} -result {0 {wake: awake 1, off in sleep 1, falls 0, finals 1, windows 0; no figure}}

# 2.7 us to settle, with 3 us left in the run and the last 1 us judged
test wake-short-1 {run too short for the row to settle} -body {
    set output [wake slow [dict create asleep_tau [tau 2.7e-6 0.5]]]
    list [printed $output wake_us] [string match {*finals 0*no figure} [verdict $output]]
} -result {0 1}

# From below with a time constant of 0.55 us the row is inside the 2 % band
# from 1.9 us after SLEEP falls, but still drifts by 1.4 % over the last 1 us.
test wake-steady-1 {final current drifting by more than 1 %} -body {
    set output [wake drift [dict create asleep_overshoot -1 asleep_tau 0.55e-6]]
    list [printed $output wake_us] [verdict $output]
} -result {0 {wake: awake 1, off in sleep 1, falls 1, finals 0, windows 1; no figure}}

# the current's last point outside the band is the one before SLEEP falls
test wake-windows-1 {a row at its final current the instant SLEEP falls} -body {
    set output [wake instant [dict create entered_overshoot 0]]
    list [printed $output wake_us] [verdict $output]
} -result {0 {wake: awake 1, off in sleep 1, falls 1, finals 1, windows 0; no figure}}

test wake-missing-1 {missing start-up branch current} -body {
    set output [wake missing {} {vdds_entered bstartup_entered}]
    list [printed $output wake_us] [string match {*i(vdds_entered)*} $output] \
        [string match {*no figure} [verdict $output]]
} -result {0 1 1}

cleanupTests
