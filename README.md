# Biorix

Biorix is a 256-bit single-port 6T SRAM macro, 32 words of 8 bits, on the IHP SG13G2 kit's sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It is the scratchpad buffer of an inference accelerator's tile and reads within 4.0 ns of the clock edge at the worst corner. Its sense amplifiers are designed by inversion coefficient: a resistively loaded NMOS preamplifier ahead of a StrongARM latch, whose tail current comes from a specific current extractor, so the input pair keeps its gm/ID at every threshold corner.

Every block is a hand-written SPICE subcircuit of kit transistors under spice/. The sense-amplifier row, eight amplifiers and their bias, and the 16 by 16 bitcell array are drawn by Magic Tcl scripts under layout/ and simulated from their extractions wherever they appear. The array's netlist and the whole-macro benches are typed out by short Tcl scripts beside them.

## Block diagram

```
 A[4:1] --> row_decoder --> WL[15:0] -------> array (16 x 16 bitcells)
 CLK, CE, WE, SLEEP --> replica_timing           |  BL/BLB[15:0]
   (clock buffer, RWL, replica column,           v
    preamplifier RC replica, SAE,       column_io (precharge, write drivers, 2:1 mux)
    PRE_B, WLEN)                                 |  DL/DLB[7:0]
 D[7:0], A[0] ------------------------------>    v
 MARGIN, SLEEP --> sense_row (drawn): bias (extractor, start-up) + 8 sense amplifiers --> Q[7:0]
                    nbias --> replica_timing (copy of the input pair)
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock; the rising edge starts an access, the low phase precharges |
| CE | input | chip enable, high for an access in this cycle |
| WE | input | high writes D to the addressed word, low reads it |
| A[4:0] | input | word address; A[4:1] selects the row, A[0] the column of each pair |
| D[7:0] | input | write data |
| Q[7:0] | output | read data, held until the next read; undefined after power-up until the first read |
| MARGIN | input | static test input; high halves the tail-mirror ratio N of every preamplifier |
| SLEEP | input | high stops the sense bias and ignores CLK and the other inputs; the array and Q hold |
| VDD, VSS | supply | 1.08 to 1.32 V |

A, D, WE and CE are captured on the rising clock edge and must be held 0.3 ns after it. The preamplifiers draw current only in a read, from the clock edge until the latches have decided, and a cycle with CE low leaves the bitlines precharged. After SLEEP falls the first access may start once the wake-up time has passed.

## Results

Figures from the CI run of commit ac7178d on 2026-12-26 (`.ci/run` on a clean clone with an empty HOME, which runs `signoff run` on signoff/array.toml, signoff/biorix.toml and signoff/sense_row.toml). The sense-amplifier row and the bitcell array are simulated from their extracted layouts (capacitance only) in every bench that holds them, and the other blocks from their schematics; the column Extracted names the drawn blocks in each figure's netlist. Each figure is the worst over the corners and temperatures that its row names. The run ended SIGNOFF PASS on array and sense_row and SIGNOFF OPEN on biorix. Every binding row was met, and the only failures are the two rows of the project's own listed in signoff/pending. The datasheet (doc/datasheet.rst) gives every figure by corner and temperature.

| Row | Limit | Worst figure | Where | Extracted | Status |
|---|---|---|---|---|---|
| function_all_words (pattern) | 256 bits | 256 bits | tt | array, row | met |
| function_corners (read, with reads right after writes) | 64 bits | 64 bits | every corner, -40 and 85 C | array, row | met |
| read_access | at most 4.0 ns | 3.68 ns | ss_cold, 85 C | array, row | met |
| read_access_stretch | at most 3.0 ns | 3.68 ns | ss_cold, 85 C | array, row | missed (stretch) |
| bitline_split | at least 60 mV | 283.6 mV | sf_hot, 85 C | array, row | met |
| sense_offset (3 sigma of 30) | within 15 mV | -9.59 mV | ff_hot | row | met |
| sense_offset_stretch | within 8 mV | -9.59 mV | ff_hot | row | missed (stretch) |
| gmid_tracking | within 15 % | -11.07 % | ff_hot, -40 C | row | met |
| read_snm | at least 150 mV | 183.5 mV | fs_hot | none (bitcell schematic) | met |
| array_leakage | at most 2.0 nA a bit | 1.61 nA | ff_hot | array | met |
| read_supply_current | at most 1.0 mA | 0.803 mA | tt | array, row | met |
| read_supply_goal (own) | at most 0.75 mA | 0.803 mA | tt | array, row | missed, listed |
| idle_current (own, CE low, clock stopped) | at most 50 uA | 30.2 uA | tt | array, row | met |
| idle current at every corner (stretch) | at most 50 uA | 40.4 uA | ff_hot | array, row | met |
| deselect_current (own, CE low, 100 MHz) | at most 80 uA | 61.2 uA | tt | array, row | met |
| deselected current at every corner (stretch) | at most 80 uA | 76.4 uA | ff_hot | array, row | met |
| deselect_quiet (own, precharge on, replica and tails idle) | 1 | 1 | every corner | array, row | met |
| sleep_current (own, SLEEP high) | at most 5 uA | 2.13 uA | ff_hot, 85 C | array, row | met |
| wake_up (own, SLEEP falling to the bias within 2 %) | at most 1 us | 0.381 us | ss_cold, 85 C | row | met |
| sleep_read_bits, sleep_read_held (own, write, sleep, wake, read) | 32 bits, 1 | 32 bits, 1 | tt | array, row | met |
| margin_fall (own, read one cycle after MARGIN falls) | within 5 mV | 0.36 mV | ff_hot, -40 C | row | met |
| tail_enable_hold (own, tails stop after the latch decides) | at least 0 ns | 0.123 ns | ff_hot, 85 C | array, row | met |
| tail_enable_settled (own, preamplifier common mode at sense enable) | at least 90 % | 65.5 % | ss_cold, -40 C | array, row | missed, listed |
| bias_startup | at most 5 us | 0.38 us | ss_cold, 85 C, 10 ns ramp | row | met |
| model_access (timed model against a whole-macro read) | within 10 % | -2.35 % | fs_hot | array, row (read); row (model's block runs) | met |
| bist_bench (self-checking testbench, Icarus) | no failure | 0 | | model | met |
| bist_reset (unknown outputs after reset, Icarus) | none | 0 | | logic | met |
| bist_setup_slack (routed controller, 100 MHz, 5 % derate) | at least 0 ns | 3.84 ns | slow corner | routed controller | met |
| bist_hold_slack (same) | at least 0 ns | 0.090 ns | fast corner | routed controller | met |
| bist_route (detailed router) | no violation | 0 | | routed controller | met |
| row_offset_extracted (sense_row, 3 sigma of 30) | within 15 mV | -8.84 mV | tt | row | met |
| kit_rule_tie_distance (own, LU.b, sense_row) | at most 20 um | 17.77 um | layout | row | met |
| kit_rule_wide_space (own, Metal1 to TopMetal2, sense_row) | no violation | 0 | layout | row | met |
| array_leakage_extracted (array) | at most 2.0 nA a bit | 1.61 nA | ff_hot | array | met |
| array_tie_distance (own, LU.b, array) | at most 20 um | 9.21 um | layout | array | met |
| array_wide_space (own, Metal1 to TopMetal2, array) | no violation | 0 | layout | array | met |
| sense_input (own, input each preamplifier sees at sense enable) | at least 15 mV | 66.3 mV (37.6 mV with MARGIN high at tt) | ff_hot, -40 C | array, row | met |
| sense_margin_mismatch (own, sensemc, 3 sigma of 30) | above 0 mV | 232.9 mV | sf_hot, 85 C | row | met |
| read_margin_high (own, MARGIN high) | 64 bits | 64 bits | tt | array, row | met |
| cell_read_snm_mismatch (own, 3 sigma of 30) | above 0 mV | 141.0 mV | fs_hot | none (bitcell schematic) | met |
| cell_write_margin_mismatch (own, 3 sigma) | above 0 mV | 214.0 mV | sf_hot, -40 C | none (bitcell schematic) | met |
| cell_read_current_mismatch_sf (own, 3 sigma) | at least 21 uA | 29.8 uA | sf_hot | none (bitcell schematic) | met |
| cell_read_current_mismatch_ff (own, 3 sigma) | at least 54 uA | 77.1 uA | ff_hot | none (bitcell schematic) | met |
| gmid_tracking_typical, bias_startup_typical (own, the faults' rows) | as their rows | -2.96 %, 0.22 us | tt | row | met |
| model_tail_ratio (own, the model's tail ratio for the tail fault) | 1.8 to 2.2 | 1.998 | tt | row | met |

The sensing slices of sensemc, the timing bench and the model bench are schematic columns and a schematic replica column with the drawn array's extracted bitline and word-line wiring, beside the extracted row. The bitcell benches (snm, cellmc) keep the schematic cell, because the column slices and the replica column hold single cells beside the array's extracted wiring, to which the cell drawn alone on its tap row would add its own. Against the CI run of commit 750265e on the schematic array with its estimated loads, the extracted array made every read 0.01 to 0.08 ns faster, raised the least split from 203.7 to 283.6 mV and the least input at the preamplifiers from 57.1 to 66.3 mV, and lowered the read current at tt from 0.829 to 0.803 mA.

### Power

The preamplifier tails and the replica's copy of the input pair conduct only in a read, from the clock edge until three gate delays after sense enable. A cycle with CE low leaves the precharge on and the replica idle, and SLEEP stops the extractor. Figures at 100 MHz and 1.2 V at tt, 27 C, and each mode's worst corner, from the same CI run, with the array and the row extracted:

| Figure | tt, 27 C | Worst corner | Bench |
|---|---|---|---|
| energy a read (continuous reads) | 9.64 pJ (0.803 mA) | | read |
| energy a write (three consecutive writes) | 2.91 pJ (0.242 mA) | | read |
| current in deselected cycles (CE low) | 61.2 uA | 76.4 uA, ff_hot | power |
| idle current (CE low, clock stopped) | 30.2 uA | 40.4 uA, ff_hot | power |
| sleep current (SLEEP high) | 0.38 uA | 2.13 uA, ff_hot | power |
| wake-up time after SLEEP falls | 0.24 us at -40 C, 0.28 us at 85 C | 0.381 us, ss_cold, 85 C | wake |

Before this mode the macro drew 395.5 uA idle and 478.2 uA in deselected cycles at tt, and 0.979 mA in continuous reads (design review RV6). The idle current is now mostly the extractor's. SLEEP may change only while CLK is low, and the first access may come at the first clock edge after the wake-up time; the self-test controller holds the macro awake through a test and waits 1 us after a sleep before it starts.

Two rows of the project's own stay missed and listed in signoff/pending with their attempts. Continuous reads draw 0.803 mA at tt against the goal of 0.75 mA. At ss_cold the preamplifier's common mode has dropped only 65.5 % (-40 C) and 79.6 % (85 C) of its settled value when the latch fires, against 90 % in the row, because the tails start at the clock edge and the slow corner's output time constant is longest. The preamplifiers still pass 75.2 and 87.2 mV of input to the latch there (sense_input). The model bench's row runs hold the read enable high, so the model's offsets are those of preamplifiers whose tails run before the read (model_row_tails).

### Drawn row

![The drawn sense-amplifier row](doc/sense_row.png)

The drawn row (doc/sense_row.rst) is redrawn symmetric about each pair of nets of the latch and the preamplifier, which removed the nominal offset of a decision from rest, -1.7 to -3.6 mV, that the first drawing added (design review RV8). It is 206.8 by 135.1 um, 27949 um2, with the amplifiers at a pitch of 19.1 um. In that run it passes the kit's DRC with no violation, matches its schematic in LVS (407 devices, 48 ports), and extracts to 3095 fF of wiring. The six planted faults of the macro and the row were caught: the tail mirror with N units (gmid_tracking_typical gives no figure, and the model's tail ratio falls to 1, failing model_tail_ratio), the start-up gate on its source and the start-up that never lets go (bias_startup_typical gives no figure), one finger of the input pair on the other drain (the row's LVS), and a descending March element run ascending in the self-test controller (bist_bench counts 17 failures). A draw of 200 samples of the extracted row at ff_hot outside CI (`make offset-large`) gives a mean of +0.04 mV, a sigma of 3.09 mV and -9.23 to +9.32 mV at three sigma.

Sense enable waits for a replica of the preamplifier's output RC, whose tail starts with the amplifiers' at the clock edge, so read access rose from 3.41 to 3.76 ns at the slowest corner with the switched tails and the redrawn row (CI run of commit 750265e), and the split and the input that each preamplifier passes at sense enable rose with it (sense_input 57.1 mV worst against 30.8 mV before).

### Drawn array

![A corner of the drawn array](doc/array_corner.png)

The bitcell and the 16 by 16 array (doc/array.rst) are drawn by layout/bitcell.tcl and layout/array.tcl on the kit's logic rules, with the access and pull-down devices sharing their diffusion and storage contact, and the two halves of the cell mirror images but for the crossing of the storage nodes. Odd columns and rows are mirrored so that neighbours share their edge contacts, and a tap row under and over the array ties the substrate and the wells.

| Cell | Width | Height | Area a bit |
|---|---|---|---|
| Biorix bitcell (sizes of spice/bitcell.sp, logic rules) | 3.93 um | 1.09 um | 4.28 um2 |
| Biorix array with its tap rows and vss strap, over 256 bits | 63.8 um | 19.1 um | 4.77 um2 |
| the kit's stock cell pair RM_IHPSG13_1P_BITKIT_CELL_2x1 (memory rules), a bit | 1.555 um | 3.06 um | 4.76 um2 |

In the CI run the array and the cell drawn alone on its tap row pass the kit's DRC with no violation and match their schematics in LVS (1536 devices and 50 ports, 6 devices and 5 ports), and the array extracts to 671.7 fF of wiring: 5.10 to 5.32 fF on each bitline and 19.5 to 20.9 fF on each word line, against the 30 and 15 fF that the schematic array had assumed. Its leakage is 1.61 nA a bit at ff_hot (array_leakage_extracted), and the farthest N+ active lies 9.21 um from a substrate tie (LU.b). The planted fault that puts one access gate of row 2 on word line 1 fails the array's LVS. The column slices and the replica column of the sensing, timing and model benches carry the extracted bitline and word-line wiring in place of the estimates. The lighter bitline discharges faster, while the replica bitline's timing rests mostly on its fixed loads and sense enable still waits for the preamplifier's replica, so the split at sense enable grew by 62 to 137 mV and the access fell by only 0.01 to 0.08 ns (datasheet, Read access). Firing sense enable earlier would trade some of that split for access time; it has not been tried.

The timed real-number model (model/biorix.sv, doc/model.rst) takes its stage delays, cell current, bitline load, the offset of each amplifier under the read's own timing and the wake-up time from block runs that its command bench makes at each corner. Its read access is within 2.4 % of a short whole-macro transistor read at every corner (model_access), and reads before the wake-up time return unknown data. The March C- self-test controller (rtl/biorix_bist.sv, doc/bist.rst) passes its testbench on the model with eleven injected faults and the sleep cases, and routes at 100 MHz in the stock OpenROAD flow.

The reset_nb pull-down of each amplifier's output latch is wider than its twin, so a slow supply ramp cannot leave the latch at balance with both inverters conducting, which had doubled the row's current in simulation (doc/failures.rst). It does not set Q, which is undefined after power-up until the first read.

Outside CI: the preamplifier and latch add an estimated 0.28 to 0.54 mV rms of input-referred noise (doc/noise.rst, `make noise`, on the row before its redraw), and `make crossings` ran each block's shortest bench at seven crossings of the ranges (doc/crossings.rst) on the circuit before the switched tails. The extractor's Ib still follows the threshold corner (Ib/Ispec 0.63 to 0.88 at 27 C, doc/gmid.rst), which gmid_tracking absorbs but which is listed (ib_tracking).

## CI cost

The CI run of commit ac7178d took 135.1 CPU minutes (user and system time of `.ci/run` and all that it started, by its own `times` and by `/usr/bin/time`) in 37 minutes of wall time on 8 cores, against the budget of 170. CI runs the sign-off four runs at a time, or on as many cores as there are if fewer. The table sums, for each bench of that run, the time from each run's first file to the end of its log in the sign-off's run folders. The model bench and the controller's flow are command benches whose own time is not in those folders (about 11 and 2 CPU minutes in earlier runs). The array configuration took 34 CPU seconds in all when run alone (`signoff run signoff/array.toml -j 2`, 2026-12-26). The CI run of commit 750265e, with the schematic array, took 144.7 CPU minutes, 15.5 of them in the pattern, which then ran at gear and reltol 1e-3. A clean clone of commit b9405b7, which changed only documents after commit ac7178d, ran .ci/run again with the same verdicts and every row's figure the same, in 138.9 CPU minutes and 39 minutes of wall time. A clean clone of commit a7d52a2, which changed only documents and netlist comments, ran it with the same verdicts and figures in 213.0 CPU minutes and 60 minutes of wall time, over the budget (listed as ci_cpu_minutes): every bench took 34 to 71 % longer than in the run of commit ac7178d (read 62.2, offset 31.8 and sensemc 31.1 CPU minutes, summed from the run folders as in the table), with the same decks.

| Configuration | Bench | Runs | CPU minutes |
|---|---|---|---|
| biorix | read (12 whole-macro reads) | 12 | 41.2 |
| biorix | sensemc (30 samples at sf_hot, 85 C, and the MARGIN-fall run) | 31 | 19.2 |
| biorix | offset (5 corners, 30 samples, extracted row) | 150 | 18.9 |
| biorix | pattern (256 bits at tt) | 1 | 9.9 |
| biorix | power (5 corners) | 5 | 7.0 |
| biorix | startup (5 corners, 2 temperatures, 2 ramps) | 21 | 4.8 |
| biorix | gmid (5 corners, 3 temperatures) | 15 | 4.6 |
| biorix | wake (5 corners, 2 temperatures) | 10 | 3.4 |
| biorix | sleep_read (tt) | 1 | 2.0 |
| biorix | cellmc, snm, leak | 156 | 0.9 |
| sense_row | offset (30 samples at tt), drc, lvs, pex, kit_rules | 31 | 3.7 |
| array | leak (ff_hot); drc, lvs, pex, kit_rules and the fault are not in the run folders | 1 | 0.1 |
| | total of .ci/run, with the model, the flow, the faults and the layout | | 135.1 |

The settings that brought the reads and samples there are in doc/simulation.rst. On a machine with 2 cores the same run would take well over an hour of wall time, an estimate from its CPU time that no run has checked.

## Running it

The project needs these tools on the PATH: `signoff` (the sign-off command, which runs the benches at every corner and judges each figure against the specification), ngspice, Magic, Icarus Verilog (iverilog and vvp), Yosys, OpenROAD, tclsh with tcllib, make, the IHP SG13G2 kit under `$PDK_ROOT` and the stock OpenROAD flow under `$FLOW_HOME`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

On a fresh Debian machine with `signoff`, ngspice, Magic and the kit in place, the first command installs the rest, as root or through sudo, and simulates one read at the typical corner, printing its access time, bitline split, bits read and supply current (the read deck runs twice, with MARGIN low and high, each about 3.5 CPU minutes); the second runs the tests and ends with a line 'N passed, N failed':

    s=$(command -v sudo); $s apt-get update -q && $s apt-get install -y tcl tcllib make patch && make read
    make test

`make signoff` runs the whole check, and `.ci/run` is what CI runs: it installs its packages, rebuilds the generated files and the layout and compares the generated files with the committed ones, runs the tests and `signoff run` on each configuration in signoff/, and prints the open items and its own CPU time. `make crossings` runs each block's shortest bench at the crossings of the ranges (doc/crossings.rst), `make noise` the noise estimate (doc/noise.rst), `make input-timing` the setup and hold of every input at tt, ss_cold and ff_hot at both temperature ends (doc/datasheet.rst), `make yield` the model's screen over 1,000 sampled dies (doc/model.rst), `make plots RUN=build/signoff/biorix` draws the datasheet's plots from a sign-off run folder with gnuplot (`apt-get install -y gnuplot-nox`), and `make pictures` draws the layout pictures with KLayout; CI runs none of them.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block; sense_row.sp holds the row with its amplifier and bias; array.sp is generated by scripts/gen_array.tcl |
| layout/ | Magic Tcl scripts that draw the sense-amplifier row, the bitcell and the array, the EXTBlock step, the GDS reader, the kit-rule script and the layout pictures |
| benches/ | ngspice decks; read.sp, pattern.sp, power.sp, sleep_read.sp, model_read.sp, model_row.sp and the two .inc guess files are generated by scripts/gen_benches.tcl |
| scripts/ | Tcl: gm/ID extraction, read margin, generators, crossings, the model bench, plots |
| model/ | the timed real-number SystemVerilog model of the macro and its testbenches |
| rtl/ | the March C- self-test controller, synthesisable SystemVerilog |
| tb/ | the controller's Icarus testbench and reset test |
| flow/ | the controller's flow script, constraints and settings for the stock OpenROAD flow |
| tests/ | tcltest tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | configurations of the macro, the drawn row and the drawn array, locked limits, open items |
| crossings/ | the configuration of the crossing corners, kept out of CI |
| doc/ | datasheet and its plots, design notes, design review, failures, the row, the array, the model, the self-test controller, crossings, noise, simulator settings |
