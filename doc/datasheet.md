# padchop datasheet

padchop is a capacitance-to-digital converter for a differential MEMS pressure sensor, delivered as transistor-level IP on SKY130 with a SystemVerilog sequencer. It converts a 0.3 pF span on a sensor of 4.5 to 5.5 pF into a one-bit stream at 60 kHz, whose density balances the sensor's change against on-chip reference capacitors. The integrator is a first-order charge-balancing loop whose OTA is chopped at 30 kHz, so its offset and flicker noise leave the 10 Hz signal band while the integrating capacitors stay outside the choppers. A 7-bit trim array cancels the sensor's baseline.

## Block diagram

```
 EXS --||-- CS = CB + dC (sensor)                    CINT 25 pF
 EXR --||-- CR (sensor)          P2              +------||------+
 EXT --||-- CT (trim, 7 bit)  +--/-- SP ---------+  +--------+  |
 FB  --||-- CREF + CHR        |       CK 34 pF --+--| CH1    |--+-- ON --+
 PLATE-||-- CO             SNS--/-- VCM (tie)       |  OTA   |           +--> comparator --> COMP
 D0..D2-||-- CD (dither)      |       CK 34 pF --+--| CH2    |--+-- OP --+
            (all on SNS)      |                     |        |  |
                              +--/-- SN ---------+  +--------+  |
                                 P1              +------||------+
                                                     CINT 25 pF

 sequencer: CLK 960 kHz -> P1 P2 PLATE FB CHOP STROBE RSTI D0..D2; COMP -> FB, count
 bias: constant-gm beta multiplier -> 1 uA to the OTA and 1 uA to the comparator
```

| Block | Content |
|---|---|
| excite | plate drivers on VREF behind level shifters, CREF (0.3 pF), CHR (0.6 pF), CO (0.3 pF), the dither plates CD (57, 114 and 229 fF), the transfer switches and the sense-node tie |
| trim | seven binary groups of 2.065 um cap_mim_m3_1 units (9.8 fF typical) |
| ota | input chopper, two-stage fully differential Miller OTA with the second chopper between its stages, resistive-sense CMFB (the drawn core) |
| integrator | the OTA, CINT, the anchors CK from each summing node to VCM, the reset switches |
| comparator | preamplifier, StrongARM latch, set-reset latch |
| bias | constant-gm beta multiplier on res_high_po with start-up |
| sequencer | phases, chop, feedback bit, dither bits, overload restart and the count of ones (rtl/sequencer.sv) |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 1.5 V plate reference |
| VCM | input | 0.75 V common-mode reference |
| SNS | analog | sensor common electrode |
| EXS, EXR | output | drives of the sensor plate CS and of the sensor's reference plate CR |
| T0 to T6 | input | trim code, T0 the least significant bit |
| P1, P2, PLATE, FB, CHOP, STROBE, RSTI | input | phases from the sequencer |
| D0 to D2 | input | dither bits from the sequencer, 57, 114 and 229 fF plates |
| COMP | output | comparator decision to the sequencer |

| Sequencer port | Direction | Description |
|---|---|---|
| clk | input | 960 kHz |
| rst_n | input | asynchronous reset, active low |
| comp | input | from COMP |
| chop_en | input | low holds CHOP still (unchopped mode) |
| trim[6:0] | input | the code on T6 to T0 |
| p1, p2, plate, fb, chop, strobe, rst_int | output | to the analog pins of the same names (rst_int to RSTI) |
| count[15:0] | output | ones in the bitstream since reset |
| valid | output | high for one clock at each decision |
| dither[2:0] | output | to D2 to D0 |
| overload | output | set by a run of eight equal decisions, cleared by rst_n |

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| VREF | 1.5 V |
| VCM | 0.75 V, driven through 100 ohm with 10 nF on the board in every testbench |
| Clock | 960 kHz |
| Sensor baseline CB | 4.5 to 5.5 pF |
| Sensor span dC | 0 to 0.3 pF |
| Sensor reference CR | 4.5 pF |
| Electrode parasitic on SNS | 1 pF, with 1 pF on each of EXS and EXR |

VCM and VREF must be quiet. The tie samples VCM twice a frame and the summing nodes pass it to the two openings, and about half of the 12 pF of plates sample VREF four times a frame. The SNDR figures below are taken with 5 uV rms of sampled noise on VCM and 10 uV rms on VREF, the operating limits (for example 30 nV/sqrt(Hz) behind 100 ohm and 100 nF on VCM, and behind 2 ohm and 1 uF on VREF); noiseless references add 0.4 dB to the worst case at tt.

## Electrical characteristics

Unless a row says otherwise, every figure comes from `.ci/run` on a clean clone of commit 20df4dd with an empty HOME: its `signoff run` of `signoff/padchop.toml` and of `signoff/ota.toml`. Rows marked `make mismatch` come from that target on commit 913f5d0. Transistor figures simulate the OTA core from its extracted layout and every other block from its schematic.

| Characteristic | Conditions | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|---|
| SNDR, worst case | 10 Hz band, OSR 3000, full 0.3 pF sine, worst of 384 cases: baselines 4.5, 5.0 and 5.5 pF, 8 residuals across a trim step, tones at 1.5, 2.6, 4.7 and 7.7 Hz, 4 seeds; VREF and VCM noise at their limits; measured leak and memory | 85.25 dB | 85.93 dB | 85.04 dB | at least 84 dB | model |
| SNDR, mean | the same 384 cases | 87.27 dB | 87.57 dB | 86.63 dB | | model |
| SNDR with mismatch | worst case as above, 8 samples | 85.24 to 85.80 dB | 85.56 to 85.99 dB (4 samples, `make mismatch`) | 84.79 to 85.12 dB (4 samples, `make mismatch`) | at least 84 dB | model |
| SNDR without noise | worst of the same baselines, residuals and tones | 91.10 dB | 89.64 dB | 92.44 dB | | model |
| Residual baseline after trim | baselines 4.5 to 5.5 pF in 1 fF steps, share of the 0.3 pF span | 1.634% | 1.979% | 1.333% (half its 8.00 fF step, which the 1 fF grid misses) | at most 2% | model |
| Residual baseline after trim with mismatch | as above, 8 samples at tt, 4 at the extremes (`make mismatch`) | 1.631 to 1.678% | 1.986 to 2.027% | largest 1.369% on the 1 fF grid, which can miss the middle of a step near 8 fF | at most 2% at tt | model |
| Residual baseline before trim | code 0 | 333.2% | 333.3% | 333.2% | reported | model |
| 1 Hz noise, unchopped over chopped | dC = 0.15 pF, 0.5 to 2 Hz, mean of 6 seeds | 13.7 dB | 15.6 dB | 11.6 dB | at least 20 dB (stretch, not met) | model |
| Density | 48 decisions at dC = 0.15 pF, ideal 0.5 | 0.521 | 0.500 | 0.542 | 0.46 to 0.54 at tt, 0.44 to 0.56 | transistors |
| Density with mismatch | as above, 3 samples | 0.521 | 0.500 (`make mismatch`) | 0.542 (`make mismatch`) | 0.46 to 0.54 at tt | transistors |
| Model against transistors | the same 48 decisions with the dither, share of the density's full scale | 0.0% | 0.0% | 0.0% | at most 4% | transistors and model |
| Leak per frame | plates held, signed, the larger chop phase, from the calibration walk, resolved to about 1e-4 | 8.0e-5 | 8.8e-5 | 1.86e-4 | within 5e-4 | transistors |
| Leak per frame with mismatch | as above, 8 samples at tt, 4 at the extremes (`make mismatch`) | -9.1e-5 to 2.23e-4 | -5.5e-5 to 2.0e-4 | -5.1e-5 to 3.5e-4 | within 5e-4 at tt | transistors |
| Supply current | converting | 42.5 uA | 32.9 uA | 58.5 uA | at most 60 uA at tt | transistors |
| Integrated share of the plate charge | steady-state frame steps at dC of 0 and 0.3 pF, smaller branch | 0.940 | 0.942 | 0.936 | at least 0.7 | transistors |
| Slope difference of the FB branches | steady state, high against low | 0.35% | 0.36% | 0.29% | | transistors |
| Trim step | one unit, AC | 9.81 fF | 11.90 fF | 8.00 fF | | transistors |
| Dither plates | AC, D0 to D2 | 57, 114, 229 fF | 66, 132, 264 fF | 49, 98, 197 fF | | transistors |
| OTA DC gain | under the integrator load | 83.6 dB | 83.1 dB | 81.3 dB | at least 70 dB at ss_cold | extracted OTA |
| Differential phase margin | worst of SNS on SP, SNS open, reset closed | 79.3 deg | 74.6 deg | 78.9 deg | at least 60 deg | extracted OTA |
| CMFB phase margin | | 93.4 deg | 95.7 deg | 91.3 deg | at least 45 deg | extracted OTA |
| Sense-node noise | `.noise` of v(SNS), weighted for the two samples of a frame | 21.9 uV | 18.3 uV | 26.4 uV | at most 27.2 uV | extracted OTA |
| Bias start-up | after a supply ramp from 0 V | 3.19 us | 4.68 us | 2.63 us | at most 20 us | schematic |
| Bias start-up with mismatch | 8 samples | 3.29 us (worst) | | | at most 20 us | schematic |
| Comparator offset | 3 sigma of 8 samples | 3.3 mV | | | at most 10 mV | schematic |
| VREF current with VDD down | VDD from its corner value to 0 V, VREF at 1.5 V | 0.011 uA | 0.0008 uA | 0.53 uA | at most 1 uA | transistors |
| Recovery from overload | density over the 48 decisions after code 0 on a 5.5 pF baseline is replaced by the searched code, without an rst_n pulse | 0.521 | | | 0.44 to 0.56 | transistors |
| Sequencer | self-checking testbench and reset test in Icarus | 0 failures, 0 unknown outputs | | | 0 | RTL |
| Sequencer layout | stock OpenROAD flow on sky130hd, 960 kHz, 5% derate | 0 violations, slack 0.174 ns slow and 0.119 ns fast | | | 0 violations, slack of at least 0 | flow, the flow's own extraction |
| OTA core area | as drawn | 125,940 um2 | | | | layout |

The density window of 0.04 is 36 fF of input, and one decision in 48 is 18.75 fF, so the density rows hold the converter's function and the model's agreement holds its accuracy against the transistors. The worst SNDR cases are tones of the first-order loop at residuals of a fraction of a trim step, which the dither plates lower: without them the worst cases were 83.2, 83.4 and 84.6 dB. The frame-transfer bench does not yet resolve the transfer's shape at the 10 aF that the SNDR hangs on (`doc/model.md`), so the SNDR is stated with one straight step.

## Frame timing

A frame is 16 clocks and makes one decision.

| Clock | P2 | P1 | Tie | PLATE | Event |
|---|---|---|---|---|---|
| 0 | 0 | 0 | 1 | A | CHOP toggles, FB takes the decision of clock 15 |
| 1 | 0 | 0 | 1 | A | the OTA settles the chopped offset step |
| 2 to 7 | 1 | 0 | 0 | A, then B from clock 3 | SNS on SP |
| 8 | 0 | 0 | 1 | B | SNS dumps its sample into VCM |
| 9 to 14 | 0 | 1 | 0 | B, then A from clock 10 | SNS on SN |
| 15 | 0 | 0 | 1 | A | STROBE |

Each frame moves a differential charge of 2 VREF (CS + CO - CR - CT - FB (CREF + CHR)) into the integrator. With the trim code that cancels the baseline, the mean of FB is (dC + CO) / (CREF + CHR), so 0.15 pF gives a density of 0.5 and the span maps to densities of 0.33 to 0.67. RSTI holds the integrator in reset from rst_n low until two frames after its release, and the sense node is tied to VCM meanwhile.

## Trim procedure

The trim code is found with the sensor at the pressure that is to read as the bottom of the span (dC = 0), where the ideal density is CO / (CREF + CHR) = 1/3. The code may be written at any time: the sequencer reads it through a two-flop synchroniser and restarts the integrator reset at the next frame boundary whenever it changes, so the charge that a wrong code piled up is cleared, and it restarts the reset by itself after a run of eight equal decisions (an overload, flagged on `overload` until rst_n). A one-clock rst_n pulse after a write does the same and is not needed. The count restarts only with rst_n, so the density is read from the change of count over a window after the write. The density is then read from count over at least 3000 decisions (50 ms, so one decision is about 0.3 fF at tt), and the code whose density lies nearest the ideal is kept. The count of a first-order loop over a window is uncertain by one decision, from the integrator's state at either end. Where the two codes nearest the ideal read within one decision of each other, both must be read again over a window long enough to tell them apart, because at the high-capacitance corner the farther one can leave more than 2% of the span. A binary array with mismatch need not be monotonic, so the codes on either side of the best are tried as well. With the nearest code the residual baseline is at most half a step, which is 5.95 fF (1.98% of the span) at the high-capacitance corner.

## Power sequencing

VREF may be present while VDD is down. The plate drivers and the trim pass devices take their gates from latching level shifters on VREF, and VREF draws less than 1 uA while VDD falls from its corner value to 0 V (`vref_sequence`). While VDD rises from 0 V with VREF present, VREF draws more than 1 uA for part of the rise, because the level shifters' inputs are undefined there. VCM must not be present while VDD is down, because the n-wells of the mid-rail transmission gates sit on VDD and VCM then feeds VDD through them (7 to 34 uA with VDD at 0 V). On a chip VCM is normally derived from VDD. The trim code must not change while VDD is below its range, because the trim level shifters cannot flip there.

## Curves

The curves are drawn by `doc/plots.py` (`make plots`) from the run folders of the release run and of `make transfer`, both on the converter before the dither plates and before the second chopper moved between the OTA's stages; they have not been redrawn since, except the layout picture.

![Model output spectrum](model_spectrum.png)

The model's output spectrum for a full-span sine at tt, referred to input capacitance. The noise is an estimate from `.noise` and kT/C, and the rise above the band is the first-order noise shaping.

![Transfer curve](transfer_curve.png)

Density against dC at tt: the whole converter on transistors over 48 decisions at each point, the model's 48-decision densities from the parameters that each of those runs measured, and the model's long-run line.

![OTA loop gain](ota_loop_gain.png)

Loop gain of the integrator's differential loop at ss_cold on the extracted OTA core, in the three feedback states.

![Noise budget](noise_budget.png)

The noise budget's in-band terms per corner from `ota_noise` and `ota_ac` (estimates from `.noise`), with the budget's SNDR estimate and the model's SNDR.

![OTA core layout](ota_layout.png)

The OTA core as drawn by `layout/ota.py`, 278.8 by 451.8 um.

## Limits of what was simulated

- The OTA core is simulated from its extracted layout, with capacitance only. The bias, excitation, trim and comparator blocks are schematics with junction areas and estimated wire loads, and are not drawn.
- ngspice has no periodic noise analysis and its devices are silent in transient. Every noise figure is an estimate from `.noise` of the OTA in its loop and from kT/C, put through the model, and the whole-converter transients are noiseless.
- The whole converter is simulated for 48 decisions at a time. The SNDR, the residual baseline over the baseline range and the chopper's gain come from the model only.
- The sensor is a bench model of kit MIM capacitors. Its own noise, nonlinearity and leakage are not modelled.
- The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The crossings of process, supply and temperature and of passives against transistors were run once for each block's shortest bench and for the loop at ff, 85 C, 1.62 V, on an earlier commit with the same circuit (`doc/crossings.md`).
- Mismatch uses fixed seeds: three samples of the whole converter and eight of the model, the comparator and the bias at tt, and three and eight at ss_cold and ff_hot on an earlier commit (`doc/mismatch.md`).
- The noise of VCM and VREF, supply rejection, pads and ESD, substrate coupling and ageing are not simulated.
- The sequencer's slack is the OpenROAD flow's own, on its nominal extraction, timed in OpenSTA at the slow and fast Liberty corners with a 5% derate.
