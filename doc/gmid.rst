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

Each input device carries N·Ib with N = 3, and the tail holds 2N = 6 units. MARGIN switches the gates of three units from nbias to VSS through an NMOS pass device and pull-down, so the tail current halves and nbias is not loaded.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Pair W/L
     - 8 um / 0.5 um = N·(IC1/ICx)·W1/L1 with W1/L1 = 96
   * - Pair IC at tt, 27 °C
     - 1.87 (IC1 0.10)
   * - Loads
     - rppd, W 1 um, L 32 um (8.3 kOhm), ID·R 0.19 V at tt
   * - Output capacitors
     - MIM (cap_cmim, 5.1 um square), 40 fF on VOP and VON
   * - Tail at tt, 27 °C
     - 45.9 uA
   * - Eight preamplifiers and the bias at tt
     - 0.40 mA

The gates of the pair sit at VDD, so the drain-source voltage of the pair is VGS − ID·R. ID·R is chosen for the largest gain at ff_hot, where VGS is smallest. More load drop puts the pair in triode there, and less lowers the gain at the other corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain VOP−VON over DL−DLB
     - 1 + gds·R
   * - tt
     - 2.49
     - 1.20
   * - ss_cold
     - 2.33
     - 1.13
   * - ff_hot
     - 2.05
     - 1.35
   * - sf_hot
     - 2.11
     - 1.19
   * - fs_hot
     - 2.10
     - 1.26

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

The 30-sample run at ff_hot gives 4.0 mV, within the spread of a 30-sample estimate.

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

gmid_t_dev_pct (limit ±15 %), from ``signoff sim signoff/biorix.toml gmid --corner CORNER``:

.. list-table::
   :header-rows: 1

   * - Corner
     - −40 °C
     - 27 °C
     - 85 °C
   * - tt
     - −1.6
     - −1.2
     - −2.0
   * - ss_cold
     - +10.3
     - +8.1
     - +6.2
   * - ff_hot
     - −9.1
     - −7.8
     - −9.1
   * - sf_hot
     - +4.5
     - +3.5
     - +2.1
   * - fs_hot
     - +0.7
     - +0.5
     - −0.7

offset_mv, mean ± 3 sigma of 30 samples (limit 15 mV), from the CI run of 2026-12-24 (``signoff run signoff/biorix.toml`` on commit 06c1ed0); the sigma is the spread of mean ± 3 sigma over six:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma, mV
     - Worst of mean ± 3 sigma, mV
   * - tt
     - 3.05
     - 9.2
   * - ss_cold
     - 3.01
     - 9.0
   * - ff_hot
     - 3.61
     - 11.1
   * - sf_hot
     - 3.18
     - 9.7
   * - fs_hot
     - 3.24
     - 9.9

In the same run the startup testbench settles within 0.31 us at every corner and both temperatures with a 10 ns ramp (ss_cold at 85 °C is the slowest), and with the 100 us ramp the bias has settled when the ramp ends.

Known deviations
----------------

The preamplifier gain at ff_hot is 2.05, below the 3.3 of the offset budget. With the gates at VDD, the gain is bounded by gm/ID·(VGS − VDS,sat), which is about 2.4 at ff_hot for this pair before its output conductance, and a wider pair lowers VGS faster than it raises gm/ID. The offset at ff_hot is therefore 11.1 mV (3 sigma, CI run of 2026-12-24), over the 8 mV stretch goal, set by the 4 um² pair (2.9 mV sigma) and a latch share of 2.2 mV.

The 40 fF output capacitors give VOP and VON a time constant of about 0.4 ns, so the preamplifier lags a bitline split that is still growing at SAE.
