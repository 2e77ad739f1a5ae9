namespace eval table {}

# whitespace columns of numbers, as ngspice wrdata writes them; blank lines and
# # comments are skipped, and any other line must hold exactly the columns asked for
proc table::read {path columns what} {
    if {![file readable $path]} {
        error "cannot read $what $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path line $number: expected $columns columns, found [llength $fields]"
        }
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "$path line $number: not a number \"$field\""
            }
        }
        lappend rows $fields
    }
    return $rows
}
