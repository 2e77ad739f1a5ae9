#!/usr/bin/env tclsh
# die screen of the timed model: the model bench once at each corner for its
# block runs, then the March over die seeds 1 to N in both MARGIN states
# usage: tclsh scripts/yield.tcl [dies] [cores]

set root [file normalize [file join [file dirname [info script]] ..]]
set dies [expr {$argc > 0 ? [lindex $argv 0] : 1000}]
set cores [expr {$argc > 1 ? [lindex $argv 1] : 3}]
set corners {tt ss_cold ff_hot sf_hot fs_hot}
set out [file join $root build yield]

# a corner whose bench failed is reported below from its own log
cd $root
file delete -force $out
set code [catch {exec signoff sim signoff/biorix.toml model --corner [join $corners ,] -j $cores --out $out >@stdout 2>@stderr}]

set build [file join $out march.vvp]
exec iverilog -g2012 -o $build [file join $root model biorix.sv] [file join $root model march_tb.sv] -s march_tb
set failed 0
puts [format "%-8s %6s %16s %16s" corner dies "failing, low" "failing, high"]
foreach corner $corners {
    set parameters [file join $out spec model $corner model.parameters]
    set log [file join $out spec model $corner command.log]
    set bench ""
    if {[file exists $log]} {
        set channel [open $log r]
        set bench [read $channel]
        close $channel
    }
    if {![file exists $parameters] || ![regexp -line {^access_err_pct = \S+$} $bench]} {
        puts [format "%-8s %s" $corner "no parameters, the model bench failed"]
        set failed 1
        continue
    }
    set output [exec vvp -n $build +parameters=$parameters +dies=$dies]
    if {![regexp -line {^failing_dies_low = (\d+)$} $output -> low] ||
            ![regexp -line {^failing_dies_high = (\d+)$} $output -> high]} {
        puts [format "%-8s %s" $corner "the March printed no count"]
        set failed 1
        continue
    }
    puts [format "%-8s %6d %9d (%4.1f %%) %9d (%4.1f %%)" $corner $dies \
        $low [expr {100.0 * $low / $dies}] $high [expr {100.0 * $high / $dies}]]
}
if {$code} {
    puts "signoff sim missed a row of the model bench (its output above)"
    set failed 1
}
exit $failed
