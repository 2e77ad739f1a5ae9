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

Well ties that hid the PMOS
   The first tap row tied each column's NWell with Magic's ntap. Magic writes nBuLay under every well that holds an ntap, and reads nBuLay in a well narrower than 2.28 um back as a PNP, so LVS of the array found no PMOS at all. The well tie is now drawn as Magic's nsd contact in the well (layout/bitcell.tcl).

Estimated wire in the array's LVS reference
   The array's first LVS failed on its 48 capacitors, because spice/array.sp still held the estimated bitline and word-line wire, which LVS refuses as ideal elements. The drawn array's wire now comes from its extraction, so scripts/gen_array.tcl writes the cells alone.

Leakage check on built net names
   On the extracted array the leak bench stopped with 768 errors. Its check that every cell holds its value built each cell's net name from the row and column, and the sign-off renames the inner nets of an extracted cell (xcell_0_0.q becomes xcell_0_0_q) only where a deck writes them out. The check now loops over the 256 names written in full.

Initial states on the schematic names
   The whole-macro decks set each cell's state with ``.ic`` on xdut.xarray.xcell_R_C.q. Inside the macro the sign-off renames nothing, and on the extracted array those nets do not exist, which voids the run. scripts/gen_benches.tcl now writes the extracted names, and the model bench, which runs ngspice itself, turns them back for a schematic array and fails on ngspice's warning of a start or guess on a missing net.

Pattern stopped on the drawn array
   With the extracted array the pattern deck, at gear and reltol 1e-3, stopped on 'timestep too small' at 130 ns in an address buffer, and its retry at reltol 1e-4 read all 256 bits, but the sign-off voids a run that stopped. The same deck at the read's settings (trapezoidal, reltol 1e-3, trtol 12) ran through and read 256 of 256 bits at tt in 582 CPU seconds (a copy of the deck of the CI run of commit 482537c, 2026-12-26), so the pattern now uses them.

Model read of the wrong words at ss_cold
   With the extracted array the model bench's whole-macro read at ss_cold read 11 of 16 bits right, and model_access had no figure (CI run of commit 482537c). Its deck took the operating point by source stepping alone (gminsteps=0), which failed there, and ngspice's transient start that followed left every cell at 0 despite the deck's ``.ic``. The power bench's operating point at ss_cold had failed the same way. Both decks now let gmin stepping run first. A copy of the model read then read 16 of 16 bits with an access of 3.73 ns in 67 CPU seconds against 135, and a copy of the power deck at ss_cold gave the same figures within 0.22 uA (sleep current 0.26 against 0.47 uA).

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

Sense enable ahead of the preamplifier
   Sense enable came from the replica bitline alone, so it tracked the cells and not the preamplifier's RC, its 8.3 kOhm loads into the MIM capacitor, latch input and neutralising device. At ff_hot the bitline had about 0.15 ns to split before the latch fired. The sensemc slice on the previous circuit (commit 97c0f18, 85 C) gave a nominal margin of only 17.1 mV at a split of 168 mV, under twice the 8.7 mV three-sigma offset of the input pair. Sense enable now waits for a replica of one preamplifier output, charged through a quarter of its load resistor, so the wait follows R and C at every corner. The nominal margin at ff_hot is 105.1 mV (85 C) and 91.4 mV (-40 C). The wait costs read access, 2.49 ns against 2.16 ns at ss_cold, -40 C, and 1.13 ns against 0.99 ns at ff_hot, 85 C, and supply current, 0.90 mA against 0.84 mA at tt (``signoff sim signoff/biorix.toml read --corner C --at temp=T``, against the CI run of commit 06c1ed0).

Replica cells with no defined state
   With both access devices of each discharging replica cell on rbl, the operating point at ss_cold in the sensemc slice settled with both storage nodes equal. rbl then fell only to 1.02 V and recovered, and sense enable never rose. The discharging cells are now a replica cell with its right storage node tied to VDD, so each holds 0 on rbl from the start and still reads through its own pull-down.

Light replica word line
   The replica word line carried 24 access gates against 32 on a real word line, while its comment counted 28, so it rose early. Twelve single gate loads now bring it to 32.

Sense input of the replica an ideal capacitor
   The replica data lines were loaded by ideal 20 fF capacitors. They now carry a copy of the preamplifier's input pair with its loads and a tail from nbias, switched on while precharge is off.

Write-enable flop judged before it settled
   The first input timing bench asked every flop output to be within 10 % of the new rail 1.5 nominal delays after the clock edge, and to stay there. weq drives the wide NOR gates of the replica timing, so its output was only at 0.997 V then and every write-enable item failed in the first run, which gave no figures (a copy of the deck stopped after two runs, ``signoff sim`` at tt, 27 C). Each flop's own settling time to 90 % of the swing is now taken from the first run, and the output must be settled by 1.1 times that time.

Tail enable from the registered chip enable
   The first read enable was taken from the outputs of the CE and WE flip-flops, gated by the clock. At a clock edge after a read, ceq still held the last cycle's value while clki rose, which gave the enable a glitch at that edge. The enable now takes CE and WE from the flip-flops' masters, which hold the new values from the edge, ahead of ceq and weq.

Slow rise of the read enable
   The read enable's NOR had its wide pull-up stack under the weak node that marks the latches' decision, which the stack lifted as it switched, so ten rose slowly and the preamplifiers had less time to settle before sense enable (46.2 % of the settled common-mode drop at ss_cold, 85 C). The stack is swapped so that the decision signal drives the supply end, with a 10 um pull-up and a 4 um NAND ahead of it, which gave 77.2 % there at 34 ps more read access (``signoff sim signoff/biorix.toml read --corner ss_cold --at temp=85``, 2026-12-26). Wider pull-ups of 16 and 32 um made the edge slower. The row tail_enable_settled stays listed.

Switching SLEEP while the clock is high
   SLEEP gates the macro's clock with a NAND, so a change while CLK is high cuts that cycle short or adds an edge, and the self-test controller's registers change right after the rising edge. The controller now changes the macro's SLEEP only at an edge with CE low before and after, and drops an access asked for together with sleep. Its testbench fails any change of SLEEP next to an access and any access less than 1 us after waking.


Sense amplifier and bias
------------------------

Tail current 1.5 times too large
   The tail units at L 0.5 um read 29 % high from drain-induced barrier lowering. The tail unit and the bias diode moved to L 2 um.

Systematic offset of 10 mV
   With no mismatch at all, the NAND SR latch loaded the two StrongARM outputs unequally, depending on its stored state. Equal inverter buffers now drive a NOR SR latch.

   The buffers took the stored state's load out of the decision, but the previous decision still moves the next one's threshold toward repeating it. When the latch resets it lifts vop and von above the supply, unequally after a 1 and after a 0, and what remains has not decayed through the loads by the next sense enable. A run made for issue 19 (its deck is not in the project) on the extracted row at tt, nominal devices, with 3.5 ns between one sense enable's fall and the next one's rise, put the threshold at -2.77 mV after a 1 and +2.37 mV after a 0. The offset bench makes one decision from rest and does not see it (datasheet, Sense amplifier offset).

Wrong tail current in the gmid testbench
   The latch drew crowbar current from a metastable operating point. The tail current is now taken from the drops over the load resistors, after a nodeset.

Offset run aborted
   The failed-measure check tripped on q slightly below zero. The sentinel is -1 and the check is below -0.5.

Bias stuck at zero with a steady supply
   Injecting into n1 alone left M7 off, so vr floated up and M3 stayed off. A second injector feeds vg.

Extractor current followed the threshold corner
   The gmid testbench at 27 °C gave gm/ID·T/300 from +8.1 % (ss_cold) to −7.8 % (ff_hot), with Ib/Ispec 17 % low and 16 % high against tt. The corner supplies through the PMOS mirror, mirror ratios that move by about 3 % between corners, and M9 in moderate inversion, which multiplies every error in VR and in the ratios, are the causes (doc/gmid.rst, Ib against the specific current). A candidate with A = 3, M9 of fifteen units in series, a mirror of L 4 um and stacked cascodes brought the 27 °C figures to +4.1 and −3.3 %, but its tracking over temperature at tt spread from −3.8 to +1.3 %, its settling after a 10 ns ramp grew to 3.2 us, and at fs_hot, −40 °C with the 100 us ramp its start-up run stopped on 'timestep too small' at node nc (``signoff sim build/exp/c1.toml startup -j 1``, a copy of the configuration pointing at the candidate). The extractor was left as it was, and the finding stays open.

Time step too small at ss_cold
   The start-up injectors were too strong at low supply and -40 C with the 100 us ramp. They are now W 0.3 um, L 1 um.

Start-up window with one point
   The last 4 us of the startup run held one output step. The window is 8 us.

n read low from one noisy step
   The gm/ID fit took n from the highest point of gm/ID over the whole sweep. In one sweep at ss_cold, 27 °C a single step at 0.5 nA, where the current is a few hundred times ngspice's abstol, read 32.5 /V against a plateau of 31.8 /V, so n came out 1.190 instead of 1.216 and Ispec 7.91 instead of 8.46 uA. The same device gave the other value in a deck with more circuits. The plateau is now the largest running median of five points, and tests/cases/gmid_ekv_spike.txt keeps the case. The design value at tt moved from 15.8961 to 15.8960 /V.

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

Input pair near triode at the resistor crossing
   At ff, 1.32 V, 85 C with high-side resistors the 8.3 kOhm loads left the input pair 118 mV of drain-source voltage and a gain of 1.64, against 2.04 at ff_hot. The loads are now 7.3 kOhm. At that crossing the pair has 147 mV and a gain of 1.99 (``signoff sim crossings/biorix.toml preamp --corner ff_hot_rhigh``), equal to ff_hot, and the gain at tt fell from 2.49 to 2.24.

MARGIN switch made before it broke
   The pull-down of the switched tail units took MARGIN on its gate and the pass device its inverse, so on a rising MARGIN the pull-down turned on one inverter delay before the pass device turned off and shorted nbias to VSS, the opposite of what its comment said. Cross-coupled NOR gates now drive both, so either turns on only after the other is off, on both edges.

Sensing search over its CPU budget
   A bisection on the search source needed nine reads of the sensemc slice a sample, 33 CPU seconds at ff_hot, about 17 CPU minutes for 30 samples. The search now runs a regula falsi on the latch's decision strength, which is continuous in the source, and needs four reads. Thirty samples at ff_hot, -40 C took 351 CPU seconds (``signoff sim signoff/biorix.toml sensemc --corner ff_hot --at temp=-40 --samples 30``).

Search values lost between reads
   Vectors made after a transient belong to its plot, and ``destroy all`` removed them with it, so the search lost its bracket after the first read. Every value kept across reads is now made before the first analysis.

Reference amplifier in the supply current
   The read bench's reference amplifier and its bias first ran from the macro's supply, so the tt read gave 0.98 mA of supply current, of which about 0.08 mA was the bench's own. They now run from the drivers' supply, and the same read gives 0.90 mA.

CI over its CPU budget
   The CI run of commit eed0a0c took 170 CPU minutes against about 150, and that of commit 7784f0f took 207 on another machine of the same kind. One whole-macro read costs 450 to 620 CPU seconds at reltol 1e-4, and twelve of them run, because the step falls to about 10 ps after each clock edge. Three attempts on the typical read were not taken: reltol 1e-3 at tt alone (27 ps and 5 mV moved), KLU (9 % saved) and reltol 3e-4 (496 CPU seconds a run). A fourth attempt ran every read at every corner and temperature. Trapezoidal integration at reltol 1e-3 stopped at ss_cold, 85 °C (next entry). Gear at reltol 1e-3 ran every corner with all bits right, at 210 to 285 CPU seconds a read, and moved the access times by 17 to 43 ps and the splits by 2.4 to 5.7 mV, the whole table being in doc/simulation.rst. The read and pattern decks now carry it, and the twelve reads cost 47.8 CPU minutes against 98.0.

Time step too small with trapezoidal integration
   ``.options method=trap reltol=1e-3`` in a copy of the read deck stopped at ss_cold, 85 °C with 'timestep too small' on an internal node of the input clock buffer at 11.9 ns, so the run gave no figures (``signoff sim build/exp/trap3.toml read -j 2``, 2026-12-25). The same setting read tt at −40 and 85 °C and ss_cold at −40 °C correctly. Gear at the same reltol is used instead.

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

Systematic offset of the drawn row (RV8)
   With the preamplifier balanced to 0.001 mV, the eight extracted amplifiers read -1.69 to -2.51 mV at tt and -2.37 to -3.55 mV at ff_hot, where the schematic reads -0.0004 and -0.002 mV (``signoff sim signoff/sense_row.toml offset --samples 0 --at amplifier=0,1,2,3,4,5,6,7``). The search was not the cause: eight reads instead of three moved amplifier 3 by 0.002 mV and left the schematic's figure as it was. Evening out parts of the extracted netlist by hand found three causes. Magic gives one finger of a device whose source and drain are one net, here the neutralising devices, the net's whole Metal1 as junction area and the other fingers none, which the kit's model replaces by its default; sa_p's longer stubs gave it 16.0 um2 against 13.1 um2 on sa_n, and amplifier 2, where another finger took the area, read 0.7 mV lower than its neighbours. The vdd trunk ran beside sa_n's and nothing beside sa_p's. The two tracks of each pair had different neighbours (sa_p beside von and sa_common, sa_n beside vss and the row), and the second output capacitor stood 9.5 um right of the axis with the first 2.2 um left of it. The neutralising devices are now single-finger units, the stubs of a pair reach the farther track, the supplies take mirrored trunks with the columns beside the axis left empty, vss shield tracks lie where a pair's track would meet the row, the other half of the channel or a lopsided middle, and the capacitors are mirror images. The amplifiers then read -0.18 to 0.05 mV at tt, -0.25 to -0.04 mV at ss_cold and -0.10 to 0.18 mV at ff_hot, the two end ones apart because each lacks one neighbour's 0.22 fF. A row with the shields between the channel halves alone read 0.02 mV at tt but -0.48 mV at ff_hot, because parts of about 1 mV cancelled there. The row grew from 24944 to 27949 um2 and its wiring from 2477 to 3095 fF.

Drawn row in the macro's benches
--------------------------------

Planted faults past the drawn row
   The three circuit faults patched the schematic of the amplifier and the bias, but every bench that holds the row simulates its extraction, so a patch of the schematic alone changed nothing that a bench sees. Each patch now changes the layout script's device table too, and its fault rebuilds the layout. Schematic and layout still agree under each fault. Run by hand on a patched copy at tt, 27 C: tail_half gave no gmid figure (tail_ratio 1, gm/ID 19.4 % high), startup_gate_source and startup_stuck gave no settle_us.

Faults rerun at every corner
   A fault reruns its row at every corner and temperature that the row names, so the two start-up faults would have cost forty start-up runs and the tail fault fifteen gmid runs. Each fault now fails a row of the project's own at tt alone (bias_startup_typical, gmid_tracking_typical), beside the locked rows.

Operating points in gmin stepping
   Every operating point of a bench with the extracted row went through gmin stepping, about 900 of the 1,100 Newton iterations of one offset sample, and cost about three times the transient after it. The row's benches now include benches/row_nodeset.inc, guesses for every named net of the idle row at tt, and the same operating point takes about 30 iterations with no gmin stepping.

Offset search a minute a sample
   The bisection of the offset bench took twelve transients of 4 ns a sample, about 60 CPU seconds with the eight amplifiers of the extracted row against about 5 with one schematic amplifier, so the 240 offset samples of CI would have cost about four CPU hours. The search now starts from the preamplifier's balance, interpolated from two operating points, and takes three reads with a regula falsi on the latch's decision strength, each stopped when a latch output falls through half the supply: about 20 CPU seconds a sample (``signoff sim signoff/biorix.toml offset --corner tt --samples 0``). At tt the nominal figure is -1.42 mV both ways.

Second read of the noise bench too soon
   The noise bench's second read, 1.5 ns after the first ended, read a 20 mV split the wrong way at tt and ss_cold. Sense enable kicks both preamplifier outputs by about 0.33 V when it rises and above the supply when it falls, and they had not recovered. The second read now comes 4 ns after the first, as in a 10 ns cycle.

Kit-rule figures not tied to the netlist
   A command bench must read the netlist that signoff simulates, and the kit-rule script read only the GDS, so signoff judged its figures as not the circuit's. The script now takes the row's netlist too and fails unless it defines the layout's top cell.

Time step too small at the first read
   In the CI run of the commit that put the drawn row in the macro, the read deck at gear reltol 1e-3 stopped with 'timestep too small' on the bench's clock buffer at 11.2 to 12.2 ns, in the first read, at ss_cold 85 C and at tt with MARGIN high, so three rows had no figure there. With ``rshunt=1e12`` added to the deck's options, both runs read 64 bits (``signoff sim`` on a copy of the read deck, ss_cold 85 C and tt MARGIN high); abstol 1e-11 with vntol 1e-5, and gmin 1e-11, each still stopped at the same place. The whole-macro decks now carry rshunt=1e12, which leaks 1 pA a volt from each node.

Start-up reference at twice the current
   The start-up bench's reference row, started by the operating point on a steady supply, settled at 905 uA at ff_hot -40 C in the 100 us-ramp run against 423 uA for the ramped row, the row held at zero and the reference of the 10 ns-ramp run (also 517 against 413 uA at fs_hot 85 C and 323 against 266 uA at sf_hot -40 C), so three runs of bias_startup gave no figure. Both ramped starts and the injector's start from zero reach the lower current, so the operating point found another state of the row on a steady supply. The reference row's supply now rises in 10 ns, as in the runs that agreed. The cause, output latches at balance, was found later (Output latch at balance after a slow supply ramp, below).

Time step too small, moved by rshunt
   With rshunt=1e12 the read deck passed at ss_cold 85 C and at tt with MARGIN high, but in the CI run of commit ff13b6e it stopped with 'timestep too small' at sf_hot -40 C (11.8 ns, an internal node of the bench's clock buffer) and at ss_cold -40 C (53.7 ns, the margin input), two runs that had passed without it. At gear reltol 1e-3 the stops move between corners with small changes of the options, so no setting was found then that lets all twelve reads through, and the four read rows were listed in signoff/pending. The next entry gives the cause and the fix.

Bitcells at their balance point
   The operating point of the whole-macro decks left every bitcell at its balance point, q and qb both at 0.54 V at tt, and the six load cells of the replica bitline too. The stops of the two entries above came in the first cycle that disturbed such cells: 11.1 to 11.9 ns, in the first write, whose word line half-selects the other column of row 0, and 53.7 ns, in the untimed read of word 31. Options only moved the stops. On copies of the CI decks of commit 2336299 (sf_hot and ss_cold at -40 C, tt), gear and trapezoidal integration at reltol 1e-3, KLU, gmin 1e-10 and rshunt 1e10 each let one case through and stopped another, and guesses for the cells did not hold, because gmin stepping brought them back to balance. With ``.ic`` holding every cell at 0, the three cases that had stopped at gear reltol 1e-3 ran past the stop. Both decks now start with every array cell holding 0. That did not end the stops: a copy of the read deck at tt -40 C with trapezoidal integration, KLU and gmin 1e-10 still stopped at 67.8 ns, in the first timed read, on an internal node of the bench's margin buffer. A run that stops is therefore run again at gear reltol 1e-3 and then 1e-4, and its log says so. The load cells of the replica bitline still start at balance (never accessed, so never disturbed in these runs).

Failed read taken as a decision
   A copy of the sensemc deck with KLU and no guesses for the slice diverged in the operating point of its fourth read (node voltages near 1e196 V), and that read gave no data. Its measures on the empty plot gave a crossing time of zero, which the deck took as a decision, and it printed a margin of 107.1 mV against 60.0 mV with the default solver (sample 1, ff_hot -40 C). The offset and sensemc decks now count a read only if a latch output crossed half the supply after time zero.

Column slice's operating points in gmin stepping
   Every read of the sensemc bench began with an operating point that failed its direct iterations and went through gmin stepping, 6 of the 14 CPU seconds of each read. The bench now includes benches/slice_nodeset.inc, guesses for the named nets of the idle slice rounded from its operating point at ff_hot -40 C, and runs KLU, which refuses a guess on a net driven by a source alone, so those are left out. Sample 1 at ff_hot -40 C then took 33 CPU seconds against 59 and gave a margin of 60.0445 against 60.0458 mV.

CPU time with eight runs at once
   The 30 offset samples at ff_hot took 385 CPU seconds with seven runs at once (``signoff sim signoff/biorix.toml offset --corner ff_hot -j 7``, a pattern run beside it), 277 with four and 305 with two, for the same figure, -12.27229 mV. One sample alone took 6.7 CPU seconds. CI now runs the sign-off four runs at a time on a machine with more cores.

Output latch at balance after a slow supply ramp
   The second state of the drawn row (entry Start-up reference at twice the current, and the 100 us ramp at ff, 1.08 V, 85 C in doc/crossings.rst) was not in the bias. In a copy of that run on the schematic, which gave the same 730 uA against 456 uA, nbias matched the reference row's (0.370 V), while the NOR latch of every amplifier sat at balance (held and heldb both at 0.58 V) and the output inverter at 0.36 V, both conducting. The latch is symmetric, and a slow ramp raises both sides alike, so nothing in a noiseless simulation tips it. Its reset_nb pull-down is now 0.5 um wide against 0.3 um, which keeps the latch off its balance point but does not choose q (below). The same run then ended at 455.9 uA (schematic) and 454.5 uA (extracted, ``signoff sim crossings/biorix.toml startup --corner ff_hot_lv --at temp=85 --at tramp=100u``), equal to the reference, with DRC and LVS of the redrawn row passing.

   That fix was also written up as powering q up low, which it does not. A run of the extracted row wired as the macro wires it, with sense enable, read enable and MARGIN low and no initial condition (a deck made for issue 19, not in the project), left all eight q high at tt after a 10 ns ramp, and some or all q high after 14 of 22 ramps, one of 10 ns and one of 100 us at each of eleven corners, crossings and temperatures. While the supply rises, set and reset follow it and hold both NOR outputs low; when they fall, both outputs rise from the same state and the faster one wins. The start-up bench reads the bias current and never q. The Ports tables now give Q as undefined after power-up until the first read.

Sense enable of the sadev bench from a one-unit buffer
   The sadev bench drove the row's sense enable, about 88 fF of wire, from sg13g2_buf_1, so at -40 C and 1.08 V q had not settled 2 ns after the buffer's input rose and the bench gave no figure at sf_cold, fs_cold and ss_cold_rlow. It now uses sg13g2_buf_8, whose pull-up is close to that of the timing block's NOR, as the offset bench does. The three crossings then decided in 1.12, 1.10 and 1.45 ns (``signoff sim crossings/biorix.toml sadev --corner sf_cold,fs_cold,ss_cold_rlow --at temp=-40``).

CI CPU time over its budget in a second run
   Two CI runs of the same benches (commits 911e461 and eb809ce, the second changing only documents) took 114.9 and 126.7 CPU minutes against 120. Most benches ran slower in the second, the sensemc samples by half (40.5 against 27.5 s a sample on average), with no run stopped or repeated, so the spread came from the machine and not from the decks. The pattern now runs at gear reltol 3e-3, since its row counts bits (682 against 1017 CPU seconds at tt), and the gm/ID bench alters its sources in place instead of resetting the extracted row for each operating point (14 against 21 s a run), to leave room under the budget. The CI run of commit f5b3c30, with both, took 124.4 CPU minutes. Its pattern and gm/ID runs took 5.5 minutes less than in the first run, but its reads took 13 % and its offset samples 24 % longer. The budget stays listed (ci_cpu_minutes).

   The CI run of commit a7d52a2, whose decks were those of commit ac7178d but for comments, took 213.0 CPU minutes against 170 and 135.1 for ac7178d, every bench 34 to 71 % longer, so the budget is listed again (ci_cpu_minutes).

Latch measures missing on the extracted row
   The first read deck with the read enable measured each latch's decision on its inner nets outp and outm. signoff renames inner nets only for a cell that the deck instances itself, so with the extracted row every such measure failed and voided the run. Each gap is now a behavioural source that adds the schematic and the extracted names, the missing one held at 0 V through rshunt. The power and sleep_read decks had set the output latches with ``.ic`` for the same reason and no longer do; their first read sets the latches.

Sensing margin search that never bracketed
   With the tails switched, sense enable comes later, the sensing margin rose to about 280 mV at ff_hot, -40 C and the latch's decision strength saturated, so the four-read search stepped from zero by 1.1 times the preamplifier's output, never bracketed the margin and printed 721 mV. The search now reads at zero and at three quarters of the split, then steps by a quarter of the split until it brackets, and refines by regula falsi, five reads in all.

Column slice back in gmin stepping
   Every read of the sensemc slice again went through gmin stepping after the tails were switched. Its guesses still held the preamplifier outputs and common nodes of running tails, and the q nets disagreed with the output latches' guesses, so the operating point came out with every output latch at balance (held and heldb near 0.7 V) and the replica column's six load cells at balance too. The guesses are now taken again from the slice's operating point at ff_hot, -40 C, with the output latches holding 1 and the load cells 0, and the whole-macro decks start those load cells at 0 with ``.ic``. A nominal run with MARGIN falling took 4.3 against 5.2 CPU minutes with no gmin stepping and the same margin within 0.04 mV.

Offset bench hung at ss_cold
   The first guesses for the tail switches' drains in the offset bench were 0.55 V, taken at tt. At ss_cold, where they sit near 0.41 V, the operating point of sample 11 failed, fell back to a transient start and ran for more than 18 CPU minutes. Those guesses are gone. Ninety samples at tt, ss_cold and ff_hot then ran with no transient start, 30 of them through gmin stepping. In the CI run of commit 7affc3d sample 8 at ss_cold hung the same way in the second of the two operating points that find the preamplifier's balance, and the sign-off stopped it after 30 minutes, so sense_offset had no figure. The balance now comes from one DC sweep whose second point starts from the first. In the CI run of commit 7a7d635 sample 9 at ss_cold then hung in the operating point of a search read. With rshunt=1e12 (1 pA a volt from each node) both samples converge, and samples 3, 11 and 17 moved by under 0.01 mV (ngspice on the CI runs' decks).

Wake-up read one output step late
   The first wake bench let ngspice take 150 ns output steps and timed the wake-up from the first step outside the 2 % band, which read 0.237 us where a 10 ns step gives 0.277 us (tt, 85 C), and it printed zero for a negative time. The step is now held to 10 ns, the time runs from the buffered SLEEP crossing half the supply, and a row already within the band when SLEEP falls gives no figure.


Self-test controller
--------------------

Stuck-at cell that no write reached
   In the first self-test bench a stuck-at-1 cell of word 20 was found by M3, not by M1. The testbench forced the faulty bit only when the word changed, and word 20 already held 0x00 from the previous run, so M0 wrote no change and M1 read a clean 0. Every word is now set unknown before each run, as at power-up, and a stuck-at bit is forced as soon as its fault is switched in. The same residue had made a cell that cannot fall, left at 1 by the run before, fail in M1 instead of M3.

Clock pin beside the ring's via stacks
   The first routed controller (the stock flow run by make from flow/config.mk, with the platform's core margin of 17.5 um) kept two Metal3 spacing violations between the clk pin and VDD for 20 iterations of the detailed router, which took 301 CPU seconds and cleared them only at the 21st. The pins stand on the die edge, 0.3 um from the via stacks of the power ring, and the clock tree's non-default spacing rule on the clk net could not be met in that gap. A core margin of 20 um moves the ring inward. The router then finished clean after four iterations in 53 CPU seconds, and the whole flow took 121 CPU seconds.

Timed model
-----------

Slice in gear at reltol 1e-4
   The first timing slice of the model bench ran at the configuration's gear integration and reltol 1e-4 and took 140 CPU seconds for 5 ns at tt. At the whole-macro read's settings (trapezoidal, reltol 1e-3, trtol 12, KLU) it took 11 s, and its clock-to-word-line time moved from 0.604 to 0.644 ns. The slice now runs at the read's settings, so that both sides of the access comparison are integrated alike.

Sampled margins moved by the output latch
   In the first sampled row runs every operating point went through gmin stepping, which left some output latches (held and heldb) in either state and some at balance, with the output inverter conducting (80 uA more from vdd in one case). Amplifier 0 of seed 101 at tt then gave a margin of 113.5 mV in one run and 103.4 mV in another whose guesses differed, for the same sample. The row deck now sets every output latch with ``.ic`` so that each read flips q, as the timed reads of the whole-macro testbenches do. The nominal margins with q set the other way differ by 0.3 mV.

Model bench over its CPU budget
   The first complete run at tt took 183 CPU seconds against the 144 that the budget leaves a corner. The whole-macro read spent 53 of its 78 s in the operating point (gmin stepping), and each of the nine operating points of a sampled row run went through gmin stepping. The read now starts with its output latches set by ``.ic``, so two reads give every q bit both edges, and takes its operating point by source stepping (41 against 62 s for an operating point alone). The sampled row runs take operating-point guesses from the nominal run's operating points, reuse its calibrated timing, and start each search at the amplifier's nominal margin with three reads a state instead of four, and the row's data-line ramp starts at 0.35 instead of 0.5 ns. In the die screen's run the five corners then took 686 CPU seconds (11.4 minutes, ss_cold 179 s).

Offset sigma inflated by the nominal search
   With the sampled searches starting at the nominal margins, the offset sigma at tt rose from 4.07 to 5.29 mV (MARGIN low) for the same samples. The nominal run's four reads from zero left its margins about 1 mV low with MARGIN low (96.1 against 97.1 mV for amplifier 0 with six reads), while the sampled searches were within 0.05 mV of five reads. The even amplifiers, which read 0, and the odd ones, which read 1, took that error with opposite signs into their offsets. The nominal run now searches in five reads, which gave a sigma of 4.65 mV.
