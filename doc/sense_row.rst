Sense-amplifier row
===================

The row holds the eight sense amplifiers of the macro side by side and the specific current extractor at its left end, in one cell, sense_row. Each amplifier is the same cell, 18.1 um wide, placed at a pitch of 19.1 um, so the data lines fan out from the column pairs to the amplifiers in the wiring above the row. The row is drawn by Magic scripts from the kit's device generators and is extracted and simulated in place of its schematic, spice/sense_row.sp.

.. image:: sense_row.png

Amplifier
---------

The devices stand in rows, each row centred on the cell's vertical axis. The rows are listed from the bottom.

================  ===============================================  ==========================================
Row               Devices                                          Arrangement
================  ===============================================  ==========================================
1, 2              six tail units (2.5/2 um), four dummies          two rows of three units between dummies, units of the two halves alternating
3                 tail switches, two 1/0.13 um units each          split about the axis, the read-enable switch outside
4                 input pair, four 2/0.5 um fingers a side         ABBAABBA common centroid, a dummy at each end
5                 rppd loads, four 7 um segments a side            interdigitated, a dummy at each end
6                 latch input devices and latch tail               mirror images with the sides exchanged, tail on the axis
7                 neutralising and cross-coupled NMOS              mirror images with the sides exchanged
8                 latch PMOS and precharge                         mirror images with the sides exchanged
9, 10             SR latch, its buffers, output inverter           NMOS row under its PMOS row
11, 12            inverter and NOR that switch the margin half     NMOS row under its PMOS row
above             two 5.1 um cap_cmim output capacitors            one each side of the axis, mirror images
================  ===============================================  ==========================================

Every tail unit's gate is on nbias. Each half of the tail reaches the pair's common source through its own switch, on ten for the half that always runs and on ten_full (ten and not margin) for the other, so neither the read enable nor MARGIN moves charge onto nbias.

Every finger of the input pair and every tail unit is a device of its own, so each draws its own mismatch in the extracted netlist. The neutralising devices, whose source and drain are one net, are three single-finger units a side, for the reason given under Systematic offset. Substrate taps end the tail, latch and logic rows, and each PMOS row sits in one NWell with a tap at each end.

Wiring follows one plan throughout. Metal1 stubs drop from sources and drains to the channel below their row and rise from gates to the channel above, each onto a Metal2 track of its net. A Metal3 trunk joins the tracks of a net that meets more than one channel. The two nets of each differential pair (vop and von, outp and outm, sa_p and sa_n, set and reset, held and heldb, dl and dlb) get trunks at mirrored places and tracks of equal length, nested in each channel, and sense enable runs on the axis. The supplies count as a pair too, so their trunks lie mirrored about the axis, and the columns beside the axis stay empty. Where a pair's track would lie next to the row, next to the other half of the channel or next to a middle that is not its own mirror image, a vss shield track lies between them, so that the mirror image of each net's neighbour is its partner's neighbour. The stubs of the nearer net of a pair run on to its partner's track, so both carry the same Metal1.

The output capacitors reach vop and von through TopMetal1 and a via stack clear of the MIM, and their bottom plates reach vss through a Metal5 tab. They stand at mirrored places, with their straps at one height.

Bias
----

The extractor's unit devices (6/0.5 um) stand in five rows: the series units of M7 and M9 with the bias diode and the weak pull-down, then M3 in two rows with the fingers of M1 spread through it (M3 M3 M1 M3 M3, repeated), then the two cascodes interdigitated, and on top the PMOS mirror between dummies. The start-up injectors sit in an NWell of their own on vdds. The sleep devices stand at the right ends of the first and last rows: the inverter that gives awake from sleep, the PMOS devices that pull pg and st to vdd and the NMOS devices that pull vg and nbias to vss while sleep is high. The weak start-up pull-down has its gate on awake.

Top level
---------

Metal4 buses along the bottom of the row carry vss, vdd, nbias and vdds to the trunks of every cell, and sleep to the bias alone. nbias is a port too, because the replica's copy of the input pair in the timing block takes its tail from it. The sae, ten and margin buses cross the amplifiers near the middle of their own trunks, a track apart, which keeps sense enable at about 85 fF of wire. The ports are labelled in sense_row in the order of the schematic.

======================  =======  ===========================================
Port                    Layer    Function
======================  =======  ===========================================
dl0-dl7, dlb0-dlb7      Metal3   data lines from the column multiplexer
sae                     Metal4   sense enable
ten                     Metal4   read enable, the tails conduct only while it is high
margin                  Metal4   halves the tail current when high
sleep                   Metal4   stops the extractor and holds nbias at vss when high
q0-q7                   Metal3   read data
vop0-vop7, von0-von7    Metal3   preamplifier outputs, for testbench probes and injection
nbias                   Metal4   bias line, to the replica's copy of the input pair
vdd, vdds, vss          Metal4   supply, start-up supply, ground
======================  =======  ===========================================

Building
--------

``make layout`` runs Magic in batch on layout/sense_row.tcl, which writes build/layout/sense_row_magic.gds. The GDS is written before any other command that could drop the pSD over the resistor bodies. layout/extblock.tcl then adds EXTBlock over every rppd, which Magic leaves out, and writes build/layout/sense_row.gds, the file that is signed off. The device sizes of each cell are in one table at the top of its script, and the rows below it name the units in their order. ``klayout -zz -r layout/picture.py`` draws the picture above from the built GDS.

Verification
------------

``signoff run signoff/sense_row.toml --only drc,lvs,pex`` (2026-12-26) judges the row on its GDS and on the netlist extracted from it (capacitance only). The kit's DRC deck finds no violation, LVS matches 407 devices and 48 ports, and the extraction holds 3095 fF of wiring. The row is 206.8 by 135.1 um, 27949 um2. The planted fault, one finger of the input pair on the other device's drain, is caught by LVS (``signoff run signoff/sense_row.toml --only faults``, same day).

The project's own script, layout/kit_rules.tcl, measures two of the kit's rules on the same GDS (SG13G2 Layout Rules, sections 7.2 and 5.16 to 5.25). The farthest part of any N+ active outside a well lies 17.77 um from a substrate tie, within the 20 um of LU.b, and no line beside a wide Metal1 to Metal5 or TopMetal2 line keeps less than its space (rows kit_rule_tie_distance and kit_rule_wide_space, same GDS).

The offset is found in benches/offset.sp on amplifier 3, or on the amplifier that ``--at amplifier=N`` names, with the other seven on precharged data lines. The search starts from the preamplifier's balance and takes three reads, with a regula falsi on the latch's decision strength (doc/failures.rst, Offset search a minute a sample). Eight reads instead of three move the figure by less than 0.002 mV. The sign-off runs the mismatch samples of row_offset_extracted at tt only, because the row names no corners. The figures below come from ``signoff sim signoff/sense_row.toml offset --corner tt,ss_cold,ff_hot --samples 30 -j 2`` on 2026-12-26, the same deck and layout that the sense_offset row of the biorix configuration runs.

=========  ==========  ===========  ============================
Corner     Mean (mV)   Sigma (mV)   Mean -/+ 3 sigma (mV)
=========  ==========  ===========  ============================
tt         -0.29       2.86         -8.88 to 8.30
ss_cold    -0.27       2.84         -8.78 to 8.25
ff_hot     -0.41       3.09         -9.70 to 8.87
=========  ==========  ===========  ============================

The limit is 15 mV either way, from 30 samples. A larger draw, ``make offset-large`` (200 samples at ff_hot in the biorix configuration, 2026-12-26, 23 CPU minutes), gave a mean of 0.04 mV and a sigma of 3.09 mV, so -9.23 to 9.32 mV at three sigma, which misses the 8 mV of sense_offset_stretch.

Systematic offset
-----------------

Without mismatch the schematic row decides within 0.003 mV of a zero split. The drawn row as it stood before the repairs of doc/failures.rst (Systematic offset of the drawn row) decided 1.6 to 3.5 mV off, although its preamplifier balanced within 0.01 mV. Magic gave one finger of each neutralising device its net's whole Metal1 as junction area, the vdd trunk ran beside sa_n alone, the two tracks of each pair had different neighbours, and the output capacitors stood off the axis. The table gives the nominal offset of each amplifier before and after the repairs, from ``signoff sim signoff/sense_row.toml offset --corner tt,ss_cold,ff_hot --samples 0 --at amplifier=0,1,2,3,4,5,6,7`` on 2026-12-26.

=========  ===========  ===========  ===========  ===========  ===========  ===========
Amplifier  tt before    tt after     ss_cold      ss_cold      ff_hot       ff_hot
                                     before       after        before       after
=========  ===========  ===========  ===========  ===========  ===========  ===========
0          -1.937       -0.181       -1.880       -0.250       -2.683       -0.101
1          -1.816       -0.068       -1.767       -0.146       -2.528       0.040
2          -2.514       -0.068       -2.342       -0.146       -3.545       0.040
3          -1.816       -0.068       -1.767       -0.146       -2.528       0.040
4          -1.816       -0.068       -1.767       -0.146       -2.529       0.040
5          -1.817       -0.068       -1.768       -0.146       -2.529       0.040
6          -1.813       -0.068       -1.764       -0.146       -2.529       0.040
7          -1.691       0.046        -1.650       -0.041       -2.372       0.184
schematic  -0.0004                   -0.0002                   -0.0022
=========  ===========  ===========  ===========  ===========  ===========  ===========

All figures are in mV. The six inner amplifiers now agree within 0.0001 mV. The two end ones differ by about 0.11 mV, because each lacks on one side the 0.22 fF that couples an amplifier's von to its right neighbour's vop.
