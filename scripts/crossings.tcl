# Runs each block's shortest bench once, nominal (no mismatch samples), at every
# corner of the crossings configuration, outside CI, and gathers what signoff prints.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set config crossings/biorix.toml
set benches {snm leak colio timing sadev preamp gmid startup offset sensemc noise}
set jobs 4
if {[llength $argv] > 0} {
    set jobs [lindex $argv 0]
}

# corner names and temperatures of the configuration's own corners
proc corners {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text $start end]
        set next [string first {[[} $rest 2]
        if {$next > 0} {
            set rest [string range $rest 0 $next]
        }
        if {![regexp {name\s*=\s*"([^"]+)"} $rest -> name]
            || ![regexp {temp\s*=\s*(-?[0-9.]+)} $rest -> temp]} {
            error "$path: a corner without a name or a temperature"
        }
        lappend result $name $temp
    }
    if {[llength $result] == 0} {
        error "$path: no corners"
    }
    return $result
}

file mkdir build/crossings
set summary [open build/crossings/summary.txt w]
set failed 0
foreach {corner temp} [corners $config] {
    set out build/crossings/$corner
    set command [list signoff sim $config {*}$benches --corner $corner --at temp=$temp \
        --samples 0 --out $out -j $jobs]
    puts "== $corner: [join $command]"
    set code [catch {exec {*}$command 2>@1} output]
    set log [open build/crossings/$corner.log w]
    puts $log $output
    close $log
    puts $summary "== $corner (temp $temp)[expr {$code ? {, signoff exited non-zero} : {}}]"
    foreach line [split $output \n] {
        if {[regexp {^(row |[a-z_]+ [a-z_]+ temp=)} $line]} {
            puts $summary $line
        }
    }
    if {$code} {
        incr failed
    }
}
close $summary
puts [exec cat build/crossings/summary.txt]
if {$failed} {
    puts stderr "crossings: $failed corners ended with an error"
    exit 1
}
