# Magic writes rppd without EXTBlock (111/0), so the kit's LVS finds no
# resistor. Each cell that holds a PolyRes marker (128/0) gets EXTBlock over
# the GatPoly (5/0) that touches the marker, grown by 0.18 um.

source [file join [file dirname [file normalize [info script]]] gds.tcl]

namespace eval extblock {
    variable grow_um 0.18
}

proc extblock::bbox {points} {
    set xs {}
    set ys {}
    foreach {x y} $points {
        lappend xs $x
        lappend ys $y
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

proc extblock::touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

# blocks to add in one cell, from its boundaries {layer datatype xy}
proc extblock::blocks {boundaries grow} {
    set markers {}
    set polys {}
    foreach boundary $boundaries {
        lassign $boundary layer datatype points
        if {$datatype != 0} {
            continue
        }
        if {$layer == 128} {
            lappend markers [bbox $points]
        } elseif {$layer == 5} {
            lappend polys [bbox $points]
        }
    }
    set blocks {}
    foreach marker $markers {
        set box $marker
        foreach poly $polys {
            if {[touches $marker $poly]} {
                lassign $box x1 y1 x2 y2
                lassign $poly px1 py1 px2 py2
                set box [list [expr {min($x1, $px1)}] [expr {min($y1, $py1)}] \
                    [expr {max($x2, $px2)}] [expr {max($y2, $py2)}]]
            }
        }
        lassign $box x1 y1 x2 y2
        lappend blocks [list [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
            [expr {$x2 + $grow}] [expr {$y2 + $grow}]]
    }
    return $blocks
}

# copy input to output with the blocks added before each cell's ENDSTR
proc extblock::patch {input output} {
    variable grow_um
    set records [gds::read_records $input]
    set dbu ""
    set result {}
    set boundaries {}
    set element ""
    set added 0
    foreach record $records {
        set name [lindex $record 0]
        switch -- $name {
            UNITS {
                set dbu [expr {[lindex [gds::decode $record] 1] * 1e6}]
            }
            BGNSTR {
                set boundaries {}
            }
            BOUNDARY {
                set element [dict create kind boundary]
            }
            LAYER - DATATYPE - XY {
                if {$element ne ""} {
                    dict set element $name [gds::decode $record]
                }
            }
            ENDEL {
                if {$element ne ""} {
                    lappend boundaries [list [dict get $element LAYER] \
                        [dict get $element DATATYPE] [dict get $element XY]]
                }
                set element ""
            }
            ENDSTR {
                if {$dbu eq ""} {
                    error "$input: no UNITS record before the first cell"
                }
                set grow [expr {round($grow_um / $dbu)}]
                foreach block [blocks $boundaries $grow] {
                    lassign $block x1 y1 x2 y2
                    lappend result [gds::record BOUNDARY 0 {}] [gds::record LAYER 2 111] \
                        [gds::record DATATYPE 2 0] \
                        [gds::record XY 3 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]] \
                        [gds::record ENDEL 0 {}]
                    incr added
                }
            }
            PATH - SREF - AREF - TEXT - BOX - NODE {
                set element ""
            }
        }
        lappend result $record
    }
    if {$added == 0} {
        error "$input: no PolyRes marker (128/0) found, nothing to block"
    }
    gds::write_records $output $result
    return $added
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh extblock.tcl INPUT.gds OUTPUT.gds"
        exit 2
    }
    if {[catch {extblock::patch {*}$argv} result]} {
        puts stderr "extblock: $result"
        exit 1
    }
    puts "extblock: $result EXTBlock shapes added"
}
