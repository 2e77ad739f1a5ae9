namespace eval gds {
    variable names {
        0 HEADER 1 BGNLIB 2 LIBNAME 3 UNITS 4 ENDLIB 5 BGNSTR 6 STRNAME 7 ENDSTR
        8 BOUNDARY 9 PATH 10 SREF 11 AREF 12 TEXT 13 LAYER 14 DATATYPE 15 WIDTH
        16 XY 17 ENDEL 18 SNAME 19 COLROW 21 NODE 22 TEXTTYPE 23 PRESENTATION
        25 STRING 26 STRANS 27 MAG 28 ANGLE 33 PATHTYPE 43 PROPATTR 44 PROPVALUE
        45 BOX 46 BOXTYPE 48 BGNEXTN 49 ENDEXTN
    }
    variable codes {}
    foreach {code name} $names {
        dict set codes $name $code
    }
}

# records

# each record as {NAME datatype payload}, payload in raw bytes
proc gds::read_records {path} {
    variable names
    if {![file readable $path]} {
        error "cannot read GDS file $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set size [string length $data]
    set position 0
    set records {}
    while {$position < $size} {
        if {$position + 4 > $size} {
            error "$path: record header cut off at byte $position"
        }
        binary scan $data @${position}Sucucu length type datatype
        if {$length < 4 || $length % 2 || $position + $length > $size} {
            error "$path: bad record length $length at byte $position"
        }
        if {![dict exists $names $type]} {
            error "$path: unknown record type $type at byte $position"
        }
        set payload [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        lappend records [list [dict get $names $type] $datatype $payload]
        incr position $length
        if {$type == 4} {
            break
        }
    }
    if {[llength $records] == 0 || [lindex $records 0 0] ne "HEADER"} {
        error "$path: not a GDS stream (no HEADER record)"
    }
    if {[lindex $records end 0] ne "ENDLIB"} {
        error "$path: no ENDLIB record, the stream is cut off"
    }
    return $records
}

proc gds::write_records {path records} {
    set channel [open $path wb]
    foreach record $records {
        puts -nonewline $channel [raw $record]
    }
    close $channel
}

# one record's bytes, header included
proc gds::raw {record} {
    variable codes
    lassign $record name datatype payload
    set length [expr {[string length $payload] + 4}]
    return [binary format Sucucu $length [dict get $codes $name] $datatype]$payload
}

proc gds::decode {record} {
    lassign $record name datatype payload
    set count [string length $payload]
    switch -- $datatype {
        0 { return {} }
        1 { binary scan $payload Su value; return $value }
        2 { binary scan $payload S* values; return $values }
        3 { binary scan $payload I* values; return $values }
        5 {
            set values {}
            for {set offset 0} {$offset + 8 <= $count} {incr offset 8} {
                lappend values [real8 [string range $payload $offset [expr {$offset + 7}]]]
            }
            return $values
        }
        6 { return [string trimright $payload "\0"] }
        default { error "record $name: unknown datatype $datatype" }
    }
}

proc gds::record {name datatype values} {
    switch -- $datatype {
        0 { set payload "" }
        1 { set payload [binary format Su $values] }
        2 { set payload [binary format S* $values] }
        3 { set payload [binary format I* $values] }
        5 {
            set payload ""
            foreach value $values {
                append payload [real8_bytes $value]
            }
        }
        6 {
            set payload $values
            if {[string length $payload] % 2} {
                append payload "\0"
            }
        }
        default { error "record $name: unknown datatype $datatype" }
    }
    list $name $datatype $payload
}

# excess-64 base-16 reals

proc gds::real8 {bytes} {
    binary scan $bytes cu8 octets
    set first [lindex $octets 0]
    set mantissa 0
    foreach octet [lrange $octets 1 end] {
        set mantissa [expr {$mantissa * 256 + $octet}]
    }
    set value [expr {double($mantissa) / 2.0**56 * 16.0**(($first & 0x7f) - 64)}]
    if {$first & 0x80} {
        set value [expr {-$value}]
    }
    return $value
}

proc gds::real8_bytes {value} {
    if {$value == 0} {
        return [binary format cu8 {0 0 0 0 0 0 0 0}]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs(double($value))}]
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {round($value * 2.0**56)}]
    if {$mantissa >= 2**56} {
        set mantissa [expr {$mantissa / 16}]
        incr exponent
    }
    set octets [list [expr {$sign | ($exponent + 64)}]]
    for {set shift 48} {$shift >= 0} {incr shift -8} {
        lappend octets [expr {($mantissa >> $shift) & 0xff}]
    }
    binary format cu8 $octets
}

# library: database unit and cells with their elements

# returns a dict: dbu (um per database unit), cells (name -> list of element dicts)
proc gds::library {path} {
    set dbu ""
    set cells [dict create]
    set cell ""
    set element ""
    foreach record [read_records $path] {
        set name [lindex $record 0]
        switch -- $name {
            UNITS {
                set dbu [expr {[lindex [decode $record] 1] * 1e6}]
            }
            STRNAME {
                set cell [decode $record]
                dict set cells $cell {}
            }
            BOUNDARY - PATH - SREF - AREF - TEXT - BOX - NODE {
                if {$cell eq ""} {
                    error "$path: element outside a structure"
                }
                set element [dict create kind [string tolower $name]]
            }
            LAYER - DATATYPE - WIDTH - XY - SNAME - COLROW - TEXTTYPE - STRING
            - STRANS - MAG - ANGLE - PATHTYPE - BOXTYPE {
                if {$element eq ""} {
                    error "$path: $name record outside an element"
                }
                dict set element [string tolower $name] [decode $record]
            }
            ENDEL {
                if {$element eq ""} {
                    error "$path: ENDEL without an element"
                }
                dict lappend cells $cell $element
                set element ""
            }
            ENDSTR {
                set cell ""
            }
        }
    }
    if {$dbu eq ""} {
        error "$path: no UNITS record"
    }
    dict create dbu $dbu cells $cells
}

# flattening

# affine transform {a b c d tx ty}: x' = a x + b y + tx, y' = c x + d y + ty
proc gds::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    list [expr {$a*$p + $b*$r}] [expr {$a*$q + $b*$s}] \
        [expr {$c*$p + $d*$r}] [expr {$c*$q + $d*$s}] \
        [expr {$a*$t + $b*$u + $e}] [expr {$c*$t + $d*$u + $f}]
}

# transform of an sref or aref placement at x y
proc gds::placement {element x y} {
    set reflect 0
    if {[dict exists $element strans]} {
        set reflect [expr {([dict get $element strans] & 0x8000) != 0}]
    }
    set magnification 1.0
    if {[dict exists $element mag]} {
        set magnification [lindex [dict get $element mag] 0]
    }
    set angle 0.0
    if {[dict exists $element angle]} {
        set angle [lindex [dict get $element angle] 0]
    }
    set radians [expr {$angle * acos(-1) / 180.0}]
    set cosine [expr {round(cos($radians) * 1e12) / 1e12}]
    set sine [expr {round(sin($radians) * 1e12) / 1e12}]
    set flip [expr {$reflect ? -1.0 : 1.0}]
    list [expr {$magnification * $cosine}] [expr {-$magnification * $sine * $flip}] \
        [expr {$magnification * $sine}] [expr {$magnification * $cosine * $flip}] \
        [expr {double($x)}] [expr {double($y)}]
}

# every boundary, path and box below top, as polygons in um keyed by "layer/datatype"
proc gds::flatten {library top} {
    set cells [dict get $library cells]
    if {![dict exists $cells $top]} {
        error "no cell $top in the layout"
    }
    set dbu [dict get $library dbu]
    set shapes [dict create]
    flatten_cell $cells $top [list $dbu 0.0 0.0 $dbu 0.0 0.0] shapes 0
    return $shapes
}

proc gds::flatten_cell {cells cell transform shapesName depth} {
    upvar 1 $shapesName shapes
    if {$depth > 64} {
        error "cell hierarchy deeper than 64 levels at $cell"
    }
    foreach element [dict get $cells $cell] {
        set kind [dict get $element kind]
        switch -- $kind {
            boundary - box {
                set key [dict get $element layer]/[element_type $element]
                dict lappend shapes $key [apply_points $transform [dict get $element xy]]
            }
            path {
                set key [dict get $element layer]/[element_type $element]
                foreach polygon [path_polygons $element] {
                    dict lappend shapes $key [apply_points $transform $polygon]
                }
            }
            sref {
                set child [dict get $element sname]
                if {![dict exists $cells $child]} {
                    error "cell $cell places missing cell $child"
                }
                lassign [dict get $element xy] x y
                set inner [compose $transform [placement $element $x $y]]
                flatten_cell $cells $child $inner shapes [expr {$depth + 1}]
            }
            aref {
                set child [dict get $element sname]
                if {![dict exists $cells $child]} {
                    error "cell $cell places missing cell $child"
                }
                lassign [dict get $element colrow] columns rows
                lassign [dict get $element xy] x0 y0 x1 y1 x2 y2
                for {set column 0} {$column < $columns} {incr column} {
                    for {set row 0} {$row < $rows} {incr row} {
                        set x [expr {$x0 + ($x1 - $x0) * $column / double($columns) + ($x2 - $x0) * $row / double($rows)}]
                        set y [expr {$y0 + ($y1 - $y0) * $column / double($columns) + ($y2 - $y0) * $row / double($rows)}]
                        set inner [compose $transform [placement $element $x $y]]
                        flatten_cell $cells $child $inner shapes [expr {$depth + 1}]
                    }
                }
            }
        }
    }
}

proc gds::element_type {element} {
    foreach key {datatype boxtype} {
        if {[dict exists $element $key]} {
            return [dict get $element $key]
        }
    }
    return 0
}

proc gds::apply_points {transform points} {
    lassign $transform a b c d e f
    set result {}
    foreach {x y} $points {
        lappend result [expr {$a*$x + $b*$y + $e}] [expr {$c*$x + $d*$y + $f}]
    }
    return $result
}

# a manhattan path as one rectangle a segment; pathtype 2 extends the ends by half the width
proc gds::path_polygons {element} {
    set width [expr {abs([dict get $element width])}]
    set half [expr {$width / 2.0}]
    set extend 0.0
    if {[dict exists $element pathtype] && [dict get $element pathtype] == 2} {
        set extend $half
    }
    set points [dict get $element xy]
    set polygons {}
    for {set index 0} {$index + 3 < [llength $points]} {incr index 2} {
        lassign [lrange $points $index [expr {$index + 3}]] xa ya xb yb
        if {$xa != $xb && $ya != $yb} {
            error "path segment ($xa,$ya)-($xb,$yb) is not manhattan"
        }
        set left [expr {min($xa, $xb)}]
        set right [expr {max($xa, $xb)}]
        set bottom [expr {min($ya, $yb)}]
        set top [expr {max($ya, $yb)}]
        if {$ya == $yb} {
            set left [expr {$left - $extend}]
            set right [expr {$right + $extend}]
            set bottom [expr {$bottom - $half}]
            set top [expr {$top + $half}]
        } else {
            set bottom [expr {$bottom - $extend}]
            set top [expr {$top + $extend}]
            set left [expr {$left - $half}]
            set right [expr {$right + $half}]
        }
        lappend polygons [list $left $bottom $right $bottom $right $top $left $top $left $bottom]
    }
    return $polygons
}

# rectangles

# a manhattan polygon as rectangles {x1 y1 x2 y2}: horizontal slabs, then
# slabs of equal x extent that touch are merged again
proc gds::rectangles {polygon} {
    set points $polygon
    if {[lindex $points 0] == [lindex $points end-1] && [lindex $points 1] == [lindex $points end]} {
        set points [lrange $points 0 end-2]
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 3} {
        error "polygon with fewer than three points"
    }
    set edges {}
    set ys {}
    for {set index 0} {$index < $count} {incr index} {
        set next [expr {($index + 1) % $count}]
        set xa [lindex $points [expr {2 * $index}]]
        set ya [lindex $points [expr {2 * $index + 1}]]
        set xb [lindex $points [expr {2 * $next}]]
        set yb [lindex $points [expr {2 * $next + 1}]]
        if {abs($xa - $xb) > 1e-9 && abs($ya - $yb) > 1e-9} {
            error "polygon edge ($xa,$ya)-($xb,$yb) is not manhattan"
        }
        if {abs($xa - $xb) <= 1e-9 && abs($ya - $yb) > 1e-9} {
            lappend edges [list $xa [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
        }
        lappend ys $ya
    }
    set ys [lsort -real -unique $ys]
    set slabs {}
    for {set index 0} {$index + 1 < [llength $ys]} {incr index} {
        set bottom [lindex $ys $index]
        set top [lindex $ys [expr {$index + 1}]]
        set middle [expr {($bottom + $top) / 2.0}]
        set xs {}
        foreach edge $edges {
            lassign $edge x low high
            if {$low < $middle && $middle < $high} {
                lappend xs $x
            }
        }
        set xs [lsort -real $xs]
        if {[llength $xs] % 2} {
            error "polygon crosses itself or is open near y $middle"
        }
        foreach {left right} $xs {
            if {$right > $left} {
                lappend slabs [list $left $bottom $right $top]
            }
        }
    }
    merge_slabs $slabs
}

proc gds::merge_slabs {slabs} {
    set merged {}
    foreach slab [lsort -real -index 1 [lsort -real -index 0 $slabs]] {
        lassign $slab left bottom right top
        set found 0
        for {set index [expr {[llength $merged] - 1}]} {$index >= 0} {incr index -1} {
            lassign [lindex $merged $index] l b r t
            if {abs($l - $left) < 1e-9 && abs($r - $right) < 1e-9 && abs($t - $bottom) < 1e-9} {
                lset merged $index [list $l $b $r $top]
                set found 1
                break
            }
        }
        if {!$found} {
            lappend merged $slab
        }
    }
    return $merged
}

# every shape of one layer as rectangles in um
proc gds::layer_rectangles {shapes key} {
    set result {}
    if {[dict exists $shapes $key]} {
        foreach polygon [dict get $shapes $key] {
            lappend result {*}[rectangles $polygon]
        }
    }
    return $result
}

# writing small layouts

# one cell of rectangles {layer datatype x1 y1 x2 y2} in um, database unit 1 nm
proc gds::write_rectangles {path cell rectangles} {
    set records [list \
        [record HEADER 2 600] \
        [record BGNLIB 2 {2026 1 1 0 0 0 2026 1 1 0 0 0}] \
        [record LIBNAME 6 biorix] \
        [record UNITS 5 {0.001 1e-9}] \
        [record BGNSTR 2 {2026 1 1 0 0 0 2026 1 1 0 0 0}] \
        [record STRNAME 6 $cell]]
    foreach rectangle $rectangles {
        lassign $rectangle layer datatype x1 y1 x2 y2
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        lappend records [record BOUNDARY 0 {}] [record LAYER 2 $layer] \
            [record DATATYPE 2 $datatype] [record XY 3 $points] [record ENDEL 0 {}]
    }
    lappend records [record ENDSTR 0 {}] [record ENDLIB 0 {}]
    write_records $path $records
}
