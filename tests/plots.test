package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plots.tcl]

proc case {name} {
    file join $::root tests cases $name
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# figures printed as "name = number"
test plots-figure-1 {a figure printed twice with one value} -body {
    plots::figure [case plots_figures.txt] name
} -result 1.5

test plots-figure-2 {exponent and spaces} -body {
    plots::figure [case plots_figures.txt] spaced
} -result -42.5

test plots-figure-3 {a longer name is another figure} -body {
    plots::figure [case plots_figures.txt] spac
} -returnCodes error -match glob -result {*no spac}

test plots-figure-4 {two different values fail} -body {
    plots::figure [case plots_figures_twice.txt] name
} -returnCodes error -match glob -result {*different values*}

test plots-figure-5 {a unit after the number fails} -body {
    plots::figure [case plots_figures_garbled.txt] name
} -returnCodes error -match glob -result {*not a number*}

test plots-figure-6 {missing log fails} -body {
    plots::figure [case plots_no_such_log.txt] name
} -returnCodes error -match glob -result {cannot read log*}

# offset samples, in sample order
test plots-offset-1 {samples sorted by number, not by name} -body {
    plots::offset_samples [case plots_run] tt
} -result {{1 -2.4069} {2 1.5} {10 0.25}}

test plots-offset-2 {a sample without its figure fails} -body {
    plots::offset_samples [case plots_run] ff_hot
} -returnCodes error -match glob -result {*ff_hot_sample_2*no offset_mv}

test plots-offset-3 {a garbled figure fails} -body {
    plots::offset_samples [case plots_run] ss_cold
} -returnCodes error -match glob -result {*not a number*}

test plots-offset-4 {a corner without samples fails} -body {
    plots::offset_samples [case plots_run] sf_hot
} -returnCodes error -match glob -result {*no offset samples at sf_hot}

# statistics: 1..5 has mean 3 and sample sigma sqrt(2.5)
test plots-statistics-1 {mean and sample sigma} -body {
    lassign [statistics {1 2 3 4 5}] mean sigma
    list [near $mean 3.0 1e-12] [near $sigma 1.5811388 1e-6]
} -result {1 1}

test plots-statistics-2 {one value gives no sigma} -body {
    statistics {4.0}
} -returnCodes error -result {statistics: fewer than two values}

# worst three sigma: corner b reaches -7.0 (mean -1, sigma 2), corner a +4.0
test plots-worst-1 {negative bound of the second corner} -body {
    lassign [plots::worst_three_sigma {a {0 1 2} b {-3 -1 1}}] corner bound
    list $corner [near $bound -7.0 1e-9]
} -result {b 1}

test plots-worst-2 {same corners in the other order} -body {
    lassign [plots::worst_three_sigma {b {-3 -1 1} a {0 1 2}}] corner bound
    list $corner [near $bound -7.0 1e-9]
} -result {b 1}

test plots-worst-3 {positive bound wins when larger} -body {
    lassign [plots::worst_three_sigma {a {-1 0 1} b {2 4 6}}] corner bound
    list $corner [near $bound 10.0 1e-9]
} -result {b 1}

# gm/ID: 15.4387 at -2.86857 % gives a design value of 15.8946
test plots-gmid-1 {design value from the deviation} -body {
    lassign [plots::gmid_point [case plots_run/spec/gmid/tt_temp_27]] value design
    list [near $value 15.4387 1e-9] [near $design 15.89463 1e-4]
} -result {1 1}

test plots-gmid-2 {temperatures in numeric order} -body {
    set temperatures {}
    foreach point [plots::gmid_points [case plots_run] tt] {
        lappend temperatures [lindex $point 0]
    }
    set temperatures
} -result {-40 27 85}

test plots-gmid-3 {a log without the deviation fails} -body {
    plots::gmid_point [case plots_run/spec/gmid/ss_cold_temp_27]
} -returnCodes error -match glob -result {*no gmid_t_dev_pct}

test plots-gmid-4 {a corner with one temperature fails} -body {
    plots::gmid_points [case plots_run] sf_hot
} -returnCodes error -match glob -result {*fewer than two*}

test plots-gmid-5 {design value of runs that agree} -body {
    near [plots::design_value {15.8946 15.8950 15.8942}] 15.8946 1e-6
} -result 1

test plots-gmid-6 {design values 1 % apart fail} -body {
    plots::design_value {15.9 15.74}
} -returnCodes error -match glob -result {design values disagree*}

test plots-gmid-7 {the same values in the other order fail} -body {
    plots::design_value {15.74 15.9}
} -returnCodes error -match glob -result {design values disagree*}

# slowest read of bit 0, with the clock edge of its cycle
test plots-read-1 {the longest access of bit 0} -body {
    lassign [plots::slowest_read [case plots_read_log.txt] [case plots_read_deck.sp]] cycle start access
    list $cycle $start [near $access 3.3 1e-9]
} -result {t_c9b0 99.0 1}

test plots-read-2 {the same cycles with the other one slowest} -body {
    lassign [plots::slowest_read [case plots_read_log_swapped.txt] [case plots_read_deck.sp]] cycle start access
    list $cycle $start [near $access 3.3 1e-9]
} -result {t_c5b0 59.0 1}

test plots-read-3 {access lines without their edges fail} -body {
    plots::slowest_read [case plots_read_log_garbled.txt] [case plots_read_deck.sp]
} -returnCodes error -match glob -result {*no access time of bit 0}

test plots-read-4 {a cycle missing from the deck fails} -body {
    plots::slowest_read [case plots_read_log.txt] [case plots_read_deck_short.sp]
} -returnCodes error -match glob -result {*no clock edge for t_c9b0}

test plots-deck-1 {the waveform is written after the retries} -body {
    set target [file join [temporaryDirectory] plots_wave.sp]
    plots::wave_deck [case plots_read_deck.sp] $target
    set text [plots::read_text $target deck]
    file delete $target
    list [regexp {\.control\nset num_threads=1\n} $text] \
        [regexp {wrdata read_wave\.txt v\(clk\) word_line[^\n]*\nlet complete = } $text]
} -result {1 1}

test plots-deck-2 {a deck without its retries fails} -body {
    plots::wave_deck [case plots_read_deck_short.sp] [file join [temporaryDirectory] plots_wave.sp]
} -returnCodes error -match glob -result {*no end of the run's retries*}

test plots-main-1 {a folder without spec fails} -body {
    plots::main [list [case plots_figures.txt]]
} -returnCodes error -match glob -result {*not a sign-off run folder}

cleanupTests
