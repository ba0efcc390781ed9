Design failures
===============

Each entry is a failure met while the channel was built, with its cause and the fix taken. Figures are from schematic runs at the corner named (``signoff sim signoff/crest.toml BENCH --corner CORNER``).

Charge-sensitive amplifier
--------------------------

Input level far from its replica
   ``in`` settled at 0.759 V while ``vrep`` sat at 0.661 V at tt (``channel``). The replica was a long device at another current density. It is now the input device at 1/80 of its width and current, at the same length.

Reset resistor too low
   The reset PMOS at 0.15 um by 10 um gave 1.2 Mohm with its gate at vssa (hand-run deck at tt, 20 mV across it). It was lengthened to 160 um, which gives 24.5 Mohm at tt (``csa`` rf_mohm). The copies and trim segments were scaled with it.

Phase margin lost into the real load
   With the real shaper instead of an ideal virtual ground, the phase margin at 2 pF fell from 64 to 54 degrees (``csa``, tt). The zero resistor in series with the Miller capacitor was raised from 1.9 um to 4 um of rppd, which gives 96 degrees at 2 pF and 86 degrees at 20 pF.

No headroom at ff_hot
   The input device at 400 um by 0.13 um ran at a VSG of 0.33 V at ff_hot, so ``in`` sat at 0.99 V and the output at 200 fC came within 62 mV of vdda (``csa``, ff_hot). The device was made 200 um by 0.2 um, which puts ``in`` at 0.89 V and leaves 172 mV.

Reference noise multiplied by the sink mirror
   The CSA sink mirrors its 10 uA reference 75 times, so the whole reference chain appeared as current noise in the fold node, and ENC read 3634 e (``noise``, tt). The sink and cascode gate lines now pass through long-PMOS RC filters, bypassed during precharge, and ENC fell to 1434 e.

Charge gain above 1/Cf
   The charge gain read 3.9% to 5.6% above 1/Cf (``csa``, every corner). A single 160 um reset device is one quasi-static channel, so its 250 fF gate acts as a negative capacitance of about C/6 across Cf. Rf and every Rpz copy are now four series sections, and the error is -0.2% to -1.2%.

Open-loop gain read as a loss
   The ``csa`` bench printed a0_db between -4 and -98 dB. It raised the leakage to 30 nA to move the output, which drove the output stage into saturation. The output is now held at the measured 200 fC top by adjusting the leakage before the gain is read.

Rf measured through the input gate current
   The input device's gate current (0.44 nA at tt, about 1 nA at ff_hot) flows through Rf against the detector leakage, so Rf read from the output offset was biased. Rf is now taken from a 1 nA step of the leakage.

Sink gate leakage across its filter
   With the sink at 3 um length, its gate leakage (about 2.9 nA at ff_hot) dropped 39 mV across the sink gate filter and moved ``in`` towards 0.9 V. The sink was set to 2 um.

Filter caps released before they had charged
   At ss_cold the sink gate filter had not charged from its 10 uA diode when the precharge ended, and it then crept for more than 100 us. The CSA filter bypass and its quasi-floating-gate precharge are held through the fast reset.

Active power over the limit
   The channel drew 1.69 mA, 2.03 mW at tt (``channel``). The cascode and mirror branch of the CSA was cut from 100 uA to 65 uA.

Charge-loop margin with short reset copies
   The 5 um Rpz copies no longer load the CSA output with about 4.5 pF of gate, so the loop gain stayed near one up to 100 MHz and the margin at ss_cold and 2 pF fell from 83.1 to 61.4 degrees (``csa``). The Miller zero resistor was shortened from 4 to 3.5 um (78.3 degrees).

Rf low with the first ``vg_rst`` replica
   20 replica sections set Rf at 13.5 Mohm at tt, because ``in`` sits 12.6 mV above ``vrep`` and the narrow mirror gave 190 nA in place of about 140 nA (``csa``). 60 sections give 21.9 to 24.1 Mohm over the corners.

Mirror branch at 2 um short of margin
   Longer load and mirror devices took the margin at ff_hot and 2 pF to 62.2 degrees, and no zero resistor held both ss_cold and ff_hot above about 68 degrees (``csa``). The branch current was cut to 44 uA instead, with the devices kept at 1.5 um.

Shift current from the core's own mirrors
   The first level shift took its 5 uA from the sink reference inside ``csa_core``, so the shift in Rf's return and the shift of the bias replica came from different mirror chains and read 113 and 108 mV at tt (``csa``, schematic). A 5 uA sink of half width in the bias block then read 95 against 108 mV, because the narrow device carried 12% less than half. Both shifts now take a copy of the same 10 uA sink through the same pair of rppd units, and read 87 and 89 mV at ss_cold.

Copies' gate generator at the rail at ss_cold
   With a 105 mV shift the CSA output sat near 0.46 V at ss_cold and ``vg_pz`` near 30 mV, where its 190 nA sink was in triode, so a copy's VSG read 435 mV against Rf's 460 mV (``csa``, ss_cold, schematic). The shift was cut so that the output stays near its earlier level, and the input device was chosen for the VSG that this allows. ``vg_pz`` now sits about 55 mV above vssa and the difference is 10 to 15 mV.

A longer sink starved by its gate filter
   A 5 um sink of four times the gate area drew enough tunnelling current through its 15 Mohm gate filter to take the core current from 920 to 753 uA at ff_hot, which raised ``in`` by 17 mV and left the CSA output 202 mV and ``out_s`` 137 mV below vdda (``csa``, ff_hot, schematic). The sink stays 2.5 um long and is degenerated by 115 ohm instead.

Bias and references
-------------------

Clamp leakage offset ``vref1``
   The power-down clamp on ``vref1`` leaked enough at 85 C to pull ``vref1`` 70 mV below ``vrep`` across the 20 Mohm filter (``csa``, ff_hot). The clamp was moved to ``vrep``, which is low impedance while the channel is active and still pulls ``vref1`` and ``in`` to vssa through the closed bypass in power-down.

Baseline drift after wake-up
   The baseline drifted 31 mV between 10 us and 110 us after release and stood 45 mV from the active operating point (``channel``, tt). While the ``in`` precharge switch is closed, the CSA pulls ``vrep`` through it, and the reference filters were released at the same moment, so they held the pulled value and relaxed over about 100 us. The filter bypass and the quasi-floating-gate precharge are now held to the end of the fast reset, and the two figures fell to 2.2 mV and 3.4 mV.

Floating nodes in power-down
   The power-down operating point converged only through ngspice's transient fallback, because the bias lines of the CSA and of the shaper amplifiers and the resistive island of the shaper networks (``pz`` to ``out``) had no path to a supply once their sources were cut. Each now has a small clamp or pull-up driven by ``pd``, and the operating point converges directly at every corner.

Shaper
------

Quasi-floating gate drift on a PMOS output
   Gate leakage of the PMOS output device moved its quasi-floating node during the run. The quasi-floating gate was moved to the NMOS output device.

Bias noise in the shaper amplifier
   The bias lines of the amplifier carried the mirror noise into the output. Long-MOS RC filters were added and bypassed during precharge, so they do not slow the wake-up.

Biquad ringing
   Both biquads rang with their amplifiers at the first sizes. Larger load capacitors on the amplifier outputs restored the loop phase margin.

Tail starved at ss_cold
   The tail of the amplifier left saturation at ss_cold. The tail device was widened.

Quasi-floating gates biased by gate tunnelling
   Gate tunnelling in the thin-oxide output devices exceeds the cut-off device's current, so at the operating point the quasi-floating gates sat up to 0.12 V from their precharge level at ss_cold. The channel's baseline at 10 us then stood 41 mV from the active operating point (``channel``, ss_cold). The class-A mirrors of a symmetric current-mirror OTA now set the quiescent current, and the quasi-floating-gate devices are small class-AB helpers at a tenth of the diode current. The channel bench at ss_cold now gives 3.2 mV (schematic, in the CI run recorded in the README).

Tail bias held off at ss_cold
   The bias filter bypasses of the shaper amplifier were single devices, which barely conduct at ss_cold, so the tail gate was still far from its level at the end of precharge and the first amplifier latched at its low rail (``channel``, ss_cold, no pulse). The bypasses are transmission gates.

Reference noise at out
   ``vref2`` was a divider from ``vrep`` with its own filter, so neither the replica's noise nor the ``vref1`` filter's kT/C cancelled at ``out``. ``vref2`` now sits on a capacitive divider from ``vref1`` to ``vbl`` with the ratio K2/(1+K2), which power-down empties, and a 1 Mohm path from the ``vrep`` divider corrects leakage only. The amplifier input joins the divider after precharge, because its gate charge at turn-on would otherwise leave about 3 mV on it.

Baseline reference noise
   With ``vbl`` reaching ``out`` at unity gain, the 1/f noise of its current mirror added about 400 e. ``vbl`` is taken from a resistive divider on vdda with 40 pF.

First biquad output clipped at ss_cold
   The first biquad's output peaks close to the output swing, so it reached 0.02 V at ss_cold. The gain was moved to the second biquad (K2 = 3).

Mirror poles in the second loop
   Starved diode loads and wide input pairs put the mirror poles at 35 to 60 MHz, and the second loop had 45 to 55 degrees at ss_cold. Shorter, less starved mirrors and a load capacitor on the second amplifier's output give 64 degrees.

Gain below the window
   The channel gave 2.20 mV/fC at tt (``channel``). The second biquad's resistors were recomputed for 13.7% more gain at the same pole frequency and quality factor, which gives 2.49 mV/fC.

Gain below the window after the impedance halving
   Both amplifiers lost about 3.3 dB of open-loop gain into the halved r4 and r5, and the gain read 2.307 mV/fC at tt (``noise``). r4 was shortened by 6% and 2.5% of c4 moved to c3 at the same f0, which gives 2.428 mV/fC.

Full-scale compression with a lower mirror ratio
   With the second amplifier's output mirror ratio at 3 its quiescent output current fell to about 56 uA, and INL rose from 0.128% to 0.338% at tt (``linearity``). The ratio of 4 and the 16 um output device were restored (0.207%).

First amplifier bandwidth at ff_hot after the pair rework
   With the output mirror ratio at 5, first_amp_gbw read 59.3 MHz at ff_hot (``shaper_amp``). Tail current was traded for mirror ratio at the same power (62.6 MHz).

Second loop short of margin on cold fast devices after the pair rework
   With 1.5 times the pair current the second loop had 58.75 degrees at ff_hot and -20 C (``shaper --at temp=-20``). Its load capacitor was raised from 77 um to 89 um (64.5 degrees).

Baseline off after a short power-down
   A power-down of a few microseconds during the wake-up or in active mode, or one of 40 ns, left ``out`` 60 to 310 mV below settled 10 us after the last release (``short_powerdown``, tt). Power-down reset ``vref2c`` to vssa, but a short pulse left part of the charge on ``vref1`` and ``vbl``, so the divider came back with a charge that the release did not redefine. Each divider capacitor is now shorted across its own plates while precharge is asserted, and the two are joined afterwards, so the divider holds no charge however short the power-down.

Divider joined on a free ``vref1``
   The first cut of that fix joined the two divider capacitors at the end of the fast reset, when the ``vref1`` bypass opens. The join pulled ``vref1`` down by 0.19 V, which then crept back through its 0.7 Mohm filter, and every case stood 25 mV from settled (``short_powerdown``, tt). The join now comes at the end of precharge, 2 us before the bypass opens, and the worst case is 0.35 mV and 0.11% at tt.

Divider clear too weak at ss_cold
   At ss_cold, with ``vref1`` near 0.5 V on a 1.08 V supply, neither half of the 1 um clear switch on the 45 pF side conducted well, so the clear was incomplete after 2 us, and the join's kick on ``vref1`` outlasted the 1 um filter bypass. A 40 ns power-down in active mode left 29 mV (``short_powerdown``, ss_cold). The clear switch and the ``vref1`` bypass were made four times wider, and the worst case is 3.2 mV.

Biquad loops short of margin on cold fast devices
   The crossing runs gave the first loop 58.8 degrees at ff, 1.32 V and -20 C and the second 58.3 degrees with wcs passives there (``make crossings``). The pairs are biased by a fixed current, so their transconductance is highest when cold, while the first amplifier's starved diodes lose a quarter of their current and its mirror pole stays put. The load capacitors on both amplifier outputs were raised by 13 and 19%, which gives 61.4 and 61.9 degrees there, and both loops now also run at -20 C on fast devices in CI (rows of the project's own).

First amplifier bandwidth at slow and hot
   The first amplifier's unity-gain frequency was 50.3 MHz at ss, 1.08 V and 85 C and 59.3 MHz at ff, 1.08 V and 85 C against the project's own 60 MHz (``make crossings``, after the load capacitors were raised), because its weak-inversion pair has the least transconductance there, and more pair current would have come out of the power row's margin. With the 0.5 um mirror devices of the swing repair (Output swing at 1.08 V with bcs passives) it is 62.0 MHz at slow_hot and 73.3 MHz at fast_hot_low_supply (``make crossings`` on 2026-12-25), and the row is met at every crossing.

Standby current read as a missing prefix
   At ss with bcs passives and -20 C the power-down current is 4.3 nA, and signoff took 0.0043 uA for a figure without its unit prefix and left the row unmeasured (``make crossings``). The ``standby`` bench lists ``ivdda_ua`` as printed.

Output swing at 1.08 V with bcs passives
   At 1.08 V with bcs passives the channel's gain is highest and its levels lowest, and INL read 1.82% on ff devices at 85 C and 1.43% and 2.01% on ss devices at -20 and 85 C against 1% (``signoff run signoff/low_supply.toml`` at ea433bb, extracted core). CI's corners do not reach these points, and the crossing run's 0.61% at slow and cold with bcs passives came from the circuits before the noise rework. A 200 fC pulse took the second amplifier's output to 220 to 250 mV below vdda, where its 16/1 um output PMOS (VDSsat about 0.3 V at rest on ss devices at 85 C) left saturation, and the first amplifier's output down to 80 to 210 mV, where its output NMOS did. Lowering ``vbl`` by 100 mV gave 0.74 to 1.11%, and a resistor that raised the first biquad's resting output moved the second biquad's baseline and gave 1.36 to 1.75% (exploration runs of the ``linearity`` deck). The second amplifier's output PMOS and its mirror are now 48/0.5 um, the first amplifier's diode and output NMOS are 0.5 um long, and the second amplifier's load capacitor went from 89 to 95 um to hold the second loop's margin on fast devices at -20 C with wcs passives (60.5 degrees without it). INL is 0.44%, 0.52% and 0.62% there (``.ci/run`` at 703b7be), and the three points stay rows of the project's own.

Noise attempts
--------------

ENC is 367 to 443 e against 350 e after the attempts below (``noise`` in the CI run at b844897, extracted core), and stays on the pending list with them. Attempts 1 to 4 came before the noise floor analysis:

1. CSA: reset resistor in series sections and a 490 um by 0.7 um input device, 531 e in the CSA parts at tt.
2. CSA: longer sink, load and mirror, a wider sink foot switch and gate filter variants, 420 to 438 e in the CSA parts.
3. CSA: input lengths from 0.4 to 0.8 um at constant VSG, 419 to 443 e. The 390 um by 0.6 um device is kept for 210 mV of headroom at ff_hot.
4. Shaper: symmetric amplifiers, a lower-impedance pole set, an output filter after the second amplifier and ``vref2`` tracking ``vref1``, which took the shaper and reference parts from 1244 e to 301 e at tt.

The rework that followed the floor analysis (Noise floor) is recorded below, each attempt with the ``noise`` run that measured it (``signoff sim signoff/crest.toml noise --corner CORNER``, shaper as schematic, csa_core extracted unless stated).

5. CSA: Rf, its 18 copies and the trim segments cut from 40 um to 5 um sections (about 30 fF of Rf gate), ``vg_rst`` from 60 replica sections fed with about 190 nA from the bench current, and the Miller zero resistor from 4 to 3.5 um. Rf is 21.9, 23.4 and 24.1 Mohm (tt, ss_cold, ff_hot). ENC 500.2, 460.5 and 554.7 e (schematic, shaper as before). At tt the Rf sections give 97.8 e in four equal parts, against 169 e with the section at ``in`` at 145 e before, which is 1.23 times 4kT/Rf. The PMOS model's thermal-noise factor sets the rest (a single section gives 1.89 times 4kT times gds in ``.noise``), so the 15% aim is not reached with PMOS sections. The short copies no longer load the CSA output with their gates, which first took the charge-loop margin at ss_cold and 2 pF from 83.1 to 61.4 degrees; the zero resistor restores 78.3 degrees.
6. CSA: sink and its reference 2.5 um long, cascode 40 um wide, mirror-branch sink 4 um by 2.5 um (44 uA against 65 uA). ENC 487.7, 448.8 and 542.1 e (schematic), 489.2, 450.6 and 543.1 e on the redrawn core. At tt the sink gives 142.5 e, its gate filter 69.1 e, the mirror branch 69.9, 66.7 and 42.9 e, and active power falls from 1.858 to 1.803 mW. Left out after a ``noise`` run each: a 40 um ``vref1`` filter (its part rose from 47 to 53 e and the replica's from 25 to 41 e), an 80 um sink gate filter (72 to 62 e, but a 39 mV drop at ff_hot took the sink from 813 to 748 uA), an NMOS sink gate filter (109 e), and 2 um load and mirror devices (486 e, but 62.2 degrees at ff_hot and 2 pF). An rppd sink of about 370 ohm against about 1 kohm at the cascode source would take most of the signal current, so it was not built.
7. Shaper: ``vref2`` DC path lengthened to a 0.15 um by 60 um PMOS of about 20 Mohm. ENC 524.7, 462.9 and 590.0 e (tt, ss_cold, ff_hot), the path itself 79.7 e at tt against 63.6 e before. Its noise is the kT/C of the 60 pF divider between 100 Hz and 3 kHz, which reaches ``out`` at the second biquad's gain and falls only with a path corner under about 10 Hz. That needs some 300 Mohm, which the second amplifier's gate current (40 to 60 pA at tt) would turn into a baseline shift. Undone.
8. Shaper: second biquad at half its impedance level (r4, r5 and r6 twice as wide, c3 and c4 doubled, r4 6% shorter and 2.5% of c4 moved to c3 to restore the gain). ENC 514.7, 458.1 and 578.6 e. At tt r6 went from 117.9 to 84.0 e, r4 from 67.3 to 46.5 e, and each r5 section from 23.7 to 16.9 e. Both amplifiers lost about 3 dB of open-loop gain into the heavier load.
9. Shaper: larger pairs at more current (first amplifier tail 16 to 22 units and bleed 6 to 9 at a mirror ratio of 6, second amplifier tail 12 to 18 units and bleed 4 to 7 with 1 um pair length, its load capacitor raised to 89 um). ENC 507.1, 450.5 and 574.0 e. At tt the amplifiers went from 124.6 to 110.2 e and from 129 to 114 e. Active power rose to 1.940 mW at tt. The first biquad cannot follow, because Cd fixes rd and the pole set fixes r2 and r3 with it (rd, r2 and r3 give 161 e at tt), and its gain cannot rise because ``v1`` already swings from 0.66 to 0.28 V at 200 fC.
10. Shaper: amplifier bias filters doubled to 40 um. ENC 507.1 e at tt and 574.3 e at ff_hot, no change. Undone.

The level-shift rework that followed the third review is recorded below (``signoff sim signoff/crest.toml noise --corner CORNER --schematic``, every block schematic, 2026-12-24). Before it, the schematic channel gave 469.5 e at tt and 528.5 e at ff_hot. The grouped contributions come from the ``noise`` post script, which groups ``csa_core`` by device on the schematic and on the extracted netlist alike.

11. CSA: Rf returned to ``out_s``, 72 mV above the CSA output, with the copies, ``vref1`` and the shaper kept at the output level, and the input device at 800/0.6 um. ENC 426.1 e at tt and 485.5 e at ff_hot. The input device went from 319 to 266 e at tt and from 364 to 313 e at ff_hot. The sink read 121 e at tt against 142 e in attempt 6.
12. Shaper: the first biquad at half its impedance, Cd at 40 pF with 36 copies and halved trim segments, c1 and c2 doubled, the inverting-input capacitor at two 74 um units and 60 um output loads. ENC 410.2 e at tt and 470.0 e at ff_hot. rd, r2 and r3 went from 160 to 113 e at tt, and the first amplifier rose from 106 to 113 e with its noise gain. Straight scaling of the capacitors was tried first and left the first amplifier at 57.9 MHz at ff_hot, and a smaller load alone gave 59.4 degrees on fast devices at -20 C.
13. CSA: the sink gate filter capacitor doubled to four 7.4 pF units. The references and gate filters went from 64 to 38 e at tt, and ENC from 426.1 to 422.7 e (on the core of attempt 11). Left out after a ``noise`` run each: a 5 um sink (starved by its gate filter, see Charge-sensitive amplifier) and the mirror branch at 33 uA (ENC 423.9 e, 1.6 e of gain).
14. CSA: the sink degenerated by 115 ohm of rppd, with 10 kohm under its reference and 2.3 kohm under the mirror-branch sink so that both currents hold. The sink with its resistor went from 120 to 94 e at tt. ENC 402.7 e at tt and 460.0 e at ff_hot. The charge-loop margin at ff_hot and 2 pF rose from 70 to 72 degrees.
15. CSA: the input device shortened to 800/0.45 um with its replica, and the shift raised to 87 mV so that the CSA output keeps its row at ff_hot (216 mV, ``out_s`` 138 mV). ENC 391.5 e at tt and 444.2 e at ff_hot.

The plain shift was chosen over an attenuated return by the figures of the Noise floor page and by the copies' gate range at ss_cold. On the redrawn core the channel gives 391.8 e at tt, 366.6 e at ss_cold and 443.0 e at ff_hot (``noise`` in the CI run at b844897, extracted core). At tt the largest groups are the input device (257 e), the two shaper amplifiers (114 and 112 e), the first and second biquad networks (112 and 101 e), Rf (100 e), the mirror branch (85 e) and the sink (79 e). At ff_hot they are the input device (296 e), the amplifiers (126 and 148 e), the networks (116 and 106 e), the mirror branch and Rf (101 and 100 e) and the sink (98 e).

Before the level shift, the input device's VSG was pinned by the headroom at ff_hot (``in`` at most 0.9 V), so its gm was about 8 mA/V at 800 uA, and the input device alone gave about 300 e.

Layout of the charge-sensitive amplifier
----------------------------------------

Every entry below is from ``signoff run signoff/csa_core.toml`` or ``signoff extract`` on the drawn ``csa_core``.

Well ties too far in the resistor array
   The 40 um reset-resistor sections had well ties only at their ends, so their middles lay 20.4 um from a tie (LU.a). Columns of ties now stand between the gate groups, with ``vg_rst`` split into three gate plates, and no section lies more than 17 um from a tie.

End dummies counted by LVS
   The dummy devices at both ends of the resistor array shared their group's gate plate, so they were not fully shorted and LVS counted 168 PMOS against 166. Each dummy has its own gate, contacted to the tie beside it, so all its terminals are on ``out``.

Metal1 space at the filter devices
   At the end of the 0.15 um filter devices the gate contact pad sat 0.175 um from the enlarged source contact pad (M1.b). The gate contact was raised by 20 nm.

Contacts off grid
   Centring each row of contacts in the tap strips put 3,040 contacts off the 5 nm grid. The row centres are rounded to 10 nm.

Input coupled to the output
   The ``in`` track ran beside ``out`` and ``pz``, with 23 fF to ``out`` and 25 fF to ``pz``, and the charge gain error was -3.3% at tt (``csa``, extracted). ``in`` now runs between the vssa and vdda tracks, with 4 fF and 8 fF, and the error is -1.2%.

Reset gate contacts off grid
   Half of a 4.845 um trim section put 40 gate contacts and their metal off the 5 nm grid, which the kit's DRC deck reported. The gate contact row is rounded to 10 nm.

One-section trim segment shorted out to pz
   With segments of 1 to 16 sections, bit 4 has a single section, and its ``pz`` end was dropped at the bottom of the same column as its ``out`` end, so LVS reported ``out`` and ``pz`` shorted. A chain with an odd number of sections now carries its far end on Metal2 from the top of its column to the tie column before its group.

Metal1 scrap at a single section
   The top contact of that single section was left as a lone piece of the PCell's Metal1 of 0.09 um2, under the kit's minimum area (M1.d). The Metal2 via of the fix above now covers it.

Via arrays too dense
   The first via arrays of the sink's source path used a 0.45 um pitch, and the kit's DRC deck reported 37 errors (V2.b1), because vias in an array larger than 3 by 3 need 0.29 um of space. The arrays now use a 0.48 um pitch.

Input device wiring above its current rating (open)
   A hand count against the kit's process specification found that the input device's drain and source bars are 0.26 um of Metal1 for 800 uA, its drain and source and the sink's drain pass single vias rated 0.4 mA, and the ``fold`` and vdda tracks are 0.3 um wide for up to 1.6 mA. signoff's checks do not measure current density, so the drawing passes them. The bars, vias and tracks of the 800 uA loop must be widened like the sink's source path, which carries 115 ohm of degeneration on wide Metal1 bars and via arrays.

Sequencer and its co-simulation
-------------------------------

No reset at the operating point
   d_cosim shows every output as 0 at the operating point, and Verilator starts its flops at 0 without an edge on ``pd``, so the sequencer never saw its asynchronous reset. The channel bench releases ``pd`` at 1 us, after the first clock edges have loaded the reset state. The kit gates hold the analog controls asserted in the meantime.

Co-simulation library built under the wrong name
   vlnggen names its output after the first Verilog source, which was the wrapper. The wrapper is linked as the first source, and the make rule checks that the library exists, because vlnggen exits 0 when Verilator fails.

Model wake-up slower than the channel
   A first estimate of the model's wake-up (one slow settling of 3 us) left ``out`` 19.4 mV from its baseline when ``ready`` rose at 6.0 us, and the sequencer testbench counted 946 settling failures. The model now takes its wake-up from the transistor channel at each corner, which leaves at most 1.8 mV while ``ready`` is high (``sequencer``, with the tt fit). The sequencer's timing was kept.

Reset missed at time zero in Icarus
   A reset applied by declaration initialisers at time zero was missed by the flops, so every output read X at the first check of the reset test. The testbenches now assert ``rst_n`` and ``pd`` 30 ns after time zero.

Real-number model
-----------------

Every entry below is from ``signoff sim signoff/crest.toml model --corner CORNER`` on the extracted core.

Peak low with each block fitted alone
   The model's 100 fC peak came out 1.0 to 1.7% low when each block was fitted on its own, because the first biquad loads ``pz`` and Rf is an RC line, so the lumped fits left a ripple of about 2% across the pulse band. The pole-zero and CR part is now refined together with the first biquad against the fitted CSA, and the second biquad together with the output RC, on the same .ac run (0.4 to 0.8%).

Shaper noise taken for input capacitance
   A point-by-point white plus 1/f fit let the shaper's noise pose as input capacitance (7.2 pF), and the model's ENC read 4% low at 20 pF. Each point is now weighted by its share of the output noise and the integral at each capacitance is held, which gives 2.9 to 3.2 pF and ENC within 1.3% at 2, 10 and 20 pF.

Wake-up fit off at ss_cold
   Three free exponentials cancelled each other with amplitudes up to 1 V, and the model was 9 mV off at ``ready`` at ss_cold. The model now holds the level reached at the end of each phase and settles through three equal poles and a slow part.

Stock flow
----------

Output load read in picofarads
   ``set_load 10`` was meant as 10 fF, but the kit's Liberty counts capacitance in pF. The outputs missed setup by 34 ns and timing-driven global placement stopped with RSZ-2008. The SDC now sets 0.01.

Flow files written into its installation
   ``make -C`` on the flow's own folder made that folder the working directory, and the parasitic extraction of the final report wrote a file there. flow/run calls the flow's Makefile with ``-f`` from its own work folder under build/.

Report redirect refused
   OpenROAD stopped with UTL-0102 when a report was captured into a string inside a redirect to a file. The string reports are now captured first.

Clock tree dummy load read as unannotated
   The parasitic annotation report lists the dummy load of the clock tree, whose pin has no net. Only drivers whose net has loads are counted.

Measurement
-----------

Noise floor study stalled on a wide device
   At ss_cold the gate sweep of a 4000 um by 1.6 um input device failed gmin and source stepping at one point and stalled (``floor_device``, studies/floor.toml). The study's widths stop at 3000 um, and every size is checked to run at 800 uA within 5 uA.

Noise integration read low
   A linear trapezoid over a logarithmic frequency grid read 0.8% low on the CR-RC^4 test case. The integration now works on a log-frequency trapezoid.

Truncated channel records
   ``option interp`` made ngspice stop writing the channel record at 30 us. The option was removed from the channel, linearity and noise benches.

Settled pulse taken for the early peak
   The early pulse search ran to the end of the record and found the settled charge at 111 us. The early pulse is now measured on the record before the settled charge.

Power read as undefined
   The power expression used ``{vdd}`` inside the control block, where ngspice does not substitute parameters. The supply voltages are now measured.

Device noise totals
   ngspice 45 prints a wrong integrated total for every OSDI device (the PSP transistors and rppd) in the noise summary, far above the output total. Contributions are ranked on the root sum of squares of each device's parts, which add up to the output total.

Detector leakage grew with temperature
   The leakage junction of the noise bench followed the corner temperature, so at ff_hot it drew far more than 1 nA, the CSA output sat at its rail and ENC read 1.5e12 e (``noise``, ff_hot). The junction is held at 27 C and draws 1.002 nA at every corner.

Linearity and standby figures missing
   ngspice read ``step$&step.txt`` as a vector named ``step.txt``, so no linearity record was written, and the standby figure for ``in`` below vssa was left undefined when ``in`` stayed above it. The record name is built from a variable in braces, and the standby figure is set to zero before the test.

Trimmed bench deck read the wrong detector
   A hand-run copy of the ``csa`` deck, cut after the loop-gain analysis, lost the ``.param cdet=2p`` that signoff appends after ``.endc``, so the deck's own 10 pF applied and ff_hot read 78 degrees instead of 70. The end of a signoff deck is kept when a deck is cut.

Loop counter lost in the floor study
   A ``let`` counter in the leakage loop of ``floor_levels`` was gone after each ``op``, because each analysis opens a new plot. The loop now runs ``foreach`` over a list of values. Extra ``op`` runs before the noise analysis also broke ``setplot noise1``, since ngspice numbers plots of every kind on one counter, so the gate-current runs now come after it.

Post script edited under a running bench
   The short power-down post script was rewritten while its serial runs at tt and ss_cold were still simulating, and their post step failed with "part '' is none of [1, 2, 3]". The records were intact and the earlier script was applied to them. A bench's post script is not edited until its runs end.

Operating point lost at ss_cold
   On the shifted core the ``noise`` testbench and the model's small-signal deck found no operating point at ss_cold (gmin and source stepping failed, "trouble with dshot-instance dleak"), and the model's fit ran past its 15 minutes in the first CI run at 732667b. Both decks now give a node set of 0.56 V for ``in``, and the ``noise`` run at ss_cold gives 366.6 e (``signoff sim``, extracted core).

CI time of the redrawn core
   The first CI run of the redrawn core took 2795 s, with another worker's layout runs sharing the machine for its first 20 minutes. The ``csa`` testbench, run twelve times across both configurations, took 5200 s of the simulation time, because its transients were held to a 0.5 ns step on the larger extracted core. A 5 ns step limit under gear integration gives the same figures within 0.03 degrees and 0.03% of gain error (ss_cold, 2 and 20 pF) and took 237 s for both detectors side by side, against about 680 s for each in the first CI run, under a different load on the machine.

CI over its aim after the level shift
   The clean-clone CI run at b844897 took 1907 s against the 30 minute aim. Three causes were measured (``signoff sim`` of single benches, 2026-12-24). signoff starts the runs in the order of the rows, and the nine ``short_powerdown`` runs, the longest of the configuration (648 s for part 1 at ss_cold, extracted core), came from the project's own rows after every row of the specification, so they started last. The channel's configuration ran on six of the eight cores and left two idle once the drawn core's shorter configuration had ended. And the reference runs from the active operating point kept a clock source of zero amplitude whose edges still set breakpoints, every 50 ns through the ``short_powerdown`` reference and through the first 8 us of the ``channel`` one. The short power-down rows now head the project's own rows, the channel's configuration takes every core, and the reference runs move the clock's first edge past their end. signoff merges the specification's files before the project's, so its rows' runs still start first, and the short power-down runs at ss_cold set the end of the rows' stage. Part 1 of ``short_powerdown`` at ss_cold then took 515 s, its reference run 57 s against 120 s, and its figures moved by 0.02% of the peak and 0.001 mV of the baseline. ngspice's KLU solver, tried on the ``linearity`` deck at ss_cold to shorten the operating points (about 18 s each, most of it gmin stepping), ended at another operating point, with the sink gate filter node ``vbn_f`` at 20 mV against 0.75 V, and was not taken up. The clean-clone CI run at 5dbf434 took 1729 s: 1395 s for the channel's rows against 1563 s, and 312 s for the planted faults, most of it the ``channel`` run at tt that the gain fault needs.

CI over its aim on a slow machine
   The clean-clone CI run at 7378432 took 1885 s against the 30 minute aim, and the run at 703b7be, with the same circuits and configurations, 1608 s. The later run spent 196 CPU minutes against 165, so the machine ran slower, and the low-supply configuration's three ``linearity`` runs (437 s of its spec stage, beside the channel's run) add to the load. A third run at e9a299b, again with only documents changed, took 1919 s and 201 CPU minutes, and a fourth at 2d51ced 1782 s and 184 CPU minutes. It is not mended, so the aim holds only with a few minutes to spare on a quiet machine. The ``channel`` run at tt that the planted gain fault needs (315 s of the fault stage) is the first place to save time.
