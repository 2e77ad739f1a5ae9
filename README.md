# Biorix

Biorix is a 256-bit single-port 6T SRAM macro, 32 words of 8 bits, on the IHP SG13G2 kit's sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It is the scratchpad buffer of an inference accelerator's tile and reads within 4.0 ns of the clock edge at the worst corner. Its sense amplifiers are designed by inversion coefficient: a resistively loaded NMOS preamplifier ahead of a StrongARM latch, whose tail current comes from a specific current extractor, so the input pair keeps its gm/ID at every threshold corner.

Every block is a hand-written SPICE subcircuit of kit transistors under spice/. The sense-amplifier row, eight amplifiers and their bias, is drawn by Magic Tcl scripts under layout/ and simulated from its extraction wherever it appears. The array and the whole-macro benches are typed out by short Tcl scripts beside them.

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
| Q[7:0] | output | read data, held until the next read; low after power-up |
| MARGIN | input | static test input; high halves the tail-mirror ratio N of every preamplifier |
| SLEEP | input | high stops the sense bias and ignores CLK and the other inputs; the array and Q hold |
| VDD, VSS | supply | 1.08 to 1.32 V |

A, D, WE and CE are captured on the rising clock edge and must be held 0.3 ns after it. The preamplifiers draw current only in a read, from the clock edge until the latches have decided, and a cycle with CE low leaves the bitlines precharged. After SLEEP falls the first access may start once the wake-up time has passed.

## Results

Figures from the CI run of commit 15b9855 on 2026-12-25 (`.ci/run` on a clean clone with an empty HOME, which runs `signoff run` on signoff/biorix.toml and signoff/sense_row.toml). Every transistor figure is the same, to the digits that the sign-off prints, as in the earlier CI runs of commits 911e461, eb809ce, f5b3c30, 1a0b200 and c20af01. The blocks are simulated from their schematics, and the sense-amplifier row from its extracted layout (capacitance only) in every bench that holds it. Each figure is the worst over the corners and temperatures that its row names. The run ended SIGNOFF PASS on biorix and on sense_row. All twelve whole-macro reads ran to the end without a retry. A second CI run, of commit 13b0230, which shares one statistics procedure between the model bench and the plot script and changes documents, gave the same figures and verdicts in 30 minutes and 112.5 CPU minutes. A third, of commit de2cc3b, whose generator writes the same decks from one latch procedure, gave them again in 31 minutes and 117.7 CPU minutes. The datasheet (doc/datasheet.rst) gives every figure by corner and temperature.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_all_words (pattern) | 256 bits | 256 bits | tt | met |
| function_corners (read) | 64 bits | 64 bits | every corner, -40 and 85 C | met |
| read_access | at most 4.0 ns | 3.41 ns | ss_cold, 85 C | met |
| read_access_stretch | at most 3.0 ns | 3.41 ns | ss_cold, 85 C | missed (stretch) |
| bitline_split | at least 60 mV | 235.5 mV | sf_hot, 85 C | met |
| sense_offset (3 sigma of 30, extracted row) | within 15 mV | -12.11 mV | ff_hot | met |
| sense_offset_stretch | within 8 mV | -12.11 mV | ff_hot | missed (stretch) |
| gmid_tracking | within 15 % | -11.04 % | ff_hot, -40 C | met |
| read_snm | at least 150 mV | 183.5 mV | fs_hot | met |
| array_leakage | at most 2.0 nA a bit | 1.62 nA | ff_hot | met |
| read_supply_current | at most 1.0 mA | 0.979 mA | tt | met |
| bias_startup | at most 5 us | 0.39 us | ss_cold, 85 C, 10 ns ramp | met |
| model_access (timed model against a whole-macro read) | within 10 % | +1.17 % | ff_hot | met |
| bist_bench (self-checking testbench, Icarus) | no failure | 0 | | met |
| bist_reset (unknown outputs after reset, Icarus) | none | 0 | | met |
| bist_setup_slack (routed controller, 100 MHz, 5 % derate) | at least 0 ns | 3.82 ns | slow corner | met |
| bist_hold_slack (same) | at least 0 ns | 0.096 ns | fast corner | met |
| bist_route (detailed router) | no violation | 0 | | met |
| row_offset_extracted (sense_row, 3 sigma of 30) | within 15 mV | -10.43 mV | tt | met |
| kit_rule_tie_distance (own, LU.b) | at most 20 um | 17.77 um | layout | met |
| kit_rule_wide_space (own, Metal1 to TopMetal2) | no violation | 0 | layout | met |
| sense_input (own, input each preamplifier sees at sense enable) | at least 15 mV | 30.8 mV (29.5 mV with MARGIN high at tt) | ff_hot, -40 C | met |
| sense_margin_mismatch (own, sensemc, 3 sigma of 30) | above 0 mV | 45.9 mV | ff_hot, -40 C | met |
| read_margin_high (own, MARGIN high) | 64 bits | 64 bits | tt | met |
| cell_read_snm_mismatch (own, 3 sigma of 30) | above 0 mV | 141.0 mV | fs_hot | met |
| cell_write_margin_mismatch (own, 3 sigma) | above 0 mV | 214.0 mV | sf_hot, -40 C | met |
| cell_read_current_mismatch_sf (own, 3 sigma) | at least 21 uA | 29.8 uA | sf_hot | met |
| cell_read_current_mismatch_ff (own, 3 sigma) | at least 54 uA | 77.1 uA | ff_hot | met |
| gmid_tracking_typical, bias_startup_typical (own, the faults' rows) | as their rows | -2.87 %, 0.23 us | tt | met |
| model_tail_ratio (own, the model's tail ratio for the tail fault) | 1.8 to 2.2 | 1.984 | tt | met |

The sign-off runs the samples of row_offset_extracted at tt only. At ss_cold and ff_hot the same deck on the same layout, in the biorix configuration of the same run, gave -10.30 and -12.11 mV (doc/sense_row.rst).

![The drawn sense-amplifier row](doc/sense_row.png)

The drawn row (doc/sense_row.rst) is 206.7 by 119.4 um, 24673 um2, with the amplifiers at a pitch of 20.18 um. In that run it passes the kit's DRC with no violation, matches its schematic in LVS (433 devices, 46 ports), and extracts to 2580 fF of wiring. The six planted faults were caught: the tail mirror with N units (gmid_tracking_typical gives no figure, and the model's tail ratio falls to 1, failing model_tail_ratio), the start-up gate on its source and the start-up that never lets go (bias_startup_typical gives no figure), one finger of the input pair on the other drain (the row's LVS), and a descending March element run ascending in the self-test controller (bist_bench counts 16 failures).

Sense enable waits for a replica of the preamplifier's output RC, so the preamplifier has settled when the latch fires (design review RV1). Against the first circuit, this, the drawn row and the simulator settings of doc/simulation.rst moved read access from 2.16 to 3.41 ns at the slowest corner and supply current from 0.84 to 0.98 mA at tt. In the CI runs the preamplifier passed at least 30.8 mV of input to the latch at sense enable (sense_input; 29.5 mV with MARGIN high), and the sampled amplifiers of the sensemc slice kept 45.9 mV of margin at three sigma where that margin is least. `signoff sim signoff/biorix.toml sensemc --corner C --samples 30` prints the margin of each sample at any corner.

The timed real-number model (model/biorix.sv, doc/model.rst) takes its stage delays, cell current, bitline load and the offset of each amplifier under the read's own timing from block runs that its command bench makes at each corner, 16 mismatch samples of the extracted row in each MARGIN state among them. Its read access is within 1.2 % of a short whole-macro transistor read at every corner (model_access). A March C- on the model found no failing bit at any corner, and over 1,000 sampled dies a corner (`make yield`) no die failed with MARGIN low or high. The March C- self-test controller (rtl/biorix_bist.sv, doc/bist.rst) passes its testbench on the model with eleven injected faults and routes at 100 MHz in the stock OpenROAD flow.

The output latch of each amplifier powers up holding Q low: its reset_nb pull-down is wider than its twin, so a slow supply ramp cannot leave the latch at balance with both inverters conducting, which had doubled the row's current in simulation (doc/failures.rst).

Outside CI: the preamplifier and latch add an estimated 0.28 to 0.54 mV rms of input-referred noise (doc/noise.rst, `make noise`), and `make crossings` ran each block's shortest bench at seven crossings of the ranges (doc/crossings.rst). The two misses of the first crossing runs were mended, and every crossing was run again afterwards with every bench giving its figures and meeting its rows (commit 882d2f1). The extractor's Ib still follows the threshold corner (Ib/Ispec 0.63 to 0.88 at 27 C, doc/gmid.rst), which gmid_tracking absorbs but which is listed (ib_tracking).

## CI cost

The CI run of commit 15b9855 took 114.9 CPU minutes (user and system time of `.ci/run` and all that it started, by its own `times` and by `/usr/bin/time`) in 31 minutes of wall time, alone on 8 cores, against the budget of 150 that holds once the model and the controller's flow are in CI. The earlier runs without them took 114.9 to 126.7 CPU minutes. The same benches cost up to half as much again with what else runs beside them, so this run, with the model, the flow and two more faults, sits at the low end of that spread. Adding the 15 minutes that the new benches and faults took here to the earlier runs gives about 130 to 142 CPU minutes for a busier run, an estimate that no run has checked. CI runs the sign-off four runs at a time, or on as many cores as there are if fewer. The table sums, for each bench of that run, the time from each run's deck (or a command's first file) to the end of its log in the sign-off's run folders. With four runs on eight cores no run waited for a core, so these are close to the runs' CPU time. The flow reports its own CPU time on its two cores. The rest is the layout, the generated files, the tests and the sign-off's own work.

| Configuration | Bench | Runs | CPU minutes |
|---|---|---|---|
| biorix | read (12 whole-macro reads) | 12 | 35.7 |
| biorix | offset (5 corners, 30 samples, extracted row) | 150 | 24.8 |
| biorix | sensemc (30 samples at ff_hot, -40 C) | 30 | 12.5 |
| biorix | model (5 corners: slice, row with 32 samples, Icarus, short whole-macro read) | 5 | 10.9 |
| biorix | pattern (256 bits at tt) | 1 | 9.5 |
| biorix | startup (5 corners, 2 temperatures, 2 ramps) | 21 | 4.9 |
| biorix | gmid (5 corners, 3 temperatures) | 15 | 4.7 |
| biorix | bist_flow (stock OpenROAD flow, two cores) | 1 | 1.7 |
| biorix | cellmc, snm, leak | 156 | 0.9 |
| biorix | bist, bist_reset (Icarus) | 2 | 0.0 |
| biorix | faults (one run each; the model's tail fault 2.2) | 5 | 3.0 |
| sense_row | offset (30 samples at tt), drc, lvs, pex, kit_rules | 31 | 5.4 |
| | total of .ci/run | | 114.9 |

The settings that brought the reads and samples there from 226 CPU minutes are in doc/simulation.rst. On a machine with 2 cores the same run would take about an hour of wall time, an estimate from its CPU time that no run has checked.

## Running it

The project needs these tools on the PATH: `signoff` (the sign-off command, which runs the benches at every corner and judges each figure against the specification), ngspice, Magic, Icarus Verilog (iverilog and vvp), Yosys, OpenROAD, tclsh with tcllib, make, the IHP SG13G2 kit under `$PDK_ROOT` and the stock OpenROAD flow under `$FLOW_HOME`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

On a fresh Debian machine with `signoff`, ngspice, Magic and the kit in place, the first command installs the rest, as root or through sudo, and simulates one read at the typical corner, printing its access time, bitline split, bits read and supply current (the read deck runs twice, with MARGIN low and high, each about 3 CPU minutes); the second runs the tests and ends with a line 'N passed, N failed':

    s=$(command -v sudo); $s apt-get update -q && $s apt-get install -y tcl tcllib make patch && make read
    make test

`make signoff` runs the whole check, and `.ci/run` is what CI runs: it installs its packages, rebuilds the generated files and the layout and compares the generated files with the committed ones, runs the tests and `signoff run` on each configuration in signoff/, and prints the open items and its own CPU time. `make crossings` runs each block's shortest bench at the crossings of the ranges (doc/crossings.rst), `make noise` the noise estimate (doc/noise.rst), `make input-timing` the setup and hold of every input at tt, ss_cold and ff_hot at both temperature ends (doc/datasheet.rst), `make yield` the model's screen over 1,000 sampled dies (doc/model.rst), and `make plots RUN=build/signoff/biorix` draws the datasheet's plots from a sign-off run folder with gnuplot (`apt-get install -y gnuplot-nox`); CI runs none of them.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block; sense_row.sp holds the row with its amplifier and bias; array.sp is generated by scripts/gen_array.tcl |
| layout/ | Magic Tcl scripts that draw the sense-amplifier row, the EXTBlock step, the GDS reader and the kit-rule script |
| benches/ | ngspice decks; read.sp, pattern.sp and row_nodeset.inc are generated by scripts/gen_benches.tcl |
| scripts/ | Tcl: gm/ID extraction, read margin, generators, crossings, the model bench, plots |
| model/ | the timed real-number SystemVerilog model of the macro and its testbenches |
| rtl/ | the March C- self-test controller, synthesisable SystemVerilog |
| tb/ | the controller's Icarus testbench and reset test |
| flow/ | the controller's flow script, constraints and settings for the stock OpenROAD flow |
| tests/ | tcltest tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | configurations of the macro and of the drawn row, locked limits, open items |
| crossings/ | the configuration of the crossing corners, kept out of CI |
| doc/ | datasheet and its plots, design notes, design review, failures, the row, the model, the self-test controller, crossings, noise, simulator settings |
