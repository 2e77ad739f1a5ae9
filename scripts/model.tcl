#!/usr/bin/env tclsh
# the timed model's command bench, run by signoff at each corner

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts statistics.tcl]

# the named figures of a run's output, each printed exactly once as
# "name = number"; other lines are left alone
proc figures {text names what} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$what: figure $name is not a number: $value"
        }
        if {[dict exists $found $name]} {
            error "$what: figure $name printed twice"
        }
        dict set found $name $value
    }
    set values {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$what: no figure $name"
        }
        lappend values [dict get $found $name]
    }
    return $values
}

# a netlist with each subcircuit kept once, the first definition of a name
proc unique_subcircuits {text} {
    set kept {}
    set seen [dict create]
    set skip 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set name [string tolower $name]
            set skip [dict exists $seen $name]
            dict set seen $name 1
        }
        if {!$skip} {
            lappend kept $line
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set skip 0
        }
    }
    join $kept \n
}

# the header with the kit's mismatch sections of the same corner and a seed
proc mismatch_header {text seed} {
    set lines {}
    set changed 0
    foreach line [split $text \n] {
        if {[regexp {^\.lib\s+(\S+)\s+(\S+)\s*$} $line -> file section]} {
            if {![string match *cornerDIO.lib $file] && ![string match *_mismatch $section]} {
                set line ".lib $file ${section}_mismatch"
                incr changed
            }
        } elseif {[regexp {^\.option\s+seed=\S+(.*)$} $line -> rest]} {
            set line ".option seed=$seed$rest"
            incr changed
        }
        lappend lines $line
    }
    if {$changed < 2} {
        error "header: no model section or seed to change"
    }
    join $lines \n
}

# nets inside the drawn row, as its extraction names them
proc extracted_names {text} {
    regsub -all {(xrow|xdut\.xsense)\.(xamp[0-9]|xbias)\.} $text {\1.\2_} text
    return $text
}

# the array's cell nets, which the generated decks give their extracted flat
# names, as the schematic array names them
proc schematic_array_names {text} {
    regsub -all {(xdut\.xarray\.xcell_[0-9]+_[0-9]+)_(qb?)\M} $text {\1.\2} text
    return $text
}

proc average {values} {
    if {[llength $values] == 0} {
        error "average: no values"
    }
    expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}
}

# Sensing parameters of one MARGIN state. The nominal run's margins set the
# transfer against the model's split; each sampled amplifier's offset is its
# margin's departure from that, signed so that a positive offset favours 1.
# Even amplifiers read 0 and odd ones 1.
proc sensing {nominal samples split} {
    if {$split <= 0} {
        error "sensing: split $split mV is not positive"
    }
    set zero {}
    set one {}
    foreach {even odd} $nominal {
        lappend zero $even
        lappend one $odd
    }
    set held [expr {([average $zero] + [average $one]) / 2.0}]
    if {$held <= 0} {
        error "sensing: the nominal amplifiers hold no margin ($held mV)"
    }
    set offsets {}
    set index 0
    foreach margin $samples {
        lappend offsets [expr {$index % 2 ? $margin - $held : $held - $margin}]
        incr index
    }
    lassign [statistics $offsets] mean sigma
    list [expr {$held / $split}] $mean $sigma $offsets
}

# access error of the model against the transistors, percent
proc access_error {model transistor} {
    if {$transistor <= 0 || $model <= 0} {
        error "access_error: access times must be positive ($model, $transistor)"
    }
    expr {100.0 * ($model - $transistor) / $transistor}
}

# Operating-point guesses for the sampled row runs, from the first operating
# point of each MARGIN state in the nominal run: its calibration read, and the
# first read with MARGIN high after the given number of reads with it low.
# Each guess moves with the margin parameter, since ngspice keeps a deck's
# guesses across reset. Nets held by a source alone are left out, because
# KLU refuses a guess there.
proc guesses {log reads} {
    set points {}
    set point {}
    set inside 0
    foreach line [split $log \n] {
        if {[string match "Initial Transient Solution*" $line]} {
            set inside 1
            set point [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^(\S+)\s+(-?[0-9][0-9.eE+-]*)\s*$} $line -> net value]} {
            if {[string is double -strict $value]} {
                dict set point $net $value
            }
        } elseif {[dict size $point] > 0 && [string trim $line] eq ""} {
            lappend points $point
            set inside 0
        }
    }
    set count [expr {1 + 2 * $reads}]
    if {[llength $points] != $count} {
        error "guesses: [llength $points] operating points, not the $count of a nominal row run"
    }
    set low [lindex $points 0]
    set high [lindex $points [expr {1 + $reads}]]
    set lines {}
    dict for {net value} $low {
        if {[string match *#* $net] || [regexp {^(vdd|vdrive|.*_source|shifted[0-9])$} $net]} {
            continue
        }
        if {![dict exists $high $net]} {
            error "guesses: net $net has no operating point with MARGIN high"
        }
        set other [dict get $high $net]
        lappend lines ".nodeset v($net)={$value + margin * ([expr {$other - $value}])}"
    }
    join $lines \n
}

# a deck of benches/ with the corner's header, the block netlist and the
# parameters after its title line; the row's nets get their extracted names
# unless the row is simulated from its schematic
proc compose {path header netlist parameters {extracted 1}} {
    global root
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(benches/\S+\.inc)\s*$} $line -> name]} {
            set channel [open [file join $root $name] r]
            lappend body [string trimright [read $channel]]
            close $channel
        } elseif {[regexp {^\.include\s+(spice/\S+)\s*$} $line -> name]} {
            lappend body ".include [file join $root $name]"
        } else {
            lappend body $line
        }
    }
    set text [list [lindex $lines 0] $header ".include $netlist"]
    foreach {name value} $parameters {
        lappend text ".param $name=$value" ".csparam ${name}_value={$name}"
    }
    set body [join $body \n]
    if {$extracted} {
        set body [extracted_names $body]
    }
    lappend text $body
    join $text \n
}

# one ngspice run in the run folder; its log is kept beside its deck
proc simulate {name text} {
    global folder
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set log [file join $folder $name.log]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b '$deck' > '$log' 2>&1"} message]} {
        error "$name: ngspice failed ($message), see $log"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    return [known_nodes $name $output $log]
}

# ngspice only warns of a start or guess on a missing net, and goes on
proc known_nodes {name output log} {
    if {[regexp -line {^Warning\s*:\s*(IC|Nodeset) on non-existent node.*$} $output line]} {
        error "$name: $line, see $log"
    }
    return $output
}

# a number for a spice parameter, in seconds or volts
proc seconds {ns} {
    format %.6e [expr {$ns * 1e-9}]
}

proc main {} {
    global env root folder
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set corner $env(SIGNOFF_CORNER)
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]

    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $channel "osdi [file join $kit $model.osdi]"
    }
    close $channel
    set channel [open $env(SIGNOFF_NETLIST) r]
    set netlist [unique_subcircuits [read $channel]]
    close $channel
    set cells [file join $folder blocks.spice]
    set channel [open $cells w]
    puts $channel $netlist
    close $channel
    set extracted [expr {![regexp -nocase -line {^\.subckt\s+sense_amp\s} $netlist]}]
    set array_extracted [expr {![regexp -nocase -line {^xcell_0_0\s} $netlist]}]
    set channel [open $env(SIGNOFF_HEADER) r]
    set header [read $channel]
    close $channel

    # stage delays, cell current and split from the nominal slice
    set output [simulate slice [compose [file join $root benches model_slice.sp] $header $cells {} $extracted]]
    lassign [figures $output {t_clk_wl_ns t_wl_sae_ns t_sae_q_ns i_cell_ua c_bitline_ff split_mv fall_v_per_ns} slice] \
        t_clk_wl t_wl_sae t_sae_q i_cell c_bitline slice_split fall
    set split [expr {$i_cell * $t_wl_sae / $c_bitline * 1e3}]

    # the row at the slice's timing, nominal and sampled, in both MARGIN states
    set ramp_start 0.35
    set sae_target [expr {$ramp_start + $t_wl_sae}]
    set timing [list sae_target [seconds $sae_target] read_stop [seconds [expr {$sae_target + 1.2}]] \
        fall [format %.6e [expr {$fall * 1e9}]] split_target [format %.6e [expr {$slice_split * 1e-3}]] margin 0]
    set row_deck [file join $root benches model_row.sp]
    foreach state {0 1} {
        set names($state) {}
        for {set amp 0} {$amp < 8} {incr amp} {
            lappend names($state) amp${amp}_margin$state
        }
        set samples($state) {}
    }
    set reads 5
    set search [list calibrate 1 reads $reads step 0 ramp_start [seconds $ramp_start] \
        sae_edge [seconds [expr {$sae_target - 0.1}]]]
    for {set amp 0} {$amp < 8} {incr amp} {
        lappend search start_low$amp 0 start_high$amp 0
    }
    set output [simulate row_nominal [compose $row_deck $header $cells [concat $timing $search] $extracted]]
    foreach state {0 1} {
        set nominal($state) [figures $output $names($state) "row nominal"]
        lassign [figures $output [list load_drop_margin$state split_margin$state] "row nominal"] \
            drop($state) row_split($state)
    }

    # The sampled runs take the nominal run's timing and start each search at
    # the amplifier's nominal margin, then 15 mV toward its zero, so three
    # reads a state do. Fixed seeds of the kit's mismatch models give the same
    # dies in both states.
    lassign [figures $output {sae_edge ramp_start} "row nominal"] sae_edge ramp_start
    set search [list calibrate 0 reads 3 step 0.015 ramp_start $ramp_start sae_edge $sae_edge]
    for {set amp 0} {$amp < 8} {incr amp} {
        lappend search start_low$amp [expr {[lindex $nominal(0) $amp] * 1e-3}] \
            start_high$amp [expr {[lindex $nominal(1) $amp] * 1e-3}]
    }
    set guessed [guesses $output $reads]
    foreach seed {101 102} {
        set output [simulate row_$seed [compose $row_deck "[mismatch_header $header $seed]\n$guessed" $cells \
            [concat $timing $search] $extracted]]
        foreach state {0 1} {
            lappend samples($state) {*}[figures $output $names($state) "row seed $seed"]
        }
    }
    foreach state {0 1} {
        lassign [sensing $nominal($state) $samples($state) $split] transfer($state) mean($state) sigma($state)
    }
    set tail_ratio [expr {$drop(0) / $drop(1)}]

    # bias settling after sleep
    set output [simulate wake [compose [file join $root benches wake.sp] $header $cells {} $extracted]]
    lassign [figures $output {wake_us} wake] wake_us

    # parameter file of the model
    set parameters [list t_clk_wl_ns $t_clk_wl t_wl_sae_ns $t_wl_sae t_sae_q_ns $t_sae_q \
        i_cell_ua $i_cell c_bitline_ff $c_bitline \
        transfer_low $transfer(0) transfer_high $transfer(1) \
        offset_mean_low_mv $mean(0) offset_mean_high_mv $mean(1) \
        offset_sigma_low_mv $sigma(0) offset_sigma_high_mv $sigma(1) \
        wake_ns [expr {1e3 * $wake_us}]]
    set file [file join $folder model.parameters]
    set channel [open $file w]
    foreach {name value} $parameters {
        puts $channel "$name [format %.6g $value]"
    }
    close $channel

    # the model in Icarus: its access over the same reads, the March and the wake-up
    set build [file join $folder model.vvp]
    exec iverilog -g2012 -o $build [file join $root model biorix.sv] [file join $root model read_tb.sv] \
        [file join $root model march_tb.sv] [file join $root model wake_tb.sv] -s read_tb -s march_tb -s wake_tb 2>@1
    set output [exec vvp -n $build +parameters=$file +die=1 2>@1]
    set channel [open [file join $folder model.log] w]
    puts $channel $output
    close $channel
    lassign [figures $output {model_access_ns failing_bits_low failing_bits_high wake_errors} model] \
        model_access low high wake_errors

    # the transistors' read
    set text [compose [file join $root benches model_read.sp] $header $cells {} $extracted]
    if {!$array_extracted} {
        set text [schematic_array_names $text]
    }
    set output [simulate read $text]
    lassign [figures $output {access_ns bits_ok} read] access bits
    if {$bits != 16} {
        error "read: $bits of 16 bits read right"
    }

    puts "access_err_pct = [format %.3f [access_error $model_access $access]]"
    puts "model_access_ns = [format %.4f $model_access]"
    puts "transistor_access_ns = [format %.4f $access]"
    foreach {name value} $parameters {
        puts "$name = [format %.6g $value]"
    }
    puts "split_mv = [format %.2f $split]"
    puts "row_split_mv = [format %.2f $row_split(0)]"
    puts "failing_bits_low = $low"
    puts "failing_bits_high = $high"
    puts "wake_errors = $wake_errors"
    puts "tail_ratio = [format %.4f $tail_ratio]"
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    if {[catch main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
