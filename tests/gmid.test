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

cleanupTests
