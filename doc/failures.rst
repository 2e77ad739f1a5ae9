Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made. Figures are from single-corner runs of the block's own testbench (``signoff sim signoff/biorix.toml BENCH --corner C``).

Bitcell and column
------------------

Cell leakage near the limit
   The first cell leaked 1.91 nA a bit at ff_hot. The minimum-length pull-up leaks about 1 nA/um there. The pull-up became 0.2/0.2 um, which gives 1.62 nA and lowers the fs_hot read SNM from 192.6 to 183.5 mV.

Smaller NMOS leaked more
   A cell with 0.3 um pull-down and 0.15 um access devices leaked 1.74 nA and lost read margin (164 mV at fs_hot). In this kit the NMOS leakage per device is lowest near W 0.2 um and rises with length, so every cell NMOS stays at L 0.13 um and W of at least 0.2 um.

Extra butterfly lobes at ff_hot
   The margin script found four lobes, because leakage holds the high level a few microvolts under VDD and leaves slivers past the stable points. A lobe now has to be closed by a crossing at both ends, and tests/cases/margin_tails.txt keeps the case.

Butterfly file not written
   ngspice does not expand ``{$plot}.vector`` inside an ``if`` condition, so the snm testbench stopped. The curve is copied into the current plot with ``let`` first.

Negative write time
   The colio testbench measured -0.53 ns because a cell started at its trip point. ``.nodeset`` was lost when the operating point fell back to gmin stepping, so the checked cells now start from ``.ic``.

Decoder and replica timing
--------------------------

Old row could fire
   wlen rose 0.24 ns after clki at tt, while the new predecode lines settled only at 0.36 ns. Word-line enable moved into the row NAND3 behind ungated predecoders, and the release of pre_b (the last input of wlen) is delayed by four inverters of flip-flop size, so the delay tracks the address flip-flops.

Replica never discharged
   A replica cell cannot be forced to 0 through its ports, because an access device can only write a 0 on its own side. Both access devices of each discharging cell are on the replica bitline, so the side holding 0 discharges it whatever the cell stores.

Split far too large
   The split at sense enable was 294 mV at tt with six discharging cells and an inverter chain, because each stage costs about 45 ps while the bitline splits at about 1.1 mV/ps. Fourteen discharging cells now drive sense enable through one wide NOR with weq, which gives 145 mV.

Slow sense-enable edge
   The replica bitline stalls near 0.3 V and the first NOR tripped at about 0.35 V, so sae rose in 150 ps. The NOR got wider PMOS devices and a 0.5 um NMOS.

Slow end of word line
   A 1 um PMOS on the sae_n input of the enable NAND drove an 18 um inverter. It is now 3 um.

Timing figures from a cut-short run
   A maximum over a missing span still succeeds, so overlap_ok came out of a run that stopped at 45 ns. Figures are printed only when the transient reached its end.

Sense amplifier and bias
------------------------

Tail current 1.5 times too large
   The tail units at L 0.5 um read 29 % high from drain-induced barrier lowering. The tail unit and the bias diode moved to L 2 um.

Systematic offset of 10 mV
   With no mismatch at all, the NAND SR latch loaded the two StrongARM outputs unequally, depending on its stored state. Equal inverter buffers now drive a NOR SR latch.

Wrong tail current in the gmid testbench
   The latch drew crowbar current from a metastable operating point. The tail current is now taken from the drops over the load resistors, after a nodeset.

Offset run aborted
   The failed-measure check tripped on q slightly below zero. The sentinel is -1 and the check is below -0.5.

Bias stuck at zero with a steady supply
   Injecting into n1 alone left M7 off, so vr floated up and M3 stayed off. A second injector feeds vg.

Time step too small at ss_cold
   The start-up injectors were too strong at low supply and -40 C with the 100 us ramp. They are now W 0.3 um, L 1 um.

Start-up window with one point
   The last 4 us of the startup run held one output step. The window is 8 us.

Bias current rose with supply
   The first extractor's current rose by about 40 % from 1.08 to 1.32 V, because the drain of M3 followed the supply and drain-induced barrier lowering at L 0.5 um moved its current. A cascode (M3c, with its diode M1c) now holds that drain at the drain of M1.

Start-up detector's pull-down misjudged
   The first comment put the detector's weak pull-down under 1 uA; it draws 1.9 to 2.6 uA, which the detector copy of Ib must beat before the injectors let go. With the unit device widened from 2.5 to 6 um, Ib is at least 3.9 uA (ss_cold) and the detector copy is 10 um wide; the startup bench gives 0.31 us at its slowest corner in the CI run of 2026-12-24.

Input pair in triode at ff_hot
   The preamplifier gain fell to 0.88 at ff_hot with loads of L 40 um: the load drop pushed the pair, whose gates sit at VDD, into triode. The loads became L 32 um, about 8.3 kOhm, and the gain is 2.05 at ff_hot. This is still under the plan's 3.3 and is recorded in the README.

Latch offset from kickback
   Most of the latch's share of the offset came back through its own kickback onto the 8 kOhm preamplifier outputs. A 40 fF MIM capacitor on each output, cross-coupled neutralising devices and larger latch devices brought that share at tt from 4.8 to 2.5 mV sigma.

Output latch of the sadev bench not set
   The sadev bench set its output SR latch with ``.nodeset``, which only guides the operating point and is not kept when it falls back to gmin stepping, so q could start low and the first read give no falling edge to time. The latch is set with ``.ic`` now.

Split too small for a weak cell
   With fourteen discharging replica cells the split was 83 mV at tt, and a cell whose devices sit 3 sigma weak gave 59.6 mV at sf_hot, near the offset of the sense amplifier. The replica now has ten discharging cells: the split is 107.9 mV at sf_hot and the access time still 2.16 ns at ss_cold.

gm/ID sweep lost its capacitor models
   After the output capacitors became MIM devices, the gm/ID sweep stopped on an unknown model, because it did not load the kit's capacitor corner. scripts/gmid_sweep.sp now includes the capacitor corner.

Read target printed nothing
   ``make read`` filtered the output of ``signoff sim`` for names that it never prints, so it ended with nothing shown. It now keeps the lines of the read rows.

CI over its CPU budget
   The CI run of commit eed0a0c took 170 CPU minutes against about 150, and that of commit 7784f0f took 207 on another machine of the same kind. One whole-macro read costs about 9.4 CPU minutes alone, and twelve of them run. The step falls to about 10 ps after each clock edge at reltol 1e-4. Three attempts were made on the typical read. Reltol 1e-3 halved its time but moved the access time by 27 ps and the split by 5 mV, and KLU saved only 9 %. Reltol 3e-4 (``signoff sim signoff/biorix.toml read --corner tt --at temp=27``, 2026-12-25, its two runs at once) took 496 CPU seconds a run and moved the access time by 9 ps and the split by 1.7 mV, about a tenth off the reads' share of CI. None was taken. The savings are small against the moved figures, and reltol 1e-4 with gear is the setting known to get the kit's models past 'timestep too small' stops, while 3e-4 was not run at the other corners. The budget stays missed in signoff/pending.

Empty bench entry
   A ``[[bench]]`` table left empty in the configuration made ``signoff validate`` fail. It was removed.

Sense-amplifier row layout
--------------------------

Resistor blocks too close
   The kit's deck found 72 EXTBlock spacing errors (EXTB.b, 0.31 um) between the rppd bodies, which stood 0.5 um apart while each block reaches 0.18 um past its poly. Neighbouring resistors now stand 0.9 um apart.

nBuLay under the well taps
   Magic writes nBuLay over every NWell that holds an ntap, so the taps at the ends of two abutting amplifiers gave NBL.b spacing errors. The wells at the ends of a row now reach the cell's edge and merge with the next cell's, and every ntap is 1 um wide (NBL.a).

Gate contact of the weak pull-down
   The generator's full-width gate contact on the 0.15/10 um start-up pull-down came within 0.145 um of its source and drain metal (M1.b). A device narrower than 0.3 um now gets a gate contact over 60 % of its length and no gate strap.

Late decisions in the first drawn row
   The first amplifier was drawn 31 um wide, which put 27 to 29 fF of wire on the latch outputs and 11 to 19 fF on the SR latch. In ``signoff sim signoff/sense_row.toml offset --corner tt`` q was still switching 1.5 ns after sense enable in four of 30 samples, so two gave no figure and two read -55.4 and -48.3 mV. The amplifier was redrawn 20.2 um wide with the SR latch in rows of its own. The same four samples, rerun from the decks of that run with the new extraction, gave -2.6 to -11.0 mV.

Offset from sense enable's coupling
   In the narrower row every sample sat low: the first 14 samples at tt (``signoff run signoff/sense_row.toml -j 2``, stopped there) read -11.0 to -3.7 mV, about -7.5 mV on average. Sense enable coupled 2.7 fF to vop but 0.6 fF to von, and its 1.2 V step reached the two preamplifier outputs unequally just as the latch fired. The latch rows are now drawn as mirror images with the two sides exchanged, the nets of each pair get mirrored trunks and tracks of equal length, their tracks are nested so that both see the same neighbours, and sense enable runs on the axis. Samples 1 to 4, rerun the same way, then read -3.6, 0.3, -1.1 and 4.7 mV.

No decision by 2.5 ns at ss_cold
   At ss_cold all 30 samples of ``signoff sim signoff/sense_row.toml offset --corner ss_cold -j 2`` gave no figure, because q had not fallen at 2.5 ns even for a split of -60 mV. Sense enable carried 210 fF of wire, mostly its trunks from the buses at the bottom of the row, and the bench's sg13g2_buf_4 raised it in about 0.8 ns. Sense enable and margin now run across the middle of their own trunks, which brings sae to 88 fF. The bench drives sae through sg13g2_buf_8, whose pull-up is close to that of the timing block's NOR, and reads q at 3.5 ns, so its figure is the static offset. In sample 1 of that run, rerun by hand at -60 mV, the latch then decides at about 1.7 ns and q falls between 2.5 and 3.0 ns, against about 1.5 and 2.0 ns for the schematic row.
