Noise floor
===========

The ENC of ``crest_channel`` is set first by the CSA input device, a PMOS at about 800 uA with its source at vdda and its gate at ``in``, and then by the sources around it. The DC feedback through Rf holds the CSA output at the level of ``in``. The project's headroom row (CSA output at least 200 mV below vdda at 200 fC, 2 and 20 pF) therefore fixes the input device's VSG at ff_hot, and with it the device's inversion level. This page gives the ENC that the channel can reach under that row with every other source at its best, and evaluates a level shift in the DC feedback that would free the VSG.

Method
------

The input device is simulated alone (``floor_device``, studies/input_device.sp) at 800 uA, with its drain held at 0.41 V (the fold level at tt) and its gate set by a DC sweep. Widths of 100 to 3000 um in 10 um fingers and lengths of 0.13 to 1.6 um are swept. The device's drain current is sensed by a current-controlled source, so that ``.noise`` refers its noise to the gate.

At ff_hot the extracted core has 210 mV of headroom (the worse of 2 and 20 pF), 10 mV above the row, with the landed device (390/0.6 um), whose VSG at 800 uA is 449 mV. Because the output follows ``in``, every millivolt of VSG given up costs a millivolt of headroom. A size keeps the row if its VSG at ff_hot is 440 mV or more.

The ENC of a size in the channel is an estimate. The device's input-referred spectrum is placed in series with the gate and multiplied by the capacitance at ``in`` (10 pF detector, 0.1 pF of the injection capacitor, Cf and the device's gate capacitance). Its gate current is counted as shot noise into ``in``. Both are weighted by the channel's own charge transfer, which ``floor_channel`` (studies/channel.sp, the ``noise`` testbench with its input-referred spectrum kept) measures at the same corner. The channel netlist is not changed, so the noise is not injected in the channel's ``.noise``. For the landed device the estimate reads 3 to 4% low on flicker and 4 to 9% high on thermal noise against the ``noise`` run, and matches it on the 1 nA leakage. The thermal figure reads high because the 10 MHz density still holds some flicker noise. The gate shot noise reads 23% low at ff_hot, where PSP counts the shot noise of each tunnelling current while the estimate takes the net gate current.

The floor adds to the device only the leakage shot noise as measured and Rf as a lumped resistor at its measured value (4kT/Rf at the corner's temperature). Sums are roots of sums of squares of measured or estimated contributions.

The DC levels come from ``floor_levels`` (studies/levels.sp), the CSA core, bias and shaper at their operating point on the schematic. The common-mode limit of a shaper amplifier is vdda less the power-down cut drop, the tail's VDSsat (the PSP operating value ``vdss``) and the pair's VSG, all at the operating current. The corner ``ff_hot_low_supply`` (ff devices and bcs passives at 85 C and 1.08 V) is defined in studies/floor.toml.

Floor under the headroom row
----------------------------

The best size on the grid under the headroom row is 500/0.8 um (3.3 pF of gate). Alone it gives 310 e at tt and 359 e at ff_hot, 3% and 1% below the landed device. With the leakage and a lumped Rf the floor is 323 e at tt and 373 e at ff_hot. An ENC of 350 e at ff_hot is therefore out of reach on this topology even if every other source were silent. With every other source at its present measured contribution, the best size gives 518 e at tt and 583 e at ff_hot.

Level shift
-----------

With Rf and the Rpz copies returned to a copy of the CSA output shifted up by 0.15 V, the input device can run at a VSG of 290 mV at ff_hot. The best size is then 2000/0.3 um, with a floor of 231 e at tt and 268 e at ff_hot (225 e and 266 e with a 0.20 V shift and 2500/0.2 um).

The shift raises ``in`` by the VSG that the device gives up, and ``pz`` and ``vref1`` follow. The landed shaper amplifiers leave only 38 to 48 mV between ``vref1`` and the common-mode limit of their PMOS pairs. With a 0.15 V shift ``vref1`` lies 80 mV above the first amplifier's limit at ss_cold, 107 mV above it at ff_hot and 111 mV above it at ff with 85 C and 1.08 V. ``vref2`` also lies 20 mV above the second amplifier's limit at ss_cold and 21 mV above it at ff with 1.08 V. The level shift of 0.15 to 0.2 V does not fit inside the common-mode range of the landed amplifiers at any of the three corners, and is not built. The deciding figure is the first amplifier's margin of -111 mV at ff with 85 C and 1.08 V for the smaller 0.15 V shift. The shift becomes useful only if the limit of both amplifiers rises by at least that much, which this analysis does not evaluate.

The largest shift that the landed pairs allow is about 30 mV. It permits a 600/0.6 um device with a floor of 342 e at ff_hot, but it leaves 1 to 6 mV of common-mode margin, which is no design point.

Tables
------

.. include:: noise_floor_tables.rst
