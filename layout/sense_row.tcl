set here [file dirname [file normalize [info script]]]
source $here/rows.tcl
source $here/sense_amp.tcl
source $here/sense_bias.tcl

set amplifiers 8
set buses {vss vdd sae ten margin nbias vdds sleep}

file mkdir build/layout/cells
cd build/layout/cells

set amp [draw_sense_amp]
set bias [draw_sense_bias]

# the amplifiers abut at their own width, the bias at the left end
load sense_row
set margin 0.5
set pitch [rows::snap [expr {[dict get $amp width] + 2 * $margin}]]
set start [rows::snap [expr {[dict get $bias width] + 3.0}]]
box 0um 0um 0um 0um
getcell sense_bias child 0 0 parent ${margin}um 0um
for {set i 0} {$i < $amplifiers} {incr i} {
    set x [rows::snap [expr {$start + $margin + $i * $pitch}]]
    getcell sense_amp child 0 0 parent ${x}um 0um
}
set right [expr {$start + $amplifiers * $pitch}]

# supplies and the bias lines run along the bottom on Metal4, sense enable,
# the read enable and margin across their own trunks, near the middle of
# each but a track apart, which keeps sae short. A line of the bias alone
# stops at the bias
set level 0.8
set crossing {}
foreach net $buses {
    set drops {}
    set x1 0.2
    set x2 [expr {$right - 0.2}]
    if {[dict exists [dict get $bias trunks] $net]} {
        lappend drops [expr {$margin + [dict get $bias trunks $net]}]
    }
    if {[dict exists [dict get $amp trunks] $net]} {
        for {set i 0} {$i < $amplifiers} {incr i} {
            lappend drops [expr {$start + $margin + $i * $pitch + [dict get $amp trunks $net]}]
        }
    } else {
        set x2 [expr {[tcl::mathfunc::max {*}$drops] + 1.0}]
    }
    if {$net in $sense_amp_buses || [dict exists [dict get $bias trunks] $net]} {
        set y $level
        set level [expr {$level + 1.0}]
    } else {
        lassign [dict get $amp trunk_span $net] y1 y2
        set y [rows::snap [expr {($y1 + $y2) / 2}]]
        while {[llength [lmap other $crossing {expr {abs($other - $y) < 1.0 ? $other : [continue]}}]]} {
            set y [expr {$y + 1.0}]
        }
        if {$y > $y2 - 0.3} {error "no room for the $net line"}
        lappend crossing $y
        set x1 [expr {$start - 1.5}]
    }
    rows::rect metal4 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    foreach x $drops {rows::via via3 $x $y}
    dict set bus_level $net [list $x1 $y]
}

# ports in the order of the schematic
set ports {}
foreach base {dl dlb} {for {set i 0} {$i < $amplifiers} {incr i} {lappend ports $base$i}}
lappend ports sae ten margin sleep
foreach base {q vop von} {for {set i 0} {$i < $amplifiers} {incr i} {lappend ports $base$i}}
lappend ports nbias vdd vdds vss

set index 1
foreach port $ports {
    if {[regexp {^([a-z]+)(\d)$} $port -> base i] && $base ni $buses} {
        set x [expr {$start + $margin + $i * $pitch + [dict get $amp trunks $base]}]
        lassign [dict get $amp trunk_span $base] y1 y2
        set y [expr {($y1 + $y2) / 2}]
        rows::rect metal3 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
        box [rows::snap [expr {$x - 0.15}]]um [rows::snap [expr {$y - 0.3}]]um [rows::snap [expr {$x + 0.15}]]um [rows::snap [expr {$y + 0.3}]]um
        label $port c metal3
    } else {
        lassign [dict get $bus_level $port] x1 y
        set x2 [expr {$x1 + 1.0}]
        box [rows::snap $x1]um [rows::snap [expr {$y - 0.25}]]um [rows::snap $x2]um [rows::snap [expr {$y + 0.25}]]um
        label $port c metal4
    }
    port make $index
    incr index
}

# written first after Magic starts, or the rppd bodies lose their pSD
select top cell
save sense_row
gds write ../sense_row_magic.gds
quit -noprompt
