# device       type  w     l     fingers units nets (drain gate source; resistor ends; tap)
set sense_amp_sizes {
    in_dl          nmos  8     0.5   1  4  {von dl common}
    in_dlb         nmos  8     0.5   1  4  {vop dlb common}
    in_dummy       nmos  4     0.5   1  2  {vss vss vss}
    load_p         rppd  1     28    1  4  {vdd vop}
    load_n         rppd  1     28    1  4  {vdd von}
    load_dummy_l   rppd  1     7     1  1  {vss vss}
    load_dummy_r   rppd  1     7     1  1  {vss vss}
    tail_half      nmos  7.5   2     1  3  {tail_half nbias vss}
    tail_margin    nmos  7.5   2     1  3  {tail_margin nbias vss}
    tail_dummy     nmos  10    2     1  4  {vss vss vss}
    switch_half    nmos  2     0.13  1  2  {common ten tail_half}
    switch_margin  nmos  2     0.13  1  2  {common ten_full tail_margin}
    ten_inv_p      pmos  0.5   0.13  1  1  {tenb ten vdd}
    ten_inv_n      nmos  0.3   0.13  1  1  {tenb ten vss}
    full_pa        pmos  1     0.13  1  1  {full_mid tenb vdd}
    full_pb        pmos  1     0.13  1  1  {ten_full margin full_mid}
    full_na        nmos  0.3   0.13  1  1  {ten_full tenb vss}
    full_nb        nmos  0.3   0.13  1  1  {ten_full margin vss}
    sa_tail        nmos  4.5   0.13  1  1  {sa_common sae vss}
    sa_inp         nmos  18    0.3   2  2  {sa_p vop sa_common}
    sa_inn         nmos  18    0.3   2  2  {sa_n von sa_common}
    neutral_p      nmos  13.5  0.13  1  3  {sa_n vop sa_n}
    neutral_n      nmos  13.5  0.13  1  3  {sa_p von sa_p}
    sa_np          nmos  9     0.3   2  1  {outm outp sa_p}
    sa_nn          nmos  9     0.3   2  1  {outp outm sa_n}
    sa_pp          pmos  6     0.3   2  1  {outm outp vdd}
    sa_pn          pmos  6     0.3   2  1  {outp outm vdd}
    pre_outm       pmos  0.5   0.13  1  1  {outm sae vdd}
    pre_outp       pmos  0.5   0.13  1  1  {outp sae vdd}
    pre_p          pmos  0.5   0.13  1  1  {sa_p sae vdd}
    pre_n          pmos  0.5   0.13  1  1  {sa_n sae vdd}
    buffer_m_p     pmos  0.5   0.13  1  1  {set outm vdd}
    buffer_m_n     nmos  0.3   0.13  1  1  {set outm vss}
    buffer_p_p     pmos  0.5   0.13  1  1  {reset outp vdd}
    buffer_p_n     nmos  0.3   0.13  1  1  {reset outp vss}
    set_pa         pmos  1     0.13  1  1  {set_mid set vdd}
    set_pb         pmos  1     0.13  1  1  {heldb held set_mid}
    set_na         nmos  0.3   0.13  1  1  {heldb set vss}
    set_nb         nmos  0.3   0.13  1  1  {heldb held vss}
    reset_pa       pmos  1     0.13  1  1  {reset_mid reset vdd}
    reset_pb       pmos  1     0.13  1  1  {held heldb reset_mid}
    reset_na       nmos  0.3   0.13  1  1  {held reset vss}
    reset_nb       nmos  0.5   0.13  1  1  {held heldb vss}
    out_p          pmos  1     0.13  1  1  {q heldb vdd}
    out_n          nmos  0.5   0.13  1  1  {q heldb vss}
    cap_vop        cap   5.1   5.1   1  1  {vop vss}
    cap_von        cap   5.1   5.1   1  1  {von vss}
    ptap           ptap  0.46  2     1  14 vss
    ntap           ntap  1     2     1  6  vdd
}

# The neutralising devices, whose source and drain are one net, are drawn
# as single-finger units. Magic gives one finger of such a device the net's
# whole Metal1 as junction area and the others none, which the kit's model
# replaces by its default; with identical units it matters not which finger
# that is, and both sides of the latch come out alike

set sense_amp_ports {dl dlb sae nbias ten margin q vop von vdd vss}
set sense_amp_buses {nbias vdd vss}

# rows, bottom first: tail units in two rows, their two switches split
# about the axis, the common-centroid input pair, the interdigitated loads,
# the latch, its pmos, the sr latch with the output inverter, then the
# gate of the margin switch. The latch rows are mirror images about the
# axis with the two sides exchanged, and so are their wires
set sense_amp_rows {
    {ptap.0 tail_dummy.0 tail_half.0 tail_margin.0 tail_half.1 tail_dummy.1 ptap.1}
    {ptap.2 tail_dummy.2 tail_margin.1 tail_half.2 tail_margin.2 tail_dummy.3 ptap.3}
    {ptap.12 switch_half.0 switch_margin.0 switch_margin.1 switch_half.1 ptap.13}
    {in_dummy.0 in_dl.0 in_dlb.0 in_dlb.1 in_dl.1 in_dl.2 in_dlb.2 in_dlb.3 in_dl.3 in_dummy.1}
    {load_dummy_l load_p.0 load_n.0 load_p.1 load_n.1 load_p.2 load_n.2 load_p.3 load_n.3
     load_dummy_r}
    {ptap.4 sa_inp.0 sa_inn.0 sa_tail sa_inp.1 sa_inn.1 ptap.5}
    {ptap.6 neutral_p.0 neutral_p.1 neutral_p.2 sa_np sa_nn neutral_n.0 neutral_n.1 neutral_n.2 ptap.7}
    {ntap.0 pre_p pre_outm sa_pp sa_pn pre_outp pre_n ntap.1}
    {ptap.8 out_n set_nb set_na buffer_m_n buffer_p_n reset_na reset_nb ptap.9}
    {ntap.2 out_p set_pb set_pa buffer_m_p buffer_p_p reset_pa reset_pb ntap.3}
    {ptap.10 ten_inv_n full_na full_nb ptap.11}
    {ntap.4 ten_inv_p full_pa full_pb ntap.5}
}

# the supplies count as a pair, so that their trunks lie mirrored about the
# axis and the trunks of every other pair see the same neighbours; vss also
# shields the tracks of the pairs
set sense_amp_pairs {{vop von} {outm outp} {sa_p sa_n} {set reset} {dl dlb} {held heldb} {vss vdd}}
set sense_amp_axis {sae sa_common}

proc draw_sense_amp {} {
    global sense_amp_sizes sense_amp_rows sense_amp_ports sense_amp_buses sense_amp_pairs \
        sense_amp_axis
    set units [rows::expand $sense_amp_sizes]
    set info [rows::build sense_amp $units $sense_amp_rows $sense_amp_ports $sense_amp_buses \
        $sense_amp_pairs $sense_amp_axis {} vss]

    # the two output capacitors side by side above the rows, symmetric
    # about the axis, so that both plates reach their trunks alike
    set caps [lmap {name type w l fingers count nets} $sense_amp_sizes {
        if {$type ne "cap"} continue
        list $name $w $l $nets
    }]
    set width [dict get $info width]
    set top [dict get $info height]
    set pitch [expr {4.4 + [lindex $caps 0 1]}]
    set centre [expr {$width / 2 - $pitch * ([llength $caps] - 1) / 2.0}]
    foreach cap $caps {
        lassign $cap name w l nets
        set info [rows::draw_cap $info $centre $top $w $l {*}$nets]
        set centre [expr {$centre + $pitch}]
    }
    return $info
}
