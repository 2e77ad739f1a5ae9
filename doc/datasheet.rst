Biorix datasheet
================

Biorix is a 256-bit single-port 6T SRAM macro, organised as 32 words of 8 bits, on the sg13_lv devices of the IHP SG13G2 PDK at 1.2 V. It serves as the scratchpad buffer of an inference accelerator's tile. A read starts on the rising clock edge and delivers its word within 3.68 ns at the slowest corner, against a limit of 4.0 ns. The sense amplifiers are sized by inversion coefficient and biased from a specific current extractor, so the input pair keeps its gm/ID at every threshold corner.

Features
--------

* 32 words of 8 bits in a 16 by 16 array of 6T bitcells, two words a row behind a 2:1 column multiplexer.
* Rising-edge registered address, data, write enable and chip enable, read data held until the next read.
* Sense enable timed by a replica column and a replica of the preamplifier's output time constant.
* Eight sense amplifiers, each a resistively loaded NMOS preamplifier ahead of a StrongARM latch, drawn as one row with common-centroid input pairs.
* Static MARGIN input that halves every preamplifier's tail current, to screen weak columns at test.
* Preamplifier tails switched on only during a read, and a SLEEP input that stops the bias while the array and Q hold.
* Every block a hand-written SPICE subcircuit of kit devices, the sense-amplifier row and the bitcell array drawn, checked and extracted.
* A timed real-number SystemVerilog model whose parameters come from block runs at each corner, and a March C- self-test controller in synthesisable SystemVerilog.

Block diagram
-------------

::

    A[4:1] --> row_decoder --> WL[15:0] -------> array (16 x 16 bitcells)
    CLK, CE, WE, SLEEP --> replica_timing           |  BL/BLB[15:0]
      (clock buffer, RWL, replica column,           v
       preamplifier RC replica, SAE,       column_io (precharge, write drivers, 2:1 mux)
       PRE_B, WLEN)                                 |  DL/DLB[7:0]
    D[7:0], A[0] ------------------------------>    v
    MARGIN, SLEEP --> sense_row: bias (extractor, start-up) + 8 sense amplifiers --> Q[7:0]
                       nbias --> replica_timing (copy of the input pair)

Pins
----

=========  =========  ====================================================================================
Pin        Direction  Function
=========  =========  ====================================================================================
CLK        input      clock, the rising edge starts an access and the low phase precharges
CE         input      chip enable, high for an access in this cycle
WE         input      high writes D to the addressed word, low reads it
A[4:0]     input      word address, A[4:1] selects the row and A[0] the column of each pair
D[7:0]     input      write data
Q[7:0]     output     read data, held until the next read; undefined after power-up until the first read
MARGIN     input      static test input, high halves the tail-mirror ratio N of every preamplifier
SLEEP      input      high stops the sense bias and holds the clock off, the array and Q hold
VDD        supply     1.08 to 1.32 V
VSS        supply     ground
=========  =========  ====================================================================================

A, D, WE and CE are captured by flip-flops on the rising edge of CLK. Q changes only in a read cycle.

Operating conditions
--------------------

=====================  ==============================  ==========================================
Parameter              Value                           Note
=====================  ==============================  ==========================================
Supply VDD             1.08 to 1.32 V                  1.2 V typical
Temperature            -40 to 85 C
Process                tt, ss, ff, sf, fs              the kit's MOS corners
Clock                  100 MHz, high for 4.9 ns        100 ps edges through sg13g2_buf_4
Input edges            100 ps                          through sg13g2_buf_1
Output load            one sg13g2_inv_1 and 10 fF      on each Q
=====================  ==============================  ==========================================

The sign-off corners are listed below. Each pairs the process corner with the supply and the passive corner that are worst for it, and each runs at -40 and 85 C where its row asks for both.

========  ========  ======  ==========  ===========================================
Corner    Devices   Supply  Passives    Reason
========  ========  ======  ==========  ===========================================
tt        tt        1.20 V  typical     typical, 27 C unless stated
ss_cold   ss        1.08 V  high side   headroom of bias, preamplifier and write path
ff_hot    ff        1.32 V  low side    leakage, races, precharge fights
sf_hot    sf        1.08 V  typical     weakest cell current against the timing chain
fs_hot    fs        1.08 V  typical     weakest read stability
========  ========  ======  ==========  ===========================================

Operation
---------

While CLK is low the bitlines are precharged and equalised. The rising edge captures the inputs, turns the precharge off and then raises the addressed word line and the replica word line. In a read the replica column trips, sense enable waits for the replica of the preamplifier's output and fires the StrongARM latches, the word line falls, and Q is updated through each amplifier's SR latch. In a write the driver pulls DL or DLB low through the multiplexer while the word line is high, sense enable stays low and Q is unchanged. Precharge turns on again once CLK is low and the replica word line has fallen. Precharge and word lines never overlap, because both orders are enforced by logic rather than by matched delays.

The preamplifiers draw current only in a read. A read enable, taken from the CE and WE flip-flops at the clock edge, switches the drains of every preamplifier's tail units and of the replica's copy of the input pair. It falls three gate delays after sense enable, once the latches have decided. A cycle with CE low keeps the precharge on and leaves the replica, the tails and sense enable idle, so only the clock buffer and the input flip-flops switch.

SLEEP high holds the internal clock low, stops the extractor and its start-up circuit and pulls the bias line to VSS. The array keeps its supply and data, the bitlines stay precharged, and Q holds its last read. CLK, CE and the other inputs are ignored while SLEEP is high. When SLEEP falls the start-up circuit restarts the bias, and the first access may come at the first clock edge after the wake-up time.

Sources of the figures
----------------------

Every figure below names one of these runs. The sense-amplifier row and the bitcell array are simulated from their extracted layouts (capacitance only) in every bench that holds them, and the other blocks from their schematics, whose wire loads are estimates except on the array's lines, which carry the extracted wiring. The sign-off's own table labels all rows of the biorix configuration as schematic, because that configuration is of the models kind, and it still simulates the extracted row and array wherever they appear.

=====  =================================================================  ======================================
Run    Command                                                            Netlist
=====  =================================================================  ======================================
CI     ``.ci/run`` on a clean clone of commit ac7178d, which runs         schematic blocks, extracted row
       ``signoff run`` on signoff/array.toml, signoff/biorix.toml and     and array
       signoff/sense_row.toml
IT     ``signoff sim crossings/biorix.toml input_timing --corner C``      schematic blocks, extracted row
       ``--at temp=T`` (``make input-timing``), on commit 89e21a7
YIELD  ``make yield`` on commit 7ff3139: the model bench at each corner,  model, with parameters from
       then the model's March over 1,000 sampled dies                     schematic blocks and the extracted row
LARGE  ``make offset-large`` on the layout of commit 7affc3d: 200         extracted row
       samples of the offset bench at ff_hot
SCH    ``.ci/run`` on a clean clone of commit 750265e, before the array   schematic blocks and array with
       was drawn                                                          estimated loads, extracted row
=====  =================================================================  ======================================

The CI run ended SIGNOFF PASS on array and sense_row and SIGNOFF OPEN on biorix, open only on the two rows of the project's own that signoff/pending lists (README, Results). It took 135.1 CPU minutes in 37 minutes of wall time. Run SCH gives the moves that drawing the array made. Runs IT and YIELD were made on the circuit before the switched tails and SLEEP, whose read enable now also loads the masters of the CE and WE flip-flops, and were not repeated. The plots are drawn by scripts/plots.tcl from the CI run's folder (``make plots RUN=FOLDER``).

Timing
------

Input setup and hold
~~~~~~~~~~~~~~~~~~~~

Every input is captured by a static master-slave flip-flop with transmission-gate master and slave, clocked from the macro's clock buffer. Setup and hold are referred to the pins. Both are measured between CLK and the input, each at half the supply, setup before the clock edge and hold after it. A negative setup means that the input may still change after the clock edge at the pin, because the clock buffer delays the flip-flops' clock.

benches/input_timing.sp runs the whole macro with every input driven through a kit buffer and bisects the data edge of each kind of input in the deck. A setup passes when the flip-flop's output crosses half the supply within 1.1 times its nominal delay, is within 10 % of the new rail by 1.1 times its nominal settling time, and stays there until the next clock edge. The nominal figures come from a data edge 0.8 ns away from the clock edge. A hold passes under the same test while the input returns to its old value after the edge. Both data edges are tested on every input, every flip-flop of a kind must pass, and each table gives the worst of the two edges. The search ends within 9.4 ps and each figure is the last edge that passed, so it errs by at most that much toward the safe side. The bench runs the reads' simulator settings (trapezoidal integration at reltol 1e-3).

Setup (run IT):

=========  ==========  ==========  ==========  ==========  ==========  ==========
Input      tt -40 C    tt 85 C     ss_cold     ss_cold     ff_hot      ff_hot
                                   -40 C       85 C        -40 C       85 C
=========  ==========  ==========  ==========  ==========  ==========  ==========
A[4:1]     -0.063 ns   -0.072 ns   -0.094 ns   -0.106 ns   -0.048 ns   -0.056 ns
A[0]       -0.063 ns   -0.072 ns   -0.094 ns   -0.106 ns   -0.048 ns   -0.056 ns
D[7:0]     -0.063 ns   -0.072 ns   -0.094 ns   -0.106 ns   -0.048 ns   -0.056 ns
WE         -0.063 ns   -0.072 ns   -0.105 ns   -0.106 ns   -0.048 ns   -0.056 ns
CE         -0.063 ns   -0.072 ns   -0.094 ns   -0.106 ns   -0.048 ns   -0.056 ns
=========  ==========  ==========  ==========  ==========  ==========  ==========

Hold (run IT):

=========  ==========  ==========  ==========  ==========  ==========  ==========
Input      tt -40 C    tt 85 C     ss_cold     ss_cold     ff_hot      ff_hot
                                   -40 C       85 C        -40 C       85 C
=========  ==========  ==========  ==========  ==========  ==========  ==========
A[4:1]     0.133 ns    0.131 ns    0.204 ns    0.191 ns    0.092 ns    0.098 ns
A[0]       0.124 ns    0.131 ns    0.204 ns    0.191 ns    0.092 ns    0.098 ns
D[7:0]     0.133 ns    0.131 ns    0.204 ns    0.203 ns    0.092 ns    0.098 ns
WE         0.124 ns    0.131 ns    0.197 ns    0.191 ns    0.092 ns    0.091 ns
CE         0.133 ns    0.131 ns    0.204 ns    0.191 ns    0.092 ns    0.098 ns
=========  ==========  ==========  ==========  ==========  ==========  ==========

The longest hold is 0.204 ns at ss_cold and -40 C, within the 0.3 ns that the interface asks of the inputs. The latest setup is -0.048 ns at ff_hot and -40 C, so an input that is valid at the clock edge is captured at every corner run. The kinds differ by less than the search's step, because every input flip-flop is the same cell on the same clock. The falling data edge sets the setup and the rising one the hold at every corner. Each corner and temperature ran for 14 to 17 minutes on one core.

Read access
~~~~~~~~~~~

Read access runs from CLK at half the supply to Q at half the supply, worst over both data values, both columns and the first and last rows (words 0, 1, 30 and 31), with every read flipping every bit. The limit is 4.0 ns at every corner, with a stretch goal of 3.0 ns (run CI). The moves are against the schematic array with its estimated loads (run SCH).

========  ========  ========  ===========  ==========
Corner    -40 C     85 C      Move, -40 C  Move, 85 C
========  ========  ========  ===========  ==========
tt        2.25 ns   2.35 ns   -0.05 ns     -0.02 ns
ss_cold   3.67 ns   3.68 ns   -0.07 ns     -0.08 ns
ff_hot    1.53 ns   1.66 ns   -0.01 ns     -0.02 ns
sf_hot    2.90 ns   2.92 ns   -0.05 ns     -0.03 ns
fs_hot    2.90 ns   2.93 ns   -0.05 ns     -0.02 ns
========  ========  ========  ===========  ==========

At tt and 27 C a read takes 2.29 ns. Every read of the same runs returned the written data, 64 bits at each corner and temperature, and the full pattern at tt wrote and read back all 256 bits. Three of the eight timed reads come right after a write: word 30 after a write of the opposite data to word 0 in the same columns, and words 30 and 31 after their own writes.

.. image:: read_waveform.png

The plot shows the slowest read of bit 0 at ss_cold and 85 C, from a copy of the read deck of run CI that also writes the waveforms. The word line shown is the highest of the sixteen at each instant, which is the selected one.

Electrical characteristics
--------------------------

Supply current, power modes and leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The preamplifier tails conduct only in a read, a deselected cycle leaves the precharge on and the replica idle, and SLEEP stops the bias (Operation). Energies are the average supply current over the cycles named, times the supply and the 10 ns period (run CI).

==================================================  ==========  ====================  ======================  ========
Parameter                                           Limit       tt, 27 C              Worst                   Bench
==================================================  ==========  ====================  ======================  ========
supply current, continuous reads at 100 MHz         1.0 mA      0.803 mA              (tt only)               read
same, goal of the power modes                       0.75 mA     0.803 mA, missed      (tt only)               read
same, MARGIN high                                               0.728 mA              (tt only)               read
energy a read at 100 MHz                                        9.64 pJ               (tt only)               read
energy a write at 100 MHz (three writes)                        2.91 pJ               (tt only)               read
current in deselected cycles (CE low), 100 MHz      80 uA       61.2 uA               76.4 uA, ff_hot         power
idle current (CE low, clock stopped)                50 uA       30.2 uA               40.4 uA, ff_hot         power
sleep current (SLEEP high)                          5 uA        0.38 uA               2.13 uA, ff_hot         power
wake-up time, SLEEP falling to bias within 2 %      1 us        0.24 us (-40 C),      0.381 us, ss_cold,      wake
                                                                0.28 us (85 C)        85 C
array leakage a bit (256 bits in standby)           2.0 nA                            1.61 nA, ff_hot         leak
bias start-up after a 10 ns supply ramp             5 us                              0.38 us, ss_cold, 85 C  startup
==================================================  ==========  ====================  ======================  ========

The deselected, idle and sleep limits hold at tt. The same figures at the other corners are below (run CI, each corner at its own temperature).

========  ===========  ==========  ==========
Corner    Deselected   Idle        Sleep
========  ===========  ==========  ==========
tt        61.2 uA      30.2 uA     0.38 uA
ss_cold   45.1 uA      17.8 uA     0.26 uA
ff_hot    76.4 uA      40.4 uA     2.13 uA
sf_hot    57.6 uA      29.5 uA     0.80 uA
fs_hot    59.8 uA      31.6 uA     0.72 uA
========  ===========  ==========  ==========

The idle current is mostly the extractor's, and with SLEEP high only leakage remains. Wake-up runs from SLEEP falling until the sense row's current stays within 2 % of its final value, the later of a row asleep since power-up and one that slept after running. It is 0.19 to 0.38 us over the corners at -40 and 85 C. After waking, a whole-macro run at tt read back four words written before SLEEP, at the first clock edge 1 us after SLEEP fell, with Q holding the last read through the sleep (sleep_read). SLEEP may change only while CLK is low. The read supply current is averaged over four consecutive reads of the read bench and the write current over three consecutive writes. The bias start-up time runs from the end of the supply ramp until the bias block's current stays within 2 % of its final value. After a 100 us ramp the bias has settled by the end of the ramp at every corner.

Sense amplifier offset
~~~~~~~~~~~~~~~~~~~~~~

The static offset is the preamplifier's input-referred threshold, untrimmed, in a decision from rest, from 30 fixed-seed mismatch samples of the extracted row. In consecutive reads the previous decision shifts the threshold toward repeating it, which the table does not include: when the latch resets it lifts the preamplifier's outputs above the supply, unequally after a 1 and after a 0, and what remains has not decayed through the loads by the next sense enable. The limit is 15 mV either way for the mean plus or minus three sigma, with a stretch goal of 8 mV.

========  ======================
Corner    Mean -/+ 3 sigma
========  ======================
tt        -8.93 to 8.31 mV
ss_cold   -8.79 to 8.19 mV
ff_hot    -9.59 to 8.85 mV
sf_hot    -9.23 to 8.45 mV
fs_hot    -9.16 to 8.64 mV
========  ======================

All figures are from run CI. The sign-off prints only the worst (-9.59 mV at ff_hot), and the other corners are computed from the samples' logs of the same run. The sense_row configuration of that run gives -8.84 to 8.24 mV at tt. A larger draw of 200 samples at ff_hot (run LARGE) gives a mean of +0.04 mV, a sigma of 3.09 mV and -9.23 to +9.32 mV.

.. image:: offset_samples.png

The plot is drawn from the samples of run CI.

Under the read's own timing the preamplifier must pass enough of the bitline split to the latch before sense enable. The input that each preamplifier sees at sense enable, worst over the 64 timed bits of the read bench, must be at least 15 mV (run CI, moves against run SCH).

========  ========  ========  ===========  ==========
Corner    -40 C     85 C      Move, -40 C  Move, 85 C
========  ========  ========  ===========  ==========
tt        72.1 mV   76.6 mV   +8.7 mV      +11.3 mV
ss_cold   75.2 mV   87.2 mV   +7.0 mV      +16.0 mV
ff_hot    66.3 mV   74.7 mV   +9.2 mV      +12.1 mV
sf_hot    71.5 mV   79.9 mV   +9.0 mV      +18.3 mV
fs_hot    80.2 mV   89.7 mV   +6.9 mV      +16.6 mV
========  ========  ========  ===========  ==========

At tt and 27 C the figure is 77.2 mV, and 37.6 mV with MARGIN high. In a column slice with 30 mismatch samples of the amplifier at sf_hot and 85 C, where the nominal margin is least, a stored 0 is still read with 232.9 mV to spare at the mean less three sigma (run CI). The tails start at the clock edge, and at ss_cold the preamplifier's common mode has dropped 65.5 % (-40 C) and 79.6 % (85 C) of its settled value when the latch fires, against 93 to 117 % at the other corners, which is listed as an open item (70.8 and 77.2 % at ss_cold in run SCH). The latch has decided 0.12 ns (ff_hot, 85 C) or more before the tails turn off.

Bitline split
~~~~~~~~~~~~~

The smallest split between the data lines when sense enable fires must be at least 60 mV (run CI, moves against run SCH).

========  ========  ========  ===========  ==========
Corner    -40 C     85 C      Move, -40 C  Move, 85 C
========  ========  ========  ===========  ==========
tt        410 mV    351 mV    +109 mV      +93 mV
ss_cold   313 mV    299 mV    +62 mV       +79 mV
ff_hot    480 mV    406 mV    +137 mV      +112 mV
sf_hot    315 mV    284 mV    +79 mV       +80 mV
fs_hot    384 mV    333 mV    +111 mV      +93 mV
========  ========  ========  ===========  ==========

The lighter bitline of the drawn array discharges faster, while the replica bitline's timing rests mostly on its fixed loads and sense enable waits for the preamplifier's replica, so the split grew much more than the access fell.

gm/ID tracking
~~~~~~~~~~~~~~

The input pair's gm/ID, multiplied by T/300 K, must stay within 15 % of its design value of 15.90 /V, which is computed once at tt and 27 C from the continuous inversion-coefficient expression (run CI).

========  ========  ========  ========
Corner    -40 C     27 C      85 C
========  ========  ========  ========
tt        -3.34 %   -2.96 %   -3.15 %
ss_cold   8.94 %    6.45 %    4.68 %
ff_hot    -11.07 %  -9.28 %   -8.62 %
sf_hot    3.01 %    1.86 %    0.78 %
fs_hot    -0.91 %   -0.97 %   -1.13 %
========  ========  ========  ========

.. image:: gmid_temperature.png

Bitcell
~~~~~~~

The nominal read static noise margin, with the word line and both bitlines at the supply, must be at least 150 mV (run CI, schematic bitcell).

========  ========
Corner    Read SNM
========  ========
tt        239.0 mV
ss_cold   262.1 mV
ff_hot    197.8 mV
sf_hot    231.2 mV
fs_hot    183.5 mV
========  ========

.. image:: butterfly.png

Under mismatch, 30 fixed-seed samples of one bitcell give these figures at the mean less three sigma (run CI, schematic bitcell).

=============================  ==============  ==========  ===========
Parameter                      Corner          Limit       Figure
=============================  ==============  ==========  ===========
read SNM                       fs_hot          above 0     141.0 mV
read SNM                       ff_hot          above 0     153.7 mV
write margin                   sf_hot, -40 C   above 0     214.0 mV
write margin                   sf_hot, 85 C    above 0     258.0 mV
read current                   sf_hot          21 uA       29.8 uA
read current                   ff_hot          54 uA       77.1 uA
=============================  ==============  ==========  ===========

The write margin is the bitline voltage at which a stored 1 flips with the word line high. The read current limits scale the nominal cell current to a split of 60 mV at sense enable.

Self-test and MARGIN pin
------------------------

MARGIN is a static input. When it is high every preamplifier's tail keeps the drains of half of its 2N unit devices open, so the pair runs on half its current and with less gain. A column whose cells or amplifier are weak then fails at test while it would still pass in normal operation, so the tester can screen it. MARGIN is not meant to change during an access. Every tail unit's gate stays on the bias line in both states, so MARGIN moves no charge onto it, and a read one cycle after MARGIN falls keeps the margin of a read with MARGIN steady (margin_fall, 0.36 mV at ff_hot and -40 C in run CI). With MARGIN high the CI run read all 64 bits correctly at tt (read_margin_high) with 37.6 mV at the preamplifier inputs when sense enable fired.

The self-test controller, biorix_bist (rtl/biorix_bist.sv, described in the document Self-test controller), sits between the system and the macro. A rising edge on its tester pin test_run starts March C- (up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0) over all 32 words with solid 0x00 and 0xFF data, 320 accesses in 3.24 us at 100 MHz, with the macro's MARGIN driven from the tester pin test_margin. It reports test_done, test_pass, test_fail, the first failing address and the first failing element. Outside a run it registers the system's CE, WE, A, D, MARGIN and SLEEP, so a system access reaches the macro one cycle after it is presented. It changes the macro's SLEEP only at an edge with CE low on both sides, holds the macro awake through a run, and starts a run only 100 cycles (1 us at 100 MHz) after the macro last slept.

========================================================  =====  ========  ===
Figure                                                    Limit  Figure    Run
========================================================  =====  ========  ===
failures of the self-checking testbench around the model  0      0         CI
unknown outputs after reset (Icarus)                      0      0         CI
worst setup slack of the routed controller, slow corner   0 ns   3.82 ns   CI
worst hold slack of the routed controller, fast corner    0 ns   0.096 ns  CI
detailed router violations, stock OpenROAD flow           0      0         CI
========================================================  =====  ========  ===

The testbench runs the controller on the timed model with its built-in parameters, those of an earlier tt run and not the figures under Timed model (document Timed model, Parameters), fault-free with MARGIN low and high and with eleven faults injected into the model (stuck-at, transition, coupling between words in both directions and an address-decoder fault), each of which must fail with its first failing address and element. The flow runs at 100 MHz with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries and 5 % derates, with the controller's outputs to the macro held 0.3 ns plus 0.2 ns of clock skew after the edge and Q arriving 4.0 ns after it.

Timed model
-----------

model/biorix.sv is a timed real-number SystemVerilog model of the macro with its ports (described in the document Timed model). Its read access is the sum of clock to word line, word line to sense enable and sense enable to Q, its bitline split at sense enable is the cell current over the bitline load for the word-line-to-sense-enable time, and each amplifier has a Gaussian offset from a fixed die seed whose sigma comes from the sensing runs under the read's own timing. MARGIN selects the parameters of the half tail. At every corner the model bench takes these parameters from block runs of the same corner (a timing slice and the extracted row with 16 mismatch samples in each MARGIN state) and compares the model's access with a short whole-macro transistor read (run CI):

========  ==============  ====================  ================  ==========  ===============
Corner    Access, model   Access, transistors   access_err_pct    Split       Offset sigma
                                                                  (model)     low, high
========  ==============  ====================  ================  ==========  ===============
tt        2.264 ns        2.291 ns              -1.17 %           499 mV      5.98, 4.52 mV
ss_cold   3.661 ns        3.730 ns              -1.85 %           430 mV      4.71, 7.98 mV
ff_hot    1.625 ns        1.649 ns              -1.47 %           518 mV      9.19, 3.77 mV
sf_hot    2.836 ns        2.873 ns              -1.30 %           337 mV      5.00, 4.11 mV
fs_hot    2.864 ns        2.933 ns              -2.35 %           409 mV      10.30, 4.31 mV
========  ==============  ====================  ================  ==========  ===============

Each corner runs at its own temperature (tt at 27 C, ss_cold at -40 C, the others at 85 C). The limit on access_err_pct is 10 % either way. The short transistor read is the whole macro on schematic blocks with the extracted row and array, and its access is a little shorter than the read bench's, which reads four words over more cycles. The slice carries the array's extracted wiring, so its split is larger than with the estimated loads (322 mV at tt in run SCH), the preamplifier works nearer its limit at that split (transfer with MARGIN low 0.17 to 0.30 against 0.22 to 0.35 in run SCH), and the input-referred offset sigma that the model draws from grew to 3.8 to 10.3 mV, still far below the split.

The wake-up time of the model is the wake bench's figure at the corner's own temperature, 201 to 357 ns, and the model's wake-up test found no error at any corner (run CI). The row runs that give the offsets hold the read enable high, so their tails run before the read, unlike the macro's (an open item). A March C- on the model with die seed 1 found no failing bit at any corner with MARGIN low or high (run CI). Over 1,000 sampled dies at each corner, in both MARGIN states, no die had a failing bit (run YIELD, on the circuit before the switched tails). The least margin there is 13.4 sigma of the fitted Gaussian (ff_hot, MARGIN high), and 16 samples fix sigma only to about 18 %, so the screen says nothing of tails beyond that Gaussian.

Sense-amplifier row
-------------------

.. image:: sense_row.png

The eight sense amplifiers and the specific current extractor are drawn as one cell, sense_row, by Magic scripts from the kit's device generators. The row is 206.8 by 135.1 um (27949 um2), with the amplifiers at a pitch of 19.1 um. It is drawn symmetric about each pair of nets of the preamplifier and the latch, with single-finger neutralising devices, mirrored supply trunks and shield tracks, which removed the nominal offset of a decision from rest, -1.7 to -3.6 mV, that the first drawing added. In a decision from rest the eight amplifiers read -0.25 to +0.18 mV nominal at tt, ss_cold and ff_hot (offset bench with ``--at amplifier=N --samples 0`` on the layout of commit 7affc3d). In the CI run the kit's DRC found no violation, LVS matched 407 devices and 48 ports, and the extraction held 3095 fF of wiring. The project's own script measured 17.77 um from the farthest N+ active outside a well to a substrate tie, within the 20 um of LU.b, and no wide-metal spacing violation. Its drawing is described in the document Sense-amplifier row.

Bitcell array
-------------

.. image:: array_corner.png

The bitcell and the 16 by 16 array are drawn by Magic scripts on the kit's logic rules and described in the document Bitcell array. The cell is 3.93 by 1.09 um (4.28 um2), and the array with its two tap rows and its vss strap 63.8 by 19.1 um (1220.6 um2, 4.77 um2 a bit), against 4.76 um2 a bit for the kit's stock cell pair on its memory rules. In the CI run the kit's DRC found no violation in the array or in the cell drawn alone on its tap row, LVS matched 1536 devices and 50 ports (the cell alone 6 and 5), and the extraction held 671.7 fF of wiring. Each bitline carries 5.10 to 5.32 fF of wiring and each word line 19.5 to 20.9 fF (``signoff extract signoff/array.toml array`` on the same layout), where the schematic array had assumed 30 and 15 fF. The extracted array leaks 1.61 nA a bit at ff_hot (array_leakage_extracted, limit 2.0 nA), and the project's own script measured 9.21 um from the farthest N+ active to a substrate tie (LU.b) and no wide-metal spacing violation.

Planted faults
--------------

Each planted fault is a patch applied to a copy of the project. The CI run applied each one and saw it caught. The tail-mirror patch is applied twice, once against the gm/ID row and once against the model's tail ratio.

=====================  ================================================  ==========================================
Fault                  Slip                                              Caught by
=====================  ================================================  ==========================================
tail_half              tail mirror wired with N instead of 2N units      gmid_tracking_typical gives no figure
startup_gate_source    start-up device's gate tied to its own source     bias_startup_typical gives no figure
startup_stuck          start-up that never lets go                       bias_startup_typical gives no figure
pair_finger_drain      one finger of the input pair on the other drain   LVS of the sense-amplifier row
array_wordline_gate    one access gate of row 2 on word line 1           LVS of the array
tail_half_model        tail mirror wired with N instead of 2N units      model_tail_ratio, the model's ratio is 1
march_ascending        a descending March C- element run ascending       bist_bench counts 17 failures
=====================  ================================================  ==========================================

Open items
----------

These items are not met. Each stands in signoff/pending with its best figure.

=========================  =================================  ===========================================
Item                       Requirement                        Best figure
=========================  =================================  ===========================================
ib_tracking                extractor current follows Ispec    Ib/Ispec 0.630 (ss_cold) to 0.880 (ff_hot)
                                                              against 0.758 at tt, 27 C (run of commit
                                                              15b9855)
offset stretch goal        within 8 mV                        -9.59 mV at ff_hot (run CI)
read access stretch goal   at most 3.0 ns                     3.68 ns at ss_cold, 85 C (run CI)
read supply goal           at most 0.75 mA at tt              0.803 mA (run CI)
tail_enable_settled        common mode at sense enable at     65.5 % at ss_cold, -40 C (run CI)
                           least 90 % of its settled drop
model_row_tails            model's offsets from switched      row runs hold the read enable high
                           tails
=========================  =================================  ===========================================
