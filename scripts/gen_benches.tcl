#!/usr/bin/env tclsh
# types out the whole-macro benches benches/read.sp, pattern.sp, model_read.sp,
# power.sp and sleep_read.sp, the row bench benches/model_row.sp, and the
# operating-point guesses benches/row_nodeset.inc and slice_nodeset.inc
# usage: tclsh scripts/gen_benches.tcl [output folder]

set period 10.0
set first_edge 10.0
set edge 0.1

proc word_bits {word} {
    list [expr {$word & 1}] [expr {($word >> 1) & 1}] [expr {($word >> 2) & 1}] \
        [expr {($word >> 3) & 1}] [expr {($word >> 4) & 1}]
}

proc rise_time {cycle} {
    expr {$::first_edge + $cycle * $::period}
}

# piecewise-linear drive that changes at the falling clock edge before each cycle
proc pwl {levels} {
    set points [list 0 [expr {[lindex $levels 0] ? "{vdd}" : 0}]]
    set previous [lindex $levels 0]
    for {set cycle 1} {$cycle < [llength $levels]} {incr cycle} {
        set level [lindex $levels $cycle]
        if {$level != $previous} {
            set start [expr {[rise_time $cycle] - $::period / 2}]
            set end [expr {$start + $::edge}]
            set from [expr {$previous ? "{vdd}" : 0}]
            set to [expr {$level ? "{vdd}" : 0}]
            lappend points [format %.2fn $start] $from [format %.2fn $end] $to
            set previous $level
        }
    }
    return "pwl([join $points { }])"
}

# one subcircuit of a netlist under a new name, for a nominal copy in a deck:
# a bench that holds the drawn row gets its extraction, and a copy of the
# amplifier outside the row must keep the schematic
proc subcircuit {path name rename} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt $name " $line]} {
            set inside 1
            set line [regsub "^\\.subckt $name " $line ".subckt $rename "]
        }
        if {$inside} {
            lappend lines $line
            if {[string match ".ends*" $line]} {
                return $lines
            }
        }
    }
    error "$path: no subcircuit $name"
}

# a guess as ngspice reads it: a number, or an expression in braces
proc guess {value} {
    expr {[string is double $value] ? $value : "{$value}"}
}

# .ic of a latch's two nodes holding level (1 puts the first at the supply)
proc latch_ic {true false level} {
    list "v($true)=[expr {$level ? "{vdd}" : 0}]" "v($false)=[expr {$level ? 0 : "{vdd}"}]"
}

# the array's and output latches' start: every cell holds 0 but for the words
# in contents, and held, if given, sets the output latches
proc start_lines {contents held} {
    # Every cell starts holding 0. Left to the operating point, each sat at its
    # balance point, and several runs stopped on 'timestep too small' in the
    # first cycle that disturbed such cells.
    # The cells take the extracted array's flat names (xcell_0_0_q), since
    # signoff renames only in a cell that the deck instances itself; under
    # --schematic each .ic names a missing node and voids the run.
    set lines [list [expr {[dict size $contents] ? "* cells hold 0 at the start, but for the words given" : "* cells hold 0 at the start"}]]
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 16} {incr column 2} {
            set pair {}
            foreach cell [list $column [expr {$column + 1}]] {
                set word [expr {$row * 2 + $cell % 2}]
                set bit [expr {$cell / 2}]
                set level 0
                if {[dict exists $contents $word]} {
                    set level [expr {([dict get $contents $word] >> $bit) & 1}]
                }
                lappend pair {*}[latch_ic xdut.xarray.xcell_${row}_${cell}_q xdut.xarray.xcell_${row}_${cell}_qb $level]
            }
            lappend lines ".ic [join $pair { }]"
        }
    }
    lappend lines ""

    # The replica column's load cells, their word lines at VSS, settled at
    # their balance point in the operating point of some decks and drew
    # current there through both inverters
    set pairs {}
    for {set cell 10} {$cell < 16} {incr cell} {
        lappend pairs {*}[latch_ic xdut.xtiming.xcell$cell.q xdut.xtiming.xcell$cell.qb 0]
    }
    lappend lines "* replica load cells hold 0" ".ic [join $pairs { }]" ""
    if {$held ne ""} {
        set pairs {}
        for {set bit 0} {$bit < 8} {incr bit} {
            lappend pairs {*}[latch_ic xdut.xsense.xamp$bit.held xdut.xsense.xamp$bit.heldb [expr {($held >> $bit) & 1}]]
        }
        lappend lines "* output latches start holding [format 0x%02x $held]" ".ic [join $pairs { }]" ""
    }
    return $lines
}

proc output_loads {} {
    # A kit inverter loads each output in place of a flip-flop's D pin. Its
    # input is the heavier (2.87 against 1.55 fF in the kit's typical Liberty),
    # and it spares the 34 devices of each flip-flop in a run of about 2,300.
    set lines [list "* output loads, a kit inverter input and 10 fF of wire"]
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend lines "xload$bit load$bit q$bit vdrive 0 sg13g2_inv_1" \
            "cwire$bit q$bit 0 10f"
    }
    lappend lines ""
}

# the transient to stop (ns) and its control block up to the measures
proc run_lines {stop retries} {
    set lines [list ".tran [format %.2fn [expr {$stop / 50}]] [format %.2fn $stop]" "" ".control" "run"]
    # the stops fall at other times with other settings, so a stopped run is
    # run again with each setting of retries in turn
    set finish [format %.5e [expr {($stop - 0.01) * 1e-9}]]
    lappend lines "let reached = 0" "let reached = time\[length(time) - 1\]"
    foreach retry $retries {
        lappend lines "if reached lt $finish" \
            "  echo \"the run stopped at \$&reached s, run again with $retry\"" \
            "  destroy all" "  option $retry" "  run" \
            "  let reached = 0" "  let reached = time\[length(time) - 1\]" "end"
    }
    lappend lines "let complete = reached ge $finish" ""
}

# cycles are {op word data measured}; op is r or w. A measured read counts
# its bits in bits_ok (1), and is timed as well (2). supply gives figures of
# average supply current in mA as {name first_cycle end_cycle}
proc deck {title cycles options retries supply {reference 0} {contents {}} {held {}}} {
    set count [llength $cycles]
    set stop [expr {[rise_time $count] + 1.0}]
    set lines [list $title "* generated by scripts/gen_benches.tcl" ""]

    lappend lines ".options $options" ""
    lappend lines ".include spice/biorix.sp" ".csparam vddc={vdd}" ".param margin=0" ""

    lappend lines "* supplies, the macro's own and the drivers'" \
        "vdd vdd 0 {vdd}" "vdrive vdrive 0 {vdd}" ""

    lappend lines "* clock and inputs through kit buffers, 100 ps edges" \
        "vclk clk_source 0 pulse(0 {vdd} [format %.2fn $::first_edge] 100p 100p 4.9n 10n)" \
        "xbuffer_clk clk clk_source vdrive 0 sg13g2_buf_4"
    set ce {}
    set we {}
    set address {{} {} {} {} {}}
    set data {{} {} {} {} {} {} {} {}}
    foreach cycle $cycles {
        lassign $cycle op word value
        lappend ce 1
        lappend we [expr {$op eq "w"}]
        set bits [word_bits $word]
        for {set bit 0} {$bit < 5} {incr bit} {
            lset address $bit [concat [lindex $address $bit] [lindex $bits $bit]]
        }
        for {set bit 0} {$bit < 8} {incr bit} {
            lset data $bit [concat [lindex $data $bit] [expr {($value >> $bit) & 1}]]
        }
    }
    set inputs [list ce $ce we $we]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend inputs a$bit [lindex $address $bit]
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend inputs d$bit [lindex $data $bit]
    }
    foreach {pin levels} $inputs {
        lappend lines "v$pin ${pin}_source 0 [pwl $levels]" \
            "xbuffer_$pin $pin ${pin}_source vdrive 0 sg13g2_buf_1"
    }
    lappend lines "vmargin margin_source 0 {margin*vdd}" \
        "xbuffer_margin margin margin_source vdrive 0 sg13g2_buf_1" ""

    lappend lines {*}[start_lines $contents $held]
    lappend lines "xdut clk ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7" \
        "+ q0 q1 q2 q3 q4 q5 q6 q7 margin 0 vdd 0 biorix" ""

    if {$reference} {
        # a nominal preamplifier whose data lines close from 1 V of split to none
        # over the run, slowly against its time constant, so that its output is
        # the settled output for any split; falling, so its lag errs high.
        # It runs from the drivers' supply, out of the macro's current.
        lappend lines "* settled preamplifier output against the split, from a reference amplifier on the drivers' supply" \
            "xbias_reference nbias_reference 0 vdrive vdrive 0 reference_bias" \
            "xsense_reference dl_reference dlb_reference sae_reference nbias_reference vdrive margin" \
            "+ q_reference vop_reference von_reference vdrive 0 reference_amp" \
            "vdl_reference dl_reference_source 0 pwl(0 {vdd-1} [format %.2fn $stop] {vdd})" \
            "vdlb_reference dlb_reference_source 0 {vdd}" \
            "xrdl_reference dl_reference_source dl_reference 0 rppd w=1u l=10u" \
            "xrdlb_reference dlb_reference_source dlb_reference 0 rppd w=1u l=10u" \
            "cdl_reference dl_reference 0 50f" "cdlb_reference dlb_reference 0 50f" \
            "vsae_reference sae_reference_source 0 0" \
            "xbuffer_sae_reference sae_reference sae_reference_source vdrive 0 sg13g2_buf_1" \
            "xload_reference load_reference q_reference vdrive 0 sg13g2_inv_1" ""
        lappend lines {*}[subcircuit spice/sense_row.sp sense_amp reference_amp] "" \
            {*}[subcircuit spice/sense_row.sp sense_bias reference_bias] ""

        # The extracted row names a latch output xamp0_outp, the schematic
        # xamp0.outp, and signoff renames the probes of a cell that the deck
        # instances itself only. Each source adds both names: the missing one
        # rests at 0 V through rshunt.
        lappend lines "* gap between the latch outputs of each amplifier"
        for {set bit 0} {$bit < 8} {incr bit} {
            set amplifier xdut.xsense.xamp$bit
            lappend lines "bgap$bit gap$bit 0 v=abs(v($amplifier.outp)+v(${amplifier}_outp)-v($amplifier.outm)-v(${amplifier}_outm))"
        }
        lappend lines ""
    }

    lappend lines {*}[output_loads]

    set saved {v(clk) v(xdut.pre_b) v(xdut.sae)}
    for {set row 0} {$row < 16} {incr row} {
        lappend saved v(xdut.wl$row)
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend saved v(q$bit) v(xdut.dl$bit) v(xdut.dlb$bit)
    }
    if {$reference} {
        for {set bit 0} {$bit < 8} {incr bit} {
            lappend saved v(xdut.vop$bit) v(xdut.von$bit)
        }
        lappend saved v(dl_reference) v(dlb_reference) v(vop_reference) v(von_reference) \
            v(xdut.ten) v(xdut.nbias)
        for {set bit 0} {$bit < 8} {incr bit} {
            lappend saved v(gap$bit)
        }
    }
    lappend lines ".save [join $saved { }] i(vdd)" {*}[run_lines $stop $retries]

    lappend lines "* precharge on while a word line is above 10 % of the supply" \
        "let high = 0.1 * vddc" "let half = 0.5 * vddc" "let rows_up = 0 * v(clk)"
    for {set row 0} {$row < 16} {incr row} {
        lappend lines "let rows_up = rows_up + (v(xdut.wl$row) gt high)"
    }
    lappend lines "let overlap = (v(xdut.pre_b) lt half) * rows_up"
    if {$reference} {
        lappend lines "let reference_split = v(dlb_reference) - v(dl_reference)" \
            "let reference_output = v(von_reference) - v(vop_reference)"
        for {set bit 0} {$bit < 8} {incr bit} {
            lappend lines "let output$bit = v(xdut.vop$bit) - v(xdut.von$bit)"
        }
        # tail enable against the preamplifier's common mode and the latch
        lappend lines "let reference_drop = vddc - (v(vop_reference) + v(von_reference)) / 2"
        for {set bit 0} {$bit < 8} {incr bit} {
            lappend lines "let drop$bit = vddc - (v(xdut.vop$bit) + v(xdut.von$bit)) / 2"
        }
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend lines "let split$bit = v(xdut.dl$bit) - v(xdut.dlb$bit)"
    }
    lappend lines ""

    # the cycle that last wrote each word, so a fight there fails its read
    set written [dict create]
    lappend lines "let bits_ok = 0" "let access = 0" "let split = 10"
    if {$reference} {
        lappend lines "let share = 10" "let sense = 10" "let shares_ok = 1" \
            "let ten_lead = 10" "let ten_hold = 10" "let nbias_dip = -10" "let nbias_swing = -10" "let settled = 10"
    }
    set index 0
    foreach cycle $cycles {
        lassign $cycle op word value measured
        set start [rise_time $index]
        set end [expr {$start + $::period}]
        lappend lines "" "* cycle $index: $op word $word data [format 0x%02x $value]"
        lappend lines "meas tran overlap$index max overlap from=[format %.2fn $start] to=[format %.2fn $end]"
        if {$op eq "w"} {
            dict set written $word $index
        } elseif {$measured} {
            # a word held from the start has no write cycle to check
            set fight ""
            if {[dict exists $written $word]} {
                set fight " * (overlap[dict get $written $word] lt 0.5)"
            }
            set sample [format %.2fn [expr {$end - 0.2}]]
            set after [format %.2fn $start]
            if {$reference && $measured == 2} {
                # nbias before the edge against nbias at sense enable and at its lowest
                lappend lines "meas tran ten_rise$index when v(xdut.ten)=half rise=1 td=$after" \
                    "meas tran ten_fall$index when v(xdut.ten)=half fall=1 td=$after" \
                    "meas tran sae_rise$index when v(xdut.sae)=half rise=1 td=$after" \
                    "meas tran nbias_edge$index find v(xdut.nbias) at=$after" \
                    "meas tran nbias_sae$index find v(xdut.nbias) when v(xdut.sae)=half rise=1 td=$after" \
                    "meas tran nbias_low$index min v(xdut.nbias) from=$after to=[format %.2fn $end]" \
                    "meas tran reference_drop$index find reference_drop when v(xdut.sae)=half rise=1 td=$after" \
                    "let lead = sae_rise$index - ten_rise$index" "let ten_lead = ten_lead + (lead - ten_lead) * (lead lt ten_lead)" \
                    "let dip = nbias_edge$index - nbias_sae$index" "let nbias_dip = nbias_dip + (dip - nbias_dip) * (dip gt nbias_dip)" \
                    "let dip = nbias_edge$index - nbias_low$index" "let nbias_swing = nbias_swing + (dip - nbias_swing) * (dip gt nbias_swing)"
            }
            for {set bit 0} {$bit < 8} {incr bit} {
                set level [expr {($value >> $bit) & 1}]
                set name c${index}b$bit
                lappend lines "meas tran q_$name find v(q$bit) at=$sample"
                if {$level} {
                    lappend lines "let good = (q_$name gt 0.9 * vddc)"
                    set direction rise
                    lappend lines "meas tran s_$name find split$bit when v(xdut.sae)=half rise=1 td=[format %.2fn $start]"
                } else {
                    lappend lines "let good = (q_$name lt 0.1 * vddc)"
                    set direction fall
                    lappend lines "meas tran s_$name find split$bit when v(xdut.sae)=half rise=1 td=[format %.2fn $start]" \
                        "let s_$name = -s_$name"
                }
                if {$reference && $measured == 2} {
                    # output at sense enable over the settled output for the same split
                    set sign [expr {$level ? "" : "-"}]
                    # and the split whose settled output that is, the input seen at sense enable
                    lappend lines "let o_$name = -10" "let r_$name = -10" "let e_$name = -10" \
                        "meas tran o_$name find output$bit when v(xdut.sae)=half rise=1 td=[format %.2fn $start]" \
                        "let o_$name = ${sign}o_$name" \
                        "meas tran r_$name find reference_output when reference_split=\$&s_$name" \
                        "meas tran e_$name find reference_split when reference_output=\$&o_$name" \
                        "let shares_ok = shares_ok * (o_$name gt 0.001) * (r_$name gt 0.001) * (e_$name gt 0)" \
                        "let share_$name = o_$name / (r_$name + 1 - (r_$name gt 0.001))" \
                        "let share = share + (share_$name - share) * (share_$name lt share)" \
                        "let sense = sense + (e_$name - sense) * (e_$name lt sense)"
                    # the latch decided, its outputs half the supply apart, before ten fell
                    lappend lines "meas tran d_$name when v(gap$bit)=half rise=1 td=$after" \
                        "meas tran m_$name find drop$bit when v(xdut.sae)=half rise=1 td=$after" \
                        "let hold = ten_fall$index - d_$name" "let ten_hold = ten_hold + (hold - ten_hold) * (hold lt ten_hold)" \
                        "let ratio = m_$name / reference_drop$index" "let settled = settled + (ratio - settled) * (ratio lt settled)"
                }
                lappend lines "let bits_ok = bits_ok + good * (overlap$index lt 0.5)$fight" \
                    "let split = split + (s_$name - split) * (s_$name lt split)"
                if {$measured == 2} {
                    lappend lines "meas tran t_$name trig v(clk) val=half rise=1 td=[format %.2fn [expr {$start - 1.0}]] targ v(q$bit) val=half $direction=1 td=[format %.2fn $start]" \
                        "let access = access + (t_$name - access) * (t_$name gt access)"
                }
            }
        }
        incr index
    }
    lappend lines ""
    foreach {name from to} $supply {
        lappend lines "meas tran supply_$name avg i(vdd) from=[format %.2fn [rise_time $from]] to=[format %.2fn [rise_time $to]]" \
            "let $name = -supply_$name * 1e3"
    }
    lappend lines "let split_mv = split * 1e3" "let access_ns = access * 1e9"
    return $lines
}

proc finish {lines figures} {
    lappend lines "if complete"
    foreach figure $figures {
        lappend lines "  echo \"$figure = \$&$figure\""
    }
    lappend lines "else" "  echo \"every run stopped short, no figures\"" "end"
    concat $lines [list ".endc" ".end"]
}

# read: 18 cycles over words 0, 1, 30 and 31; every timed read flips every q bit.
# Cycle 9 reads the opposite data in the even columns that cycle 8 has just
# written, and cycles 11 and 14 read the word written in the cycle before.
# The supply current is averaged over the four reads from cycle 14 and over
# the three writes from cycle 1.
set read {}
foreach {op word value measured} {
    w 0 0x55 0   w 1 0xaa 0   w 30 0x55 0   w 31 0xaa 0
    r 30 0x55 0  r 31 0xaa 2  r 0 0x55 2    r 1 0xaa 2
    w 0 0xaa 0   r 30 0x55 2
    w 30 0xaa 0  r 30 0xaa 2
    w 1 0x55 0   w 31 0x55 0  r 31 0x55 2
    r 0 0xaa 2   r 1 0x55 2   r 30 0xaa 0
} {
    lappend read [list $op $word $value $measured]
}

# Trapezoidal at reltol 1e-3 and trtol 12 with KLU costs about a third of the
# configuration's gear at 1e-4 and makes access times a few percent longer
# (doc/simulation.rst). gmin=1e-10 took four stopped runs past their stops on
# 'timestep too small', but runs still stop now and then, hence the retries.
# The pattern runs at the read's settings too. With the drawn array gear at
# reltol 1e-3 stopped at 130 ns, where trapezoidal integration ran through
# (doc/failures.rst), and signoff voids a run that stopped even where the
# retry finished.
set read_lines [deck "biorix read: access, split and supply current over words 0, 1, 30 and 31, with reads after writes" $read \
    "method=trap reltol=1e-3 trtol=12 rshunt=1e12 gmin=1e-10 klu" \
    {"method=gear reltol=1e-3 trtol=7" "method=gear reltol=1e-4 trtol=7"} {idd_ma 14 18 write_ma 1 4} 1]
lappend read_lines "let sense_mv = sense * 1e3" "if shares_ok and complete" "  echo \"share_min = \$&share\"" \
    "  echo \"sense_mv = \$&sense_mv\"" "else" \
    "  echo \"read: a share of the settled output was not measured, no share figure\"" "end" \
    "let ten_lead_ns = ten_lead * 1e9" "let ten_hold_ns = ten_hold * 1e9" \
    "let nbias_dip_mv = nbias_dip * 1e3" "let nbias_swing_mv = nbias_swing * 1e3" "let settled_pct = settled * 100"
set read_lines [finish $read_lines {bits_ok access_ns split_mv idd_ma write_ma
    ten_lead_ns ten_hold_ns nbias_dip_mv nbias_swing_mv settled_pct}]

# pattern: every word written then read, consecutive words in other rows and columns
set pattern {}
for {set step 0} {$step < 32} {incr step} {
    set word [expr {($step * 9) % 32}]
    lappend pattern [list w $word [expr {($word * 0x4b + 0x36) & 0xff}] 0]
}
for {set step 0} {$step < 32} {incr step} {
    set word [expr {($step * 7 + 5) % 32}]
    lappend pattern [list r $word [expr {($word * 0x4b + 0x36) & 0xff}] 1]
}
set pattern_lines [deck "biorix pattern: all 32 words written and read back" $pattern \
    "method=trap reltol=1e-3 trtol=12 rshunt=1e12 gmin=1e-10 klu" \
    {"method=gear reltol=1e-3 trtol=7" "method=gear reltol=1e-4 trtol=7"} {}]
set pattern_lines [finish $pattern_lines {bits_ok split_mv}]

# model_read: the shortest whole-macro read for the model's access time.
# Words 0 and 31 and the output latches start with complementary data, so
# both reads flip every q bit. The first edge comes at 4 ns, since the
# operating point already holds the bias and the precharged bitlines.
set first_edge 4.0
set model_read {{r 0 0x55 2} {r 31 0xaa 2}}
# Gmin stepping comes first. With the drawn array source stepping alone failed
# at ss_cold, and ngspice's transient start that followed dropped the cells'
# .ic, so the read returned the wrong words (doc/failures.rst).
set model_read_lines [deck "biorix model_read: access over two reads of words 0 and 31, for the model" $model_read \
    "method=trap reltol=1e-3 trtol=12 rshunt=1e12 gmin=1e-10 klu" \
    {"method=gear reltol=1e-3 trtol=7" "method=gear reltol=1e-4 trtol=7"} {} 0 {0 0x55 31 0xaa} 0xaa]
set model_read_lines [finish $model_read_lines {bits_ok access_ns split_mv}]
set first_edge 10.0

# piecewise-linear drive from changes {time level}, the first from the start
proc pwl_at {changes} {
    set drive {{level} {expr {$level ? "{vdd}" : 0}}}
    set previous [lindex $changes 0 1]
    set points [list 0 [apply $drive $previous]]
    foreach change [lrange $changes 1 end] {
        lassign $change time level
        if {$level != $previous} {
            lappend points [format %.2fn $time] [apply $drive $previous] \
                [format %.2fn [expr {$time + $::edge}]] [apply $drive $level]
            set previous $level
        }
    }
    return "pwl([join $points { }])"
}

# A deck on a timeline: cycles are {edge ce we word data}, the clock rising at
# edge (ns) and the inputs taking the cycle's values half a period before it.
# The clock stays low between edges more than a period apart. sleep is a list
# of changes {time level}.
proc timed_deck {title cycles sleep stop options retries contents saved} {
    set lines [list $title "* generated by scripts/gen_benches.tcl" "" ".options $options" "" \
        ".include spice/biorix.sp" ".csparam vddc={vdd}" ".param margin=0" "" \
        "* supplies, the macro's own and the drivers'" "vdd vdd 0 {vdd}" "vdrive vdrive 0 {vdd}" ""]

    set clock {0 0}
    set inputs [dict create]
    foreach cycle $cycles {
        lassign $cycle edge ce we word value
        lappend clock [format %.2fn $edge] 0 [format %.2fn [expr {$edge + $::edge}]] "{vdd}" \
            [format %.2fn [expr {$edge + $::period / 2}]] "{vdd}" \
            [format %.2fn [expr {$edge + $::period / 2 + $::edge}]] 0
        set change [expr {$edge - $::period / 2}]
        set levels [list ce $ce we $we]
        foreach bit {0 1 2 3 4} level [word_bits $word] {
            lappend levels a$bit $level
        }
        for {set bit 0} {$bit < 8} {incr bit} {
            lappend levels d$bit [expr {($value >> $bit) & 1}]
        }
        foreach {pin level} $levels {
            dict lappend inputs $pin [list $change $level]
        }
    }
    lappend lines "* clock and inputs through kit buffers, 100 ps edges" \
        "vclk clk_source 0 pwl([join $clock { }])" \
        "xbuffer_clk clk clk_source vdrive 0 sg13g2_buf_4"
    dict for {pin changes} $inputs {
        lappend lines "v$pin ${pin}_source 0 [pwl_at $changes]" \
            "xbuffer_$pin $pin ${pin}_source vdrive 0 sg13g2_buf_1"
    }
    lappend lines "vmargin margin_source 0 {margin*vdd}" \
        "xbuffer_margin margin margin_source vdrive 0 sg13g2_buf_1" \
        "vsleep sleep_source 0 [pwl_at $sleep]" \
        "xbuffer_sleep sleep sleep_source vdrive 0 sg13g2_buf_1" ""

    # The output latches start from the operating point, and the first read
    # sets them. signoff gives the extracted row's nets their flat names only
    # in a cell that the deck instances itself, so an .ic on
    # xdut.xsense.xamp0.held voids the run.
    lappend lines {*}[start_lines $contents {}]
    lappend lines "xdut clk ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7" \
        "+ q0 q1 q2 q3 q4 q5 q6 q7 margin sleep vdd 0 biorix" ""
    lappend lines {*}[output_loads]
    lappend lines ".save [join $saved { }]" {*}[run_lines $stop $retries]
    lappend lines "let half = 0.5 * vddc" "let low = 0.1 * vddc" "let high = 0.9 * vddc" ""
}

# power: one read, deselected cycles (CE low), the clock stopped, then SLEEP.
# The read ahead of them shows a deselected cycle after a read staying quiet.
# Gmin stepping comes first, as in model_read: at ss_cold source stepping
# alone failed with the drawn array.
set power {{4 1 0 0 0}}
foreach rise {14 24 34 44 54 64} {
    lappend power [list $rise 0 0 0 0]
}
set power_lines [timed_deck "biorix power: supply current deselected, idle and asleep" $power \
    {{0 0} {100 1}} 135 "method=trap reltol=1e-3 trtol=12 rshunt=1e12 gmin=1e-10 klu" \
    {"method=gear reltol=1e-3 trtol=7" "method=gear reltol=1e-4 trtol=7"} {} \
    {v(xdut.pre_b) v(xdut.ten) v(xdut.sae) v(xdut.xtiming.rwl) v(xdut.xtiming.rbl) i(vdd)}]
lappend power_lines "* deselected cycles after the first, the clock stopped low, then asleep" \
    "meas tran deselect avg i(vdd) from=24n to=64n" \
    "meas tran idle avg i(vdd) from=80n to=100n" \
    "meas tran asleep avg i(vdd) from=115n to=135n" \
    "let deselect_ua = -deselect * 1e6" "let idle_ua = -idle * 1e6" "let sleep_ua = -asleep * 1e6" "" \
    "* precharge on, replica word line and column, tails and sense enable still" \
    "meas tran pre_b_max max v(xdut.pre_b) from=14n to=74n" \
    "meas tran ten_max max v(xdut.ten) from=14n to=74n" \
    "meas tran sae_max max v(xdut.sae) from=14n to=74n" \
    "meas tran rwl_max max v(xdut.xtiming.rwl) from=14n to=74n" \
    "meas tran rbl_min min v(xdut.xtiming.rbl) from=14n to=74n" \
    "let deselect_quiet = (pre_b_max lt low) * (ten_max lt low) * (sae_max lt low) * (rwl_max lt low) * (rbl_min gt high)" \
    "let pre_b_max_mv = pre_b_max * 1e3" "let ten_max_mv = ten_max * 1e3" \
    "let rwl_max_mv = rwl_max * 1e3" "let rbl_drop_mv = (vddc - rbl_min) * 1e3"
set power_lines [finish $power_lines {deselect_ua idle_ua sleep_ua deselect_quiet pre_b_max_mv ten_max_mv rwl_max_mv rbl_drop_mv}]

# sleep_read: four words written (both values in both columns, four rows), one
# read, then SLEEP for four clocks while the inputs try writes and reads.
# SLEEP falls 1.0 us, the stated wake-up time, before the first read back.
set written {0 0x55 3 0xaa 28 0xaa 31 0x55}
set sleep_read {}
set rise 4
foreach {word value} $written {
    lappend sleep_read [list $rise 1 1 $word $value]
    incr rise 10
}
lappend sleep_read [list $rise 1 0 31 0x55]
set held_from [expr {$rise + 6}]
set sleep_from [expr {$rise + 7.5}]
foreach {we word value} {1 0 0xaa 0 3 0x00 1 3 0x55 0 28 0x00} {
    incr rise 10
    lappend sleep_read [list $rise 1 $we $word $value]
}
set wake [expr {$rise + 7.5}]
set rise [expr {$wake + 1000}]
set first_read $rise
set samples {}
foreach {word value} {3 0xaa 0 0x55 28 0xaa 31 0x55} {
    lappend sleep_read [list $rise 1 0 $word $value]
    lappend samples [expr {$rise + $period - 0.2}] $value
    set rise [expr {$rise + $period}]
}
set saved {v(xdut.nbias)}
for {set bit 0} {$bit < 8} {incr bit} {
    lappend saved v(q$bit)
}
set sleep_read_lines [timed_deck "biorix sleep_read: words written, SLEEP with the inputs toggling, then read back after the wake-up time" \
    $sleep_read [list {0 0} [list $sleep_from 1] [list $wake 0]] [expr {$rise + 1.0}] \
    "method=trap reltol=1e-3 trtol=12 rshunt=1e12 gmin=1e-10 klu gminsteps=0" \
    {"method=gear reltol=1e-3 trtol=7" "method=gear reltol=1e-4 trtol=7"} {} $saved]
lappend sleep_read_lines "* q holds 0x55, read before SLEEP, until the first read after it" "let q_held = 1"
for {set bit 0} {$bit < 8} {incr bit} {
    if {(0x55 >> $bit) & 1} {
        lappend sleep_read_lines "meas tran held$bit min v(q$bit) from=[format %.2fn $held_from] to=[format %.2fn $first_read]" \
            "let q_held = q_held * (held$bit gt high)"
    } else {
        lappend sleep_read_lines "meas tran held$bit max v(q$bit) from=[format %.2fn $held_from] to=[format %.2fn $first_read]" \
            "let q_held = q_held * (held$bit lt low)"
    }
}
lappend sleep_read_lines "" "* reads after waking" "let bits_ok = 0"
set index 0
foreach {time value} $samples {
    for {set bit 0} {$bit < 8} {incr bit} {
        set name r${index}b$bit
        lappend sleep_read_lines "meas tran q_$name find v(q$bit) at=[format %.2fn $time]"
        if {($value >> $bit) & 1} {
            lappend sleep_read_lines "let bits_ok = bits_ok + (q_$name gt high)"
        } else {
            lappend sleep_read_lines "let bits_ok = bits_ok + (q_$name lt low)"
        }
    }
    incr index
}
lappend sleep_read_lines "" "* bias at the first read after waking against its value before SLEEP" \
    "meas tran nbias_awake find v(xdut.nbias) at=[format %.2fn [expr {$sleep_from - 1.0}]]" \
    "meas tran nbias_woken find v(xdut.nbias) at=[format %.2fn $first_read]" \
    "let nbias_wake_mv = (nbias_woken - nbias_awake) * 1e3"
set sleep_read_lines [finish $sleep_read_lines {bits_ok q_held nbias_wake_mv}]

# model_row: all eight amplifiers of the drawn row at the read's own timing,
# each searched for the static voltage, in series with its falling data line,
# at which its read turns. Even amplifiers read 0 (dl falls), odd ones read 1.
set row_lines [list "biorix model_row: sensing margin of each amplifier of the row under the read's own timing" \
    "* generated by scripts/gen_benches.tcl" ".csparam vddc={vdd}" ".include benches/row_nodeset.inc" "" \
    "* KLU halves the cost once the guesses spare gmin stepping" ".options klu" "" \
    "vdd vdd 0 {vdd}" "vdrive vdrive 0 {vdd}" "" \
    "* the read's data line falls from ramp_start at the slice's own rate" \
    "vramp ramp_source 0 pwl(0 {vdd} {ramp_start} {vdd} {read_stop} {vdd-fall*(read_stop-ramp_start)})" \
    "vstatic static_source 0 {vdd}" ""]
lappend row_lines "* each line through a kit resistor into 50 fF; vsearch raises the falling line"
set ports_dl {}
set ports_dlb {}
for {set amp 0} {$amp < 8} {incr amp} {
    lappend row_lines "vsearch$amp shifted$amp ramp_source 0" \
        "xrfall$amp shifted$amp fall$amp 0 rppd w=1u l=10u" "cfall$amp fall$amp 0 50f" \
        "xrheld$amp static_source held$amp 0 rppd w=1u l=10u" "cheld$amp held$amp 0 50f"
    if {$amp % 2 == 0} {
        lappend ports_dl fall$amp
        lappend ports_dlb held$amp
    } else {
        lappend ports_dl held$amp
        lappend ports_dlb fall$amp
    }
}
lappend row_lines "" "xrow [join $ports_dl { }]" "+ [join $ports_dlb { }] sae vdd margin 0" \
    "+ q0 q1 q2 q3 q4 q5 q6 q7 vop0 vop1 vop2 vop3 vop4 vop5 vop6 vop7" \
    "+ von0 von1 von2 von3 von4 von5 von6 von7 nbias vdd vdd 0 sense_row" "" \
    "* sense enable through the kit buffer that matches the timing block's driver" \
    "vsae sae_source 0 pwl(0 0 {sae_edge} 0 {sae_edge+0.1n} {vdd})" \
    "xbuffer_sae sae sae_source vdrive 0 sg13g2_buf_8" \
    "vmargin margin_source 0 {margin*vdd}" \
    "xbuffer_margin margin margin_source vdrive 0 sg13g2_buf_1" "" \
    "* outputs as in the macro: a kit inverter and 10 fF of wire"
for {set amp 0} {$amp < 8} {incr amp} {
    lappend row_lines "xload$amp load$amp q$amp vdrive 0 sg13g2_inv_1" "cq$amp q$amp 0 10f"
}
# Every read flips q, as in the timed reads of the whole-macro testbenches.
# The output latch's state moved a sampled amplifier's margin by up to 10 mV,
# and left to the operating point it took either state.
set starts {}
for {set amp 0} {$amp < 8} {incr amp} {
    lappend starts {*}[latch_ic xrow.xamp$amp.held xrow.xamp$amp.heldb [expr {$amp % 2 == 0}]]
}
lappend row_lines "" "* q starts opposite to the value read" ".ic [join $starts { }]"
set saved {v(sae) v(fall0) v(held0)}
for {set amp 0} {$amp < 8} {incr amp} {
    lappend saved v(vop$amp) v(von$amp) v(xrow.xamp$amp.outp) v(xrow.xamp$amp.outm)
}
lappend row_lines "" ".save [join $saved { }]" "" ".control" "let half = 0.5 * vddc"

# Calibration: one read without search moves the sense-enable edge and the
# ramp so that sense enable and the split there are the slice's own. The
# sampled runs take the nominal run's result instead (calibrate 0).
lappend row_lines "" "* calibration read, then the edge and the ramp moved onto the targets" \
    "let sae_cross = -1" "let split_cal = -1" "let calibrated = 1" \
    "let sae_edge_new = sae_edge_value" "let ramp_start_new = ramp_start_value" \
    "let balance_time = 0.3 * ramp_start_value" \
    "if calibrate_value" \
    "  tran 50p \$&read_stop_value" \
    "  meas tran sae_cross when v(sae)=\$&half rise=1" \
    "  let line_split = v(held0) - v(fall0)" \
    "  meas tran split_cal find line_split at=\$&sae_target_value" \
    "  let calibrated = (sae_cross gt 0) * (split_cal gt 0)" \
    "  let sae_edge_new = sae_edge_value + sae_target_value - sae_cross" \
    "  let ramp_start_new = ramp_start_value - (split_target_value - split_cal) / fall_value" \
    "  let calibrated = calibrated * (ramp_start_new gt 0.05e-9) * (sae_edge_new gt 0.05e-9)" \
    "  destroy all" \
    "  alterparam sae_edge = \$&sae_edge_new" "  alterparam ramp_start = \$&ramp_start_new" \
    "  if calibrated" "    echo \"sae_edge = \$&sae_edge_new\"" "    echo \"ramp_start = \$&ramp_start_new\"" "  end" \
    "end"

set state {search 0 last_search 0 last_strength 0 right 0 right_strength 0 right_weight 0 have_right 0
    wrong 0 wrong_strength 0 wrong_weight 0 have_wrong 0 side 0 output_first 0 strength 0}
set search_lines [list "* search state of each amplifier"]
for {set amp 0} {$amp < 8} {incr amp} {
    foreach {name value} $state {
        lappend search_lines "let ${name}$amp = $value"
    }
}
lappend search_lines "if \$state eq 0"
for {set amp 0} {$amp < 8} {incr amp} {
    lappend search_lines "  let search$amp = start_low${amp}_value"
}
lappend search_lines "else"
for {set amp 0} {$amp < 8} {incr amp} {
    lappend search_lines "  let search$amp = start_high${amp}_value"
}
lappend search_lines "end"
lappend search_lines "let run = 0" "let split_sae = -1" "let drop_balance = -1" "let valid = calibrated"
lappend search_lines "" \
    "* Decision strength: the latch outputs' gap where the first falls through half" \
    "* the supply, positive for a right read and falling with the search source." \
    "* The nominal run reads at zero, then at 1.1 times the preamplifier's output at" \
    "* sense enable (step 0), the sampled runs at the nominal margin, then one step" \
    "* toward the zero; then secant or regula falsi (Illinois) steps." \
    "while valid and (run lt reads_value)"
for {set amp 0} {$amp < 8} {incr amp} {
    lappend search_lines "  alter vsearch$amp dc = \$&search$amp"
}
lappend search_lines "  tran 50p \$&read_stop_value"
for {set amp 0} {$amp < 8} {incr amp} {
    set outp v(xrow.xamp$amp.outp)
    set outm v(xrow.xamp$amp.outm)
    # a right read of 0 drops outp first, of 1 outm
    if {$amp % 2 == 0} {
        set gap "$outm - $outp"
        set output "v(von$amp) - v(vop$amp)"
    } else {
        set gap "$outp - $outm"
        set output "v(vop$amp) - v(von$amp)"
    }
    lappend search_lines "  let gap = $gap" "  let cross_p = 10" "  let cross_m = 10" \
        "  let strength_p = 10" "  let strength_m = 10" \
        "  meas tran cross_p when $outp=\$&half fall=1" \
        "  meas tran cross_m when $outm=\$&half fall=1" \
        "  meas tran strength_p find gap when $outp=\$&half fall=1" \
        "  meas tran strength_m find gap when $outm=\$&half fall=1" \
        "  let valid = valid and (((cross_p gt 0) and (cross_p lt 5)) or ((cross_m gt 0) and (cross_m lt 5)))" \
        "  let strength$amp = strength_p * (cross_p le cross_m) + strength_m * (cross_m lt cross_p)" \
        "  if run eq 0" "    let output = $output" "    let output_sae = 10" \
        "    meas tran output_sae find output when v(sae)=\$&half rise=1" \
        "    let output_first$amp = output_sae" \
        "    let valid = valid and (((output_sae gt 0) and (output_sae lt 5)) or (step_value gt 0))" "  end"
}
lappend search_lines "  if run eq 0" "    let line_split = v(held0) - v(fall0)" \
    "    meas tran split_sae find line_split when v(sae)=\$&half rise=1" \
    "    let drop = 0 * v(vop0)"
for {set amp 0} {$amp < 8} {incr amp} {
    lappend search_lines "    let drop = drop + (vddc - v(vop$amp)) / 8"
}
lappend search_lines "    meas tran drop_balance find drop at=\$&balance_time" \
    "    let valid = valid and (split_sae gt 0) and (drop_balance gt 0)" "  end" "  destroy all"
for {set amp 0} {$amp < 8} {incr amp} {
    set body {
  if strength@ gt 0
    let right@ = search@
    let right_strength@ = strength@
    let right_weight@ = strength@
    let have_right@ = 1
    if side@ eq 1
      let wrong_weight@ = wrong_weight@ / 2
    end
    let side@ = 1
  else
    let wrong@ = search@
    let wrong_strength@ = strength@
    let wrong_weight@ = strength@
    let have_wrong@ = 1
    if side@ eq -1
      let right_weight@ = right_weight@ / 2
    end
    let side@ = -1
  end
  if have_right@ and have_wrong@
    let next = right@ + (wrong@ - right@) * right_weight@ / (right_weight@ - wrong_weight@)
  else
    if run eq 0
      let next = 1.1 * output_first@ * (step_value eq 0)
      let next = next + (search@ + step_value * ((strength@ gt 0) - (strength@ le 0))) * (step_value gt 0)
    else
      let slope = (strength@ - last_strength@) / (search@ - last_search@)
      let valid = valid and (slope lt 0)
      let next = search@ - strength@ / (slope - 1e-3 * (slope ge 0))
    end
  end
  let last_search@ = search@
  let last_strength@ = strength@
  let search@ = next}
    lappend search_lines "  * amplifier $amp" {*}[split [string trim [string map [list @ $amp] $body] \n] \n]
}
lappend search_lines "  let run = run + 1" "end" "" \
    "* each margin is the zero of the strength between its last right and wrong reads" \
    "let bracketed = 1"
for {set amp 0} {$amp < 8} {incr amp} {
    lappend search_lines "let bracketed = bracketed and have_right$amp and have_wrong$amp"
}
lappend search_lines "if valid and bracketed"
for {set amp 0} {$amp < 8} {incr amp} {
    lappend search_lines "  let margin$amp = 1000 * (right$amp + (wrong$amp - right$amp) * right_strength$amp / (right_strength$amp - wrong_strength$amp))" \
        "  echo \"amp${amp}_margin\$state = \$&margin$amp\""
}
lappend search_lines "  let split_mv = 1000 * split_sae" "  let drop_mv = 1000 * drop_balance" \
    "  echo \"split_margin\$state = \$&split_mv\"" "  echo \"load_drop_margin\$state = \$&drop_mv\"" \
    "else" "  echo \"model_row: a read did not decide, or the reads did not bracket a margin, no figures\"" \
    "end"

# both MARGIN states in one run, on the same mismatch sample
lappend row_lines "" "foreach state 0 1" "  alterparam margin = \$state" "  reset"
foreach line $search_lines {
    lappend row_lines [expr {$line eq "" ? "" : "  $line"}]
}
lappend row_lines "end" ".endc" ".end"

# Operating-point guesses for a sense-amplifier row named xrow, idle with sense
# enable low, at tt. Without them every operating point of the extracted row
# went through gmin stepping, about three times the cost of the transient after it.
set nodeset_lines [list "* operating-point guesses for the row xrow, idle at tt" \
    "* generated by scripts/gen_benches.tcl"]
# Only nets of the latch and the output latch are named: the extraction of a
# layout fault may name the margin switch's nets otherwise, and a guess on a
# missing net voids the run.
set idle {
    common 0.75 sa_common {vdd-0.19} sa_p {vdd} sa_n {vdd} outp {vdd} outm {vdd}
    set 0 reset 0 set_mid {vdd} reset_mid {vdd} held {vdd} heldb 0
}
for {set amp 0} {$amp < 8} {incr amp} {
    set guesses {}
    foreach {net value} $idle {
        lappend guesses "v(xrow.xamp$amp.$net)=[guess $value]"
    }
    lappend nodeset_lines ".nodeset [join $guesses { }]"
}
lappend nodeset_lines ".nodeset v(nbias)=0.40 v(xrow.xbias.pg)={vdd-0.46} v(xrow.xbias.nc)=0.45 v(xrow.xbias.n1)=0.21\
 v(xrow.xbias.d3)=0.22 v(xrow.xbias.vr)=0.04 v(xrow.xbias.vg)=0.38 v(xrow.xbias.st)={vdd-0.03}"

# Operating-point guesses for the column slice of benches/sensemc.sp, idle
# before its clock edge, rounded from the slice's operating point at ff_hot,
# -40 C. Without them each read's operating point fell back to gmin stepping.
# Nets driven by a source alone are left out, because KLU refuses a guess there.
# The tails are off before the edge, so the slice's guesses for the pairs' common
# nodes replace the row's, which are taken with the tails running.
set slice_idle {
    bl {vdd} bl_odd {vdd} blb {vdd} blb_odd {vdd} clk 0 clki 0 dl {vdd}
    dl_other {vdd} dl_sense {vdd} dlb {vdd} load_q 0 nbias 0.38 pre_b 0
    q {vdd} q0 {vdd} q1 {vdd} q2 {vdd} q4 {vdd} q5 {vdd} q6 {vdd} q7 {vdd} sae 0
    select {vdd} select_b 0 ten 0 tied_high {vdd} tied_low 0 von {vdd} von0 {vdd}
    von1 {vdd} von2 {vdd} von4 {vdd} von5 {vdd} von6 {vdd} von7 {vdd} vop {vdd}
    vop0 {vdd} vop1 {vdd} vop2 {vdd} vop4 {vdd} vop5 {vdd} vop6 {vdd} vop7 {vdd}
    weq 0 wl 0 wlen 0 xbuffer_clk.net1 {vdd} xbuffer_high.net1 0
    xbuffer_low.net1 {vdd} xbuffer_select.net1 0
    xbuffer_select_b.net1 {vdd} xcolumn.d_master_b {vdd} xcolumn.dq 0
    xcolumn.dqb {vdd} xcolumn.one_stack {vdd-0.04} xcolumn.write_one 0
    xcolumn.write_zero 0 xcolumn.xflop.cn {vdd} xcolumn.xflop.cp 0
    xcolumn.xflop.m1 0 xcolumn.xflop.m3 0 xcolumn.xflop.s1 {vdd} xcolumn.xflop.s2 0
    xcolumn.xflop.s3 {vdd} xcolumn.zero_stack 0.21 xdriver.mid1 0 xdriver.mid2 0
    xdriver.wl_n {vdd} xtiming.awake {vdd} xtiming.ce_master_b 0 xtiming.ceq 0
    xtiming.ceq_b {vdd} xtiming.clk_n {vdd} xtiming.clki_late 0
    xtiming.clock_stack 0 xtiming.decided 0 xtiming.decided1 0
    xtiming.decided2 {vdd} xtiming.delay1 {vdd} xtiming.delay2 0
    xtiming.delay3 {vdd} xtiming.done 0 xtiming.done_mid {vdd} xtiming.en_mid1 0.17
    xtiming.en_mid2 0.60 xtiming.en_mid3 0.60 xtiming.pre_mid {vdd}
    xtiming.pre_n {vdd} xtiming.pre_stack 0 xtiming.rbl {vdd} xtiming.rblb {vdd}
    xtiming.rc_latch_drain {vdd} xtiming.rc_late {vdd} xtiming.rc_node 0
    xtiming.rcommon {vdd-0.07} xtiming.rdl {vdd} xtiming.rdlb {vdd}
    xtiming.read_mid1 {vdd-0.17} xtiming.read_mid2 {vdd-0.19} xtiming.read_n {vdd}
    xtiming.reading {vdd} xtiming.rtail 0 xtiming.rvon {vdd} xtiming.rvop {vdd}
    xtiming.rwl 0 xtiming.sae_mid {vdd} xtiming.sae_n {vdd} xtiming.selected {vdd}
    xtiming.ten_mid {vdd} xtiming.we_master_b {vdd} xtiming.weq_b {vdd}
    xtiming.wlen_n {vdd} xtiming.writing 0 xtiming.xcell0.q 0 xtiming.xcell1.q 0
    xtiming.xcell10.q 0 xtiming.xcell10.qb {vdd} xtiming.xcell11.q 0
    xtiming.xcell11.qb {vdd} xtiming.xcell12.q 0 xtiming.xcell12.qb {vdd}
    xtiming.xcell13.q 0 xtiming.xcell13.qb {vdd} xtiming.xcell14.q 0
    xtiming.xcell14.qb {vdd} xtiming.xcell15.q 0 xtiming.xcell15.qb {vdd}
    xtiming.xcell2.q 0 xtiming.xcell3.q 0 xtiming.xcell4.q 0 xtiming.xcell5.q 0
    xtiming.xcell6.q 0 xtiming.xcell7.q 0 xtiming.xcell8.q 0 xtiming.xcell9.q 0
    xtiming.xflop_ce.cn {vdd} xtiming.xflop_ce.cp 0 xtiming.xflop_ce.m1 {vdd}
    xtiming.xflop_ce.m3 {vdd} xtiming.xflop_ce.s1 {vdd} xtiming.xflop_ce.s2 0
    xtiming.xflop_ce.s3 {vdd} xtiming.xflop_we.cn {vdd} xtiming.xflop_we.cp 0
    xtiming.xflop_we.m1 0 xtiming.xflop_we.m3 0 xtiming.xflop_we.s1 {vdd}
    xtiming.xflop_we.s2 0 xtiming.xflop_we.s3 {vdd} xtiming.xrc_cap.1 0
    xtiming.xrrow.mid1 0 xtiming.xrrow.mid2 0 xtiming.xrrow.wl_n {vdd}
    xrow.xamp0.common {vdd-0.09} xrow.xamp1.common {vdd-0.09} xrow.xamp2.common {vdd-0.09}
    xrow.xamp3.common {vdd-0.09} xrow.xamp4.common {vdd-0.09} xrow.xamp5.common {vdd-0.09}
    xrow.xamp6.common {vdd-0.09} xrow.xamp7.common {vdd-0.09}
}
set slice_lines [list "* operating-point guesses for the column slice, idle" \
    "* generated by scripts/gen_benches.tcl"]
foreach {net value} $slice_idle {
    lappend slice_lines ".nodeset v($net)=[guess $value]"
}

set folder [expr {$argc > 0 ? [lindex $argv 0] : [file join [file dirname [info script]] .. benches]}]
foreach {name lines} [list read.sp $read_lines pattern.sp $pattern_lines row_nodeset.inc $nodeset_lines \
        slice_nodeset.inc $slice_lines model_read.sp $model_read_lines model_row.sp $row_lines \
        power.sp $power_lines sleep_read.sp $sleep_read_lines] {
    set channel [open [file join $folder $name] w]
    puts $channel [join $lines \n]
    close $channel
}
