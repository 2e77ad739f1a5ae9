Sense-amplifier row
===================

The row holds the eight sense amplifiers of the macro side by side and the specific current extractor at its left end, in one cell, sense_row. Each amplifier is the same cell, placed at a pitch equal to its own width of 20.18 um, so the data lines fan out from the column pairs to the amplifiers in the wiring above the row. The row is drawn by Magic scripts from the kit's device generators and is extracted and simulated in place of its schematic, spice/sense_row.sp.

.. image:: sense_row.png

Amplifier
---------

The devices stand in rows, each row centred on the cell's vertical axis. The rows are listed from the bottom.

================  ===============================================  ==========================================
Row               Devices                                          Arrangement
================  ===============================================  ==========================================
1, 2              six tail units (2.5/2 um), four dummies          two rows of three units between dummies, bias and switched units alternating
3                 input pair, four 2/0.5 um fingers a side         ABBAABBA common centroid, a dummy at each end
4                 rppd loads, four 7 um segments a side            interdigitated, a dummy at each end
5                 latch input devices and latch tail               mirror images with the sides exchanged, tail on the axis
6                 neutralising and cross-coupled NMOS              mirror images with the sides exchanged
7                 latch PMOS and precharge                         mirror images with the sides exchanged
8, 9              SR latch, its buffers, output inverter           NMOS row under its PMOS row
10, 11            break-before-make margin switch                  NMOS row under its PMOS row
above             two 5.1 um cap_cmim output capacitors            side by side, one each side of the axis
================  ===============================================  ==========================================

Every finger of the input pair and every tail unit is a device of its own, so each draws its own mismatch in the extracted netlist. Substrate taps end the tail, latch and logic rows, and each PMOS row sits in one NWell with a tap at each end.

Wiring follows one plan throughout. Metal1 stubs drop from sources and drains to the channel below their row and rise from gates to the channel above, each onto a Metal2 track of its net. A Metal3 trunk joins the tracks of a net that meets more than one channel. The two nets of each differential pair (vop and von, outp and outm, sa_p and sa_n, set and reset, held and heldb, dl and dlb) get trunks at mirrored places and tracks of equal length, nested in each channel so that both see similar neighbours, and sense enable runs on the axis. The symmetry matters. An earlier drawing that coupled sense enable 2.1 fF more onto vop than onto von shifted the offset at tt by about -7.5 mV.

The output capacitors reach vop and von through TopMetal1 and a via stack clear of the MIM, and their bottom plates reach vss through a Metal5 tab.

Bias
----

The extractor's unit devices (6/0.5 um) stand in five rows: the series units of M7 and M9 with the bias diode and the weak pull-down, then M3 in two rows with the fingers of M1 spread through it (M3 M3 M1 M3 M3, repeated), then the two cascodes interdigitated, and on top the PMOS mirror between dummies. The start-up injectors sit in an NWell of their own on vdds.

Top level
---------

Metal4 buses along the bottom of the row carry vss, vdd, nbias and vdds to the trunks of every cell. nbias is a port too, because the replica's copy of the input pair in the timing block takes its tail from it. The sae and margin buses cross the amplifiers at the middle of their own trunks, which keeps sense enable at about 88 fF of wire. The ports are labelled in sense_row in the order of the schematic.

======================  =======  ===========================================
Port                    Layer    Function
======================  =======  ===========================================
dl0-dl7, dlb0-dlb7      Metal3   data lines from the column multiplexer
sae                     Metal4   sense enable
margin                  Metal4   halves the tail current when high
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

``signoff run signoff/sense_row.toml -j 2`` judges the row on its GDS and on the netlist extracted from it (capacitance only), and ends SIGNOFF PASS. The kit's DRC deck finds no violation, LVS matches 433 devices and 46 ports, and the extraction holds 2580 fF of wiring. The row's area is 24673 um2. The planted fault, one finger of the input pair on the other device's drain, is caught by LVS.

The project's own script, layout/kit_rules.tcl, measures two of the kit's rules on the same GDS (SG13G2 Layout Rules, sections 7.2 and 5.16 to 5.25). The farthest part of any N+ active outside a well lies 17.77 um from a substrate tie, within the 20 um of LU.b, and no line beside a wide Metal1 to Metal5 or TopMetal2 line keeps less than its space (rows kit_rule_tie_distance and kit_rule_wide_space, same run).

The offset of amplifier 3 is found in benches/offset.sp, with the other seven amplifiers on precharged data lines. The search starts from the preamplifier's balance and takes three reads, with a regula falsi on the latch's decision strength (doc/failures.rst, Offset search a minute a sample). The sign-off runs the mismatch samples of row_offset_extracted at tt only, because the row names no corners. The figures below come from the CI run of commit 911e461: tt from ``signoff run signoff/sense_row.toml``, ss_cold and ff_hot from the sense_offset row of ``signoff run signoff/biorix.toml`` in the same run, which runs the same deck on the same layout.

=========  ==========  ===========  ============================
Corner     Mean (mV)   Sigma (mV)   Mean -/+ 3 sigma (mV)
=========  ==========  ===========  ============================
tt         -1.77       2.89         -10.43 to 6.89
ss_cold    -1.67       2.88         -10.30 to 6.96
ff_hot     -2.62       3.16         -12.11 to 6.86
=========  ==========  ===========  ============================

Before the output latch's reset_nb was widened (doc/failures.rst, Output latch at balance after a slow supply ramp) the same runs gave means of -0.88, -0.72 and -1.92 mV and sigmas of 3.23, 3.19 and 3.45 mV (CI run of commit ff13b6e and ``signoff sim`` on commit 398d155). The means moved by -0.7 to -0.95 mV and the sigmas fell by 0.3 mV. The cause was not looked into. One candidate is that the redrawn row extracts its devices in another order, so that each sample draws its mismatch on other devices.

The limit is 15 mV either way, from 30 samples.
