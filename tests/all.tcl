package require tcltest 2
namespace import ::tcltest::*

set passed 0
set failed 0
set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts stderr "no test files in $here"
    exit 1
}

# count each file's results before tcltest resets them
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}

foreach file $files {
    if {[catch {source $file} message]} {
        puts stderr "$file: $message"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
