Timed model
===========

model/biorix.sv is a real-number SystemVerilog model of the macro with the ports of the transistor netlist (CLK, CE, WE, A[4:0], D[7:0], MARGIN, SLEEP, Q[7:0]). It stores the 32 words in ``word[0:31]``, captures its inputs at the rising clock edge, and times a read in three stages. Each bit of a read is decided from the bitline split at sense enable, the share of it that the preamplifier passes to the latch, and a Gaussian offset of the bit's amplifier. Its parameters come from block simulations that the model bench makes at each corner, and its read access is held to a whole-macro transistor read of the same corner by the row model_access.

Equations
---------

A read of word A that starts at a rising clock edge puts the stored word on Q after

.. code-block:: text

   t_access = t_clk_wl + t_wl_sae + t_sae_q

and a write stores D at t_clk_wl after the edge. The split on the data lines at sense enable is the charge that the read cell draws between word line and sense enable over the load it sees:

.. code-block:: text

   split = i_cell * t_wl_sae / c_bitline

The amplifier of bit k holds, as margin against its own offset, the share ``transfer[m]`` of that split, where m is the MARGIN state. Its offset is ``offset_k = mean[m] + sigma[m] * z_k``, with one standard normal z_k for each amplifier drawn by ``$dist_normal`` from the die seed (parameter SEED, or the task ``draw``), and the same z_k in both MARGIN states. A positive offset favours reading 1. A stored 1 is read right when ``transfer[m] * split + offset_k > 0``, a stored 0 when ``transfer[m] * split - offset_k > 0``, and otherwise the bit reads the other value. MARGIN high halves the tail-mirror ratio N in the circuit, so the model carries transfer, offset mean and sigma for each state, each from block runs in that state. The bench checks the ratio itself (tail_ratio below), but the model has no use for N.

While SLEEP is high the model ignores the clock edges and every other input, and Q and the words hold. When SLEEP falls at t_fall, the bias settles at

.. code-block:: text

   t_settled = t_fall + t_wake

and a read that starts at an edge before t_settled puts unknown data on Q. A write in that time is stored, because the write path does not use the bias. An unknown SLEEP counts as high, and at its edges an access may or may not happen, so a read gives unknown data and a write leaves its word unknown. The model starts awake with its bias settled and with Q low, as it does not model power-up, while the circuit's Q is undefined until the first read. It assumes that SLEEP changes between accesses, as doc/bist.rst explains for the self-test controller.

Parameters
----------

The parameters are read from a file given by the parameter PARAMETERS (or ``dut.load``), one ``name value`` a line, ``#`` starting a comment. A line that cannot be read or names an unknown parameter stops the simulation. The model's built-in values, with which it runs without a file, are the tt parameters of an earlier model bench run, ``signoff sim signoff/biorix.toml model --corner tt -j 1`` on 2026-12-25, on the row before its symmetric redraw and the schematic array with its estimated loads, whose mean offsets are quoted under Results. They are not the figures listed under Results, and their access is 2.134 ns against the 2.264 ns listed there at tt.

======================  ========================================================================  ==============
Name                    Meaning                                                                   Block run
======================  ========================================================================  ==============
t_clk_wl_ns             clock at half supply to the selected word line at half supply             slice
t_wl_sae_ns             word line to sense enable, both at half supply                            slice
t_sae_q_ns              sense enable to Q at half supply, the later of a rising and a falling Q   slice
i_cell_ua               mean current of the read cell from word line to sense enable              slice
c_bitline_ff            load seen by the cell: i_cell * t_wl_sae over the data-line split         slice
transfer_low, _high     nominal margin over the split, mean of the amplifiers reading 0 and 1     row, nominal
offset_mean_low_mv, …   mean offset of the 16 sampled amplifiers                                  row, two seeds
offset_sigma_low_mv, …  standard deviation of the same 16 offsets                                 row, two seeds
wake_ns                 t_wake, from SLEEP falling until the row's current stays within 2 %       wake
======================  ========================================================================  ==============

The model bench
---------------

The bench ``model`` is a command bench (scripts/model.tcl) that simulates, through the sign-off's header and netlist of the corner, the decoder and replica timing path, the column i/o, the bitcell, the array and the drawn sense-amplifier row from its extraction (or from its schematic under ``--schematic``). At each corner it makes these runs, one thread each:

slice (benches/model_slice.sp)
   The replica timing block, the row decoder, two columns of 16 cells with their column slices and the drawn row read row 0 once from ``.ic`` data. One column holds 0 under a Q that starts high, the other 1 under a Q that starts low, so the read gives both Q edges. A 0 V source in series with the read cell measures its current. The slice runs at the whole-macro read's simulator settings (trapezoidal, reltol 1e-3, trtol 12, KLU).

row (benches/model_row.sp, generated)
   The drawn row alone, with each data line fed through a kit resistor into 50 fF from a source that falls at the slice's own rate, and sense enable driven through sg13g2_buf_8 at the slice's own time. A first read moves the sense-enable edge and the start of the ramp so that sense enable and the split there match the slice. Even amplifiers read 0 and odd ones 1, and every output latch starts from ``.ic`` holding the other value, as in the timed reads of the whole-macro benches. For each amplifier a static source in series with its falling data line is searched by secant and regula falsi (Illinois) steps for the voltage at which the read turns, all eight amplifiers in the same reads. That voltage is the amplifier's margin. One nominal run (five reads a state) gives the transfer and the load drop VDD - VOP at balance, and two runs with the kit's mismatch sections of the corner's own process (mos_tt_mismatch for tt, and so on, resistors and capacitors likewise) and the fixed seeds 101 and 102 give 16 sampled amplifiers. Each sampled search starts at the amplifier's nominal margin and takes three reads a state. Both MARGIN states are searched in each run on the same sample. A sample's offset is its margin's departure from the nominal margin, signed so that a positive offset favours 1.

wake (benches/wake.sp)
   The deck of the bench wake, at the corner's own temperature. Two drawn rows with their tails enabled wake when SLEEP falls, one asleep since power-up and one that ran for 1.5 us and then slept for 1 us. The wake-up time is the later of the two times from SLEEP falling until the row's current, its start-up branch included, stays within 2 % of its final value, read on a step held to 10 ns. The deck gives no figure unless the current in sleep lies outside that band, the final current is steady and within 10 % of the current before sleep, and the start-up branch is off.

Icarus
   model/read_tb.sv reads words 0 and 31, holding 0x55 and 0xaa, in the order of the transistor read, after an untimed read of word 31 that sets Q as the transistor read's ``.ic`` does, and prints the model's access, the longest time from a rising clock edge to a Q bit's change. model/march_tb.sv runs March C- (up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0) at 100 MHz with die seed 1, MARGIN low and then high, and counts the bits that gave any wrong read. model/wake_tb.sv checks the sleep rule on the bench's wake time: edges ignored and Q held in sleep, unknown data from a read before the wake time and the right data at the first edge after it, a write stored while waking, a second sleep and an unknown SLEEP restarting the wait. It stops the simulation at the first wrong result and otherwise prints ``wake_errors = 0``.

read (benches/model_read.sp, generated)
   The whole macro reads word 0 and then word 31, with the array cells and the output latches starting from ``.ic`` data (0x55, 0xaa and 0xaa), so both reads flip every Q bit. Access is measured as the read bench measures it, the longest time from the clock at half supply to a Q bit at half supply, over both edges of every bit. The deck is the read bench's with two cycles and its first edge at 4 ns.

The bench prints the parameters, ``model_access_ns``, ``transistor_access_ns``, ``access_err_pct = 100 * (model - transistor) / transistor``, the split, the counts of failing bits of the March with MARGIN low and high (``failing_bits_low``, ``failing_bits_high``), ``wake_errors``, and the tail ratio, N with MARGIN low over N with MARGIN high, from the load drops of the nominal run. The bench fails, and prints no figure, when any run stops, a measure fails, a search does not bracket its zero, or the read gets any bit wrong.

The planted tail-mirror fault (tests/faults/tail_half.patch) leaves N units in both MARGIN states, so the tail ratio falls from 2 to 1 and the row model_tail_ratio (1.8 to 2.2, at tt) fails.

Results
-------

Every figure below is from the model bench of the CI run of commit ac7178d (2026-12-26), each corner at its own temperature (tt at 27 C, ss_cold at -40 C, the others at 85 C). The whole-macro read holds the drawn row and array extracted (capacitance only), the slice is schematic blocks with the extracted row and the array's extracted bitline and word-line wiring, the row and wake runs are the extracted row alone, and the access marked model is the model's in Icarus.

========  ===========  ================  ==============  =========  =========  ========  =========
Corner    Access,      Access,           access_err_pct  t_clk_wl   t_wl_sae   t_sae_q   Split
          model (ns)   transistors (ns)                  (ns)       (ns)       (ns)      (mV)
========  ===========  ================  ==============  =========  =========  ========  =========
tt        2.264        2.291             -1.17           0.643      0.528      1.093     499.4
ss_cold   3.661        3.730             -1.85           0.986      0.857      1.818     430.4
ff_hot    1.625        1.649             -1.47           0.471      0.377      0.777     518.5
sf_hot    2.836        2.873             -1.30           0.810      0.625      1.401     337.3
fs_hot    2.864        2.933             -2.35           0.841      0.606      1.417     409.1
========  ===========  ================  ==============  =========  =========  ========  =========

Every corner meets model_access (within 10 %). The sensing parameters of the same runs, with i_cell and c_bitline of the slice and the wake-up time, follow. With the array's extracted wiring in place of the estimates c_bitline fell from 91.7 to 52.9 fF at tt (CI run of commit 750265e), so the slice's split grew to 337 to 518 mV. The preamplifier then works nearer its limit, its transfer falls, and the input-referred offset sigma grows to 3.8 to 10.3 mV, still far below the split.

========  ========  =========  ==============  ===============  ==============  ======  =======
Corner    i_cell    c_bitline  transfer        offset mean      offset sigma    tail    wake
          (uA)      (fF)       low, high       low, high (mV)   low, high (mV)  ratio   (ns)
========  ========  =========  ==============  ===============  ==============  ======  =======
tt        50.0      52.9       0.191, 0.143    +0.42, +0.83     5.98, 4.52      1.998   211.8
ss_cold   27.6      54.9       0.295, 0.236    +1.40, +2.80     4.71, 7.98      1.999   201.5
ff_hot    76.0      55.2       0.174, 0.116    +0.30, +0.38     9.19, 3.77      1.998   212.5
sf_hot    32.7      60.6       0.300, 0.235    +0.47, +0.81     5.00, 4.11      1.998   324.2
fs_hot    40.1      59.4       0.282, 0.201    +0.45, +0.69     10.30, 4.31     1.998   357.0
========  ========  =========  ==============  ===============  ==============  ======  =======

The March with die seed 1 found no failing bit at any corner in either MARGIN state (failing_bits_low and failing_bits_high both 0), and the wake test printed ``wake_errors = 0`` at every corner. The row runs of the model bench hold the read enable high, so the offsets are those of preamplifiers whose tails run before the read, while the macro's tails start at the clock edge. This is listed in signoff/pending (model_row_tails). An earlier run at tt on the row before its redraw (``signoff sim signoff/biorix.toml model --corner tt``, 2026-12-25) gave mean offsets of +2.29 and +5.14 mV, which the symmetric redraw of the row removed.

The planted tail fault, applied to a copy of the project at commit 66c2c77 with ``make layout`` and ``signoff sim signoff/biorix.toml model --corner tt``, gave tail_ratio 1 (row model_tail_ratio missed) and transfer 0.205 in both states, while model_access still held (-0.72 %). The clean bench gives 1.998 in the run above (met).

The CPU time of the tt run of 2026-12-25, from the times of the decks and logs in its folder, was 12 s for the slice, 20 s for the nominal row, 28 s for the two sampled rows, 24 s for the wake run and 66 s for the whole-macro read, 150 s in all, one thread with other work on the machine.

Die screen
----------

``make yield`` runs the model bench once at each corner and then the March over die seeds 1 to 1000 with MARGIN low and high, on the parameters of that corner (``tclsh scripts/yield.tcl 1000 2``, about 12 s of Icarus a corner). It has not been run on the present circuit. The March alone, run over dies 1 to 1000 on the parameters of the tt run of 2026-12-25 on the row before its redraw (``vvp`` of model/march_tb.sv with ``+dies=1000``, 13 s), found no failing die in either MARGIN state.

In that run the least margin at tt was 19.7 sigma (MARGIN high, a stored 0: 71.6 mV less a mean offset of 5.1 mV, against a sigma of 3.37 mV), so 8,000 sampled amplifiers of a Gaussian model cannot be expected to fail. The screen says nothing of tails beyond the Gaussian fitted to 16 samples.

Limitations
-----------

The model's offsets are drawn afresh from the fitted mean and sigma and are not the samples of the row runs. Sixteen samples estimate sigma only to about 18 % (one standard error). The row runs search a read of 0 on even amplifiers and of 1 on odd ones, each after a read of the other value, and the model applies the same offset to reads that do not flip Q. The slice reads row 0 of the array, next to the decoder, while the whole-macro read also reads row 15. Stage delays are constants of the corner, so the model gives the same access for every address and data. The wake-up time too is the corner's figure at its own temperature, and the power-up of the bias is not modelled.
