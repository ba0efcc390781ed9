Noise floor
===========

The ENC of ``crest_channel`` is set first by the CSA input device, a PMOS at about 800 uA with its source at vdda and its gate at ``in``, and then by the sources around it. Before the level shift the DC feedback through Rf held the CSA output near the level of ``in``, so the project's headroom row (CSA output at least 200 mV below vdda at 200 fC, 2 and 20 pF) fixed the input device's VSG at ff_hot, and with it the device's inversion level. This page gives the ENC that the channel can reach with every other source at its best: without a shift under that row, with the plain shift in Rf's return that is built, and with an attenuated return.

The study first ran on the channel before the shift (``make noise-floor`` at f7e4851, 2026-12-24), and its figures chose the shift. The tables at the end are from ``make noise-floor`` at 0a4ffdb (2026-12-24) on the built channel: Rf returned to ``out_s``, the 800/0.45 um input device and the first biquad at half impedance. Every figure below is from that run unless it names f7e4851.

Method
------

The input device is simulated alone (``floor_device``, studies/input_device.sp) at 800 uA, with its drain held at 0.41 V, inside the fold levels of the corners (0.37 to 0.59 V), and its gate set by a DC sweep. Widths of 100 to 3000 um in 10 um fingers and lengths of 0.13 to 1.6 um are swept, the landed device first. The device's drain current is sensed by a current-controlled source, so that ``.noise`` refers its noise to the gate. The gate current into ``in`` is also read with the drain at 0.35, 0.45, 0.55 and 0.65 V, which span the fold levels of the four corners.

The ENC of a size in the channel is an estimate. The device's input-referred spectrum is placed in series with the gate and multiplied by the capacitance at ``in`` (10 pF detector, 0.1 pF of the injection capacitor, Cf and the device's gate capacitance). Its gate current is counted as shot noise into ``in``. Both are weighted by the channel's own charge transfer, which ``floor_channel`` (studies/channel.sp, the ``noise`` testbench with its input-referred spectrum kept) measures at the same corner. The channel netlist is not changed, so the noise is not injected in the channel's ``.noise``. For the landed device the estimate reads 2 to 5% low on flicker and 3 to 7% high on thermal noise against the ``noise`` runs, and matches them on the 1 nA leakage. The thermal figure reads high because the 10 MHz density still holds some flicker noise. The gate shot noise reads 5 to 57% low, most at ff_hot, because PSP counts the shot noise of each tunnelling current while the estimate takes the net gate current; it is 21 to 63 e of the input device's measured 230 to 301 e.

The floor adds to the device only the leakage shot noise as measured and Rf as a lumped resistor at its value (4kT/Rf at the corner's temperature, with Rf from a 1 nA step of the leakage). Sums are roots of sums of squares of measured or estimated contributions. The first biquad network is built at half impedance (Cd of 40 pF), and its measured rd, r2 and r3 (111 e at tt, 115 e at ff_hot) are added where a figure says "with the network".

The headroom at 200 fC comes from the ``csa`` testbench on the extracted core at 2 and 20 pF, the figures that the headroom row judges, together with the built shift of ``out_s`` above the CSA output (83 mV at ff_hot). The DC levels come from ``floor_levels`` (studies/levels.sp), the CSA core, bias and shaper at their operating point on the schematic. The shaper amplifiers' margins are taken with the built shift removed, since ``vref1`` and ``vref2`` follow it through the matched shifter, so that every shift in the study is the whole shift. The common-mode limit of a shaper amplifier is vdda less the power-down cut drop, the tail's VDSsat (the PSP operating value ``vdss``) and the pair's VSG, all at the operating current. ``floor_levels`` also sweeps the leakage from 4 nA out of ``in`` to 4 nA into it and records the static drop across Rf, from ``in`` to ``out_s``. The corner ``ff_hot_low_supply`` (ff devices and bcs passives at 85 C and 1.08 V) is defined in studies/floor.toml. Every run and its command are listed at the top of the tables.

Floor without a shift
---------------------

At ff_hot the extracted core has 215 mV of headroom (the worse of 2 and 20 pF) with the shift, and would have 132 mV with Rf returned to the CSA output. The output then follows ``in``, so every millivolt of VSG costs a millivolt of headroom, and a size keeps the row only if its VSG at ff_hot is 435 mV or more.

The best size on the grid under that row is 550/0.8 um (3.6 pF of gate). Alone it gives 304 e at tt and 352 e at ff_hot. With the leakage and a lumped Rf the floor is 319 e at tt and 364 e at ff_hot (320 and 358 e with 450/0.6 um in the run at f7e4851). An ENC of 350 e at ff_hot is therefore out of reach without a shift even if every other source were silent.

Shift in Rf's return
--------------------

Only ``in`` has to rise to give the input device more VSG. Rf runs from ``in`` to a node ``out_s`` above the CSA output, while the CSA output, the Rpz copies, ``pz``, ``vref1`` and the shaper keep the output level. ``vref1`` and the references at the output level follow the ``in``-level replica through a shifter matched to the one in Rf's return, so the shaper amplifiers' common-mode margins move only by the VSG given up less the shift. ``out_s`` sets a second headroom condition at 200 fC beside the CSA output's own row, at 2 and 20 pF and at every corner.

Drop across Rf
~~~~~~~~~~~~~~

The static drop across Rf is smaller than 1 nA times Rf. The input device's gate current flows into ``in`` against the leakage (0.31, 0.12, 0.68 and 0.95 nA for the landed device at tt, ss_cold, ff_hot and ff_hot_low_supply, with the drain at the fold level). At ff_hot ``out_s`` sits only 12.0 mV above ``in`` on the extracted core, where 24 Mohm would give 24 mV for the leakage alone. Rf is also far from linear. A net current into ``in`` drives its triode sections towards saturation, so at ff_hot the drop is -23 mV with no leakage and -78 mV with 1 nA into ``in``, while it rises by 24 mV per nA the other way.

Another input device brings another gate current, and the study reads its drop from the leakage sweep at the leakage less that change. Short devices carry less gate current than the landed one and raise the drop. The 2000/0.3 um device of the attenuated return carries 0.63 nA less at ff_hot, which raises the drop across the full Rf from 12 to 28 mV and lowers Rf's slope at its operating point by 16% (5% at ff_hot_low_supply, 0 to 1% at tt and ss_cold). The pole-zero trim covers 10%, so the trim of a channel built that way must be checked at ff_hot on the ``channel`` and ``trim`` testbenches.

Plain shift
~~~~~~~~~~~

``out_s`` is the CSA output plus S, where S is the drop of a current through an rppd matched to the rppd that sets the current. ``out_s`` is fed from vdda by a PMOS that needs 120 mV, and it carries the whole signal on top of ``in`` and the drop. With the landed device's drop, the input device therefore needs a VSG of 339, 328, 355 and 356 mV at 800 uA (tt, ss_cold, ff_hot, ff_hot_low_supply). S must keep the CSA output's own row and the common-mode margins of both shaper amplifiers, which takes about 77 mV at ff_hot with a device at the limit.

The landed 800/0.45 um device has 367 mV at ff_hot, 12 mV above the limit, with a shift of 83 to 89 mV. Its floor is 276 e at tt and 306 e at ff_hot, and 297 and 327 e with the first biquad network. The best single size for every corner is 900/0.45 um (3.0 pF of gate) with a single S of 77 mV. Its floor is 270, 246, 300 and 304 e, and 292, 269, 321 and 325 e with the network, 6 e below the landed device at ff_hot. The run at f7e4851 chose 800/0.45 um with 74 mV, with a floor of 306 e at ff_hot.

Attenuated return
~~~~~~~~~~~~~~~~~

``out_s`` is a tap of a divider from the CSA output to a static reference ``vr``, so that ``out_s`` = ``vr`` + a (out - ``vr``) carries the fraction a of the signal. The divider puts ``vr`` above ``out_s`` by a / (1 - a) times the shift between ``in`` and the CSA output, and ``vr`` is fed from vdda like ``out_s`` in the plain shift. Both ``out_s`` at 200 fC and ``vr`` must stay 120 mV below vdda. A static ``vr`` also divides every change of the drop by a at the CSA output.

Rf can keep its value, so the decay Rf Cf / a grows by 1/a and the Rpz copies must be scaled up by 1/a to match. Rf can instead be cut to a of its sections, which keeps the decay and the copies, and raises Rf's noise by 1/sqrt(a). Each section of a cut Rf then sees the same voltage as a section of an Rpz copy during a pulse, so their nonlinear resistances still track, while a full Rf at a of the signal does not. a = 0.75 frees no VSG, because ``vr`` sits three times the shift above ``out_s``.

With a = 0.5 and Rf cut to two sections, the input device needs 303, 336, 278 and 281 mV at the landed drop. The best single size is 2000/0.3 um (3.8 pF of gate) with a shift of 156 mV. Its floor is 245, 227, 274 and 273 e, and 269, 251, 297 and 296 e with the first biquad network. Rf alone gives 108 e at ff_hot against 76 e for the full Rf. ``vr`` is then 138 mV below vdda at ff_hot and ``out_s`` 169 mV below it at 200 fC.

Choice
~~~~~~

In the run at f7e4851 the attenuated return with a = 0.5 and Rf cut to two of its four sections had the lower floor, 273 e at ff_hot and ff_hot_low_supply against 306 and 310 e for the plain shift, and 296 e against 330 e with the first biquad network (then an estimate). The built channel gives the same order: 297 e at ff_hot with the network against 321 e for the best plain-shift size and 327 e for the landed device. Keeping the full Rf instead doubles the decay to 43 us for 7 e less, and a = 0.25 with the full Rf quadruples it to 86 us for 12 e less.

The plain shift is built. It was first built with an 800/0.6 um input device and a shift of 72 mV at tt, and the input device is now 800/0.45 um (Noise attempts in Design failures). The deciding figure is the gate range of the Rpz copies at ss_cold. The copies stay at the CSA output's level, so their gate generator ``vg_pz`` must sit one replica VSG below it, and its 190 nA sink needs about 0.1 V above vssa to stay saturated at -20 C. With the plain shift the CSA output sits at 502 mV at ss_cold, ``vg_pz`` near 52 mV, and a copy's VSG is already 15 mV below Rf's (450 against 465 mV, ``csa`` at ss_cold on the extracted core in this run). The 156 mV shift of the attenuated return puts the output 7 to 15 mV below the built channel's at tt and ss_cold (25 to 34 mV below that of the best plain-shift size), which drives the sink further into triode and the copies' resistance further from Rf's at a corner where no trim is chosen. The noise of the divider and of ``vr`` would reach ``in`` only through Rf, and the larger input device would need the charge loop's compensation scaled.

What remains above the floor at ff_hot is structural. The measured contributions of the ``noise`` run at ff_hot (444 e, schematic) hold 125 e and 147 e from the two shaper amplifiers, 156 e from the shaper resistors, 101 e from the CSA mirror branch, 98 e from its sink, 99 e from Rf and 78 e from the ``vref2`` path, so the channel stays above 350 e at ff_hot with either return unless those parts fall as well.

Tables
------

.. include:: noise_floor_tables.rst
