Crossing corners
================

CI signs the channel off at three corners. ss_cold pairs slow devices with the low supply, the cold end and the wcs passives, and ff_hot pairs fast devices with the high supply, the hot end and the bcs passives. The specification's ranges (1.08 to 1.32 V, -20 to 85 C, tt, ss and ff devices, typ, bcs and wcs passives) also allow the combinations in between, where a block can fail although every CI corner passes. Each block's shortest testbench is therefore run once at those crossings, outside CI, and every result is kept here, misses too.

Corners
-------

The crossing corners are defined in crossings/crossings.toml and, for the three at 1.08 V with bcs passives, in signoff/low_supply.corners.toml, which CI's inl rows at those corners share. A corner keeps the passives of its process in CI unless its name says otherwise. ``vddd`` follows ``vdda`` at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply (V)
     - Temperature (C)
     - Passives
     - Detector (pF)
     - Testbenches
   * - slow_hot
     - ss
     - 1.08
     - 85
     - wcs
     - 10
     - ``csa``, ``shaper_amp``, ``shaper``, ``standby``, ``channel``, ``linearity``
   * - fast_hot_low_supply
     - ff
     - 1.08
     - 85
     - bcs
     - 10
     - ``csa``, ``shaper_amp``, ``shaper``, ``standby``, ``channel``, ``linearity``
   * - fast_cold
     - ff
     - 1.32
     - -20
     - bcs
     - 10
     - ``csa``, ``shaper_amp``, ``shaper``, ``standby``, ``channel``, ``linearity``
   * - slow_cold_fast_passives
     - ss
     - 1.08
     - -20
     - bcs
     - 10
     - ``csa``, ``shaper_amp``, ``shaper``, ``standby``, ``channel``, ``linearity``
   * - slow_hot_fast_passives
     - ss
     - 1.08
     - 85
     - bcs
     - 10
     - ``csa``, ``shaper_amp``, ``shaper``, ``standby``, ``channel``, ``linearity``
   * - fast_cold_slow_passives
     - ff
     - 1.32
     - -20
     - wcs
     - 10
     - ``csa``, ``shaper_amp``, ``shaper``, ``standby``, ``channel``, ``linearity``
   * - typical_detector_20p
     - tt
     - 1.2
     - 27
     - typ
     - 20
     - ``channel``
   * - slow_cold_detector_20p
     - ss
     - 1.08
     - -20
     - wcs
     - 20
     - ``channel``
   * - fast_hot_detector_20p
     - ff
     - 1.32
     - 85
     - bcs
     - 20
     - ``channel``

Slow and cold at the low supply is ss_cold itself, so it is not repeated. The passives are crossed with the devices at the temperature where that pairing is worst. With fast passives and slow devices the peaking time is shortest when cold, because the amplifiers then add least delay to the networks (376 ns on the ``shaper`` testbench at -20 C against 394 ns at 85 C). With slow passives and fast devices the biquad loops have their least phase margin when cold, where the input pairs have the most transconductance (58.3 degrees for the second loop at -20 C against 75.0 degrees at 85 C). Both comparisons come from one ``signoff sim`` run of ``shaper`` and ``shaper_amp`` at the four candidates, made while the corners were chosen. slow_hot_fast_passives pairs the same passives with slow devices at 85 C as well, because there the shaper amplifiers' output devices have the least room for a 200 fC pulse, so the linearity has its least margin.

The ``channel`` testbench takes its detector from the parameter ``cdet`` (10 pF unless a corner sets it), so the three detector corners run the wake-up with 20 pF and CI still runs 10 pF. The ``csa`` testbench sweeps 2 and 20 pF at every corner by its own rows.

Running
-------

``make crossings`` builds the co-simulation library and runs crossings/run, which calls ``signoff sim crossings/crossings.toml BENCHES --corner CORNER -j N`` once for each corner, with N the number of cores, so that a corner's testbenches run side by side, each on one thread. The whole set took 44 minutes on 2026-12-25. The log is build/crossings/crossings.log, and each corner's decks, logs and tables are in build/crossings/CORNER. The tables below are then written into this page by tools/crossings_table.py. Every testbench that contains ``csa_core`` simulates its extracted netlist with the other blocks as schematics, and signoff reports such a run as the schematic. ``make crossings`` exits non-zero when any row is missed or any run fails, after every corner has run. CI never calls it.

crossings/crossings.toml includes signoff/crest.toml and the low-supply corners and only adds corners. signoff adds the corners to those of the locked limits (they cannot be overridden, but new names are accepted), so the rows, cells, models and benches are exactly those of CI, and signoff itself judges every figure against the specification's rows and the project's own. ``--corner`` replaces the corners of each row, so the rows that bind at one corner only are judged at every crossing as well. Those verdicts are printed for information. The gain and the active power bind at tt alone. The standby current binds at the fast corner at 85 C, which fast_hot_low_supply is as well, so that verdict counts.

Results
-------

Each cell holds the worst figure of the row at that corner and signoff's verdict. Where a row is swept (the detector of ``csa``), the worst point is shown.

Process, supply and temperature, and passives against devices:

.. crossings begin

Generated by tools/crossings_table.py from ``make crossings`` on 2026-12-25, every figure on the schematic, with the drawn blocks in the Extracted column simulated from their extracted netlists.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Unit
     - Extracted
     - slow_hot
     - fast_hot_low_supply
     - fast_cold
     - slow_cold_fast_passives
     - slow_hot_fast_passives
     - fast_cold_slow_passives
   * - ``shaper_amp``
     - ``first_amp_a0``
     - at least 40
     - dB
     -
     - 31.49 missed
     - 29.88 missed
     - 35.2 missed
     - 32.5 missed
     - 30.17 missed
     - 36.63 missed
   * - ``shaper_amp``
     - ``second_amp_a0``
     - at least 40
     - dB
     -
     - 32.68 missed
     - 30.74 missed
     - 35.85 missed
     - 34.06 missed
     - 31.57 missed
     - 36.98 missed
   * - ``shaper_amp``
     - ``first_amp_gbw``
     - at least 60
     - MHz
     -
     - 62.03 met
     - 73.29 met
     - 94.06 met
     - 88.53 met
     - 70.1 met
     - 84.31 met
   * - ``shaper_amp``
     - ``second_amp_gbw``
     - at least 60
     - MHz
     -
     - 24.43 missed
     - 27.88 missed
     - 47.61 missed
     - 39.72 missed
     - 28.55 missed
     - 40.43 missed
   * - ``shaper_amp``
     - ``first_amp_noise``
     - at most 3
     - nV/rtHz
     -
     - 6.349 missed
     - 6.281 missed
     - 4.322 missed
     - 4.674 missed
     - 6.35 missed
     - 4.316 missed
   * - ``shaper_amp``
     - ``second_amp_noise``
     - at most 10
     - nV/rtHz
     -
     - 8.249 met
     - 8.409 met
     - 5.713 met
     - 6.057 met
     - 8.248 met
     - 5.715 met
   * - ``shaper``
     - ``first_biquad_phase_margin``
     - at least 60
     - deg
     -
     - 84.78 met
     - 86.56 met
     - 67.6 met
     - 78.5 met
     - 84.4 met
     - 70.07 met
   * - ``shaper``
     - ``second_biquad_phase_margin``
     - at least 60
     - deg
     -
     - 80.96 met
     - 89.55 met
     - 65.27 met
     - 71.06 met
     - 84.62 met
     - 63.97 met
   * - ``shaper``
     - ``first_biquad_phase_margin_fast_cold``
     - at least 60
     - deg
     -
     - 79.86 met
     - 76.36 met
     - 67.6 met
     - 78.5 met
     - 78.5 met
     - 70.07 met
   * - ``shaper``
     - ``second_biquad_phase_margin_fast_cold``
     - at least 60
     - deg
     -
     - 69.71 met
     - 67.39 met
     - 65.27 met
     - 71.06 met
     - 71.06 met
     - 63.97 met
   * - ``csa``
     - ``csa_phase_margin``
     - at least 60
     - deg
     - csa_core
     - 79.16 met
     - 62.69 met
     - 73.52 met
     - 74.56 met
     - 68.6 met
     - 77.04 met
   * - ``csa``
     - ``csa_headroom``
     - at least 200
     - mV
     - csa_core
     - 341.2 met
     - 211.8 met
     - 272.1 met
     - 341 met
     - 284.6 met
     - 330.6 met
   * - ``channel``
     - ``peaking_time``
     - at least 375, at most 650
     - ns
     - csa_core
     - 618.8 met
     - 434.4 met
     - 396.4 met
     - 410.6 met
     - 436.1 met
     - 570.9 met
   * - ``channel``
     - ``undershoot``
     - at most 2
     - %
     - csa_core
     - 0.2528 met
     - 0.3702 met
     - 0.3365 met
     - 0.543 met
     - 0.3126 met
     - 0.4815 met
   * - ``channel``
     - ``gain``
     - at least 2.25, at most 2.75
     - mV/fC
     - csa_core
     - 2.212 missed
     - 2.577 met
     - 2.892 missed
     - 2.749 met
     - 2.605 met
     - 2.419 met
   * - ``channel``
     - ``function``
     - at least 200, at most 300
     - mV
     - csa_core
     - 221.2 met
     - 257.7 met
     - 289.1 met
     - 274.9 met
     - 260.5 met
     - 241.9 met
   * - ``channel``
     - ``wake_baseline``
     - at most 5
     - mV
     - csa_core
     - 3.307 met
     - 2.772 met
     - 0.818 met
     - 0.7693 met
     - 1.914 met
     - 1.804 met
   * - ``channel``
     - ``wake_peak``
     - at most 2
     - %
     - csa_core
     - 0.1667 met
     - 0.3318 met
     - 0.1298 met
     - 0.2246 met
     - 0.212 met
     - 0.08705 met
   * - ``channel``
     - ``power``
     - at most 2
     - mW
     - csa_core
     - 1.472 met
     - 1.691 met
     - 2.216 missed
     - 1.499 met
     - 1.541 met
     - 2.2 missed
   * - ``linearity``
     - ``inl``
     - at most 1
     - %
     - csa_core
     - 0.2243 met
     - 0.4401 met
     - 0.1528 met
     - 0.52 met
     - 0.6159 met
     - 0.07478 met
   * - ``standby``
     - ``standby_current``
     - at most 5
     - uA
     - csa_core
     - 0.02393 met
     - 0.5186 met
     - 0.1335 met
     - 0.006177 met
     - 0.02393 met
     - 0.1335 met
   * - ``standby``
     - ``standby_input_clamp``
     - at most 0
     - mV
     - csa_core
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met

.. crossings end

Wake-up with a 20 pF detector:

.. detector begin

Generated by tools/crossings_table.py from ``make crossings`` on 2026-12-25, every figure on the schematic, with the drawn blocks in the Extracted column simulated from their extracted netlists.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Unit
     - Extracted
     - typical_detector_20p
     - slow_cold_detector_20p
     - fast_hot_detector_20p
   * - ``channel``
     - ``peaking_time``
     - at least 375, at most 650
     - ns
     - csa_core
     - 504.3 met
     - 594.8 met
     - 434.8 met
   * - ``channel``
     - ``undershoot``
     - at most 2
     - %
     - csa_core
     - 0.3283 met
     - 0.7067 met
     - 0.2979 met
   * - ``channel``
     - ``gain``
     - at least 2.25, at most 2.75
     - mV/fC
     - csa_core
     - 2.532 met
     - 2.314 met
     - 2.647 met
   * - ``channel``
     - ``function``
     - at least 200, at most 300
     - mV
     - csa_core
     - 253.2 met
     - 231.4 met
     - 264.7 met
   * - ``channel``
     - ``wake_baseline``
     - at most 5
     - mV
     - csa_core
     - 0.3386 met
     - 4.135 met
     - 2.599 met
   * - ``channel``
     - ``wake_peak``
     - at most 2
     - %
     - csa_core
     - 0.07831 met
     - 0.1608 met
     - 0.1604 met
   * - ``channel``
     - ``power``
     - at most 2
     - mW
     - csa_core
     - 1.864 met
     - 1.413 met
     - 2.238 missed

.. detector end

Misses
------

Every row of the specification that binds at a crossing is met there. The project's own rows of the shaper amplifiers first_amp_a0, second_amp_a0, second_amp_gbw and first_amp_noise are missed as they are at the CI corners, and ``first_amp_gbw`` is met at every crossing (62.0 MHz at slow_hot). The gain and the active power fall outside their rows at some crossings, where those rows do not bind.

An earlier run of this set missed the biquad loops' phase margins on fast devices at -20 C (Design failures, Biquad loops short of margin on cold fast devices), and both loops now also run there in CI.

At slow_cold_fast_passives the power-down supply current is 6.2 nA. signoff first took such a figure for one without its unit prefix and left the row unmeasured, so the ``standby`` testbench lists ``ivdda_ua`` as printed.

The ``standby_input_clamp`` figure is clamped at zero by its testbench, which prints how far ``in`` falls below ``vssa`` in power-down and 0 when ``in`` stays at or above it, so its 0 at every crossing says only that ``in`` did not go below ``vssa``.

The ``linearity`` testbench has its least margin at 1.08 V with bcs passives, where the bcs Cf raises the full-scale output and the shaper amplifiers have the least room to swing, with 0.44% at fast_hot_low_supply, 0.52% at slow_cold_fast_passives and 0.62% at slow_hot_fast_passives. CI runs it at those three corners as well (signoff/low_supply.toml). The charge loop has its least margin at fast_hot_low_supply (62.7 degrees at 2 pF, extracted ``csa_core``), and the CSA headroom its least there too (212 mV). The second biquad loop has its least margin at fast_cold_slow_passives (64.0 degrees). The gain lies outside its window at slow_hot (2.21 mV/fC) and fast_cold (2.89 mV/fC), and the active power reaches 2.20 to 2.22 mW at the fast corners at 1.32 V, while the 100 fC peak stays within its row (200 to 300 mV) at every crossing.

With a 20 pF detector the wake-up rows hold at the three CI corners, with the least margin at slow_cold_detector_20p. There the baseline 10 us after the release lies 4.1 mV from that of the run which starts at the active operating point, against 2.4 mV with 10 pF at ss_cold (CI run at 703b7be). The 100 fC peak stays within 0.17% of settled.
