Simulator settings
==================

Every bench runs under the options of the configuration's ``[spice]`` table, ``method=gear reltol=1e-4``, which the sign-off writes as the first ``.option`` line of each run's deck (``run.sp`` in the run folder). A ``.options`` line in the deck itself comes after it, and ngspice applies the later value of each option it names, so a deck can override the configuration for itself alone. Options that the deck does not name keep the configuration's values. Note that ngspice's front-end variables (``$reltol`` in a control block) still show the first line's values, while the ``option`` command and the analysis use the later ones.

Five kinds of bench override it.

.. list-table::
   :header-rows: 1

   * - Deck
     - Options
     - Why
   * - benches/read.sp
     - ``method=trap reltol=1e-3 trtol=12 rshunt=1e12 gmin=1e-10 klu``
     - CPU time, with gmin and rshunt against 'timestep too small'
   * - benches/pattern.sp
     - as benches/read.sp
     - CPU time, as its row counts bits (gear at reltol 1e-3 stopped this deck at 130 ns on the drawn array)
   * - benches/offset.sp, startup.sp
     - ``klu``
     - CPU time, with the same figures
   * - benches/sensemc.sp
     - ``klu``, with the guesses of benches/slice_nodeset.inc
     - CPU time (without the guesses KLU diverged in an operating point)
   * - benches/input_timing.sp
     - as benches/read.sp
     - CPU time, as the bench runs the whole macro nine times a corner

Both whole-macro decks start with every array cell holding 0, set by ``.ic`` on the extracted array's net names (xdut.xarray.xcell_R_C_q), so they do not run on the schematic array (``signoff sim ... --schematic``), where those nets are named xcell_R_C.q. The model bench alone turns the names back for a schematic array. A whole-macro run that stops short on 'timestep too small' is run again at once, with gear at reltol 1e-3 and then at 1e-4, and its log says so (``the run stopped at ... s, run again with ...``). The input timing bench, outside CI, retries a stopped run once, with gear at reltol 1e-3. A deck whose every run stops prints no figures. All other benches keep the configuration's options.


Read settings since the drawn row
---------------------------------

The read deck moved from gear at reltol 1e-3 to the settings in the table above, and in the same commits its array cells got a start state and its outputs a kit inverter in place of a flip-flop's D pin as their load. Together these made every access time 18 to 87 ps longer (0.7 to 4.2 %), every split 3.6 to 16.7 mV larger and the supply current 5 to 13 uA higher, at every corner. The worst access time, 3.41 ns at ss_cold, stays 0.59 ns inside read_access. At tt, −40 °C the parts were measured one at a time on copies of the deck: trapezoidal integration with KLU, gmin and the cell start state +10 ps, trtol 12 +36 ps, the inverter loads +7 ps. Every read gave 64 correct bits with both settings, and the sense_input figures moved by −1.0 to +4.4 mV.

The old column comes from the CI run of commit 2336299 (gear, reltol 1e-3, rshunt 1e12), except the two rows marked ``*``, which stopped there and come from copies of its decks run without rshunt. The new column comes from the CI run of commit 911e461. Both have the extracted row. The new runs also hold the output latch's power-up preference (doc/failures.rst, Output latch at balance after a slow supply ramp).

.. list-table::
   :header-rows: 1

   * - Corner
     - access_ns old
     - new
     - moved, ps
     - split_mv old
     - new
     - moved, mV
     - idd_ma old
     - new
     - moved, uA
   * - tt, −40 °C
     - 2.036
     - 2.089
     - +53
     - 321.6
     - 325.3
     - +3.6
     - 0.890
     - 0.900
     - +10
   * - tt, 27 °C
     - 2.075
     - 2.126
     - +51
     - 301.2
     - 309.3
     - +8.1
     - 0.967
     - 0.979
     - +12
   * - tt, 85 °C
     - 2.120
     - 2.180
     - +60
     - 282.1
     - 287.2
     - +5.1
     - 1.007
     - 1.020
     - +13
   * - tt, 27 °C, MARGIN high
     - 2.082
     - 2.130
     - +48
     - 313.9
     - 328.3
     - +14.5
     - 0.797
     - 0.808
     - +11
   * - ss_cold, −40 °C *
     - 3.355
     - 3.414
     - +59
     - 264.8
     - 270.5
     - +5.7
     - 0.720
     - 0.725
     - +5
   * - ss_cold, 85 °C
     - 3.339
     - 3.414
     - +75
     - 239.8
     - 252.7
     - +12.9
     - 0.838
     - 0.843
     - +6
   * - ff_hot, −40 °C
     - 1.379
     - 1.416
     - +37
     - 366.0
     - 379.7
     - +13.7
     - 1.071
     - 1.083
     - +12
   * - ff_hot, 85 °C
     - 1.490
     - 1.553
     - +63
     - 312.9
     - 320.9
     - +8.0
     - 1.182
     - 1.195
     - +13
   * - sf_hot, −40 °C *
     - 2.662
     - 2.680
     - +18
     - 251.1
     - 259.8
     - +8.7
     - 0.765
     - 0.773
     - +8
   * - sf_hot, 85 °C
     - 2.639
     - 2.683
     - +44
     - 221.5
     - 235.5
     - +14.0
     - 0.888
     - 0.897
     - +9
   * - fs_hot, −40 °C
     - 2.614
     - 2.678
     - +64
     - 288.1
     - 303.8
     - +15.7
     - 0.821
     - 0.828
     - +7
   * - fs_hot, 85 °C
     - 2.615
     - 2.702
     - +87
     - 259.2
     - 275.9
     - +16.7
     - 0.933
     - 0.943
     - +10

KLU, guesses and the other benches
----------------------------------

KLU roughly halved the cost of the offset and start-up benches (one offset sample 7.2 against 12.3 CPU seconds) and moved their figures by a few microvolts at most. One offset sample at ff_hot gave −5.16168 mV with and without it, the 30 samples at ff_hot −12.2723 mV against −12.2752 mV in the CI run of commit 2336299, and the start-up runs at ss_cold the same settling times as that run. In the sensemc bench the guesses of benches/slice_nodeset.inc and KLU moved sample 1 at ff_hot, −40 °C from 60.0458 to 60.0445 mV and the 30-sample figure from 42.10 mV (CI run of commit 2336299) to 42.40 mV (``signoff sim signoff/biorix.toml sensemc --corner ff_hot --at temp=-40``). The gm/ID bench sweeps its unit device in 4 mV steps instead of 2 mV, which left n, Ispec and Ib/Ispec at tt, 27 °C unchanged to the printed digits (1.243, 9.198 uA, 0.758). The pattern at gear reltol 3e-3 read 256 of 256 bits at tt in 682 CPU seconds against 1017 at reltol 1e-3, both with KLU (copies of the CI deck of commit eb809ce run alone), and the split it prints, which no row judges, moved from 302.4 to 308.1 mV.

The gm/ID bench also alters its sources in place between operating points, where alterparam needed a reset that set the extracted row up again each time. At tt, 27 °C that gave the same figures to the printed digits in 14 s of run time against 21 s (``signoff sim signoff/biorix.toml gmid --corner tt --at temp=27``).

Earlier change: reltol 1e-4 to 1e-3
-----------------------------------

With reltol 1e-4 the time step falls to about 10 ps in the nanosecond after each clock edge, and one whole-macro read costs 450 to 620 CPU seconds. With reltol 1e-3 it costs 210 to 285 s. Trapezoidal integration at reltol 1e-3 is cheaper still at the typical corner, but it stopped at ss_cold, 85 °C with 'timestep too small' on an internal node of the input clock buffer at 11.9 ns, just after the first clock edge, so gear is kept.

The looser tolerance moves the timed figures by the amounts below. Every access time is 17 to 43 ps longer and every split 2.4 to 5.7 mV larger, at most 2.0 % and 3.5 % of the figure. The read_access row has a margin of 1.8 ns at its worst corner and bitline_split one of 51 mV, so no verdict depends on the change. The supply current moves by at most 5 uA. Every read gave 64 correct bits with both settings.

Read testbench, reltol 1e-4 (old) against 1e-3 (new), both with gear. Each figure comes from the schematic of commit 97c0f18 (the sense amplifier and replica of that commit).

.. list-table::
   :header-rows: 1

   * - Corner
     - access_ns old
     - new
     - moved, ps
     - split_mv old
     - new
     - moved, mV
     - idd_ma old
     - new
     - moved, uA
   * - tt, −40 °C
     - 1.308
     - 1.333
     - +26
     - 150.1
     - 154.5
     - +4.4
     - 0.771
     - 0.768
     - −3
   * - tt, 27 °C
     - 1.341
     - 1.368
     - +27
     - 141.7
     - 146.6
     - +4.9
     - 0.843
     - 0.840
     - −4
   * - tt, 85 °C
     - 1.378
     - 1.405
     - +27
     - 133.8
     - 137.8
     - +4.0
     - 0.884
     - 0.881
     - −3
   * - tt, 27 °C, MARGIN high
     - 1.356
     - 1.381
     - +25
     - 157.6
     - 162.9
     - +5.3
     - 0.679
     - 0.674
     - −5
   * - ss_cold, −40 °C
     - 2.162
     - 2.202
     - +40
     - 144.5
     - 148.2
     - +3.7
     - 0.613
     - 0.611
     - −2
   * - ss_cold, 85 °C
     - 2.158
     - 2.201
     - +43
     - 128.6
     - 132.7
     - +4.1
     - 0.721
     - 0.719
     - −1
   * - ff_hot, −40 °C
     - 0.890
     - 0.907
     - +17
     - 158.2
     - 162.2
     - +4.0
     - 0.947
     - 0.943
     - −5
   * - ff_hot, 85 °C
     - 0.987
     - 1.004
     - +18
     - 139.8
     - 143.0
     - +3.2
     - 1.071
     - 1.067
     - −4
   * - sf_hot, −40 °C
     - 1.689
     - 1.721
     - +32
     - 120.7
     - 123.1
     - +2.4
     - 0.657
     - 0.654
     - −2
   * - sf_hot, 85 °C
     - 1.694
     - 1.726
     - +32
     - 107.9
     - 111.1
     - +3.2
     - 0.773
     - 0.770
     - −2
   * - fs_hot, −40 °C
     - 1.861
     - 1.898
     - +37
     - 178.8
     - 184.4
     - +5.7
     - 0.717
     - 0.714
     - −3
   * - fs_hot, 85 °C
     - 1.795
     - 1.825
     - +31
     - 153.8
     - 158.5
     - +4.7
     - 0.819
     - 0.816
     - −3

The old column comes from ``signoff sim build/exp/base.toml read -j 2``, a copy of the configuration and read deck of commit 97c0f18, the new one from ``signoff sim build/exp/gear3.toml read -j 2``, the same deck with the options line above, both on 2026-12-25. ``signoff sim signoff/biorix.toml read --corner ss_cold --at temp=-40 --at margin=0 -j 1`` on the deck of that change repeated the new ss_cold, −40 °C figures exactly (2.202 ns, 148.2 mV, 0.611 mA, 64 bits) in 272 CPU seconds.

The pattern testbench counts bits only. With the deck of that change (gear, reltol 1e-3, schematic sense amplifier) it read 256 of 256 bits at tt in 791 CPU seconds (``signoff sim signoff/biorix.toml pattern -j 1``, 2026-12-25), against about 36 CPU minutes at reltol 1e-4 in the CI run of the first circuit. Trapezoidal integration read the same 256 bits in 742 s.

CPU time of the continuous-integration run
------------------------------------------

The CI run of commit 911e461 (``.ci/run`` on a clean clone with an empty HOME, 8 cores, nothing else running) took 114.9 CPU minutes (user 6854.9 s and system 40.7 s by ``/usr/bin/time``) in 30 minutes of wall time. It runs the sign-off four runs at a time. The table sums, per bench, the time from each run's deck to the end of its log in the run folders, which is close to each run's CPU time, since no run waited for a core. The rest is the layout, the generated files, the tests and the sign-off's own work.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Minutes
     - Before (CI run of commit 2336299)
   * - biorix
     - read
     - 12
     - 38.3
     - 72.1
   * - biorix
     - offset
     - 150
     - 27.3
     - 52.1
   * - biorix
     - pattern
     - 1
     - 15.7
     - 24.5
   * - biorix
     - sensemc
     - 30
     - 13.8
     - 38.5
   * - biorix
     - gmid
     - 15
     - 6.9
     - 10.6
   * - biorix
     - startup
     - 21
     - 4.9
     - 13.4
   * - biorix
     - cellmc, snm, leak
     - 156
     - 1.0
     - 1.2
   * - biorix
     - faults (three runs)
     - 3
     - 0.5
     - about 1
   * - sense_row
     - offset (30 samples at tt), drc, lvs, pex, kit_rules
     - 31
     - about 5.3
     - about 9
   * - 
     - total of .ci/run
     -
     - 114.9
     - 225.6

Two later CI runs of the same benches gave the same figures and took more CPU time: 126.7 minutes for commit eb809ce, which changed only documents, and 124.4 for commit f5b3c30, which ran the pattern at reltol 3e-3 (11.4 minutes) and the gm/ID bench without resets (5.7 minutes). In those runs the reads took 41.4 and 43.3 minutes, the offset samples 26.2 and 34.0 and the sensemc samples 20.3 and 15.2. No run was retried, so the spread comes from the machine and from which runs happen to share it.

The run before was made eight runs at once. With eight, each run took more CPU time than with four: the 30 offset samples at ff_hot took 385 CPU seconds at seven runs at once, 277 at four and 305 at two (``signoff sim signoff/biorix.toml offset --corner ff_hot -j N``, a pattern run beside it, doc/failures.rst). The other savings come from the settings above: trapezoidal integration, trtol 12, KLU and the inverter loads in the reads, KLU in the pattern, the offset and start-up benches, guesses with KLU in sensemc, and the coarser sweep in the gm/ID bench.
