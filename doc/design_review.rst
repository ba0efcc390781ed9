Design review
=============

The plan was reviewed before design work, by reading and hand calculation only, again after the whole channel ran on the schematic, and a third time after the drawn core, the model, the logic and the first noise rework had landed. The second and third reviews read the landed netlists, benches and noise contributions and ran cases of their own outside CI. Rows 21 to 30 come from the third review. The table keeps each case that held, its severity, the fix taken into the design, and the bench or test that covers it. Severity is high where a row of the specification fails, medium where a corner or a mode change is at risk.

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
     - ``channel`` undershoot at every corner, ``trim`` over ten mismatch samples at tt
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
   * - 14
     - A power-down of a few microseconds during the wake-up or after ``ready``, or one shorter than a clock period, left ``out`` 60 to 310 mV below settled 10 us after the last release (``short_powerdown`` at tt, schematic, before the fix). The ``vref2`` divider was reset to vssa while ``vref1`` and ``vbl`` still held part of their charge.
     - high
     - While precharge is asserted, power-down included, each divider capacitor is shorted across its own plates and the two are parted. They are joined at the end of precharge, while the ``vref1`` bypass still holds ``vref1``.
     - ``short_powerdown`` rows short_powerdown_baseline and short_powerdown_peak at every corner
   * - 15
     - The shaper amplifiers' quasi-floating-gate helpers run at a tenth of the diode current, so the class-AB boost was not shown.
     - medium
     - No change to the circuit. The peak output current on a 50 mV input step of either sign is printed against the quiescent current of the output branch. The ratio is under 3 in most directions (README, Shaper amplifier output current).
     - ``shaper_amp`` first_source_ratio, first_sink_ratio, second_source_ratio and second_sink_ratio
   * - 16
     - Once ``csa_core`` is drawn, its extracted netlist is simulated, so a planted slip in its schematic only fails LVS and moves no figure.
     - medium
     - Circuit faults are planted in blocks that stay schematic (a load capacitor of the first shaper amplifier left out). Slips in Cf, Cd or Rf belong to the layout fault.
     - ``[[fault]]`` entries in the signoff configurations
   * - 17
     - Rf is four 40 um sections with about 0.25 pF of gate, so it acts as an RC line whose corner lies below the shaper band. Its sections give 169 e at tt where a lumped 24 Mohm gives 76 e, the section at ``in`` twice the others (``noise`` at tt with the schematic ``csa_core``, 2026-12-24).
     - high
     - Rf, its copies and the trim segments are 5 um sections with about 30 fF of gate, and ``vg_rst`` sits one replica VSG below ``vrep``, set by 60 replica sections. The sections now give 97 e at tt, 1.23 times 4kT/Rf (1.10 to 1.34 over the corners). The rest is the kit's PMOS thermal-noise factor, which gives 1.89 times 4kT times gds for a single section in ``.noise`` (``noise`` on the schematic, Noise attempts 5 in Design failures).
     - ``noise`` contributions in its log at every corner
   * - 18
     - The headroom row holds the input device in moderate inversion, because the DC feedback holds the CSA output at the level of ``in``. The input device alone gives 322 e at tt (the same run), and about 305 e at its best size under this row (the input-device study in crest-shaper architecture, section Noise).
     - high
     - Not fixable under the row. The floor analysis (Noise floor) gives 323 e at tt and 373 e at ff_hot for the best input device with the leakage and a lumped Rf alone. A level shift of 0.15 V was taken to leave ``vref1`` 111 mV above the first shaper amplifier's common-mode limit at ff with 85 C and 1.08 V, so it was not built then. Row 21 builds a shift in Rf's return alone.
     - ``noise`` contributions in its log at every corner
   * - 19
     - Excess noise around the input device: CSA sink 162 e, sink gate filter 73 e, mirror branch 83, 80 and 58 e, ``vref2`` DC path 63 e and ``vref1`` filter 49 e at tt (the same run).
     - high
     - The sink and its reference are 2.5 um long with a cascode twice as wide, and the mirror branch runs at 44 uA. At tt the sink went to 143 e, the mirror branch to 70, 67 and 43 e (Noise attempts 6). Longer filter devices were tried and left out, because they raised the ``vref1`` replica's noise or dropped the sink gate at ff_hot. The ``vref2`` DC path cannot be lengthened without a baseline shift from the second amplifier's gate current (Noise attempts 7).
     - ``noise`` contributions in its log at every corner
   * - 20
     - The shaper follows a 1 mV/fC CSA, so rd, r2, r6 and the two amplifiers give 95, 122, 118, 123 and 129 e at tt (the same run). Halving the impedance only takes the shaper from about 300 e to about 200 e.
     - high
     - The second biquad is at half its impedance and both amplifier pairs are larger and run at more current (Noise attempts 8 and 9). The first biquad is fixed by Cd through rd and the pole set, and rd, r2 and r3 still give 161 e at tt.
     - ``noise`` contributions in its log at every corner
   * - 21
     - The level shift in the DC feedback was set aside because ``vref1`` was taken to rise with ``in``, 111 mV above the first shaper amplifier's common-mode limit. Only ``in`` has to rise.
     - high
     - Rf returns to ``out_s``, a copy of the CSA output shifted up by 87 mV (10 uA through two rppd units). The CSA output, the Rpz copies, ``pz``, ``vref1`` and the shaper keep the output level. The input device is 800/0.45 um at a VSG near 0.37 V at ff_hot (Noise floor, Noise attempts 11 and 15 in Design failures).
     - ``noise`` at every corner, ``make noise-floor``
   * - 22
     - ``out_s`` carries the whole signal above ``in``. At ff_hot and 200 fC it sits 244 mV above ``in`` with the plan's drop, so the PMOS that feeds it leaves saturation unless the input device keeps a VSG near 0.365 V.
     - high
     - The input device is sized so that ``out_s`` keeps 120 mV or more below vdda at 200 fC, and the shift keeps the CSA output's own headroom row. The ``csa`` testbench prints both headrooms.
     - ``csa`` headroom_mv (row csa_headroom) and return_headroom_mv at every corner, 2 and 20 pF
   * - 23
     - The ``vref2`` DC divider hung on ``vrep``, so a shift of ``in`` would lift ``vref2`` by three quarters of it and the baseline by about 0.47 V.
     - high
     - The bias block drops the ``in``-level replica by the same shift into ``vrep_out``, through the same pair of rppd units at the same 10 uA. ``vref1`` and the top of the ``vref2`` divider take ``vrep_out``. The ``in`` precharge takes ``vrep``.
     - ``channel`` baseline, function and wake rows, ``linearity`` at every corner
   * - 24
     - A replica for the copies' gates fed through the ``vref1`` filter or a shifter would move the copies' VSG by about 0.1 V with its 190 nA.
     - high
     - The copies' gate ``vg_pz`` comes from its own 60-section replica on ``vrep_out`` with its own 190 nA sink, matched to the ``vg_rst`` generator. Its current passes the replica's shifter units (about 2 mV), never a filter. At ss_cold ``vg_pz`` sits about 55 mV above vssa, where its sink leaves saturation, and a copy's VSG is 10 to 15 mV below Rf's. That is the limit that rules out a larger shift (Noise floor).
     - ``csa`` vsg_rf_mv and vsg_copy_mv, ``channel`` undershoot at every corner, ``trim``
   * - 25
     - A larger input device raises the charge loop's crossover, about 51 degrees at ff_hot and 2 pF with the landed Miller capacitor for a 2000/0.3 um device.
     - high
     - The built device (800/0.45 um) raises the input transconductance far less, and its gate capacitance lowers the feedback factor, so the compensation is kept. The sink's degeneration raises its output impedance at the fold node. The margin is checked at ff_hot and 2 pF and at ss_cold and 20 pF on the schematic before the core was redrawn.
     - ``csa`` row csa_phase_margin at every corner, 2 and 20 pF, extracted
   * - 26
     - A first biquad at half impedance with an unchanged capacitor on the amplifier's inverting input raises the loop's feedback factor from 0.22 to 0.31, about 58 degrees on fast devices at -20 C.
     - high
     - c1 and c2 are doubled, the inverting-input capacitor is two 74 um units and the output loads are 60 um, which holds the first amplifier's bandwidth row and gives 65 degrees on fast devices at -20 C (Noise attempts 12).
     - rows first_biquad_phase_margin and first_biquad_phase_margin_fast_cold
   * - 27
     - 10 mV of 100 kHz ripple on vdda gives 104 mV at ``out`` with the detector returned to vssa and 8 mV with it returned to vdda (tt, extracted core), because the input device's source is vdda and ``vbl`` and ``vref1`` follow vdda.
     - medium
     - The datasheet states that the detector's AC return must go to vdda. The ``supply`` testbench prints the ripple at 100 kHz and 1 MHz for both returns at every corner, as stretch rows with no limit. A row with a limit comes with a circuit that improves the figure.
     - ``supply`` at every corner
   * - 28
     - The drawn core's locked phase-margin row was listed as a fault of signoff, although signoff fails it as documented because its testbench also simulates ``bias`` and ``shaper_amp``, which have no layout.
     - medium
     - The row stands on the pending list as not met until those blocks are drawn, with the figure of the extracted core.
     - the pending list
   * - 29
     - CI took 1788 s on 8 cores, at its 30 minute aim, set by the serial ``short_powerdown`` deck at ss_cold (about 15 minutes).
     - medium
     - The deck runs its six cases in three parts of two cases each, which signoff runs side by side through a swept parameter, with no case dropped. The channel's configuration takes every core, and the reference runs carry no clock breakpoints. The clean-clone CI run at 5dbf434 took 1729 s (1907 s at b844897).
     - CI wall time in the README
   * - 30
     - The class-AB output of the shaper amplifiers is nominal, because gate tunnelling moves a quasi-floating gate held only by a cut-off device, so the helpers run at a tenth of the diode current and deliver 1.9 to 4.0 times the quiescent current.
     - medium
     - Left for the shaper amplifier rework, which needs a large resistor that leaks above the tunnelling current. The ratios stay printed.
     - ``shaper_amp`` source and sink ratios
   * - 31
     - At 1.08 V with bcs passives both shaper amplifiers' output devices leave saturation at 200 fC, INL 1.43 to 2.01%.
     - high
     - Second amplifier's output PMOS 48/0.5 um, first amplifier's mirror NMOS 0.5 um long.
     - ``low_supply`` row inl
   * - 32
     - The datasheet allowed ``vddd`` below ``vdda``, gave no power-up procedure and omitted the bench current that ``ibias`` sinks in power-down.
     - medium
     - ``vddd`` tied to ``vdda``, ``pd`` or ``rst_n`` held through power-up, the bench current stated.
     - the datasheet
