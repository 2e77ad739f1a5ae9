# Biorix

Biorix is a 256-bit single-port 6T SRAM macro, 32 words of 8 bits, on the IHP SG13G2 kit's sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It is the scratchpad buffer of an inference accelerator's tile and reads within 4.0 ns of the clock edge at the worst corner. Its sense amplifiers are designed by inversion coefficient: a resistively loaded NMOS preamplifier ahead of a StrongARM latch, whose tail current comes from a specific current extractor, so the input pair keeps its gm/ID at every threshold corner.

Every block is a hand-written SPICE subcircuit of kit transistors under spice/. The array and the whole-macro benches are typed out by short Tcl scripts beside them.

## Block diagram

```
 A[4:1] --> row_decoder --> WL[15:0] -------> array (16 x 16 bitcells)
 CLK, CE, WE --> replica_timing                  |  BL/BLB[15:0]
   (clock buffer, RWL, replica column,           v
    SAE chain, PRE_B, WLEN)             column_io (precharge, write drivers, 2:1 mux)
 D[7:0], A[0] ------------------------------>    |  DL/DLB[7:0]
 MARGIN --> sense_bias (extractor, start-up) --> 8 x sense_amp --> Q[7:0]
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock; the rising edge starts an access, the low phase precharges |
| CE | input | chip enable, high for an access in this cycle |
| WE | input | high writes D to the addressed word, low reads it |
| A[4:0] | input | word address; A[4:1] selects the row, A[0] the column of each pair |
| D[7:0] | input | write data |
| Q[7:0] | output | read data, held until the next read |
| MARGIN | input | static test input; high halves the tail-mirror ratio N of every preamplifier |
| VDD, VSS | supply | 1.08 to 1.32 V |

A, D, WE and CE are captured on the rising clock edge and must be held 0.3 ns after it.

## Results

Figures from the CI run of 2026-12-24 (`.ci/run` on a clean clone of commit 06c1ed0, which runs `signoff run signoff/biorix.toml`); CI runs on commits bc77ae3, eed0a0c and 7784f0f, which changed only documents, texts of the configuration and open items, gave the same figures. Every figure comes from the schematic: no block is drawn yet, so none is extracted, and the SystemVerilog model does not exist yet. Each figure is the worst over the corners and temperatures that its row names, at the corner given.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| function_all_words (pattern) | 256 bits | 256 bits | tt | schematic | met |
| function_corners (read) | 64 bits | 64 bits | all five corners, -40 and 85 C | schematic | met |
| read_access | at most 4.0 ns | 2.16 ns | ss_cold, -40 C | schematic | met |
| read_access_stretch | at most 3.0 ns | 2.16 ns | ss_cold, -40 C | schematic | met |
| bitline_split | at least 60 mV | 107.9 mV | sf_hot, 85 C | schematic | met |
| sense_offset (3 sigma of 30 samples) | within 15 mV | 11.1 mV | ff_hot | schematic | met |
| sense_offset_stretch | within 8 mV | 11.1 mV | ff_hot | schematic | missed (stretch; listed in signoff/pending) |
| gmid_tracking | within 15 % | +10.3 % | ss_cold, -40 C | schematic | met |
| read_snm | at least 150 mV | 183.5 mV | fs_hot | schematic | met |
| array_leakage | at most 2.0 nA a bit | 1.62 nA | ff_hot | schematic | met |
| read_supply_current | at most 1.0 mA | 0.84 mA | tt | schematic | met |
| bias_startup | at most 5 us | 0.31 us | ss_cold, 85 C, 10 ns ramp | schematic | met |
| model_access | within 10 % | none | | model | not built yet |
| bist_bench, bist_reset, bist_setup_slack, bist_hold_slack, bist_route | as specified | none | | | not built yet |
| cell_read_snm_mismatch (own, 3 sigma of 30 samples) | above 0 mV | 141.1 mV | fs_hot | schematic | met |
| cell_write_margin_mismatch (own, 3 sigma) | above 0 mV | 214.0 mV | sf_hot, -40 C | schematic | met |
| cell_read_current_mismatch_sf (own, 3 sigma) | at least 21 uA | 29.8 uA | sf_hot | schematic | met |
| cell_read_current_mismatch_ff (own, 3 sigma) | at least 54 uA | 77.1 uA | ff_hot | schematic | met |
| read_margin_high (own, MARGIN high) | 64 bits | 64 bits | tt | schematic | met |

The three planted faults (tail mirror with N units, start-up gate tied to its source, start-up that never lets go) were each caught by their rows in the same run. The verdict of that run is SIGNOFF OPEN: every failing item is a part not built yet, listed in signoff/pending.

Figures that are not rows, from single benches: the preamplifier gain is 2.05 at ff_hot (sadev bench, doc/gmid.rst), under the plan's 3.3, which is why the offset misses the 8 mV stretch. In `signoff sim signoff/biorix.toml timing --corner ss_cold` (2026-12-24, commit 06c1ed0) the word line rises 0.956 ns after the clock, against about 0.9 ns in the plan's budget, and sense enable 1.33 ns after it, with no precharge overlap; the read access there is 2.16 ns, well inside 4.0 ns.

The third CI run (commit eed0a0c, 2026-12-25, alone on this machine) took 36 minutes of wall time (8 cores) and 170 CPU minutes (user time of `.ci/run` and all that it started, measured with `/usr/bin/time`), of which the sign-off's spec group took 2072 s of wall time; the second, which shared the machine with other simulations, took 194 CPU minutes. The run of commit 7784f0f (2026-12-25, alone on a newly started machine of the same kind) took 43 minutes of wall time and 207 CPU minutes, its spec group 2516 s, with the same figures, so the same work runs about a fifth slower on that machine. This is over the budget of about 150 CPU minutes, and stands in signoff/pending. The twelve whole-macro read runs cost about 9.4 CPU minutes each when run alone (tt, the sign-off's own deck under `ngspice -b`) and more when eight run at once, and the 256-bit pattern run about 40 in the CI run. With reltol 1e-4 the step falls to about 10 ps in the nanosecond after each clock edge; reltol 1e-3 halved the time of one read but moved its access time by 27 ps and its split by 5 mV at tt, the KLU solver saved only 9 %, and reltol 3e-4 took 496 CPU seconds a read (two at once) with the access time 9 ps and the split 1.7 mV off, so none was taken.

## Running it

The project needs these tools on the PATH: `signoff` (the sign-off command, which runs the benches at every corner and judges each figure against the specification), ngspice, tclsh with tcllib, make, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

On a fresh Debian machine with `signoff`, ngspice and the kit in place, the first command installs the rest and simulates one read at the typical corner, printing its access time, bitline split, bits read and supply current (the read deck runs twice, with MARGIN low and high, each about 9.4 CPU minutes); the second runs the tests and ends with a line 'N passed, N failed':

    sudo apt-get install -y tcl tcllib make patch && make read
    make test

`make signoff` runs the whole check, and `.ci/run` is what CI runs: it installs its packages, rebuilds the generated files and compares them with the committed ones, runs the tests and `signoff run` on each configuration in signoff/, and prints the open items.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block; array.sp is generated by scripts/gen_array.tcl |
| benches/ | ngspice decks; read.sp and pattern.sp are generated by scripts/gen_benches.tcl |
| scripts/ | Tcl: gm/ID extraction, read margin, generators |
| tests/ | tcltest tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | configuration, locked limits, open items |
| doc/ | design notes, design review, failures |
