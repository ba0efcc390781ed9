crest_channel
=============

``crest_channel`` is one readout channel for n-in-p silicon strips, a hard macro on the 1.2 V sg13_lv devices of IHP SG13G2. A folded-cascode charge-sensitive amplifier (CSA) integrates the detector's electron signal on a 1 pF MIM capacitor and returns it to its input through a triode PMOS resistor Rf. A CR differentiator whose pole-zero resistor is a trimmed replica of Rf removes the CSA decay, and two multiple-feedback biquads form a fourth-order semi-Gaussian shaper. The output is a positive pulse of about 2.5 mV/fC that peaks near 490 ns at tt on a baseline near 0.35 V. A power-down pin idles the channel, and a wake-up sequencer clocked by the bench clock brings it back.

Block diagram
-------------

::

                 Cf 1 pF | Rf (triode PMOS) | fast reset
              +--------------------------------+
              |                                |
  in o--------+--[ csa_core ]------------------+--+-- Cd 20 pF --+-- rd --[ biquad 1 ]--[ biquad 2 ]--[ RC ]--o out
  2 to 20 pF                                      +-- Rpz -------+          vref1          vref2
                                                  18 copies of Rf + 5 trim segments, trim[4:0]
  ibias o--[ bias: mirrors, vref1 replica, baseline reference, vg_rst, power-down switches ]
  pd, clk, rst_n o--[ wake_sequencer ]--[ kit gates ]--> precharge, fast_reset, ready

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdda``, ``vssa``
     - supply
     - analog supply
   * - ``vddd``, ``vssd``
     - supply
     - sequencer and kit gates
   * - ``in``
     - input
     - detector, electron signal drawn out of the pin
   * - ``out``
     - output
     - shaper output, positive pulse
   * - ``ibias``
     - input
     - bench current, sunk by the pin
   * - ``pd``
     - input
     - power-down, active high, works with the clock stopped
   * - ``clk``
     - input
     - bench clock for the wake-up sequence
   * - ``rst_n``
     - input
     - asynchronous reset of the sequencer, active low
   * - ``trim4`` to ``trim0``
     - input
     - static pole-zero trim, ``trim4`` is the most significant bit
   * - ``ready``
     - output
     - high once the channel is usable after a release

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - ``vdda``, ``vddd``
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Bench current into ``ibias``
     -
     - 10
     -
     - uA
   * - Bench clock
     -
     - 10
     -
     - MHz
   * - Detector capacitance
     - 2
     - 10
     - 20
     - pF
   * - Detector leakage
     -
     - 1
     -
     - nA
   * - Load on ``out``
     -
     - 2
     -
     - pF
   * - Charge per hit
     - 0
     -
     - 200
     - fC

Electrical characteristics
--------------------------

The table gives the least and largest figure over the corners tt (1.2 V, 27 C), ss_cold (ss devices and wcs passives, 1.08 V, -20 C) and ff_hot (ff devices and bcs passives, 1.32 V, 85 C) and the figure at tt, with a 10 pF detector, 1 nA leakage, 2 pF on ``out`` and trim code 10000 unless stated. Rows with points at 2 and 20 pF give the spread over both. "Extracted core" is the channel with the capacitance-only extraction of the drawn ``csa_core`` and every other block as its schematic. "Model" is the real-number model fitted at each corner in the same run. The limits are the specification's and the project's own.

.. characteristics begin

.. characteristics end

ENC misses its limit at every corner. The input device, Rf and the CSA sink contribute the most, and the shaper resistors and amplifiers most of the rest. This row stands as unmet in the project's list of open items with its causes.

.. figure:: pulse_corners.png

   Response to 100 fC at each corner (extracted core).

.. figure:: linearity.png

   Peak against charge from 0 to 200 fC and its deviation from the fitted line (extracted core).

Noise against detector capacitance
----------------------------------

The real-number model integrates ENC from its fitted series and parallel noise densities for any detector capacitance. The sweep below comes from the model, and the same runs compare it with ENC integrated from ``.noise`` of the transistor channel at 2, 10 and 20 pF. Every ENC figure is an estimate from ``.noise`` in the active state, so the switching noise of the clocked sequencer is not included.

.. include:: enc_sweep.rst

.. figure:: enc_cdet.png

   ENC against detector capacitance (model), with the ``.noise`` figure at 10 pF (extracted core).

Power-down and wake-up
----------------------

While ``pd`` is high the bias mirrors and amplifiers are off, the ``vref1`` replica is clamped to ``vssa`` and the closed bypass and precharge switches hold ``vref1`` and ``in`` there, and ``out`` sits near ``vssa``. ``pd`` reaches the power-down switches through kit gates, so power-down takes effect with the clock stopped.

After ``pd`` falls the sequencer synchronises the release in two flops and counts bench clock periods from the first edge that samples it.

.. list-table::
   :header-rows: 1

   * - Phase
     - Ends after release
     - Held in this phase
   * - ``precharge``
     - 20 periods (2.0 us)
     - ``in`` tied to ``vref1``, the ``vref2`` divider capacitors shorted
   * - ``fast_reset``
     - 40 periods (4.0 us)
     - Cf shorted, reference filter bypasses and quasi-floating-gate precharge closed
   * - wait
     - 60 periods (6.0 us)
     - ``ready`` low while the baseline settles

``ready`` rises 60 periods after the release. A charge that arrives once ``ready`` is high is measured within the wake-up rows of the table (baseline and peak 10 us after release). ``pd`` and ``rst_n`` clear the sequencer asynchronously, so a power-down of any length, including a pulse shorter than a clock period, restarts the whole sequence. ``rst_n`` low holds the channel in ``precharge`` and ``fast_reset`` with ``ready`` low, with the bias on.

.. figure:: wake_timing.png

   Release from power-down at 1 us at tt, with 100 fC at 11 us (extracted core).

Pole-zero trim
--------------

``trim4`` to ``trim0`` add binary-weighted segments to the pole-zero resistor Rpz. The code moves the conductance of Rpz in 31 steps of about 0.65% from -10% (00000) to +10% (11111) about the nominal code 10000. Too much Rpz conductance leaves a tail above the baseline, too little a tail below it. The pins are static and drive the segment switches through kit inverters.

The code for a channel is chosen from two test charges:

1. Inject 100 fC at code 00000 and integrate the baseline-corrected output from 2 to 20 us after the charge.
2. Do the same at code 11111.
3. Interpolate linearly between the two areas to the code of zero area, round it to the nearest integer and clamp it to 0 to 31.

The residual undershoot after this procedure is given in the table for ten mismatch samples at tt.

Integration notes
-----------------

- The bench current must be 10 uA into ``ibias``. The pin sits at 0.39 V at tt (``channel`` testbench, extracted core), so the source needs its compliance above that. Every current in the channel is mirrored from it, so its error goes straight into the power and into the amplifiers' bandwidth.
- The detector must draw the signal out of ``in`` (electrons, n-in-p strips). Positive charge drives the CSA towards ``vssa`` and is outside the range of the table.
- The figures hold for a detector of 2 to 20 pF. The charge-loop phase margin is shown at both ends, and ENC grows with the capacitance as the sweep shows.
- ``out`` is specified into 2 pF. A larger load lowers the output RC's bandwidth and moves the peaking time.
- The leakage shifts the CSA output by its current times Rf (about 24 mV at tt for 1 nA). The headroom row is shown at 1 nA.
- ``vddd`` may follow ``vdda`` or come from a separate supply in the same range.

Real-number model
-----------------

``crest_model`` (rtl/crest_model.sv) is a SystemVerilog real-number model of the channel for system simulation. Its parameters are fitted at each corner from block simulations of the transistor channel by the ``model`` testbench, which prints them and the error of the model's 100 fC peak against the transistors (the model row of the table).

Layout
------

``csa_core`` (the CSA, Cf, Rf, the fast reset, the input precharge, Cd and the Rpz replicas with their trim segments) is drawn by layout/csa_core.py and measures 479 um by 207 um. The shaper, the bias and the sequencer are not laid out yet.

.. figure:: csa_core_layout.png

   ``csa_core``, drawn with the PDK's parametric cells.
