Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation only. The table keeps each case that held, its severity, the fix taken into the design, and the bench or test that covers it. Severity is high where a row of the specification fails, medium where a corner or a mode change is at risk.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Biquad gains of 3.5 with a complex-pole set (peak factor near 0.27) give 3.3 to 3.5 mV/fC, above the gain window, and drive ``out`` near the rail at ss_cold.
     - high
     - Biquad gains set from the chosen pole set, their product near 9 or lower.
     - ``channel`` gain and peak at every corner
   * - 2
     - At ff_hot the CSA output at 200 fC runs within 0.1 V of vdda, where the pull-up leaves saturation.
     - high
     - Input device sized for a larger VSG, so the output keeps headroom above it. The shaper amplifiers use PMOS pairs whose input limit tracks the same VSG.
     - ``csa`` headroom_mv, ``linearity`` at ff_hot
   * - 3
     - The first shaper amplifier sits after Cd, so its noise is not differentiated and counts at its noise gain (1 + K and more).
     - high
     - First amplifier run at about 300 uA for low input noise. ``vref2`` sits on a capacitive divider from ``vref1`` with the ratio K2/(1+K2), so that reference noise and drift cancel at ``out``. ENC is still above the limit and stands on the pending list.
     - ``noise`` at every corner with its contributions in the log
   * - 4
     - Finite A0 and GBW of the shaper amplifiers shift the poles and the gain, and the ss_cold peaking time nears 650 ns.
     - medium
     - Amplifier A0 and GBW benched into the real load, pole set placed for the peaking time of the whole channel at tt.
     - ``shaper_amp``, ``channel`` peaking_ns at every corner
   * - 5
     - With the fast reset closed, the reset switch and the detector form a lag network, and after a long power-down ``in`` sits far below its level.
     - high
     - No phase-margin demand with the reset closed, but settling without ringing. ``in`` precharged to ``vref1`` during wake-up, fast reset held to 4 us, ready at 6 us.
     - ``channel`` wake rows at every corner
   * - 6
     - Reference filters quiet enough for the noise budget cannot settle within 10 us.
     - high
     - Filter resistors bypassed through precharge and fast reset, with transmission gates that conduct at ss_cold.
     - ``channel`` wake_baseline_mv at every corner
   * - 7
     - A reference taken from a second wake-up cancels the wake-up errors it should show.
     - high
     - Kit gates assert precharge and fast reset and clear ready from ``pd`` and ``rst_n``. The settled reference also comes from a run that starts at the active operating point (case 11).
     - ``channel`` wake rows
   * - 8
     - Long low-threshold devices at 85 C leak microamps with their gates at the rail.
     - high
     - Every vdda-to-vssa branch cut by a minimum-length device, a foot switch under the CSA sink.
     - ``standby`` at ff_hot
   * - 9
     - The pole-zero trim barely moves the undershoot, since a pole-zero error e leaves a tail near 0.03 e of the peak.
     - medium
     - Pole-set undershoot budgeted at 1%, trim chosen on the tail area from 2 to 20 us.
     - ``channel`` undershoot at every corner. The trim bench is not built yet.
   * - 10
     - CI time had no margin.
     - medium
     - Faults aimed at short benches, CI wall time recorded.
     - CI wall time in the README
   * - 11
     - Quasi-floating nodes settle over milliseconds, so a baseline compared with the same run at 110 us hides an error that drifts away later.
     - high
     - The settled baseline and peak also come from a second run that starts at the active operating point with ``pd`` low and the switches open, and the worse of the two comparisons is the figure. That run showed the shaper amplifiers' quasi-floating gates pulled 0.12 V off by gate tunnelling at ss_cold (41 mV of baseline, ``channel`` at ss_cold on the schematic), so class-A mirrors now set the quiescent point and the quasi-floating-gate devices are small helpers.
     - ``channel`` wake_baseline_mv and wake_peak_pct
   * - 12
     - An idle channel lets ``in`` fall to a junction clamp below vssa while the input device's source stays at vdda, so its gate oxide sees more than the supply.
     - high
     - ``vrep`` is clamped to vssa while ``pd`` is asserted. The closed filter bypass and the closed precharge switch hold ``vref1`` and ``in`` to it, so ``in`` stays within the supplies.
     - ``standby`` in_below_vssa_mv, own row standby_input_clamp at every corner
   * - 13
     - At ss_cold the reset PMOS and its replicas reach weak inversion, and the replicas, whose lower end moves with the pulse, shunt charge at large signals.
     - high
     - Wells of Rf and of every replica tied to the CSA output, and ``vg_rst`` held at vssa for the largest gate drive. The input device is sized so that ``in`` stays near 0.49 V at ss_cold, and Rf is a long device in strong inversion at tt.
     - ``linearity`` at every corner, ``csa`` in_v and rf_mohm
