package require json

namespace eval bist_flow {
    variable stage_logs logs/ihp-sg13g2/biorix_bist/base
    variable stage_reports reports/ihp-sg13g2/biorix_bist/base
}

proc bist_flow::read_text {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

proc bist_flow::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e30}
}

# one number from a stage's metrics
proc bist_flow::metric {path key} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} metrics]} { error "$path: $metrics" }
    if {![dict exists $metrics $key]} { error "$path has no $key" }
    set value [dict get $metrics $key]
    if {![finite $value]} { error "$path: $key is '$value', not a number" }
    return $value
}

# the detailed router's count from its metrics, which must agree with the
# last count in its log
proc bist_flow::route_violations {metrics log} {
    set counted [metric $metrics detailedroute__route__drc_errors]
    set logged [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} [read_text $log]]
    if {![llength $logged]} { error "$log has no DRT-0199 count" }
    set last [lindex $logged end]
    if {$last != $counted} { error "$log ends on $last violations, $metrics gives $counted" }
    return $last
}

# setup and hold from the finish stage's metrics, worst over both corners,
# checked against the finish report's worst setup slack (rounded to 10 ps)
proc bist_flow::slack {metrics report} {
    set setup [metric $metrics finish__timing__setup__ws]
    set hold [metric $metrics finish__timing__hold__ws]
    if {![regexp -line {^worst slack max (\S+)\s*$} [read_text $report] -> reported] || ![finite $reported]} {
        error "$report has no worst setup slack"
    }
    if {abs($reported - $setup) > 0.0051} { error "$report gives $reported ns of setup slack, $metrics $setup" }
    list $setup $hold
}

proc bist_flow::figures {work} {
    variable stage_logs
    variable stage_reports
    set logs [file join $work $stage_logs]
    lassign [slack [file join $logs 6_report.json] [file join $work $stage_reports 6_finish.rpt]] setup hold
    set violations [route_violations [file join $logs 5_2_route.json] [file join $logs 5_2_route.log]]
    dict create setup_slack_ns $setup hold_slack_ns $hold route_violations $violations
}

# run the stock flow from scratch on two cores, return its cpu seconds
proc bist_flow::run {root work} {
    if {![info exists ::env(FLOW_HOME)]} { error "FLOW_HOME is not set" }
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    set make [list make -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $root flow config.mk] \
        NUM_CORES=2 synth floorplan place cts route finish]

    # bash's times gives the cpu time of every process that make waited for
    set script {"$@" > "$0" 2>&1 || { status=$?; times; exit $status; }; times}
    if {[catch {exec bash -c $script $log {*}$make} output]} {
        error "the flow stopped, see $log: [lindex [split [string trim [read_text $log]] \n] end]"
    }
    lassign [lindex [split [string trim $output] \n] end] user system
    set seconds 0.0
    foreach part [list $user $system] {
        if {![regexp {^(\d+)m([\d.]+)s$} $part -> minutes rest]} { error "unread cpu time '$output'" }
        set seconds [expr {$seconds + 60 * $minutes + $rest}]
    }
    return $seconds
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set work [file join $root build bist_flow]
    if {[catch {
        set seconds [bist_flow::run $root $work]
        set found [bist_flow::figures $work]
    } message]} {
        puts stderr "bist flow: $message"
        exit 1
    }
    puts [format "flow cpu time %.1f s on 2 cores" $seconds]
    dict for {name value} $found { puts "$name = $value" }
}
