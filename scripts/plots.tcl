#!/usr/bin/env tclsh
# usage: tclsh scripts/plots.tcl RUN_FOLDER [OUTPUT_FOLDER]
#
# RUN_FOLDER is the sign-off's folder of the biorix configuration (the one that
# holds spec/). The plots are written as PNG files to OUTPUT_FOLDER, doc/ by
# default. The read waveform needs one more ngspice run of the slowest read deck.

source [file join [file dirname [file normalize [info script]]] table.tcl]
source [file join [file dirname [file normalize [info script]]] statistics.tcl]

namespace eval plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    variable corners {tt ss_cold ff_hot sf_hot fs_hot}
    variable slowest ss_cold_temp_85
}

proc plots::read_text {path what} {
    if {![file readable $path]} {
        error "cannot read $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the value of a "name = number" line; a name that is missing, printed twice
# with different values, or followed by anything but a number fails
proc plots::figure {path name} {
    variable number
    set found {}
    foreach line [split [read_text $path log] \n] {
        if {![regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(.*)\$" $line -> value]} {
            continue
        }
        set value [string trim $value]
        if {![regexp "^$number\$" $value]} {
            error "$path: $name is not a number \"$value\""
        }
        lappend found $value
    }
    if {[llength $found] == 0} {
        error "$path: no $name"
    }
    if {[llength [lsort -unique -real $found]] > 1} {
        error "$path: $name printed with different values ([join $found {, }])"
    }
    expr {double([lindex $found 0])}
}

# offset of every sample at each corner, from the offset bench's run folders
proc plots::offset_samples {run corner} {
    set folders [glob -nocomplain -types d -directory [file join $run spec offset] ${corner}_sample_*]
    if {[llength $folders] == 0} {
        error "$run: no offset samples at $corner"
    }
    set samples {}
    foreach folder $folders {
        if {![regexp {_sample_([0-9]+)$} $folder -> sample]} {
            error "$folder: not a sample folder"
        }
        lappend samples [list $sample [figure [file join $folder run.log] offset_mv]]
    }
    lsort -integer -index 0 $samples
}

# the corner whose mean plus or minus three sigma lies furthest from zero,
# with that bound; the first corner wins a tie
proc plots::worst_three_sigma {samples} {
    set worst {}
    set bound 0.0
    dict for {corner values} $samples {
        lassign [statistics $values] mean sigma
        foreach candidate [list [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]] {
            if {$worst eq {} || abs($candidate) > abs($bound)} {
                set worst $corner
                set bound $candidate
            }
        }
    }
    list $worst $bound
}

# gm/ID*T/300 and its design value at one corner and temperature: the design
# value is recovered from the printed deviation
proc plots::gmid_point {folder} {
    set log [file join $folder run.log]
    set value [figure $log gmid_t]
    set deviation [figure $log gmid_t_dev_pct]
    if {$deviation <= -100} {
        error "$log: gmid_t_dev_pct $deviation leaves no design value"
    }
    list $value [expr {$value / (1 + $deviation / 100.0)}]
}

# every run recovers the same design value, computed once at tt and 27 C;
# runs that disagree by more than 0.1 % fail
proc plots::design_value {values} {
    if {[llength $values] == 0} {
        error "no design values"
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$low <= 0 || $high - $low > 1e-3 * $low} {
        error "design values disagree ($low to $high)"
    }
    expr {($low + $high) / 2}
}

proc plots::gmid_points {run corner} {
    set points {}
    foreach folder [glob -nocomplain -types d -directory [file join $run spec gmid] ${corner}_temp_*] {
        if {![regexp {_temp_(-?[0-9.]+)$} $folder -> temperature]} {
            error "$folder: no temperature in the folder's name"
        }
        lappend points [list $temperature {*}[gmid_point $folder]]
    }
    if {[llength $points] < 2} {
        error "$run: fewer than two gm/ID temperatures at $corner"
    }
    lsort -real -index 0 $points
}

# the read cycle with the longest access of bit 0, from the read deck's own
# measures (t_cNb0 in the log, its clock edge from the deck's meas line)
proc plots::slowest_read {log deck} {
    variable number
    set worst {}
    set access 0.0
    foreach line [split [read_text $log log] \n] {
        if {[regexp "^\\s*(t_c\[0-9\]+b0)\\s*=\\s*($number)\\s+targ" $line -> name value]
                && ($worst eq {} || $value > $access)} {
            set worst $name
            set access $value
        }
    }
    if {$worst eq {}} {
        error "$log: no access time of bit 0"
    }
    if {![regexp "meas tran $worst trig v\\(clk\\) val=\\S+ rise=1 td=($number)n" [read_text $deck deck] -> start]} {
        error "$deck: no clock edge for $worst"
    }
    list $worst [expr {double($start)}] [expr {$access * 1e9}]
}

# a copy of the slowest read deck that also writes the plotted nets
proc plots::wave_deck {source target} {
    set lines {}
    set written 0
    foreach line [split [read_text $source deck] \n] {
        if {$line eq ".control"} {
            lappend lines $line "set num_threads=1"
            continue
        }
        if {[string match "let complete = reached ge *" $line]} {
            # the highest word line at each point, which is the selected one
            lappend lines "let word_line = v(xdut.wl0)"
            for {set row 1} {$row < 16} {incr row} {
                lappend lines "let word_line = word_line + (v(xdut.wl$row) - word_line) * (v(xdut.wl$row) gt word_line)"
            }
            lappend lines \
                "set wr_singlescale" \
                "wrdata read_wave.txt v(clk) word_line v(xdut.sae) v(xdut.dl0) v(xdut.dlb0) v(q0)"
            set written 1
        }
        lappend lines $line
    }
    if {!$written} {
        error "$source: no end of the run's retries, where the waveform is written"
    }
    set channel [open $target w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc plots::gnuplot {work name script} {
    set path [file join $work $name.gp]
    set channel [open $path w]
    puts $channel $script
    close $channel
    exec gnuplot $path 2>@1
}

proc plots::terminal {output name} {
    return "set terminal pngcairo size 640,400 font \",9\"\nset output \"[file join $output $name.png]\""
}

proc plots::read_plot {run work output} {
    variable slowest
    set folder [file join $run spec read $slowest]
    lassign [slowest_read [file join $folder run.log] [file join $folder run.sp]] cycle start access
    set deck_folder [file join $work read]
    file delete -force $deck_folder
    file mkdir $deck_folder
    file copy [file join $folder cells.spice] $deck_folder
    # the sign-off's ngspice settings, which load the kit's compiled models
    set settings [file join $run spice .spiceinit]
    if {![file readable $settings]} {
        error "cannot read the run's ngspice settings $settings"
    }
    file copy $settings $deck_folder
    wave_deck [file join $folder run.sp] [file join $deck_folder run.sp]
    exec sh -c "cd '$deck_folder' && ngspice -b run.sp > run.log 2>&1"
    set rows [table::read [file join $deck_folder read_wave.txt] 7 "read waveform"]
    if {[llength $rows] < 100} {
        error "$deck_folder: the waveform holds only [llength $rows] points"
    }
    set data [file join $work read.dat]
    set channel [open $data w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    set from [expr {$start - 0.5}]
    set to [expr {$start + 5.5}]
    gnuplot $work read_waveform [subst {[terminal $output read_waveform]
set title "Slowest read of bit 0 at [string map {_ \\\\_} ss_cold], 85 C: cycle [string range [lindex [split $cycle _] 1] 1 end-2], access [format %.2f $access] ns\\nGenerated by scripts/plots.tcl from the read deck of the CI run folder"
set xlabel "time (ns)"
set ylabel "V"
set xrange \[$from:$to\]
set yrange \[-0.1:1.25\]
set key outside right
set grid
plot "$data" using (\$1*1e9):2 with lines title "CLK", \\
     "" using (\$1*1e9):3 with lines title "word line", \\
     "" using (\$1*1e9):4 with lines title "SAE", \\
     "" using (\$1*1e9):5 with lines title "DL0", \\
     "" using (\$1*1e9):6 with lines title "DLB0", \\
     "" using (\$1*1e9):7 with lines lw 2 title "Q0"
}]
}

proc plots::offset_plot {run work output} {
    variable corners
    set data [file join $work offset.dat]
    set channel [open $data w]
    set samples [dict create]
    set index 0
    foreach corner $corners {
        foreach pair [offset_samples $run $corner] {
            lassign $pair sample value
            puts $channel "$index $sample $value"
            dict lappend samples $corner $value
        }
        puts $channel "\n"
        incr index
    }
    close $channel
    lassign [worst_three_sigma $samples] worst bound
    set labels {}
    set index 0
    foreach corner $corners {
        lappend labels "\"[string map {_ \\\\_} $corner]\" $index"
        incr index
    }
    gnuplot $work offset_samples [subst {[terminal $output offset_samples]
set title "Preamplifier offset of each mismatch sample, extracted row\\nworst 3 sigma [format %.2f $bound] mV at [string map {_ \\\\_} $worst]; generated by scripts/plots.tcl from the CI run folder"
set ylabel "offset (mV)"
set xtics ([join $labels {, }])
set xrange \[-0.5:[expr {[llength $corners] - 0.5}]\]
set yrange \[-16:16\]
set grid ytics
set key top left
plot "$data" using (\$1 + (\$2 - 15.5) / 40):3 with points pt 7 ps 0.6 title "sample", \\
     15 with lines dt 2 lc rgb "red" title "limit of 3 sigma", -15 with lines dt 2 lc rgb "red" notitle
}]
}

proc plots::gmid_plot {run work output} {
    variable corners
    set data [file join $work gmid.dat]
    set channel [open $data w]
    set design {}
    foreach corner $corners {
        foreach point [gmid_points $run $corner] {
            puts $channel [join $point " "]
            lappend design [lindex $point 2]
        }
        puts $channel "\n"
    }
    close $channel
    set target [design_value $design]
    set plots {}
    set index 0
    foreach corner $corners {
        lappend plots "\"$data\" index $index using 1:2 with linespoints title \"[string map {_ \\\\_} $corner]\""
        incr index
    }
    gnuplot $work gmid_temperature [subst {[terminal $output gmid_temperature]
set title "Input-pair gm/ID times T/300 K against temperature\\ngenerated by scripts/plots.tcl from the gm/ID runs of the CI run folder"
set xlabel "temperature (C)"
set xrange \[-50:95\]
set ylabel "gm/ID T/300 (1/V)"
set yrange \[[format %.2f [expr {$target * 0.8}]]:[format %.2f [expr {$target * 1.2}]]\]
set grid
set key outside right
plot [join $plots {, }], \\
     [format %.4f $target] with lines dt 2 lc rgb "black" title "design value", \\
     [format %.4f [expr {$target * 0.85}]] with lines dt 3 lc rgb "red" title "limits (15 %)", \\
     [format %.4f [expr {$target * 1.15}]] with lines dt 3 lc rgb "red" notitle
}]
}

proc plots::butterfly_plot {run work output} {
    variable corners
    set plots {}
    set index 1
    foreach corner $corners {
        set rows [table::read [file join $run spec snm $corner butterfly.txt] 4 "butterfly file"]
        if {[llength $rows] < 3} {
            error "$run: too few butterfly points at $corner"
        }
        set data [file join $work butterfly_$corner.dat]
        set channel [open $data w]
        foreach row $rows {
            puts $channel [join $row " "]
        }
        close $channel
        set name [string map {_ \\\\_} $corner]
        lappend plots "\"$data\" using 1:2 with lines lc $index title \"$name\"" \
            "\"$data\" using 4:3 with lines lc $index notitle"
        incr index
    }
    gnuplot $work butterfly [subst {[terminal $output butterfly]
set title "Bitcell read butterfly curves, word line and bitlines at the supply\\ngenerated by scripts/plots.tcl from the snm runs of the CI run folder"
set xlabel "q (V)"
set ylabel "qb (V)"
set size ratio -1
set grid
set key outside right
plot [join $plots {, }]
}]
}

proc plots::main {arguments} {
    variable root
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh scripts/plots.tcl RUN_FOLDER \[OUTPUT_FOLDER\]"
    }
    set run [file normalize [lindex $arguments 0]]
    set output [file normalize [expr {[llength $arguments] == 2 ? [lindex $arguments 1] : [file join $root doc]}]]
    if {![file isdirectory [file join $run spec]]} {
        error "$run: no spec folder, not a sign-off run folder"
    }
    set work [file join $root build plots]
    file mkdir $work $output
    offset_plot $run $work $output
    gmid_plot $run $work $output
    butterfly_plot $run $work $output
    read_plot $run $work $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots.tcl: $message"
        exit 1
    }
}
