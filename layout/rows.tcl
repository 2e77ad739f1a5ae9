# device rows with one wiring channel between rows: metal1 stubs drop from
# each terminal onto a metal2 track of its net, and a metal3 trunk joins the
# tracks of a net that meets more than one channel

namespace eval rows {
    variable track_pitch 0.55
    variable trunk_pitch 0.6
    variable gap 0.5
    variable cache
    array set cache {}
}

proc rows::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rows::rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# a via is drawn as magic's contact type, which carries both metals
proc rows::via {contact x y} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4} $contact]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5} $contact]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $contact [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# rectangles of a saved .mag file, in um, by layer
proc rows::read_mag {cell} {
    set file [open $cell.mag]
    set layer ""
    set shapes [dict create]
    set unit 0.01
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> up down]} {
            set unit [expr {0.01 * $up / $down}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    close $file
    return $shapes
}

# tracks of a channel, bottom first: the two nets of a pair at mirrored
# places from the outside in, other nets between them with the axis nets
# in the middle, so that both nets of a pair see the same neighbours.
# Where the middle is not its own mirror image, a shield track, "-", lies
# on either side of it, or the shield net itself on one side
proc rows::order {nets pairs axis {shield {}}} {
    set outer {}
    set inner {}
    foreach pair $pairs {
        lassign $pair a b
        if {$a in $nets && $b in $nets} {
            lappend outer $a
            set inner [linsert $inner 0 $b]
        }
    }
    set rest [lmap net $nets {
        if {$net in $outer || $net in $inner || $net in $axis} continue
        set net
    }]
    set here [lmap net $axis {if {$net in $nets} {set net} else continue}]
    set others [lsearch -all -inline -not -exact $rest $shield]
    set shielded [expr {$shield ne "" && [llength $outer] && [lindex $outer end] ne $shield
        && [lindex $inner 0] ne $shield && ([llength $others] || ($shield in $rest && [llength $here]))}]
    set first {}
    set last {}
    if {$shielded} {
        set first -
        set last -
        if {$shield in $rest} {
            set first $shield
            set rest [lsearch -all -inline -not -exact $rest $shield]
        }
    }
    set middle [expr {[llength $rest] / 2}]
    set centre [concat [lrange $rest 0 [expr {$middle - 1}]] $here [lrange $rest $middle end]]
    if {$shielded} {
        set centre [concat $first $centre $last]
    }
    return [concat $outer $centre $inner]
}

proc rows::column {index columns width} {
    variable trunk_pitch
    return [snap [expr {$width / 2 + ($index - ($columns - 1) / 2.0) * $trunk_pitch}]]
}

proc rows::bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# generate one unit cell and find its terminals: sources and drains drop
# downwards, gates and the upper resistor head rise upwards
proc rows::unit_cell {type w l fingers} {
    variable cache
    set key "$type $w $l $fingers"
    if {[info exists cache($key)]} {return $cache($key)}

    switch $type {
        nmos - pmos {
            # on a device narrower than its contacts, a full-width gate
            # contact comes within 0.145 um of the source and drain metal
            set cover [expr {$w < 0.3 ? 60 : 100}]
            set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $fingers \
                doports 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates [expr {$fingers > 1}] guard 0 \
                polycov $cover]
        }
        rppd {
            set cell [magic::gencell_makecell sg13g2::rppd w $w l $l guard 0 bar 0 vias 0 doports 0]
        }
        cap {
            set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l doports 0]
        }
        ptap - ntap {
            set cell tap_${type}_[string map {. p} $l]
            load $cell
            # Magic writes nBuLay over a well that holds an ntap, so the
            # ntap is 1 um wide (NBL.a)
            set half [expr {$w / 2.0}]
            rect $type -$half 0 $half $l
            rect ${type}c -0.1 0.12 0.1 [expr {$l - 0.12}]
            rect metal1 -0.13 0.07 0.13 [expr {$l - 0.07}]
            if {$type eq "ntap"} {rect nwell [expr {-$half - 0.31}] -0.31 [expr {$half + 0.31}] [expr {$l + 0.31}]}
        }
    }
    # own names, because the generator's names can repeat between sizes
    if {$type ni {ptap ntap}} {
        set name [string map {. p} unit_${type}_w${w}_l${l}_f$fingers]
        cellname rename $cell $name
        set cell $name
    }
    load $cell
    save $cell
    set shapes [read_mag $cell]

    set terminals {}
    switch $type {
        nmos - pmos {
            set contacts [lsort -real -index 0 [dict get $shapes [string index $type 0]diffc]]
            set index 0
            foreach r $contacts {
                lassign $r x1 y1 x2 y2
                lappend terminals [list [expr {$index % 2 ? "d" : "s"}] [expr {($x1 + $x2) / 2}] $y1 down]
                incr index
            }
            set gates [lsort -real -index 0 [dict get $shapes polycont]]
            lassign [lindex $gates 0] x1 y1
            lassign [lindex $gates end] - - x2 y2
            lappend terminals [list g [expr {($x1 + $x2) / 2}] $y2 up]
        }
        rppd {
            set heads [lsort -real -index 1 [dict get $shapes polycont]]
            lassign [lindex $heads 0] x1 y1 x2 y2
            lappend terminals [list bottom [expr {($x1 + $x2) / 2}] $y1 down]
            lassign [lindex $heads end] x1 y1 x2 y2
            lappend terminals [list top [expr {($x1 + $x2) / 2}] $y2 up]
        }
        ptap - ntap {
            lappend terminals [list tap 0 0.1 down]
        }
        cap {}
    }
    set all {}
    dict for {layer rects} $shapes {
        if {$layer ni {checkpaint properties}} {lappend all {*}$rects}
    }
    set bbox [bounds $all]
    set cache($key) [list $cell $bbox $terminals]
    return $cache($key)
}

# devices: name type w l fingers units nets, w the total width of the
# device; nets give drain gate source for a transistor, the two ends for a
# resistor (split into series segments) and the net of a tap
proc rows::expand {devices} {
    set units [dict create]
    foreach {name type w l fingers count nets} $devices {
        switch $type {
            nmos - pmos {
                set unit_w [expr {$w / double($count * $fingers)}]
                lassign $nets drain gate source
                for {set i 0} {$i < $count} {incr i} {
                    set unit [expr {$count > 1 ? "$name.$i" : $name}]
                    dict set units $unit [list $type $unit_w $l $fingers \
                        [dict create d $drain g $gate s $source] \
                        [expr {$type eq "pmos" ? "vdd" : ""}]]
                }
            }
            rppd {
                set unit_l [expr {$l / double($count)}]
                lassign $nets first last
                set nodes [list $first]
                for {set i 1} {$i < $count} {incr i} {lappend nodes ${name}_$i}
                lappend nodes $last
                for {set i 0} {$i < $count} {incr i} {
                    set unit [expr {$count > 1 ? "$name.$i" : $name}]
                    set a [lindex $nodes $i]
                    set b [lindex $nodes [expr {$i + 1}]]
                    if {$i % 2} {set map [dict create bottom $a top $b]} else {set map [dict create top $a bottom $b]}
                    dict set units $unit [list rppd $w $unit_l 1 $map ""]
                }
            }
            ptap - ntap {
                for {set i 0} {$i < $count} {incr i} {
                    set unit [expr {$count > 1 ? "$name.$i" : $name}]
                    dict set units $unit [list $type $w $l 1 [dict create tap $nets] \
                        [expr {$type eq "ntap" ? $nets : ""}]]
                }
            }
        }
    }
    return $units
}

# places the rows (bottom first) in cell parent and wires them; globals
# get a trunk whatever their tracks, the two nets of each pair get mirrored
# trunks and tracks of equal length, axis nets sit on the cell's axis,
# wells give the bulk of a pmos unit where it is not vdd, and the net
# shield, where given, runs shield tracks beside the tracks of the pairs.
# Returns the trunk of every net that has one, and the cell's outline
proc rows::build {parent units rows globals down {pairs {}} {axis {}} {wells {}} {shield {}}} {
    variable track_pitch
    variable trunk_pitch
    variable gap

    dict for {unit spec} $units {
        lassign $spec type w l fingers
        unit_cell $type $w $l $fingers
    }
    load $parent

    # units left to right, centred on the widest row
    set placed {}
    set widths {}
    foreach row $rows {
        set x 0.0
        set items {}
        set previous ""
        set previous_type ""
        foreach unit $row {
            lassign [dict get $units $unit] type w l fingers nets bulk
            if {[dict exists $wells $unit]} {set bulk [dict get $wells $unit]}
            lassign [unit_cell $type $w $l $fingers] cell bbox terminals
            lassign $bbox bx1 by1 bx2 by2
            if {$previous ne "" && $previous ne $bulk} {set x [expr {$x + 1.2}]}
            if {$type eq "rppd" && $previous_type eq "rppd"} {set x [expr {$x + 0.4}]}
            set previous_type $type
            set previous $bulk
            lappend items [list $unit $cell [expr {$x - $bx1}] $bbox $terminals $nets $bulk]
            set x [expr {$x + ($bx2 - $bx1) + $gap}]
        }
        lappend placed $items
        lappend widths [expr {$x - $gap}]
    }
    set width [tcl::mathfunc::max {*}$widths]

    # channel k lies below row k: the rising terminals of row k-1 take its
    # lower tracks, the falling ones of row k its upper tracks
    set count [llength $rows]
    set channels {}
    for {set k 0} {$k <= $count} {incr k} {
        set lower {}
        set upper {}
        if {$k > 0} {
            foreach item [lindex $placed [expr {$k - 1}]] {
                lassign $item unit cell origin bbox terminals nets
                foreach t $terminals {
                    if {[lindex $t 3] eq "up"} {lappend lower [dict get $nets [lindex $t 0]]}
                }
            }
        }
        if {$k < $count} {
            foreach item [lindex $placed $k] {
                lassign $item unit cell origin bbox terminals nets
                foreach t $terminals {
                    if {[lindex $t 3] eq "down"} {lappend upper [dict get $nets [lindex $t 0]]}
                }
            }
        }
        lappend channels [list [order [lsort -unique $lower] $pairs $axis $shield] \
            [order [lsort -unique $upper] $pairs $axis $shield]]
    }

    # heights. A shield track also lies at an end of the channel and
    # between its two halves wherever a net of a pair would lie there, so
    # that the mirror image of its neighbour is the other net's neighbour
    set signals {}
    foreach pair $pairs {
        if {$shield ni $pair} {lappend signals {*}$pair}
    }
    set y 0.0
    set track_y [dict create]
    set row_y {}
    for {set k 0} {$k <= $count} {incr k} {
        lassign [lindex $channels $k] lower upper
        set stack [concat [lmap net $lower {list up $net}] [lmap net $upper {list down $net}]]
        if {$shield ne ""} {
            if {[llength $lower] && [llength $upper] &&
                    ([lindex $lower end] in $signals || [lindex $upper 0] in $signals)} {
                set stack [linsert $stack [llength $lower] {up -}]
            }
            if {[lindex $stack 0 1] in $signals} {set stack [linsert $stack 0 {up -}]}
            if {[lindex $stack end 1] in $signals} {lappend stack {down -}}
        }
        set y [expr {$y + 0.4}]
        set index 0
        foreach item $stack {
            lassign $item direction net
            if {$net eq "-"} {
                set direction shield$index
                set net $shield
                incr index
            }
            dict set track_y $k,$direction,$net [expr {$y + $track_pitch / 2}]
            set y [expr {$y + $track_pitch}]
        }
        set y [expr {$y + 0.4}]
        if {$k == $count} break
        set bottom 1e9; set top -1e9
        foreach item [lindex $placed $k] {
            lassign [lindex $item 3] bx1 by1 bx2 by2
            set bottom [expr {min($bottom, $by1)}]
            set top [expr {max($top, $by2)}]
        }
        lappend row_y [expr {$y - $bottom}]
        set y [expr {$y + $top - $bottom}]
    }
    set height $y

    # the two nets of a pair drop onto tracks at different heights; the
    # stubs of the nearer one run on to the other's track, so that both
    # carry the same Metal1. Magic's extraction adds a net's Metal1 to the
    # junction of a device whose source and drain are both on it
    set reach [dict create]
    foreach pair $pairs {
        if {$shield in $pair} continue
        lassign $pair a b
        dict for {key y} $track_y {
            lassign [split $key ,] k direction net
            if {$net ne $a || ![dict exists $track_y $k,$direction,$b]} continue
            set yb [dict get $track_y $k,$direction,$b]
            set far [expr {$direction eq "down" ? min($y, $yb) : max($y, $yb)}]
            dict set reach $k,$direction,$a $far
            dict set reach $k,$direction,$b $far
        }
    }

    # cells, stubs and vias
    set spans [dict create]
    set wellboxes {}
    for {set k 0} {$k < $count} {incr k} {
        set items [lindex $placed $k]
        set shift [expr {($width - [lindex $widths $k]) / 2}]
        set base [lindex $row_y $k]
        foreach item $items {
            lassign $item unit cell origin bbox terminals nets bulk
            set fingers [lindex [dict get $units $unit] 3]
            set ox [expr {$origin + $shift}]
            lassign $bbox bx1 by1 bx2 by2
            box [snap $ox]um [snap $base]um [snap $ox]um [snap $base]um
            getcell $cell child 0 0 parent [snap $ox]um [snap $base]um
            if {$bulk ne ""} {
                lappend wellboxes [list $bulk [expr {$ox + $bx1}] [expr {$base + $by1}] [expr {$ox + $bx2}] [expr {$base + $by2}]]
            }
            # a unit right of the axis is wired as the mirror of its partner.
            # With an even finger count both ends are sources already, and
            # exchanging them would give one side of a pair the outer
            # diffusions, which are larger, and the other the inner ones
            set flip [expr {$ox + ($bx1 + $bx2) / 2 > $width / 2 + 0.01 && $fingers % 2}]
            foreach t $terminals {
                lassign $t role tx ty direction
                if {$flip && $role in {s d}} {set role [dict get {s d d s} $role]}
                set net [dict get $nets $role]
                set x [expr {$ox + $tx}]
                set y0 [expr {$base + $ty}]
                if {$direction eq "down"} {
                    set yt [dict get $track_y $k,down,$net]
                    set end $yt
                    if {[dict exists $reach $k,down,$net]} {set end [dict get $reach $k,down,$net]}
                    rect metal1 [expr {$x - 0.13}] [expr {$end - 0.15}] [expr {$x + 0.13}] [expr {$y0 + 0.1}]
                    dict lappend spans $k,down,$net $x
                } else {
                    set yt [dict get $track_y [expr {$k + 1}],up,$net]
                    set end $yt
                    if {[dict exists $reach [expr {$k + 1}],up,$net]} {set end [dict get $reach [expr {$k + 1}],up,$net]}
                    rect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.1}] [expr {$x + 0.13}] [expr {$end + 0.15}]
                    dict lappend spans [expr {$k + 1}],up,$net $x
                }
                via via1 $x $yt
            }
        }
    }

    # one nwell over each run of pmos units of one bulk
    set runs {}
    foreach box $wellboxes {
        lassign $box bulk x1 y1 x2 y2
        set last [lindex $runs end]
        if {$last ne "" && [lindex $last 0] eq $bulk && $y1 < [lindex $last 4] && $y2 > [lindex $last 2] && $x1 - [lindex $last 3] < 1.0} {
            lset runs end 2 [expr {min([lindex $last 2], $y1)}]
            lset runs end 3 $x2
            lset runs end 4 [expr {max([lindex $last 4], $y2)}]
        } else {
            lappend runs [list $bulk $x1 $y1 $x2 $y2]
        }
    }
    # wells at the ends of a row reach the cell's edge, so that the wells
    # of abutting cells merge rather than stand too close (NBL.b)
    foreach run $runs {
        lassign $run bulk x1 y1 x2 y2
        if {$x1 < 1.5} {set x1 -0.5}
        if {$x2 > $width - 1.5} {set x2 [expr {$width + 0.5}]}
        rect nwell $x1 $y1 $x2 $y2
    }

    # trunks for nets on more than one track, and for every global net
    set tracks_of [dict create]
    dict for {key xs} $spans {
        lassign [split $key ,] k direction net
        dict lappend tracks_of $net $key
    }
    set trunk_nets {}
    dict for {net keys} $tracks_of {
        if {[llength $keys] > 1 || $net in $globals} {lappend trunk_nets $net}
    }
    # each trunk takes the free column nearest the mean of its terminals,
    # the nets with most terminals first; the columns lie symmetric about
    # the cell's axis, so that a pair takes two mirrored columns
    set columns [expr {int(($width - 1.0) / $trunk_pitch) + 1}]
    if {$columns < [llength $trunk_nets]} {error "$parent: [llength $trunk_nets] trunks in $columns columns"}
    set partner [dict create]
    foreach pair $pairs {
        lassign $pair a b
        if {$a in $trunk_nets && $b in $trunk_nets} {
            dict set partner $a $b
            dict set partner $b $a
        }
    }
    set mean [dict create]
    set weight {}
    foreach net $trunk_nets {
        set xs [concat {*}[lmap key [dict get $tracks_of $net] {dict get $spans $key}]]
        set total 0.0
        foreach x $xs {set total [expr {$total + $x}]}
        dict set mean $net [expr {$total / [llength $xs]}]
        lappend weight [list $net [llength $xs]]
    }
    set taken {}
    set trunks [dict create]
    # the columns beside the axis stay empty, which keeps sense enable light
    foreach net $axis {
        if {$net ni $trunk_nets} continue
        set centre [expr {$columns / 2}]
        lappend taken $centre [expr {$centre - 1}] [expr {$centre + 1}]
        dict set trunks $net [column $centre $columns $width]
    }
    foreach item [lsort -integer -decreasing -index 1 $weight] {
        set net [lindex $item 0]
        if {[dict exists $trunks $net]} continue
        set best ""
        for {set c 0} {$c < $columns} {incr c} {
            set mirror [expr {$columns - 1 - $c}]
            if {$c in $taken} continue
            set distance [expr {abs([column $c $columns $width] - [dict get $mean $net])}]
            if {[dict exists $partner $net]} {
                if {$mirror in $taken || $mirror == $c} continue
                set other [dict get $partner $net]
                set distance [expr {$distance + abs([column $mirror $columns $width] - [dict get $mean $other])}]
            }
            if {$best eq "" || $distance < $best_distance} {
                set best $c
                set best_distance $distance
            }
        }
        if {$best eq ""} {error "$parent: no free trunk column for $net"}
        lappend taken $best
        dict set trunks $net [column $best $columns $width]
        if {[dict exists $partner $net]} {
            set mirror [expr {$columns - 1 - $best}]
            lappend taken $mirror
            dict set trunks [dict get $partner $net] [column $mirror $columns $width]
        }
    }

    # track extents, the two tracks of a pair in one channel made mirror images
    set extent [dict create]
    dict for {key xs} $spans {
        lassign [split $key ,] k direction net
        if {[dict exists $trunks $net]} {lappend xs [dict get $trunks $net]}
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.6)}]
        dict set extent $key [list $x1 $x2]
    }
    foreach net $axis {
        dict for {key range} $extent {
            if {[lindex [split $key ,] 2] ne $net} continue
            lassign $range x1 x2
            dict set extent $key [list [expr {min($x1, $width - $x2)}] [expr {max($x2, $width - $x1)}]]
        }
    }
    foreach pair $pairs {
        lassign $pair a b
        dict for {key range} $extent {
            lassign [split $key ,] k direction net
            if {$net ne $a || ![dict exists $extent $k,$direction,$b]} continue
            lassign $range a1 a2
            lassign [dict get $extent $k,$direction,$b] b1 b2
            set x1 [expr {min($a1, $width - $b2)}]
            set x2 [expr {max($a2, $width - $b1)}]
            dict set extent $key [list $x1 $x2]
            dict set extent $k,$direction,$b [list [expr {$width - $x2}] [expr {$width - $x1}]]
        }
    }

    # a shield spans the tracks beside it, symmetric about the axis
    dict for {key yt} $track_y {
        lassign [split $key ,] k direction net
        if {![string match shield* $direction]} continue
        set x1 $width; set x2 0
        dict for {other range} $extent {
            lassign [split $other ,] ko
            if {$ko != $k || abs([dict get $track_y $other] - $yt) > $track_pitch + 0.01} continue
            set x1 [expr {min($x1, [lindex $range 0], $width - [lindex $range 1])}]
            set x2 [expr {max($x2, [lindex $range 1], $width - [lindex $range 0])}]
        }
        set trunk [dict get $trunks $net]
        dict set extent $key [list [expr {min($x1, $trunk - 0.15)}] [expr {max($x2, $trunk + 0.15)}]]
    }

    dict for {key range} $extent {
        lassign [split $key ,] k direction net
        set yt [dict get $track_y $key]
        lassign $range x1 x2
        rect metal2 $x1 [expr {$yt - 0.15}] $x2 [expr {$yt + 0.15}]
        if {[dict exists $trunks $net]} {via via2 [dict get $trunks $net] $yt}
    }
    # trunks of the nets in down reach the bottom, where the level above
    # runs its buses; the trunks of a pair span the same height
    set trunk_span [dict create]
    dict for {net x} $trunks {
        set ys [lmap key [dict get $tracks_of $net] {dict get $track_y $key}]
        set y1 [expr {$net in $down ? 0.2 : [tcl::mathfunc::min {*}$ys] - 0.15}]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $y1 + 1.2)}]
        dict set trunk_span $net [list $y1 $y2]
    }
    dict for {net other} $partner {
        lassign [dict get $trunk_span $net] a1 a2
        lassign [dict get $trunk_span $other] b1 b2
        dict set trunk_span $net [list [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]]
    }
    dict for {key yt} $track_y {
        lassign [split $key ,] k direction net
        if {![string match shield* $direction]} continue
        lassign [dict get $trunk_span $net] y1 y2
        dict set trunk_span $net [list [expr {min($y1, $yt - 0.15)}] [expr {max($y2, $yt + 0.15)}]]
    }
    dict for {net span} $trunk_span {
        set x [dict get $trunks $net]
        rect metal3 [expr {$x - 0.15}] [lindex $span 0] [expr {$x + 0.15}] [lindex $span 1]
    }
    return [dict create cell $parent trunks $trunks trunk_span $trunk_span width $width height $height]
}

# a cap_cmim above the rows at x centre; the top plate leaves through
# TopMetal1 to a via stack clear of the MIM, the bottom plate through a
# Metal5 tab, and both reach their trunks on Metal4 straps
proc rows::draw_cap {info centre top w l plate bottom} {
    set trunks [dict get $info trunks]
    lassign [unit_cell cap $w $l 1] cell bbox
    lassign $bbox bx1 by1 bx2 by2
    load [dict get $info cell]
    set tab 1.4
    set y [expr {$top + $tab - $by1}]
    getcell $cell child 0 0 parent [snap $centre]um [snap $y]um

    set yb [expr {$y + $by1 - $tab}]
    rect metal5 [expr {$centre - 0.5}] $yb [expr {$centre + 0.5}] [expr {$y + $by1 + 0.1}]
    set ybv [expr {$yb + 0.4}]
    set yv [expr {$y + $by2 + 1.6}]
    rect metal6 [expr {$centre - 0.9}] $y [expr {$centre + 0.9}] [expr {$yv + 0.95}]
    rect metal5 [expr {$centre - 0.6}] [expr {$yv - 0.6}] [expr {$centre + 0.6}] [expr {$yv + 0.6}]
    rect via5 [expr {$centre - 0.31}] [expr {$yv - 0.31}] [expr {$centre + 0.31}] [expr {$yv + 0.31}]

    foreach {net ypos} [list $bottom $ybv $plate $yv] {
        via via4 $centre $ypos
        set xt [dict get $trunks $net]
        rect metal4 [expr {min($centre, $xt) - 0.2}] [expr {$ypos - 0.2}] [expr {max($centre, $xt) + 0.2}] [expr {$ypos + 0.2}]
        rect metal3 [expr {$xt - 0.15}] [lindex [dict get $info trunk_span $net] 0] [expr {$xt + 0.15}] [expr {$ypos + 0.15}]
        via via3 $xt $ypos
    }
    dict set info height [expr {max([dict get $info height], $yv + 1.0)}]
    return $info
}
