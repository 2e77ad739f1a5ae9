Sense-amplifier bias and gm/ID design
=====================================

The input pair of every sense amplifier is biased at a fixed inversion coefficient by a specific current extractor ("Analog Integrated Circuits Design using the Inversion Coefficient", section 1.2.3). Every NMOS of the extractor is built from one unit device (W 6 um, L 0.5 um), so its current Ib follows the specific current per square of that unit. The input pair is sized by ratio from the extractor's M1 at the same length (section 1.2.4), which fixes its inversion coefficient without reference to the threshold voltage. Its gm/ID then follows the continuous expression with velocity saturation of section 1.3.1 and scales as 1/T.

Extractor
---------

M1 and M3 (K = 4) work in weak inversion and set VR across M7. M7 (two strings of four units, A = 2) conducts in its linear region with its gate on the diode M9 (four units in series). Solving equations (1.10) and (1.11) of section 1.2.3 for this connection gives

   Ib = Ispec9·(A·ln K / 2)²·(1 + sqrt(1 − 1/A))²,

which tends to Ispec9·(A·ln K)² for large A. A PMOS mirror (W 10 um, L 1 um) copies Ib into the bias diode (one tail unit, W 2.5 um, L 2 um), which drives nbias for the eight tail mirrors.

M3 has a cascode, M3c, whose gate is the diode M1c stacked on M1. M1c and M3c are equal (8 units) and carry the same current, so the drain of M3 sits within 30 mV of the drain of M1 at every corner. Without the cascode the drain of M3 followed the supply, and drain-induced barrier lowering at L 0.5 um moved VR from 53 to 60 mV and Ib by 42 % between 1.08 and 1.32 V. With it, VR/UT stays between 1.50 and 1.60 over all corners and temperatures, and Ib moves by ±6 % over the supply range (6.49, 6.95 and 7.36 uA at 1.08, 1.20 and 1.32 V, tt).

The M1 branch holds two diode drops and the mirror device, one more diode than the headroom rule allows. At ss_cold (1.08 V, −40 °C) the two diodes take 0.64 V, which leaves 0.45 V across the PMOS mirror device against about 0.15 V needed. In the M3 branch the PMOS diode leaves 0.58 V, of which M3c takes 0.28 V and M3 0.27 V against about 0.1 V each needs in weak inversion.

.. list-table::
   :header-rows: 1

   * - Node at ss_cold, 1.08 V, −40 °C
     - V
   * - n1 (M1 diode)
     - 0.301
   * - nc (M1c diode)
     - 0.635
   * - d3 (drain of M3)
     - 0.299
   * - pg (PMOS diode)
     - 0.579
   * - vr
     - 0.030

The start-up circuit is supplied from vdds alone. Two PMOS injectors feed nc and vg while node st is low. A mirror copy of Ib pulls st high against a weak pull-down (W 0.15 um, L 10 um, 1.9 to 2.6 uA), which turns the injectors off. Ib is at least 3.9 uA (ss_cold), so st rises at every corner. Both gates must be fed, because current into nc alone leaves M7 off, so vr floats up and M3 never conducts.


Ib against the specific current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gmid testbench reads Ib as the current of a copy of the bias diode held at the bias line's voltage, and sweeps one unit device (drain at 0.6 V) at the same corner and temperature. ``tclsh scripts/gmid.tcl bias RUN_FOLDER`` runs after each testbench run, fits the sweep as the design run does, and prints the unit's n, its Ispec (ispec_unit_ua) and ib_over_ispec. The extractor's aim is a constant ib_over_ispec. The figures below come from ``signoff sim signoff/biorix.toml gmid -j 1`` (schematic, 2026-12-25, design of commit 97c0f18):

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Ib, uA
     - Ispec of the unit, uA
     - n
     - Ib/Ispec
     - gm/ID·T/300 against design, %
   * - tt, −40 °C
     - 5.55
     - 7.88
     - 1.260
     - 0.704
     - −1.6
   * - tt, 27 °C
     - 6.97
     - 9.20
     - 1.243
     - 0.758
     - −1.2
   * - tt, 85 °C
     - 7.66
     - 9.67
     - 1.241
     - 0.792
     - −2.0
   * - ss_cold, −40 °C
     - 4.00
     - 7.18
     - 1.227
     - 0.557
     - +10.3
   * - ss_cold, 27 °C
     - 5.32
     - 8.46
     - 1.216
     - 0.629
     - +8.1
   * - ss_cold, 85 °C
     - 6.09
     - 8.93
     - 1.217
     - 0.682
     - +6.2
   * - ff_hot, −40 °C
     - 7.09
     - 8.40
     - 1.269
     - 0.845
     - −9.1
   * - ff_hot, 27 °C
     - 8.56
     - 9.75
     - 1.251
     - 0.878
     - −7.8
   * - ff_hot, 85 °C
     - 9.06
     - 10.28
     - 1.251
     - 0.881
     - −9.1
   * - sf_hot, −40 °C
     - 4.75
     - 7.51
     - 1.243
     - 0.632
     - +4.5
   * - sf_hot, 27 °C
     - 6.15
     - 8.82
     - 1.230
     - 0.698
     - +3.5
   * - sf_hot, 85 °C
     - 6.92
     - 9.29
     - 1.229
     - 0.745
     - +2.1
   * - fs_hot, −40 °C
     - 5.36
     - 8.14
     - 1.265
     - 0.659
     - +0.7
   * - fs_hot, 27 °C
     - 6.80
     - 9.47
     - 1.247
     - 0.718
     - +0.5
   * - fs_hot, 85 °C
     - 7.39
     - 9.95
     - 1.245
     - 0.743
     - −0.7

At 27 °C Ib/Ispec therefore runs from −17 % (ss_cold) to +16 % (ff_hot) of its tt value, while the unit's Ispec itself moves by −8 % and +6 %. Note that holding Ib/Ispec exactly would not hold gm/ID exactly either, because n moves with the corner (1.216 at ss_cold against 1.243 at tt, which alone raises gm/ID at a fixed inversion coefficient by about 2 %).

The departure was split into its parts at 27 °C with test decks that are not part of the project (extractor alone, operating points read with ``--schematic``):

* Supply through the PMOS mirror. The same extractor at 1.2 V gives 5.76 uA at ss_cold and 8.16 uA at ff_hot, so the corners' own supplies account for about −8 % and +5 %.
* Mirror ratios at a fixed supply. The copies into M1, M9 and the bias diode are 2 to 3 % above the M3 current at tt (L 1 um, drains 0.3 V apart), from 0.5 to 1.4 % above at ss_cold to 3.6 % above at ff_hot.
* M9 in moderate inversion. M9 works at IC about 2.6 rather than the 5.6 of the strong-inversion form, where Ib is several times more sensitive to VR and to the mirror ratios. With exact current copies (controlled sources in place of the PMOS mirror) this core still gives −6 % at ss_cold and +6 % at ff_hot, from VR/UT between 1.51 and 1.57. A core with A = 3 (M7 three strings of fifteen units, M9 fifteen units in series, IC9 about 12) gives −1.1 to 0 % over the same corners with exact copies.
* The cascode. The drain of M3c is the PMOS diode's node, whose level follows the corner and the supply (0.59 V at ss_cold, 0.89 V at ff_hot). Drain-induced barrier lowering in M3c passes it to the drain of M3 and so to VR: at tt, moving that drain from 1.2 to 0.6 V lowers the drain of M3 by 18 mV, VR/UT from 1.563 to 1.531 and Ib by 5 %.

A candidate with the A = 3 core, a PMOS mirror of W 40 um, L 4 um and cascodes of two units in series gave, at 27 °C, Ib/Ispec of 0.744 (tt), 0.716 (ss_cold), 0.760 (ff_hot), 0.731 (sf_hot) and 0.723 (fs_hot), and gm/ID·T/300 of −0.6, +4.1, −3.3, +2.1 and +0.3 %. It was not adopted. Its temperature tracking was worse (tt −3.8, −0.6 and +1.3 % at −40, 27 and 85 °C, ff_hot −7.1 % at −40 °C), it settled in 1.8 to 3.2 us rather than 0.31 us after a 10 ns ramp, and its start-up run at fs_hot, −40 °C with the 100 us ramp stopped on 'timestep too small' (doc/failures.rst). Longer mirror devices alone (L 8 um) did no better than L 4 um, and a core with A = 2.5 (M9 eight units in series, M7 five strings of sixteen) with the same mirror and cascodes gave −4.9 to −1.7 % at tt over temperature and −8.7 % at ff_hot, −40 °C.

Preamplifier
------------

Each input device carries N·Ib with N = 3, and the tail holds 2N = 6 units. MARGIN switches the gates of three units from nbias to VSS through an NMOS pass device and pull-down, so the tail current halves. Two cross-coupled NOR gates drive the pass device and the pull-down, so on either edge of MARGIN one of them turns on only after the other is off, and nbias is never shorted to VSS.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Pair W/L
     - 8 um / 0.5 um = N·(IC1/ICx)·W1/L1 with W1/L1 = 96
   * - Pair IC at tt, 27 °C
     - 1.87 (IC1 0.10)
   * - Loads
     - rppd, W 1 um, L 28 um (7.3 kOhm), ID·R 0.17 V at tt
   * - Output capacitors
     - MIM (cap_cmim, 5.1 um square), 40 fF on VOP and VON
   * - Tail at tt, 27 °C
     - 45.9 uA
   * - Eight preamplifiers and the bias at tt
     - 0.40 mA

The gates of the pair sit at VDD, so the drain-source voltage of the pair is VGS − ID·R. The load drop is set by the crossing of fast transistors with the kit's high-side resistors (ff, 1.32 V, 85 °C, res wcs), where VGS is smallest and R largest. The 8.3 kOhm loads of the first circuit left the pair 118 mV there and a gain of 1.64. With 7.3 kOhm the gain at that crossing equals the gain at ff_hot, and more drop would lower it again. The figures below come from ``signoff sim signoff/biorix.toml preamp --corner CORNER`` (operating point at balance, gain from ±10 mV of split) and, for the crossing, from ``signoff sim crossings/biorix.toml preamp --corner ff_hot_rhigh``. The load factor is printed by the gmid bench at the corner's own temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain VOP−VON over DL−DLB
     - Pair VDS, mV
     - 1 + gds·R
   * - tt
     - 2.24
     - 255
     - 1.17
   * - ss_cold
     - 2.07
     - 350
     - 1.12
   * - ff_hot
     - 1.99
     - 186
     - 1.23
   * - sf_hot
     - 1.90
     - 244
     - 1.16
   * - fs_hot
     - 1.95
     - 195
     - 1.20
   * - ff_hot_rhigh (crossing, not in CI)
     - 1.99
     - 147
     -

StrongARM latch
---------------

The latch inputs are W 18 um, L 0.3 um, the cross-coupled NMOS W 9 um and the cross-coupled PMOS W 6 um, both at L 0.3 um. Two shorted NMOS devices (W 13.5 um, L 0.13 um) couple each latch input to the opposite drain, so the drain swing of the latch reaches VOP and VON as common mode. Together with the 40 fF output capacitors they bring the latch's share of the input-referred offset at tt from 4.8 to 2.5 mV sigma, because most of the latch's offset came back through its own kickback onto the 8 kOhm outputs. Sense enable to Q, with a 60 mV split, is 0.42 ns at tt and 0.68 ns at ss_cold.

The input-referred offset at ff_hot splits as follows. The sensitivities come from a 5 mV gate shift and a 1 % width step on one device at a time, and the sigmas from the kit's mismatch parameters (3.9 mV·um for the NMOS threshold, 2.2 mV·um for the PMOS, 0.5 and 0.33 %·um for the current factor, 2 nm of length).

.. list-table::
   :header-rows: 1

   * - Pair of devices
     - Offset per mV of threshold
     - Offset per % of current factor, mV
     - Sigma, mV
   * - preamplifier input pair
     - 1.01
     - 1.05
     - 2.9
   * - latch inputs
     - 0.68
     - 0.47
     - 1.7
   * - latch cross-coupled NMOS
     - 0.40
     - 0.23
     - 1.4
   * - latch cross-coupled PMOS
     - 0.09
     - 0.23
     - 0.3
   * - total
     -
     -
     - 3.6

These sensitivities were taken with the earlier 8.3 kOhm loads and were not repeated. With the 7.3 kOhm loads the 30-sample run at ff_hot gives a sigma of 4.08 mV.

Sense enable
------------

The preamplifier's outputs settle through the load resistor into the MIM capacitor, the latch input and the neutralising device. That time constant does not shrink at the fast corner, while the time the bitline has to split before the latch fires does. Sense enable therefore waits for a replica of one preamplifier output, placed in the replica timing block. The replica bitline's done signal (a NOR with weq) charges a copy of that node, with the same MIM capacitor, latch input device, neutralising device and pair drain, through an rppd of a quarter of the load's length (W 1 um, L 7 um). An inverter near half the supply then fires sense enable through the NOR that holds it low in writes. The wait follows the resistor and capacitor corners together with the transistors. In the timing bench (``signoff sim signoff/biorix.toml timing --corner C``) sense enable now comes 0.81 ns after the clock at ff_hot, 1.11 ns at tt and 1.78 ns at ss_cold, against 0.60 ns at ff_hot and 1.33 ns at ss_cold before.

The replica column's data lines carry a copy of the input pair with its loads and a tail from nbias, switched on while precharge is off. Its discharging cells hold their right storage node at VDD, so each holds 0 on the replica bitline from power-up, and its word line carries the 32 access gates of a real word line.

Two rows of the project's own hold the decision at the read's own timing.

sense_input (read bench, every corner at −40 and 85 °C)
   A nominal reference amplifier in the read deck, with sense enable low, sees a split that closes from 1 V to none over the run, slowly against its time constant, so its output is the settled output for any split. For each of the 64 timed bits, the preamplifier's output at sense enable is looked up on that curve, and the split that settles to it is the input the amplifier sees when it fires. The worst over the bits must be at least 15 mV, the limit of sense_offset, so that any amplifier within the static offset limit decides the right way. Because the reference split falls, its lag makes the looked-up input low. The deck also prints share_min, the preamplifier's output at sense enable over the settled output for the split at sense enable.

sense_margin_mismatch (sensemc bench, 30 samples at sf_hot, 85 °C)
   A column slice (replica timing, a copy of the row driver, a column of 16 cells and the odd column's cell, one column_slice of the column I/O, the bias and one sense amplifier, with the other columns' loads on the shared nets) reads a stored 0 with every device sampled, its output latch holding 1 so that the read flips q. A static search source in series with dl at the amplifier's input stands for added offset. The margin is the source at which the latch's decision strength (outm − outp where the first output falls through half the supply) crosses zero, found in five reads: at zero, at three quarters of the split, then quarter-split steps until bracketed and regula falsi. The split at sense enable minus this margin is the split the sample needs. Mean minus three sigma must stay above zero. ``signoff sim signoff/biorix.toml sensemc --corner C --at temp=T`` prints the samples at any corner.

With the tails switched by the read enable, sense enable comes later after the clock edge and the margin is far larger than with the tails always on. In nominal runs on the final row (``signoff sim signoff/biorix.toml sensemc --corner C --at temp=T --at margin_fall=1 --samples 0``, 2026-12-26) the margin of a read that follows a read of the other column is 232.2 mV at ff_hot, −40 °C (split 379.2 mV) and 174.1 mV at sf_hot, 85 °C, the least of the corners run, so the sampled row stands there. With the tails always on the least was at ff_hot, −40 °C, 60.6 mV on the signed-off macro of commit 620e52a. The same deck with MARGIN falling one cycle before the measured read gives the margin_fall row (within 0.24 mV of the steady read in those runs).

Whole-macro read (``signoff sim signoff/biorix.toml read --corner C --at temp=T``, schematic), with the figures of the CI run of 2026-12-24 on commit 06c1ed0 for the circuit before:

.. list-table::
   :header-rows: 1

   * - Corner
     - Read access, ns
     - Split at sense enable, mV
     - sense_input, mV
     - share_min
     - Supply current, mA
   * - ff_hot, 85 °C
     - 1.13 (0.99 before)
     - 360
     - 51.8
     - 0.28
     -
   * - ss_cold, −40 °C
     - 2.49 (2.16 before)
     - 303
     - 48.9
     - 0.51
     -
   * - tt, 27 °C
     - 1.56
     - 346
     - 51.7
     - 0.37
     - 0.90 (0.84 before)

The wait costs 0.33 ns of read access at ss_cold, which still meets the 3.0 ns stretch, and 0.06 mA of supply current at tt, mostly from the longer bitline swing, the replica node and the replica's sense input. The reads at the other corners and temperatures were not run with this circuit.

gm/ID script
------------

``tclsh scripts/gmid.tcl`` runs ngspice on ``scripts/gmid_sweep.sp`` at tt and 27 C: a gate sweep of the unit device with its drain at 0.6 V, and the operating point of one input pair at balance with the bias block. It extracts n from the weak-inversion plateau of gm/ID (the largest running median of five points, so that one noisy step cannot set it), then Ispec and λc by least squares of the normalized gm/ID against the continuous expression between 0.15 and 0.9 of the plateau. It writes ``benches/gmid_design.inc``. The procedures ``gmid::read_sweep``, ``gmid::fit``, ``gmid::gm_over_id``, ``gmid::output_conductance``, ``gmid::load_factor`` and ``gmid::bias_report`` are tested by ``tests/gmid.test`` on synthetic curves and on bad input.

Results of ``tclsh scripts/gmid.tcl`` (tt, 27 C):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Script (expression)
     - ngspice operating point
   * - n
     - 1.243
     -
   * - Ispec per square
     - 0.767 uA
     -
   * - λc
     - 0.04
     -
   * - Pair IC
     - 1.87 (ID over Ispec)
     - 1.94 (from the operating point's gm/ID)
   * - Pair gm/ID
     - 15.89 /V
     - 15.70 /V
   * - 1 + gds·R of the pair
     -
     - 1.20
   * - Design gm/ID·T/300
     - 15.90 /V
     -

The geometric estimate of the pair's IC (3.15) uses IC9 = 5.6 from the strong-inversion form above. M9 works in moderate inversion, where the exact EKV interpolation gives a smaller IC9, so the design value is taken at the IC the extractor sets at tt.

gmid testbench
--------------

The testbench ``benches/gmid.sp`` holds the bias block and eight sense amplifiers, with instance 0 measured at balance (both data lines at VDD through a kit resistor and 50 fF) and MARGIN low. gm/ID is −d ln((VDD−VOP)/(VDD−VON))/dVd at Vd = 0 with Vd = v(dl) − v(dlb), from a ±1 mV step. The sign is negative because the dl device drives VON. The loaded value is multiplied by R/Rout, where Rout is the differential resistance at VOP and VON from ±0.2 uA injected with the pair on, and R the same with the pair's gates at ground. The testbench prints gmid_t_dev_pct only when MARGIN high gives a tail ratio of 0.45 to 0.55 and moves nbias by less than 1 %. The tail current is taken from the load drops over R, so the latch's supply current does not enter.

Results
-------

gmid_t_dev_pct (limit ±15 %), from ``signoff sim signoff/biorix.toml gmid --corner CORNER --at temp=T`` with the 7.3 kOhm loads:

.. list-table::
   :header-rows: 1

   * - Corner
     - −40 °C
     - 27 °C
     - 85 °C
   * - tt
     - −1.6
     - −1.2
     - −1.7
   * - ss_cold
     - +10.4
     - +8.0
     - +6.2
   * - ff_hot
     - −9.1
     - −7.5
     - −7.6
   * - sf_hot
     - +4.5
     - +3.4
     - +2.2
   * - fs_hot
     - +0.7
     - +0.6
     - 0.0

offset_mv, mean ± 3 sigma of 30 samples (limit 15 mV), from ``signoff sim signoff/biorix.toml offset --corner CORNER --samples 30`` with the 7.3 kOhm loads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma, mV
     - Worst of mean ± 3 sigma, mV
   * - tt
     - 3.39
     - 10.6
   * - ss_cold
     - 3.21
     - 10.1
   * - ff_hot
     - 4.08
     - 12.6
   * - sf_hot
     - 3.58
     - 11.2
   * - fs_hot
     - 3.69
     - 11.5

In the CI run of 2026-12-24 (``signoff run signoff/biorix.toml`` on commit 06c1ed0) the startup testbench settles within 0.31 us at every corner and both temperatures with a 10 ns ramp (ss_cold at 85 °C is the slowest), and with the 100 us ramp the bias has settled when the ramp ends.

Known deviations
----------------

The preamplifier gain at ff_hot is 1.99, below the 3.3 of the offset budget. With the gates at VDD, the gain is bounded by gm/ID·(VGS − VDS,sat), which is about 2.4 at ff_hot for this pair before its output conductance, and a wider pair lowers VGS faster than it raises gm/ID. The offset at ff_hot is therefore 12.6 mV (3 sigma of 30 samples), over the 8 mV stretch goal, set by the 4 um² pair (2.9 mV sigma) and the latch. The 7.3 kOhm loads, which keep the pair out of triode at the resistor crossing, lowered the gain at the other corners by up to 10 % and raised the offset sigma by about 11 % (ff_hot 3.61 to 4.08 mV, tt 3.05 to 3.39 mV).

