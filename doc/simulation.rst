Simulator settings
==================

Every bench runs under the options of the configuration's ``[spice]`` table, ``method=gear reltol=1e-4``, which the sign-off writes as the first ``.option`` line of each run's deck (``run.sp`` in the run folder). A ``.options`` line in the deck itself comes after it, and ngspice applies the later value of each option it names, so a deck can override the configuration for itself alone. Options that the deck does not name keep the configuration's values. Note that ngspice's front-end variables (``$reltol`` in a control block) still show the first line's values, while the ``option`` command and the analysis use the later ones.

Four kinds of bench override it.

.. list-table::
   :header-rows: 1

   * - Deck
     - Options
     - Why
   * - benches/read.sp
     - ``method=trap reltol=1e-3 trtol=12 rshunt=1e12 gmin=1e-10 klu``
     - CPU time, with gmin and rshunt against 'timestep too small'
   * - benches/pattern.sp
     - ``method=gear reltol=1e-3 rshunt=1e12 gmin=1e-10 klu``
     - CPU time (trapezoidal integration stopped this deck at 598 ns)
   * - benches/offset.sp, startup.sp
     - ``klu``
     - CPU time, with the same figures
   * - benches/sensemc.sp
     - ``klu``, with the guesses of benches/slice_nodeset.inc
     - CPU time (without the guesses KLU diverged in an operating point)

Both whole-macro decks start with every array cell holding 0, set by ``.ic``. A whole-macro run that stops short on 'timestep too small' is run again at once, the read with gear at reltol 1e-3 and then at 1e-4, the pattern with gear at reltol 1e-4, and its log says so (``the run stopped at ... s, run again with ...``). A deck whose every run stops prints no figures. All other benches keep the configuration's options.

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

The old column comes from ``signoff sim build/exp/base.toml read -j 2``, a copy of the configuration and read deck of commit 97c0f18, the new one from ``signoff sim build/exp/gear3.toml read -j 2``, the same deck with the options line above, both on 2026-12-25. ``signoff sim signoff/biorix.toml read --corner ss_cold --at temp=-40 --at margin=0 -j 1`` on the committed deck repeats the new ss_cold, −40 °C figures exactly (2.202 ns, 148.2 mV, 0.611 mA, 64 bits) in 272 CPU seconds.

The pattern testbench counts bits only. With the committed deck (gear, reltol 1e-3) it read 256 of 256 bits at tt in 791 CPU seconds (``signoff sim signoff/biorix.toml pattern -j 1``, 2026-12-25), against about 36 CPU minutes at reltol 1e-4 in the CI run of the first circuit. Trapezoidal integration read the same 256 bits in 742 s, but it is not used because of the ss_cold failure of the read deck.

CPU time of the continuous-integration run
------------------------------------------

The run costs were taken with ``/usr/bin/time`` around ``signoff sim`` (user plus system time of the command and every ngspice it starts), and per run from the times of ``run.sp`` and ``run.log`` in its folder. Two runs shared the machine at a time, so the figures are a little above those of runs made alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Old, CPU min
     - New, CPU min
     - Source
   * - read
     - 12
     - 98.0
     - 47.8
     - both measured, as above
   * - pattern
     - 1
     - about 36
     - 13.2
     - old from the CI run of the first circuit, new measured
   * - offset
     - 150
     - about 12.5
     - about 12.5
     - not run again, settings unchanged
   * - gmid
     - 15
     - about 2
     - 3.0
     - new measured (178 s, with the Ib over Ispec step)
   * - other benches, generated files and tests
     -
     - about 3
     - about 3
     - not run again
   * - sense-amplifier row configuration and its new bench
     -
     -
     - about 15
     - allowance, not built yet
   * - total
     -
     - about 151
     - about 95
     - estimate, no whole CI run made
