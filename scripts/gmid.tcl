#!/usr/bin/env tclsh
# Inversion-coefficient design of the sense-amplifier input pair, after "Analog
# Integrated Circuits Design using the Inversion Coefficient", sections 1.2 and 1.3.1.
# Usage: tclsh scripts/gmid.tcl, or tclsh scripts/gmid.tcl bias RUN_FOLDER after a gmid testbench run
# (from the project root; the design run needs PDK_ROOT and ngspice)

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval gmid {
    variable boltzmann_over_q 8.617333e-5

    # unit device and input pair, drawn sizes in um
    variable unit_w 6.0
    variable unit_l 0.5
    variable pair_w 8.0
    variable pair_l 0.5

    # extractor ratios (K, A), pair current over Ib (N), units in series in M9
    variable ratio_k 4.0
    variable ratio_a 2.0
    variable ratio_n 3.0
    variable m9_series 4.0
}

proc gmid::thermal_voltage {celsius} {
    variable boltzmann_over_q
    return [expr {$boltzmann_over_q * ($celsius + 273.15)}]
}

# sweep file: lines of "vg id" (ngspice wrdata), blank lines and # comments allowed
proc gmid::read_sweep {path} {
    if {[catch {table::read $path 2 "sweep file"} rows]} {
        error "gmid: $rows"
    }
    set gate {}
    set drain {}
    foreach row $rows {
        lappend gate [lindex $row 0]
        lappend drain [lindex $row 1]
    }
    if {[llength $gate] < 10} {
        error "gmid: $path holds [llength $gate] points, too few for a fit"
    }
    return [list $gate $drain]
}

# operating-point file: lines of "name value"
proc gmid::read_values {path} {
    if {![file readable $path]} {
        error "gmid: cannot read operating-point file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "gmid: $path line $number: expected \"name number\", got \"$line\""
        }
        dict set values [lindex $line 0] [lindex $line 1]
    }
    return $values
}

# normalized source transconductance over IC, with velocity saturation (1.20)
proc gmid::gms_over_ic {ic lambda} {
    set root [expr {sqrt(4.0 * $ic + 1.0 + ($lambda * $ic) ** 2)}]
    return [expr {($root - 1.0) / ($ic * (2.0 + $lambda ** 2 * $ic))}]
}

proc gmid::gm_over_id {ic lambda n celsius} {
    return [expr {[gms_over_ic $ic $lambda] / ($n * [thermal_voltage $celsius])}]
}

# gm/ID at the midpoints of a sweep, from the slope of ln(ID)
proc gmid::gm_over_id_curve {gate drain} {
    set points {}
    for {set i 1} {$i < [llength $gate]} {incr i} {
        set id0 [lindex $drain [expr {$i - 1}]]
        set id1 [lindex $drain $i]
        if {$id0 <= 0 || $id1 <= 0} {
            continue
        }
        set dv [expr {[lindex $gate $i] - [lindex $gate [expr {$i - 1}]]}]
        if {$dv <= 0} {
            error "gmid: gate voltage must rise through the sweep"
        }
        lappend points [expr {sqrt($id0 * $id1)}] [expr {log($id1 / $id0) / $dv}]
    }
    return $points
}

# n from the weak-inversion plateau, then Ispec and lambda_c by least squares on
# ln(gm/ID) over moderate and strong inversion
proc gmid::fit {gate drain celsius} {
    set curve [gm_over_id_curve $gate $drain]

    # plateau from a running median of five, so that one noisy step at a
    # few hundred picoamperes (near abstol) cannot set n
    set ratios {}
    foreach {id ratio} $curve {
        lappend ratios $ratio
    }
    set peak 0.0
    for {set i 2} {$i < [llength $ratios] - 2} {incr i} {
        set middle [lindex [lsort -real [lrange $ratios [expr {$i - 2}] [expr {$i + 2}]]] 2]
        if {$middle > $peak} {
            set peak $middle
        }
    }
    if {$peak <= 0} {
        error "gmid: the sweep never conducts"
    }
    set ut [thermal_voltage $celsius]
    set n [expr {1.0 / ($peak * $ut)}]
    set used {}
    foreach {id ratio} $curve {
        set normalized [expr {$ratio / $peak}]
        if {$normalized > 0.15 && $normalized < 0.9} {
            lappend used $id $normalized
        }
    }
    if {[llength $used] < 10} {
        error "gmid: the sweep does not reach moderate inversion"
    }

    # coarse grid, then two finer passes around the best point
    set best_error Inf
    set best_ispec 0
    set best_lambda 0
    set low_log [expr {log10([lindex $used 0]) - 3}]
    set high_log [expr {log10([lindex $used end-1]) + 1}]
    set lambda_low 0.0
    set lambda_high 1.0
    foreach pass {0 1 2} {
        set log_step [expr {($high_log - $low_log) / 60.0}]
        set lambda_step [expr {($lambda_high - $lambda_low) / 40.0}]
        for {set i 0} {$i <= 60} {incr i} {
            set ispec [expr {10 ** ($low_log + $i * $log_step)}]
            for {set j 0} {$j <= 40} {incr j} {
                set lambda [expr {$lambda_low + $j * $lambda_step}]
                set error 0.0
                foreach {id normalized} $used {
                    set model [gms_over_ic [expr {$id / $ispec}] $lambda]
                    set error [expr {$error + log($model / $normalized) ** 2}]
                }
                if {$error < $best_error} {
                    set best_error $error
                    set best_ispec $ispec
                    set best_lambda $lambda
                }
            }
        }
        set center [expr {log10($best_ispec)}]
        set low_log [expr {$center - 2 * $log_step}]
        set high_log [expr {$center + 2 * $log_step}]
        set lambda_low [expr {max(0.0, $best_lambda - 2 * $lambda_step)}]
        set lambda_high [expr {$best_lambda + 2 * $lambda_step}]
    }
    set rms [expr {sqrt($best_error / ([llength $used] / 2))}]
    return [dict create n $n ispec $best_ispec lambda $best_lambda rms $rms]
}

# slope of ID against VD near vd0, by a least-squares line over the window
proc gmid::output_conductance {drain_voltage drain_current vd0 window} {
    set count 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach v $drain_voltage i $drain_current {
        if {abs($v - $vd0) <= $window} {
            incr count
            set sx [expr {$sx + $v}]
            set sy [expr {$sy + $i}]
            set sxx [expr {$sxx + $v * $v}]
            set sxy [expr {$sxy + $v * $i}]
        }
    }
    if {$count < 2} {
        error "gmid: fewer than two points within $window V of $vd0 V"
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "gmid: no spread in drain voltage near $vd0 V"
    }
    return [expr {($count * $sxy - $sx * $sy) / $denominator}]
}

# a resistive load reads gm/ID low by this factor
proc gmid::load_factor {gds resistance} {
    return [expr {1.0 + $gds * $resistance}]
}

# Ib over the unit's Ispec at one corner, from the gmid testbench's run folder
proc gmid::bias_report {folder} {
    variable unit_w
    variable unit_l
    set values [read_values [file join $folder bias_values.txt]]
    foreach key {ib celsius} {
        if {![dict exists $values $key]} {
            error "gmid: $key missing from [file join $folder bias_values.txt]"
        }
    }
    set ib [dict get $values ib]
    if {$ib <= 0} {
        error "gmid: Ib is $ib A, the bias is off"
    }
    lassign [read_sweep [file join $folder unit_sweep.txt]] gate drain
    set unit [fit $gate $drain [dict get $values celsius]]
    set ispec [dict get $unit ispec]
    return [dict create ib $ib ispec $ispec ratio [expr {$ib / $ispec}] n [dict get $unit n] \
        ispec_square [expr {$ispec / ($unit_w / $unit_l)}]]
}

proc gmid::run_ngspice {work deck} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "gmid: PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    file mkdir $work
    set init [open [file join $work .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "setcs sourcepath = ( \$sourcepath $kit/libs.tech/ngspice/models )"
    foreach model {psp103 psp103_nqs r3_cmc} {
        puts $init "osdi '$kit/libs.tech/ngspice/osdi/$model.osdi'"
    }
    close $init
    file copy -force $deck [file join $work sweep.sp]
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b sweep.sp > sweep.log 2>@1} message]
    cd $here
    if {$status} {
        error "gmid: ngspice failed ($message), see [file join $work sweep.log]"
    }
}

proc gmid::main {} {
    variable unit_w
    variable unit_l
    variable pair_w
    variable pair_l
    set work build/gmid
    run_ngspice $work scripts/gmid_sweep.sp
    lassign [read_sweep [file join $work unit_sweep.txt]] gate drain
    set unit [fit $gate $drain 27]
    set pair [read_values [file join $work pair_op.txt]]
    foreach key {pair_id pair_gm pair_gds load_drop} {
        if {![dict exists $pair $key]} {
            error "gmid: $key missing from the operating-point file"
        }
    }

    set n [dict get $unit n]
    set lambda [dict get $unit lambda]
    set ispec_square [expr {[dict get $unit ispec] / ($unit_w / $unit_l)}]

    # geometric design point: N*IC9*(W9/L9)/(Wx/Lx), IC9 from the extractor's exact form
    variable ratio_k
    variable ratio_a
    variable ratio_n
    variable m9_series
    set ic9 [expr {($ratio_a * log($ratio_k) / 2 * (1 + sqrt(1 - 1.0 / $ratio_a))) ** 2}]
    set ic_geometric [expr {$ratio_n * $ic9 * (($unit_w / $unit_l) / $m9_series) / ($pair_w / $pair_l)}]

    # the pair's inversion coefficient as the extractor sets it at tt
    set pair_id [dict get $pair pair_id]
    set ic_pair [expr {$pair_id / ($ispec_square * $pair_w / $pair_l)}]
    set gmid_model [gm_over_id $ic_pair $lambda $n 27]
    set gmid_op [expr {[dict get $pair pair_gm] / $pair_id}]
    set load_r [expr {[dict get $pair load_drop] / $pair_id}]
    set factor [load_factor [dict get $pair pair_gds] $load_r]
    set ic_from_op [expr {(1 - $gmid_op * $n * [thermal_voltage 27]) / ($gmid_op * $n * [thermal_voltage 27]) ** 2}]
    set design [expr {$gmid_model * (27 + 273.15) / 300.0}]

    set channel [open benches/gmid_design.inc w]
    puts $channel "* generated by scripts/gmid.tcl from ngspice sweeps of the unit device at tt, 27 C; do not edit"
    puts $channel [format "* n %.4f, Ispec per square %.4g A, lambda_c %.3f, fit rms %.4f" $n $ispec_square $lambda [dict get $unit rms]]
    puts $channel [format "* pair IC %.3f (geometric %.3f), gm/ID %.3f /V from the expression, %.3f /V from the operating point" $ic_pair $ic_geometric $gmid_model $gmid_op]
    puts $channel [format ".param gmid_t_design=%.4f" $design]
    close $channel

    puts [format "n = %.4f" $n]
    puts [format "ispec_square_a = %.4g" $ispec_square]
    puts [format "lambda_c = %.4f" $lambda]
    puts [format "fit_rms = %.4f" [dict get $unit rms]]
    puts [format "ic_geometric = %.3f" $ic_geometric]
    puts [format "ic_pair = %.3f" $ic_pair]
    puts [format "ic_pair_from_op_gmid = %.3f" $ic_from_op]
    puts [format "gmid_expression = %.3f" $gmid_model]
    puts [format "gmid_operating_point = %.3f" $gmid_op]
    puts [format "pair_load_factor = %.4f" $factor]
    puts [format "gmid_t_design = %.4f" $design]
}

# with "bias FOLDER", the testbench's post step; with no argument, the design run
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 2 && [lindex $argv 0] eq "bias"} {
        if {[catch {gmid::bias_report [lindex $argv 1]} report]} {
            puts stderr $report
            exit 1
        }
        puts [format "unit_n = %.4f" [dict get $report n]]
        puts [format "ispec_unit_ua = %.4f" [expr {1e6 * [dict get $report ispec]}]]
        puts [format "ib_over_ispec = %.4f" [dict get $report ratio]]
    } elseif {[llength $argv] == 0} {
        if {[catch {gmid::main} message]} {
            puts stderr $message
            exit 1
        }
    } else {
        puts stderr "usage: tclsh scripts/gmid.tcl \[bias RUN_FOLDER\]"
        exit 1
    }
}
