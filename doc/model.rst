Timed model
===========

model/biorix.sv is a real-number SystemVerilog model of the macro with the ports of the transistor netlist (CLK, CE, WE, A[4:0], D[7:0], MARGIN, Q[7:0]). It stores the 32 words in ``word[0:31]``, captures its inputs at the rising clock edge, and times a read in three stages. Each bit of a read is decided from the bitline split at sense enable, the share of it that the preamplifier passes to the latch, and a Gaussian offset of the bit's amplifier. Its parameters come from block simulations that the model bench makes at each corner, and its read access is held to a whole-macro transistor read of the same corner by the row model_access.

Equations
---------

A read of word A that starts at a rising clock edge puts the stored word on Q after

.. code-block:: text

   t_access = t_clk_wl + t_wl_sae + t_sae_q

and a write stores D at t_clk_wl after the edge. The split on the data lines at sense enable is the charge that the read cell draws between word line and sense enable over the load it sees:

.. code-block:: text

   split = i_cell * t_wl_sae / c_bitline

The amplifier of bit k holds, as margin against its own offset, the share ``transfer[m]`` of that split, where m is the MARGIN state. Its offset is ``offset_k = mean[m] + sigma[m] * z_k``, with one standard normal z_k for each amplifier drawn by ``$dist_normal`` from the die seed (parameter SEED, or the task ``draw``), and the same z_k in both MARGIN states. A positive offset favours reading 1. A stored 1 is read right when ``transfer[m] * split + offset_k > 0``, a stored 0 when ``transfer[m] * split - offset_k > 0``, and otherwise the bit reads the other value. MARGIN high halves the tail-mirror ratio N in the circuit, so the model carries transfer, offset mean and sigma and N for each state, each from block runs in that state.

Parameters
----------

The parameters are read from a file given by the parameter PARAMETERS (or ``dut.load``), one ``name value`` a line, ``#`` starting a comment. A line that cannot be read or names an unknown parameter stops the simulation. The defaults in the model are the tt figures of the model bench run listed under Results, so the model runs without a file.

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
n_low, n_high           tail-mirror ratio N, 3 by design with MARGIN low, 3 over tail_ratio high  row, nominal
======================  ========================================================================  ==============

The model bench
---------------

The bench ``model`` is a command bench (scripts/model.tcl) that simulates, through the sign-off's header and netlist of the corner, the decoder and replica timing path, the column i/o, the bitcell, the array and the drawn sense-amplifier row from its extraction. At each corner it makes these runs, one thread each:

slice (benches/model_slice.sp)
   The replica timing block, the row decoder, two columns of 16 cells with their column slices and the drawn row read row 0 once from ``.ic`` data. One column holds 0 under a Q that starts high, the other 1 under a Q that starts low, so the read gives both Q edges. A 0 V source in series with the read cell measures its current. The slice runs at the whole-macro read's simulator settings (trapezoidal, reltol 1e-3, trtol 12, KLU).

row (benches/model_row.sp, generated)
   The drawn row alone, with each data line fed through a kit resistor into 50 fF from a source that falls at the slice's own rate, and sense enable driven through sg13g2_buf_8 at the slice's own time. A first read moves the sense-enable edge and the start of the ramp so that sense enable and the split there match the slice. Even amplifiers read 0 and odd ones 1, and every output latch starts from ``.ic`` holding the other value, as in the timed reads of the whole-macro benches. For each amplifier a static source in series with its falling data line is searched by secant and regula falsi (Illinois) steps for the voltage at which the read turns, all eight amplifiers in the same reads. That voltage is the amplifier's margin. One nominal run (five reads a state) gives the transfer and the load drop VDD - VOP at balance, and two runs with the kit's mismatch sections of the corner's own process (mos_tt_mismatch for tt, and so on, resistors and capacitors likewise) and the fixed seeds 101 and 102 give 16 sampled amplifiers. Each sampled search starts at the amplifier's nominal margin and takes three reads a state. Both MARGIN states are searched in each run on the same sample. A sample's offset is its margin's departure from the nominal margin, signed so that a positive offset favours 1.

Icarus
   model/read_tb.sv reads words 0 and 31, holding 0x55 and 0xaa, in the order of the transistor read, after an untimed read of word 31 that sets Q as the transistor read's ``.ic`` does, and prints the model's access, the longest time from a rising clock edge to a Q bit's change. model/march_tb.sv runs March C- (up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0) at 100 MHz with die seed 1, MARGIN low and then high, and counts the bits that gave any wrong read.

read (benches/model_read.sp, generated)
   The whole macro reads word 0 and then word 31, with the array cells and the output latches starting from ``.ic`` data (0x55, 0xaa and 0xaa), so both reads flip every Q bit. Access is measured as the read bench measures it, the longest time from the clock at half supply to a Q bit at half supply, over both edges of every bit. The deck is the read bench's with two cycles, its first edge at 4 ns, and source stepping for its operating point.

The bench prints the parameters, ``model_access_ns``, ``transistor_access_ns``, ``access_err_pct = 100 * (model - transistor) / transistor``, the split, the counts of failing bits of the March with MARGIN low and high (``failing_bits_low``, ``failing_bits_high``), and the tail ratio, N with MARGIN low over N with MARGIN high, from the load drops of the nominal run. The bench fails, and prints no figure, when any run stops, a measure fails, a search does not bracket its zero, or the read gets any bit wrong.

The planted tail-mirror fault (tests/faults/tail_half.patch) leaves N units in both MARGIN states, so the tail ratio falls from 2 to 1 and the row model_tail_ratio (1.8 to 2.2, at tt) fails.

Results
-------

Every figure below is from one run of ``make yield`` on commit 7ff3139, which ran the model bench at the five corners, two corners at a time (``signoff sim signoff/biorix.toml model --corner tt,ss_cold,ff_hot,sf_hot,fs_hot -j 2 --out build/yield``), each at its corner temperature. Its read testbench then read words 0, 31 and 0, where it now reads 31, 0 and 31 as the transistor read does, and the model's access is the sum of its stage delays in either order. The slice and the whole-macro read are schematic blocks with the drawn row extracted (capacitance only), the row runs are the extracted row alone, and the access marked model is the model's in Icarus.

========  ===========  ================  ==============  =========  =========  ========  =========
Corner    Access,      Access,           access_err_pct  t_clk_wl   t_wl_sae   t_sae_q   Split
          model (ns)   transistors (ns)                  (ns)       (ns)       (ns)      (mV)
========  ===========  ================  ==============  =========  =========  ========  =========
tt        2.095        2.1106            -0.74           0.644      0.549      0.902     371.3
ss_cold   3.404        3.4125            -0.25           1.008      0.883      1.513     322.2
ff_hot    1.530        1.5122            +1.17           0.473      0.399      0.658     391.2
sf_hot    2.651        2.6737            -0.85           0.799      0.672      1.181     274.0
fs_hot    2.651        2.6785            -1.03           0.828      0.660      1.163     315.6
========  ===========  ================  ==============  =========  =========  ========  =========

Every corner meets model_access (within 10 %). The CI run of commit 15b9855 gave the same figures, in this table and the next, to the digits shown. The sensing parameters of the same runs, with i_cell and c_bitline of the slice:

========  ========  =========  ==============  ===============  ==============  ===============  ======
Corner    i_cell    c_bitline  transfer        offset mean      offset sigma    N                tail
          (uA)      (fF)       low, high       low, high (mV)   low, high (mV)  low, high        ratio
========  ========  =========  ==============  ===============  ==============  ===============  ======
tt        57.0      84.2       0.258, 0.201    -1.50, +0.46     4.65, 4.54      3, 1.512         1.984
ss_cold   30.5      83.5       0.363, 0.311    -1.98, -0.08     4.75, 6.46      3, 1.513
ff_hot    78.5      80.0       0.228, 0.159    -0.62, +2.27     5.66, 4.47      3, 1.514
sf_hot    33.0      80.9       0.373, 0.310    -2.02, -0.61     4.31, 4.60      3, 1.514
fs_hot    41.6      86.9       0.365, 0.279    -1.32, +1.03     5.80, 4.58      3, 1.515
========  ========  =========  ==============  ===============  ==============  ===============  ======

The nominal amplifier holds 0.16 to 0.37 of the split as margin, 62 to 117 mV, against offsets of 4.3 to 6.5 mV one sigma, so the March with die seed 1 found no failing bit at any corner in either MARGIN state (failing_bits_low and failing_bits_high both 0). N with MARGIN high is 3 over the tail ratio measured at each corner. Those runs printed the ratio at tt only; the bench now prints it at every corner, and the row model_tail_ratio judges it at tt.

The planted tail fault, applied to a copy of the project at commit 66c2c77 with ``make layout`` and ``signoff sim signoff/biorix.toml model --corner tt``, gave tail_ratio 1 (row model_tail_ratio missed), transfer 0.205 in both states and N 3.0 with MARGIN high, while model_access still held (-0.72 %). The clean bench gives 1.984 (met).

The CPU time of each corner, from the times of the decks and logs in the run folders (one thread a run, two runs at once, other work on the machine):

========  =====  ===========  ===========  ====  ==========
Corner    Slice  Row nominal  Row samples  Read  Total (s)
========  =====  ===========  ===========  ====  ==========
tt        11     27           31           60    130
ss_cold   10     36           42           90    179
ff_hot    11     28           34           51    124
sf_hot    13     25           25           60    123
fs_hot    9      33           25           62    130
========  =====  ===========  ===========  ====  ==========

The five corners took 686 s, 11.4 CPU minutes, against the 12 minutes allowed. In the CI run of commit 15b9855 (four runs at once on eight cores) they took 124, 174, 114, 111 and 131 s, 10.9 CPU minutes. The whole-macro read is about half of it, and its operating point most of that. The same bench cost up to 10 % more in other runs of this work with three runs at once.

Die screen
----------

``make yield`` ran the model bench once at each corner (above) and then the March over die seeds 1 to 1000 with MARGIN low and high, on the parameters of that corner (``tclsh scripts/yield.tcl 1000 2``, about 12 s of Icarus a corner). No die had a failing bit:

========  ====  ==========================  ===========================
Corner    Dies  Dies failing, MARGIN low    Dies failing, MARGIN high
========  ====  ==========================  ===========================
tt        1000  0 (0.0 %)                   0 (0.0 %)
ss_cold   1000  0 (0.0 %)                   0 (0.0 %)
ff_hot    1000  0 (0.0 %)                   0 (0.0 %)
sf_hot    1000  0 (0.0 %)                   0 (0.0 %)
fs_hot    1000  0 (0.0 %)                   0 (0.0 %)
========  ====  ==========================  ===========================

The least margin is 13.4 sigma (ff_hot, MARGIN high: 0.159 of 391.2 mV is 62.3 mV, less a mean offset of 2.3 mV, against a sigma of 4.47 mV), so 8,000 sampled amplifiers of a Gaussian model cannot be expected to fail. The screen says nothing of tails beyond the Gaussian fitted to 16 samples.

Limitations
-----------

The model's offsets are drawn afresh from the fitted mean and sigma and are not the samples of the row runs. Sixteen samples estimate sigma only to about 18 % (one standard error). The row runs search a read of 0 on even amplifiers and of 1 on odd ones, each after a read of the other value, and the model applies the same offset to reads that do not flip Q. The slice reads row 0 of the array, next to the decoder, while the whole-macro read also reads row 15. Stage delays are constants of the corner, so the model gives the same access for every address and data.
