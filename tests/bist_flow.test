package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow bist.tcl]

proc case {name} {
    file join $::root tests cases $name
}

# a work folder laid out as the flow leaves it
proc work_folder {finish report route_metrics route_log} {
    set work [makeDirectory bist_flow_work]
    file delete -force $work
    set logs [file join $work $::bist_flow::stage_logs]
    set reports [file join $work $::bist_flow::stage_reports]
    file mkdir $logs $reports
    file copy [case $finish] [file join $logs 6_report.json]
    file copy [case $report] [file join $reports 6_finish.rpt]
    file copy [case $route_metrics] [file join $logs 5_2_route.json]
    file copy [case $route_log] [file join $logs 5_2_route.log]
    return $work
}

# routed run: setup 3.86262 ns, hold 0.0976824 ns, no violation
test bist-flow-known-1 {setup and hold in their places} -body {
    bist_flow::slack [case bist_finish.json] [case bist_finish.rpt]
} -result {3.86262 0.0976824}

test bist-flow-known-2 {negative slack keeps its sign} -body {
    bist_flow::slack [case bist_finish_negative.json] [case bist_finish_negative.rpt]
} -result {-0.2513 -0.0312}

test bist-flow-known-3 {every figure from one work folder} -body {
    set work [work_folder bist_finish.json bist_finish.rpt bist_route_clean.json bist_route_clean.log]
    bist_flow::figures $work
} -result {setup_slack_ns 3.86262 hold_slack_ns 0.0976824 route_violations 0}

# the router's last count is taken, whether the counts fall or rise
test bist-flow-order-1 {falling counts give the last} -body {
    bist_flow::route_violations [case bist_route_clean.json] [case bist_route_clean.log]
} -result 0

test bist-flow-order-2 {rising counts give the last} -body {
    bist_flow::route_violations [case bist_route_rising.json] [case bist_route_rising.log]
} -result 5

test bist-flow-bad-1 {metrics and log disagree} -body {
    bist_flow::route_violations [case bist_route_clean.json] [case bist_route_rising.log]
} -returnCodes error -match glob -result {*ends on 5 violations*gives 0}

test bist-flow-bad-2 {log without a count} -body {
    bist_flow::route_violations [case bist_route_clean.json] [case bist_route_no_count.log]
} -returnCodes error -match glob -result {*no DRT-0199 count}

test bist-flow-bad-3 {missing metrics file} -body {
    bist_flow::slack [case bist_finish_missing.json] [case bist_finish.rpt]
} -returnCodes error -match glob -result {cannot read *}

test bist-flow-bad-4 {garbled metrics} -body {
    bist_flow::slack [case bist_finish_garbled.json] [case bist_finish.rpt]
} -returnCodes error -match glob -result {*bist_finish_garbled.json: *}

test bist-flow-bad-5 {hold slack missing} -body {
    bist_flow::slack [case bist_finish_no_hold.json] [case bist_finish.rpt]
} -returnCodes error -match glob -result {*has no finish__timing__hold__ws}

test bist-flow-bad-6 {hold slack null} -body {
    bist_flow::slack [case bist_finish_null.json] [case bist_finish.rpt]
} -returnCodes error -match glob -result {*not a number}

test bist-flow-bad-7 {report without worst slack} -body {
    bist_flow::slack [case bist_finish.json] [case bist_finish_empty.rpt]
} -returnCodes error -match glob -result {*has no worst setup slack}

test bist-flow-bad-8 {report from another run} -body {
    bist_flow::slack [case bist_finish.json] [case bist_finish_other.rpt]
} -returnCodes error -match glob -result {*gives 1.93 ns*}

test bist-flow-bad-9 {work folder without the route log} -body {
    set work [work_folder bist_finish.json bist_finish.rpt bist_route_clean.json bist_route_clean.log]
    file delete [file join $work $::bist_flow::stage_logs 5_2_route.log]
    bist_flow::figures $work
} -returnCodes error -match glob -result {cannot read *5_2_route.log}

cleanupTests
