package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]

proc case {name} {
    file join $::root tests cases $name
}

proc text {name} {
    set channel [open [case $name] r]
    set content [read $channel]
    close $channel
    return $content
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# figures of a run
test model-figures-1 {named figures in the asked order, other lines left alone} -body {
    figures [text model_row.log] {amp1_margin0 amp0_margin0 load_drop_margin0} row
} -result {93.3562 96.147 170.69}

test model-figures-2 {a missing figure fails} -body {
    figures [text model_row.log] {amp2_margin0} row
} -returnCodes error -result {row: no figure amp2_margin0}

test model-figures-3 {a figure printed twice fails} -body {
    figures [text model_row_twice.log] {amp0_margin0} row
} -returnCodes error -result {row: figure amp0_margin0 printed twice}

test model-figures-4 {a garbled number fails} -body {
    figures [text model_row_garbled.log] {amp0_margin0} row
} -returnCodes error -match glob -result {row: figure amp0_margin0 is not a number*}

test model-figures-5 {nan fails} -body {
    figures [text model_row_garbled.log] {amp1_margin0} row
} -returnCodes error -match glob -result {row: figure amp1_margin0 is not a number*}

test model-figures-6 {a missing log fails} -body {
    text model_no_such.log
} -returnCodes error -match glob -result {couldn't open*}

# block netlist
test model-unique-1 {the first definition of a repeated subcircuit is kept, in any case} -body {
    set kept [unique_subcircuits [text model_netlist.spice]]
    list [regexp -all -nocase {\.subckt dff } $kept] [string match *w=1u* $kept] [string match *w=2u* $kept] \
        [string match *row_decoder* $kept]
} -result {1 1 0 1}

# mismatch header
test model-header-1 {mismatch sections of the same corner, diodes kept, seed set} -body {
    set header [mismatch_header [text model_header.spice] 102]
    list [string match "*cornerMOSlv.lib mos_ss_mismatch\n*" $header] \
        [string match "*cornerRES.lib res_wcs_mismatch\n*" $header] \
        [string match "*cornerDIO.lib dio_ss\n*" $header] \
        [string match "*.option seed=102 method=gear reltol=1e-4\n*" $header]
} -result {1 1 1 1}

test model-header-2 {a header with no model section fails} -body {
    mismatch_header [text model_header_garbled.spice] 5
} -returnCodes error -result {header: no model section or seed to change}

# extracted names of the drawn row
test model-names-1 {amplifier and bias nets of the row, in benches and in the macro} -body {
    extracted_names "v(xrow.xamp3.outp) v(xrow.xbias.pg) v(xdut.xsense.xamp7.held) v(xtiming.rwl)"
} -result {v(xrow.xamp3_outp) v(xrow.xbias_pg) v(xdut.xsense.xamp7_held) v(xtiming.rwl)}

# cell nets of the array, extracted names back to the schematic's
test model-names-2 {both nets of a cell, other nets and longer names left alone} -body {
    schematic_array_names ".ic v(xdut.xarray.xcell_3_12_q)=0 v(xdut.xarray.xcell_3_12_qb)=1.2 v(xdut.xarray.xcell_0_0_qbx) v(xarray.xcell_1_1_q)"
} -result {.ic v(xdut.xarray.xcell_3_12.q)=0 v(xdut.xarray.xcell_3_12.qb)=1.2 v(xdut.xarray.xcell_0_0_qbx) v(xarray.xcell_1_1_q)}

# a start or guess on a missing net
test model-nodes-1 {a clean log is returned as it is} -body {
    known_nodes read "access_ns = 2.3\nbits_ok = 16\n" read.log
} -result "access_ns = 2.3\nbits_ok = 16\n"

test model-nodes-2 {a start on a missing net fails} -body {
    known_nodes read "Warning : IC on non-existent node - xdut.xarray.xcell_0_0_q, ignored\naccess_ns = 2.3\n" read.log
} -returnCodes error -result {read: Warning : IC on non-existent node - xdut.xarray.xcell_0_0_q, ignored, see read.log}

test model-nodes-3 {a guess on a missing net fails} -body {
    known_nodes row "bits_ok = 16\nWarning : Nodeset on non-existent node - xrow.xamp0.outp, ignored\n" row.log
} -returnCodes error -result {row: Warning : Nodeset on non-existent node - xrow.xamp0.outp, ignored, see row.log}

# statistics
test model-statistics-1 {mean and sample deviation of a known set} -body {
    lassign [statistics {2 4 4 4 5 5 7 9}] mean sigma
    list [near $mean 5.0 1e-12] [near $sigma 2.13809 1e-5]
} -result {1 1}

test model-statistics-2 {one value fails} -body {
    statistics {3}
} -returnCodes error -result {statistics: fewer than two values}

# Sensing: nominal margins 50 (read 0) and 40 (read 1) mV hold 45 mV of a
# 150 mV split, so the transfer is 0.3. A sample that reads 0 with 40 mV of
# margin has +5 mV of offset (favouring 1); one that reads 1 with 40 mV, -5 mV.
test model-sensing-1 {transfer and signed offsets} -body {
    lassign [sensing {50 40 50 40} {40 40 45 50 50 45 55 35} 150.0] transfer mean sigma offsets
    list [near $transfer 0.3 1e-12] $offsets
} -result {1 {5.0 -5.0 0.0 5.0 -5.0 0.0 -10.0 -10.0}}

test model-sensing-2 {offset statistics of the samples} -body {
    lassign [sensing {50 40 50 40} {40 40 45 50 50 45 55 35} 150.0] transfer mean sigma
    list [near $mean -2.5 1e-9] [near $sigma 5.97614 1e-5]
} -result {1 1}

test model-sensing-3 {a stronger amplifier on the side read as 1 gives the opposite sign} -body {
    lassign [sensing {50 40} {45 45 45 45} 150.0] transfer mean sigma offsets
    set offsets
} -result {0.0 0.0 0.0 0.0}

test model-sensing-4 {a nominal run that holds no margin fails} -body {
    sensing {-5 -5} {1 2 3 4} 150.0
} -returnCodes error -match glob -result {sensing: the nominal amplifiers hold no margin*}

test model-sensing-5 {a split that is not positive fails} -body {
    sensing {50 40} {1 2} 0
} -returnCodes error -result {sensing: split 0 mV is not positive}

# access error
test model-access-1 {a model 5 % slow} -body {
    near [access_error 2.1 2.0] 5.0 1e-9
} -result 1

test model-access-2 {a model 5 % fast has the other sign} -body {
    near [access_error 1.9 2.0] -5.0 1e-9
} -result 1

test model-access-3 {swapped arguments change the figure} -body {
    near [access_error 2.0 2.1] -4.7619 1e-4
} -result 1

test model-access-4 {a missing transistor access fails} -body {
    access_error 2.0 0
} -returnCodes error -match glob -result {access_error: access times must be positive*}


# operating-point guesses for the sampled row runs
test model-guesses-1 {guesses move from the first point of each MARGIN state; sources left out} -body {
    split [guesses [text model_op.log] 4] \n
} -result {{.nodeset v(fall0)={1.2 + margin * (0.0)}} {.nodeset v(xrow.xamp0_common)={0.75 + margin * (0.040000000000000036)}}}

test model-guesses-2 {a log with too few operating points fails} -body {
    guesses [text model_op_short.log] 4
} -returnCodes error -result {guesses: 2 operating points, not the 9 of a nominal row run}

test model-guesses-3 {the first point with MARGIN high follows the reads with it low} -body {
    guesses [text model_op.log] 3
} -returnCodes error -result {guesses: 9 operating points, not the 7 of a nominal row run}

# run deck
test model-compose-1 {title, header, netlist, parameters, then the body with extracted names} -body {
    set deck [split [compose [case model_deck.sp] "* header" /run/blocks.spice {sae_edge 1e-9}] \n]
    list [lindex $deck 0] [lindex $deck 1] [lindex $deck 2] [lindex $deck 3] [lindex $deck 4] \
        [llength [lsearch -all $deck {.nodeset v(xrow.xamp0_common)=*}]] \
        [lsearch -inline $deck {.include */spice/biorix.sp}] [lsearch -inline $deck {.save *}]
} -match glob -result {{biorix test deck} {* header} {.include /run/blocks.spice} {.param sae_edge=1e-9} {.csparam sae_edge_value={sae_edge}} 1 {.include /*/spice/biorix.sp} {.save v(xrow.xamp3_outp)}}

test model-compose-2 {a missing deck fails} -body {
    compose [case model_no_such.sp] "* header" /run/blocks.spice {}
} -returnCodes error -match glob -result {couldn't open*}


# The model's March testbench in Icarus: an amplifier that favours 1 reads
# every stored 0 wrong, so all 256 bits fail; one that favours 0 fails the 1s.
proc march {parameters} {
    set build [file join [tcltest::temporaryDirectory] march.vvp]
    exec iverilog -g2012 -o $build [file join $::root model biorix.sv] [file join $::root model march_tb.sv] -s march_tb
    set code [catch {exec vvp -n $build +parameters=[case $parameters]} output]
    file delete $build
    if {$code} {
        error $output
    }
    return $output
}

test model-march-1 {every bit fails in both states when the offset favours 1} -body {
    set output [march model_favours_one.parameters]
    list [regexp -line {^failing_bits_low = 256$} $output] [regexp -line {^failing_bits_high = 256$} $output]
} -result {1 1}

test model-march-2 {only MARGIN high fails when it alone favours 0} -body {
    set output [march model_favours_zero.parameters]
    list [regexp -line {^failing_bits_low = 0$} $output] [regexp -line {^failing_bits_high = 256$} $output]
} -result {1 1}

test model-march-3 {a garbled parameter line fails} -body {
    march model_garbled.parameters
} -returnCodes error -match glob -result {*unread line*}

test model-march-4 {an unknown parameter fails} -body {
    march model_unknown.parameters
} -returnCodes error -match glob -result {*unknown parameter tail_units*}

test model-march-5 {a missing parameter file fails} -body {
    march model_no_such.parameters
} -returnCodes error -match glob -result {*cannot open*}

cleanupTests
