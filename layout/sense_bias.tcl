# device       type  w     l     fingers units nets (drain gate source; tap)
set sense_bias_sizes {
    m2             pmos  10    1     2  1  {nc pg vdd}
    m4             pmos  10    1     2  1  {pg pg vdd}
    m6             pmos  10    1     2  1  {vg pg vdd}
    m8             pmos  10    1     2  1  {nbias pg vdd}
    mdet           pmos  10    1     2  1  {st pg vdd}
    mirror_dummy   pmos  10    1     2  2  {vdd vdd vdd}
    mstart         pmos  0.3   1     1  1  {nc st vdds}
    mstart_vg      pmos  0.3   1     1  1  {vg st vdds}
    m1             nmos  48    0.5   2  4  {n1 n1 vss}
    m3             nmos  192   0.5   2  16 {d3 n1 vr}
    pair_dummy     nmos  12    0.5   2  2  {vss vss vss}
    m1c            nmos  48    0.5   2  4  {nc nc n1}
    m3c            nmos  48    0.5   2  4  {pg nc d3}
    m7a            nmos  6     0.5   1  1  {vr vg m7a}
    m7b            nmos  6     0.5   1  1  {m7a vg m7b}
    m7c            nmos  6     0.5   1  1  {m7b vg m7c}
    m7d            nmos  6     0.5   1  1  {m7c vg vss}
    m7e            nmos  6     0.5   1  1  {vr vg m7e}
    m7f            nmos  6     0.5   1  1  {m7e vg m7f}
    m7g            nmos  6     0.5   1  1  {m7f vg m7g}
    m7h            nmos  6     0.5   1  1  {m7g vg vss}
    m9a            nmos  6     0.5   1  1  {vg vg m9a}
    m9b            nmos  6     0.5   1  1  {m9a vg m9b}
    m9c            nmos  6     0.5   1  1  {m9b vg m9c}
    m9d            nmos  6     0.5   1  1  {m9c vg vss}
    mb             nmos  2.5   2     1  1  {nbias nbias vss}
    mweak          nmos  0.15  10    1  1  {st awake vss}
    awake_p        pmos  0.5   0.13  1  1  {awake sleep vdd}
    awake_n        nmos  0.3   0.13  1  1  {awake sleep vss}
    sleep_pg       pmos  1     0.13  1  1  {pg awake vdd}
    sleep_st       pmos  0.5   0.13  1  1  {st awake vdd}
    sleep_vg       nmos  0.5   0.13  1  1  {vg sleep vss}
    sleep_nbias    nmos  1     0.13  1  1  {nbias sleep vss}
    ptap           ptap  0.46  2     1  9  vss
    ntap           ntap  1     2     1  3  vdd
    ntap_start     ntap  1     2     1  1  vdds
}

set sense_bias_ports {nbias sleep vdds vdd vss}
set sense_bias_wells {mstart vdds mstart_vg vdds}

# rows, bottom first: the series units of M7 and M9, the weak-inversion
# pair with M1 spread through M3, the cascodes and the pmos mirror, with
# the sleep devices at the ends of the first and last rows
set sense_bias_rows {
    {ptap.0 m7a m7b m7c m7d m7e m7f m7g m7h m9a m9b m9c m9d mb mweak ptap.8 awake_n sleep_vg sleep_nbias ptap.1}
    {ptap.2 pair_dummy.0 m3.0 m3.1 m1.0 m3.2 m3.3 m3.4 m3.5 m1.1 m3.6 m3.7 ptap.3}
    {ptap.4 m3.8 m3.9 m1.2 m3.10 m3.11 m3.12 m3.13 m1.3 m3.14 m3.15 pair_dummy.1 ptap.5}
    {ptap.6 m1c.0 m3c.0 m3c.1 m1c.1 m1c.2 m3c.2 m3c.3 m1c.3 ptap.7}
    {ntap.0 mirror_dummy.0 m2 m4 m6 m8 mdet mirror_dummy.1 ntap.1 ntap_start mstart mstart_vg ntap.2 awake_p sleep_pg sleep_st}
}

proc draw_sense_bias {} {
    global sense_bias_sizes sense_bias_rows sense_bias_ports sense_bias_wells
    set units [rows::expand $sense_bias_sizes]
    return [rows::build sense_bias $units $sense_bias_rows $sense_bias_ports $sense_bias_ports {} {} \
        $sense_bias_wells]
}
