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

Active power over the limit
   The channel drew 1.69 mA, 2.03 mW at tt (``channel``). The cascode and mirror branch of the CSA was cut from 100 uA to 65 uA.

Bias and references
-------------------

Clamp leakage offset ``vref1``
   The power-down clamp on ``vref1`` leaked enough at 85 C to pull ``vref1`` 70 mV below ``vrep`` across the 20 Mohm filter (``csa``, ff_hot). The clamp was moved to ``vrep``, which is low impedance while the channel is active and still pulls ``vref1`` and ``in`` to vssa through the closed bypass in power-down.

Baseline drift after wake-up
   The baseline drifted 31 mV between 10 us and 110 us after release and stood 45 mV from the active operating point (``channel``, tt). While the ``in`` precharge switch is closed, the CSA pulls ``vrep`` through it, and the reference filters were released at the same moment, so they held the pulled value and relaxed over about 100 us. The filter bypass and the quasi-floating-gate precharge are now held to the end of the fast reset, and the two figures fell to 2.2 mV and 3.4 mV.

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

Gain below the window
   The channel gave 2.20 mV/fC at tt (``channel``). The second biquad's resistors were recomputed for 13.7% more gain at the same pole frequency and quality factor, which gives 2.49 mV/fC.

Sequencer and its co-simulation
-------------------------------

No reset at the operating point
   d_cosim shows every output as 0 at the operating point, and Verilator starts its flops at 0 without an edge on ``pd``, so the sequencer never saw its asynchronous reset. The channel bench releases ``pd`` at 1 us, after the first clock edges have loaded the reset state. The kit gates hold the analog controls asserted in the meantime.

Co-simulation library built under the wrong name
   vlnggen names its output after the first Verilog source, which was the wrapper. The wrapper is linked as the first source, and the make rule checks that the library exists, because vlnggen exits 0 when Verilator fails.

Measurement
-----------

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
