package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts gmid.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# curve made from Ispec 4 uA and n 1.3 with no velocity saturation
test gmid-fit-ekv {fit returns the Ispec and n the curve was made with} -body {
    lassign [gmid::read_sweep [file join $cases gmid_ekv_curve.txt]] gate drain
    set result [gmid::fit $gate $drain 27]
    list [near [dict get $result ispec] 4e-6 0.1] [near [dict get $result n] 1.3 0.03] \
        [expr {[dict get $result lambda] < 0.1}]
} -result {1 1 1}

test gmid-expression-limits {weak inversion gives 1, strong inversion with velocity saturation 1/(lambda IC)} -body {
    list [near [gmid::gms_over_ic 1e-4 0.3] 1.0 0.001] \
        [near [gmid::gms_over_ic 1e4 0.5] [expr {1.0 / (0.5 * 1e4)}] 0.05] \
        [near [gmid::gms_over_ic 1.0 0.0] [expr {(sqrt(5.0) - 1) / 2}] 1e-9]
} -result {1 1 1}

test gmid-gm-over-id-temperature {gm/ID scales as 1/T at fixed IC} -body {
    set cold [gmid::gm_over_id 2.0 0.1 1.2 -40]
    set hot [gmid::gm_over_id 2.0 0.1 1.2 85]
    near [expr {$cold / $hot}] [expr {358.15 / 233.15}] 1e-6
} -result 1

# ID = 20 uA (1 + 1.25 VD), so gds is 25 uS, positive
test gmid-output-conductance {known output conductance and its sign} -body {
    lassign [gmid::read_sweep [file join $cases gmid_output_curve.txt]] drain_voltage drain_current
    set gds [gmid::output_conductance $drain_voltage $drain_current 0.9 0.05]
    list [near $gds 25e-6 0.01] [near [gmid::load_factor $gds 10e3] 1.25 0.01]
} -result {1 1}

test gmid-missing-file {a missing sweep fails with the file named} -body {
    gmid::read_sweep [file join $cases gmid_no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read sweep file*gmid_no_such_file.txt}

test gmid-garbled-line {a garbled line fails with its line number} -body {
    gmid::read_sweep [file join $cases gmid_garbled.txt]
} -returnCodes error -match glob -result {*line 3: not a number "abc"}

test gmid-short-line {a line with one column fails} -body {
    set path [makeFile "0.0 1e-9\n0.01\n" gmid_short.txt]
    gmid::read_sweep $path
} -returnCodes error -match glob -result {*line 2: expected 2 columns*}

test gmid-falling-sweep {a sweep that runs backwards is refused} -body {
    gmid::gm_over_id_curve {0.2 0.1} {1e-6 2e-6}
} -returnCodes error -result {gmid: gate voltage must rise through the sweep}

# one step 3 % high in weak inversion would read n 3 % low from a plain maximum
test gmid-fit-spike {a single noisy step does not set n} -body {
    lassign [gmid::read_sweep [file join $cases gmid_ekv_spike.txt]] gate drain
    set result [gmid::fit $gate $drain 27]
    list [near [dict get $result n] 1.3 0.01] [near [dict get $result ispec] 4e-6 0.1]
} -result {1 1}

# Ib 2 uA against the curve's Ispec of 4 uA
test gmid-bias-ratio {Ib over Ispec from a run folder} -body {
    set report [gmid::bias_report [file join $cases gmid_bias]]
    list [near [dict get $report ratio] 0.5 0.05] [near [dict get $report ispec] 4e-6 0.05] \
        [near [dict get $report ispec_square] [expr {4e-6 / 12.0}] 0.05]
} -result {1 1 1}

test gmid-bias-no-ib {a values file without Ib fails} -body {
    gmid::bias_report [file join $cases gmid_bias_no_ib]
} -returnCodes error -match glob -result {*ib missing from*}

test gmid-bias-missing-folder {a run folder without its files fails} -body {
    gmid::bias_report [file join $cases gmid_no_such_run]
} -returnCodes error -match glob -result {*cannot read operating-point file*}

test gmid-bias-off {a bias with no current fails} -body {
    set folder [file join [temporaryDirectory] gmid_bias_off]
    file mkdir $folder
    makeFile "ib -1e-12\ncelsius 27\n" bias_values.txt $folder
    gmid::bias_report $folder
} -returnCodes error -match glob -result {*the bias is off*}

cleanupTests
