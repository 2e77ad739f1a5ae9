Design review
=============

The plan was reviewed before design work by reading it against the specification, working concrete cases at the worst corner. A second review of the plan added three cases (R1 to R3), and a review of the first circuit, with every block in transistors, added five more (RV1 to RV5), and a review of the signed-off macro five more (RV6 to RV10). Each fault below had a failing case and was fixed in the plan or in the design. The last column names the check that now covers it. Rows are those of signoff/biorix.toml and its included limits.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Write of word 1 then word 2 at tt, 100 MHz. The replica word line stayed low in writes, so precharge came back while WL0 was still high, and the next address and data reached the write driver through open input latches.
     - blocks function
     - A, D, WE and CE are held in rising-edge flip-flops. RWL follows the word-line enable in every access, precharge waits for RWL low, and the write driver is gated by the word-line enable.
     - read bench (a bit fails where precharge overlaps a word line above 10 % of VDD), pattern bench (consecutive words in other rows and columns); rows function_corners and function_all_words
   * - DR2
     - Ib 8 uA, N 5, ICx 2. The pair was sized for a tail of N·Ib, which gives each device only N·Ib/2, so it sat at IC 1 and read gm/ID 24 % high.
     - blocks gmid_tracking
     - N is each input device's current over Ib, the tail holds 2N unit devices, and MARGIN switches N of them off.
     - row gmid_tracking at every corner and temperature; the IC comparison of the gm/ID script (doc/gmid.rst)
   * - DR3
     - tt, gain 4, pair L near 0.35 um. The bench read the loaded transconductance (gm/ID over 1 + gds·R), 10 to 16 % low before any tracking error.
     - blocks gmid_tracking
     - The gmid bench removes the factor with R/Rout from a small current injected at VOP and VON with the pair on and off, and prints it. VOP and VON are ports of sense_amp. The pair's L keeps the factor under 10 %.
     - gmid bench (prints the correction); the gm/ID script's test with a known output conductance
   * - DR4
     - 30 samples at the hot corners. The offset budget used a matching coefficient below the kit's 3.9 mV·um, and 3 sigma came to 15.4 mV.
     - blocks sense_offset
     - 4 um² input devices at L about 0.5 um, rppd loads with a gain of at least 3.3 at ff_hot, target 11 mV at 3 sigma. The larger sense input load is carried into the bitline and replica.
     - row sense_offset (30 samples at 5 corners); read_access and bitline_split with the larger load
   * - DR5
     - Any corner. Reads that do not flip Q give no edge, so the access measure failed and voided the run.
     - blocks read_access
     - 17 cycles: one read that sets Q, then two rounds of four writes and four reads over words 0, 1, 30 and 31 with 0x55 and 0xAA, every timed read flipping every Q bit. The reads after writes of RV9 made it 18 cycles with the same eight timed reads.
     - read bench (scripts/gen_benches.tcl); rows read_access, bitline_split, function_corners, read_supply_current
   * - DR6
     - A configuration of kind analog cannot include the locked limits of kind models, so DRC, LVS and the layout fault could never run.
     - blocks the check
     - The sense-amplifier row gets its own configuration of kind analog with its own locked limits, once drawn.
     - signoff/sense_row.toml (kind analog): DRC, LVS, extraction, row_offset_extracted, the kit-rule rows and the planted layout fault pair_finger_drain
   * - DR7
     - ff_hot. A start-up that keeps injecting settled quickly 55 to 60 % high and passed. A dead bias settled at once.
     - passes silently
     - settle_us is printed only when the final bias current is within 10 % of its expected value and the start-up branch carries under 1 % of Ib, and each run lasts 20 us past the ramp.
     - row bias_startup; planted faults startup_gate_source and startup_stuck
   * - DR8
     - One CI run cost about 150 CPU minutes, with the 15-minute pattern run started last and small output steps.
     - degrades
     - Every transient has an output step of at least a fiftieth of its stop time, saves only measured nets, and the pattern row stands first.
     - CI wall time and CPU time recorded in the README. The CI run of commit ff13b6e, with the drawn row extracted in every bench that holds it, took 235 CPU minutes against 120. After the simulator settings of doc/simulation.rst and four runs at once, three CI runs took 114.9, 126.7 and 124.4. With the switched tails and SLEEP the budget is 150 CPU minutes, and the CI run of commit 750265e took 144.7. With the drawn array it is 170, and the CI run of commit ac7178d took 135.1.
   * - R1
     - No bitcell mismatch run. A three-sigma access device (about 20 mV of threshold) can fail to write at sf, 1.08 V and -40 C, and a weak cell gives less split than the nominal one, while every row used nominal cells.
     - blocks function
     - A fixed-seed mismatch run of one bitcell prints read SNM, write margin and read current, held by rows of the project's own at the corners where each is worst.
     - cellmc bench; rows cell_read_snm_mismatch, cell_write_margin_mismatch, cell_read_current_mismatch_sf and cell_read_current_mismatch_ff (a three-sigma weak cell must still give 60 mV of split)
   * - R2
     - Self-test controller and macro share the rising edge. At the fast corner a stock flip-flop and buffer change the address about 0.2 ns after the edge, inside the macro's 0.3 ns hold, and an unconstrained output path reports false hold slack.
     - blocks self-test
     - The controller's outputs to the macro are constrained to stay stable 0.3 ns plus clock skew after the edge, and Q to arrive at 4 ns, so both slack figures include these paths.
     - not built yet: the controller and its flow are listed in signoff/pending with this rule
   * - R3
     - No bench set MARGIN high, so a switch that pulled the shared bias line down, or a pin that did nothing, passed every row.
     - blocks test screening
     - The gmid bench prints its figure only if MARGIN high halves the tail current and leaves the bias line within 1 %, and a whole-macro read runs with MARGIN high.
     - gmid bench (tail_ratio, nbias_shift_mv); row read_margin_high
   * - RV1
     - ff_hot. Sense enable came 0.16 ns after the word line, while the preamplifier's outputs follow the data lines through its load into about 80 fF (0.4 to 0.7 ns), so they carried about a fifth of the split. With a three-sigma offset of 8.7 mV in series with one data line, a column slice read a stored 0 as 1 at 126 to 133 mV of split.
     - blocks function under mismatch
     - Sense enable waits for a replica of one preamplifier output, charged through a quarter of its load resistor, so the wait follows the loads and capacitors at every corner. The cost is read access (2.49 against 2.16 ns at ss_cold, -40 C) and supply current (0.90 against 0.84 mA at tt).
     - row sense_input of the read bench at every corner and temperature (the input each preamplifier sees at sense enable, at least the 15 mV of sense_offset); row sense_margin_mismatch (30 samples of the sensemc slice at ff_hot, -40 C)
   * - RV2
     - Any corner. The offset bench fires sense enable 1 ns after a DC split, the sadev bench holds its split 0.5 ns, and the whole-macro benches use nominal devices, so no bench could see RV1, and a model fed the static offset would predict no failing bit.
     - passes silently
     - The sensemc bench reads with one sampled amplifier in a column slice whose data-line fall and sense enable come from the macro's own timing path and cells, and finds the series voltage at which the read fails. Its sigma per corner is printed by ``signoff sim signoff/biorix.toml sensemc --corner C``.
     - row sense_margin_mismatch; the model's offset is to be taken from the same bench
   * - RV3
     - ff_hot. The timing bench measured the split ahead of the mux, its stand-in write driver pulled blb down before the word line rose, and sense enable carried 40 fF and one inverter, not the eight latch tails.
     - wrong parameter for the model
     - The timing bench measures the split at dl0 and dlb0, uses the real column I/O with two columns of cells, and loads sense enable and the data lines with the sense-amplifier row.
     - timing bench (t_wl_ns, t_sae_ns, split_mv), which feeds the model
   * - RV4
     - ff, 1.32 V, 85 C with high-side resistors. The pair's gates sit at VDD, so its drain-source voltage is VGS - ID·R, 0.118 V there, and the gain fell to 1.64.
     - margin lost
     - The loads went from 8.3 to 7.3 kOhm. At that crossing the pair keeps 147 mV and a gain of 1.99, equal to ff_hot.
     - preamp bench at the crossing ff_hot_rhigh of crossings/biorix.toml (``make crossings``, doc/crossings.rst)
   * - RV5
     - gmid bench at 27 C over the corners. The extractor's current ran from 5.32 to 8.56 uA and gm/ID·T/300 spread -7.8 to +8.1 %, where a constant current into the same bias diode held -1.5 to -0.2 %.
     - technique not shown
     - Not fixed. The departure was split into its causes (supply through the PMOS mirror, the mirror ratios, M9 in moderate inversion, the cascode's drain level) and three redesigns of the extractor were tried; the best held the corners to +4.1 and -3.3 % at 27 C but lost temperature tracking and slowed start-up (doc/gmid.rst, Extractor). gmid_tracking is met within 15 % and the miss stays listed in signoff/pending (ib_tracking).
     - row gmid_tracking at every corner and temperature; the gmid bench prints Ib over the unit's specific current at each corner
   * - RV6
     - tt, 27 C, CE and WE low. The whole macro drew 395.5 uA with the clock stopped and 478.2 uA at 100 MHz, and 0.979 mA in continuous reads against the 1.0 mA limit. The eight preamplifier tails (about 374 uA) and the extractor (about 33 uA) ran in every cycle. Only the replica's copy of the pair was switched, by pre_b, and a deselected clock still turned the precharge off and on.
     - margin lost
     - Each preamplifier's tail is switched at the pair's source side by a read enable, ten, taken from the CE and WE flip-flops at the clock edge and held until three gates after sense enable, when the latches have decided. The replica's copy of the pair is switched by the same signal. A deselected cycle leaves the precharge on and the replica idle. A SLEEP input stops the extractor and its start-up, holds nbias low and keeps the array's supply and the output latches.
     - rows idle_current, deselect_current, deselect_quiet and sleep_current of the power bench, read_supply_goal of the read bench, wake_up of the wake bench, and the whole-macro sleep_read bench (sleep_read_bits, sleep_read_held)
   * - RV7
     - tt, the extracted row. MARGIN high held 24 switched tail gates at VSS, and when it fell their charge was shared with nbias, which only the extractor recharges. The tails ran at 30 % of their current a few ns later and 99 % after 165 ns. At ff_hot, 1.32 V, -40 C a read one cycle after MARGIN fell kept 34.3 mV of sensing margin against 60.6 mV with MARGIN steady.
     - margin lost
     - Every tail unit's gate stays on nbias. Both halves of the tail are switched at their drains, three units by ten and three by ten AND NOT MARGIN, so neither the read enable nor MARGIN moves a tail gate.
     - row margin_fall of the sensemc slice at ff_hot, -40 C (a read one cycle after MARGIN falls against a read with MARGIN steady, within 5 mV)
   * - RV8
     - ff_hot, 30 samples of the extracted row. CI's draw gave -12.11 mV and a second draw -12.82 mV, so one draw of 30 bounds the figure only near 15.3 mV. Nominal, the extracted amplifiers read -0.41 to -2.40 mV where the schematic reads -0.002 mV.
     - margin lost
     - The systematic part came from the layout, not from the search. Magic gave the whole Metal1 of the neutralising devices' shared net to one finger as junction area, which differed between sa_p and sa_n, and the latch's tracks, trunks and capacitors had different neighbours on the two sides. The neutralising devices are now single fingers, both nets of a pair carry the same Metal1, the supply trunks are mirrored, shield tracks sit where a pair's track met other wiring, and the capacitors are placed symmetrically. The eight extracted amplifiers then read -0.25 to +0.18 mV nominal at tt, ss_cold and ff_hot, against -1.65 to -3.55 mV before (offset bench, ``--at amplifier=N --samples 0``, 2026-12-26). The row grew by 12 %.
     - row row_offset_extracted and sense_offset, and the 200-sample draw of ``make offset-large`` in the datasheet
   * - RV9
     - Any corner. The read bench never measured a read right after a write of the same word, nor a read of the opposite data in the same columns right after a write, where the bitlines must recover from the write driver's full swing.
     - passes silently
     - The read bench reads word 30 right after a write of the opposite data to word 0 in the same columns, and words 30 and 31 right after their own writes. These reads are timed and counted like the others.
     - rows function_corners and read_access
   * - RV10
     - tt, decisions 3.5 ns apart. The latch's reset residue on vop and von moved the threshold toward the previous decision, -2.77 mV after a 1 and +2.37 mV after a 0.
     - passes silently
     - Not fixed; the datasheet states it.
     - none
