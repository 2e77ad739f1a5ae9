Corner crossings
================

The sign-off corners pair slow devices with low supply and cold, and fast devices with high supply and hot. The specification's ranges allow other crossings, so each block's shortest bench is also run once, nominal (no mismatch samples), at the corners of crossings/biorix.toml. That configuration includes signoff/biorix.toml and adds its own corners, and it lies outside signoff/ because CI runs every configuration there.

=============  =======  ======  =====  ===============  =============================================
Corner         Devices  Supply  Temp   Passives         Crossing
=============  =======  ======  =====  ===============  =============================================
ss_cold_hv     ss       1.32 V  -40 C  high side        slow and cold at high supply
ff_hot_lv      ff       1.08 V  85 C   low side         fast and hot at low supply
ff_cold_hv     ff       1.32 V  -40 C  low side         fast and cold at high supply
sf_cold        sf       1.08 V  -40 C  typical          skewed, cold
fs_cold        fs       1.08 V  -40 C  typical          skewed, cold
ff_hot_rhigh   ff       1.32 V  85 C   high side        fast devices against slow resistors and MIMs
ss_cold_rlow   ss       1.08 V  -40 C  low side         slow devices against fast resistors and MIMs
=============  =======  ======  =====  ===============  =============================================

Slow and cold at 1.08 V is the sign-off corner ss_cold itself. ``make crossings`` runs scripts/crossings.tcl, which calls ``signoff sim crossings/biorix.toml BENCHES --corner C --at temp=T --samples 0`` for each corner in turn and gathers what it prints in build/crossings/summary.txt. The benches are snm (bitcell), leak (array), colio (column I/O), timing (decoder and replica timing with the column I/O and the row), sadev, preamp and offset (sense amplifier), gmid and startup (bias), sensemc (sensing under the read's own timing) and noise. The drawn row is simulated from its extraction in every bench that holds it.

Results
-------

Figures from ``make crossings`` (``tclsh scripts/crossings.tcl 1``) on commit 882d2f1, 2026-12-25, which issues ``signoff sim crossings/biorix.toml snm leak colio timing sadev preamp gmid startup offset sensemc noise --corner C --at temp=T --samples 0 -j 1`` for each corner in turn. That commit holds the output latch's power-up preference and the sadev bench's sense-enable driver. Each figure is nominal. Blocks are schematic and the sense-amplifier row is extracted. The settle figure gives the 10 ns ramp, then the 100 us ramp.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - ff_cold_hv
     - sf_cold
     - fs_cold
     - ff_hot_rhigh
     - ss_cold_rlow
   * - read SNM (mV)
     - 301
     - 181
     - 244
     - 261
     - 220
     - 198
     - 262
   * - leakage (nA/bit)
     - 0.00391
     - 1.4
     - 0.0518
     - 0.00387
     - 0.00727
     - 1.62
     - 0.00118
   * - WL (ns)
     - 0.567
     - 0.622
     - 0.408
     - 0.766
     - 0.77
     - 0.442
     - 0.949
   * - SAE (ns)
     - 1.13
     - 1.15
     - 0.79
     - 1.48
     - 1.44
     - 0.881
     - 1.77
   * - split at SAE (mV)
     - 415
     - 270
     - 418
     - 287
     - 321
     - 406
     - 279
   * - SAE to Q (ns)
     - 0.87
     - 0.878
     - 0.572
     - 1.12
     - 1.1
     - 0.644
     - 1.45
   * - pair VDS (mV)
     - 380
     - 201
     - 279
     - 353
     - 298
     - 166
     - 394
   * - preamp gain
     - 2.37
     - 1.92
     - 2.56
     - 2.12
     - 2.32
     - 2.19
     - 1.74
   * - gm/ID dev (%)
     - -0.092
     - -3.81
     - -11
     - 2.39
     - -1.31
     - -9.88
     - 8.15
   * - settle (us)
     - 0.232 / 0
     - 0.327 / 0
     - 0.157 / 0
     - 0.132 / 0
     - 0.153 / 0
     - 0.291 / 0
     - 0.15 / 0
   * - offset, nominal (mV)
     - -1.3
     - -1.8
     - -1.62
     - -1.06
     - -1.31
     - -1.72
     - -1.73
   * - sensing margin, nominal (mV)
     - 69.3
     - 96.2
     - 60.6
     - 103
     - 104
     - 93.4
     - 170
   * - noise (uV)
     - 373
     - 415
     - 504
     - 301
     - 303
     - 472
     - 332

Every bench gave its figures at every crossing, and every row that the benches carry was met. An earlier round of these runs, made before the two changes named above, had two misses, which the changes mended.

* ff_hot_lv, 100 us ramp. The drawn row ended its ramp at 729 uA against 454 uA for the reference row that rose in 10 ns, so bias_startup gave no figure there. The bias was not at fault: the NOR output latch of every amplifier rested at balance with its output inverter conducting (doc/failures.rst, Output latch at balance after a slow supply ramp). The run above ends at 454.5 uA there and settles at once.
* sf_cold, fs_cold and ss_cold_rlow. The sadev bench gave no figure, because its one-unit buffer raised sense enable so slowly that Q had not settled 2 ns after sense enable at -40 C and 1.08 V. With the bench's buffer matched to the timing block's driver, sense enable to Q is 1.12, 1.10 and 1.45 ns there.

The gm/ID deviation reaches -11 % at ff_cold_hv and +8.2 % at ss_cold_rlow, inside the 15 % of gmid_tracking, and the extractor's spread over the corners stays open (ib_tracking).

The resistor crossing of the review (RV4) is ff_hot_rhigh. There the input pair keeps 166 mV of drain-source voltage and a gain of 2.19 with the 7.3 kOhm loads, against 2.06 at the sign-off corner ff_hot. The fast-resistor crossing ss_cold_rlow has the least gain, 1.74, because its loads drop only 86 mV.
