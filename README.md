# crest-shaper

crest-shaper is one readout channel for n-in-p silicon strips, a hard macro on the 1.2 V sg13_lv devices of IHP SG13G2. A folded-cascode charge-sensitive amplifier integrates the electron signal on a 1 pF MIM capacitor. A CR differentiator with a replica pole-zero resistor removes the amplifier's decay, and two multiple-feedback biquads place the four complex poles of a semi-Gaussian shaper. The output is a positive pulse of about 2.5 mV/fC on a 0.35 V baseline, peaking near 485 ns. A wake-up sequencer, clocked by the bench clock, brings the channel out of power-down.

```
                Cf 1 pF | Rf (triode PMOS) | fast reset
             +--------------------------------+
             |                                |
 in o--------+--[ csa_core ]------------------+--+-- Cd 20 pF --+-- rd --[ biquad 1 ]--[ biquad 2 ]--o out
 10 pF, 1 nA                                     +-- Rpz -------+          vref1          vref2
                                                 18 copies of Rf + 5 trim segments, trim[4:0]
 ibias o--[ bias: mirrors, vref1 replica, baseline reference, vg_rst, power-down switches ]
 pd, clk, rst_n o--[ wake_sequencer ]--[ kit gates ]--> precharge, fast_reset, ready
```

## Results

Every figure below is from the schematic (no layout is extracted yet) and was printed by the run named in the table's first line. Rows that are unmet stand in signoff/pending with their reasons.

<!-- results begin -->
<!-- results end -->

## Commands

| Command | What it does |
|---|---|
| `make sim` | builds the sequencer co-simulation library and runs the `channel` bench at tt (`CORNER=ss_cold` or `ff_hot` for the others) |
| `make test` | builds, then runs the tests of the measurement code with pytest |
| `make bench BENCH=noise CORNER=tt` | runs one bench at one corner |
| `make signoff` | runs `signoff run signoff/crest.toml`, every bench at every corner |

The project needs the `signoff` command of this machine, which judges every bench against the specification's limits (read `signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, with its reason. `.ci/run` installs what it uses, runs `make all`, `make test` and the whole `signoff run`, and prints signoff/pending.

CI_TIME

## Blocks

| Block | File | Contents |
|---|---|---|
| `crest_channel` | spice/crest_channel.spice | top level, kit gates on `pd`, `rst_n` and the sequencer outputs, wire loads |
| `csa_core` | spice/csa_core.spice | folded-cascode CSA, Cf, Rf, fast reset, `in` precharge, class-AB output, Cd, Rpz replicas and trim |
| `shaper` | spice/shaper.spice | rd, both MFB biquads of rppd and cap_cmim, `vref2` |
| `shaper_amp` | spice/shaper_amp.spice | current-mirror OTA with gain-boosted loads and a quasi-floating-gate class-AB output |
| `bias` | spice/bias.spice | mirrors from the 10 uA bench current, `vref1` replica and filter, baseline reference, `vg_rst` |
| `wake_sequencer` | rtl/wake_sequencer.sv | counter on the bench clock, run in ngspice through d_cosim and Verilator (rtl/wake_sequencer_cosim.sv) |

## Ports of crest_channel

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog, 1.08 to 1.32 V |
| vddd, vssd | supply | sequencer and gates, same range |
| in | input | detector, 10 pF nominal, 2 to 20 pF |
| out | output | shaper output, drives 2 pF |
| ibias | input | 10 uA bench current into the pin |
| pd | input | power-down, active high |
| clk | input | bench clock, 10 MHz |
| rst_n | input | asynchronous reset, active low |
| trim4 to trim0 | input | static pole-zero trim, 10000 nominal |
| ready | output | high once the channel is usable |

## Wake-up

After `pd` falls, the sequencer synchronises it and counts the bench clock. `precharge` ties `in` to `vref1` until 2.0 us. `fast_reset` shorts Cf until 4.0 us, and the reference filter bypass and the quasi-floating-gate precharge are held with it. `ready` rises at 6.0 us. `pd` and `rst_n` assert `precharge` and `fast_reset` and clear `ready` through kit gates, with or without a clock.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| `channel` | benches/channel.sp | wake from power-down, 100 fC at 10 us and 110 us after release, a second run from the active operating point: gain_mv_fc, peak_mv, peaking_ns, undershoot_pct, wake_baseline_mv, wake_peak_pct, power_mw |
| `linearity` | benches/linearity.sp | 0 to 200 fC in nine steps: inl_pct |
| `noise` | benches/noise.sp | .noise of the channel with 10 pF and 1 nA shot noise: enc_e, largest contributions in the log |
| `standby` | benches/standby.sp | power-down with the clock stopped: ivdda_ua, in_below_vssa_mv |
| `csa` | benches/csa.sp | loop phase margin at 2 and 20 pF, charge gain, 200 fC headroom, Rf |
| `shaper` | benches/shaper.sp | phase margin of each biquad amplifier, shaper gain and peaking |
| `shaper_amp` | benches/shaper_amp.sp | open loop into the real load: A0, GBW, input noise |

The measurement code (tools/pulse.py, tools/noise.py, tools/linearity.py, tools/wrdata.py) is used by the post scripts in benches/post and is tested by `make test`.
