# padchop

padchop is a chopped first-order charge-balancing capacitance-to-digital converter for a differential MEMS pressure sensor, delivered as transistor-level IP on SKY130. It converts a 0.3 pF span on a 5 pF sense capacitor into a one-bit stream at 60 kHz, whose density balances the sensor's capacitance change against an on-chip reference capacitor. The integrator OTA is chopped at 30 kHz, half the frame rate, so its offset and flicker noise leave the 10 Hz signal band while the integrating capacitors stay outside the choppers. The sense node is tied to VCM between transfers and the summing nodes are anchored to VCM, so each noise sample that the sense node takes counts once and the OTA's common-mode noise barely reaches it.

```
 EXS --||-- CS = CB + dC (sensor)                    CINT 25 pF
 EXR --||-- CR (sensor)          P2              +------||------+
 EXT --||-- CT (trim, 7 bit)  +--/-- SP ---------+  +--------+  |
 FB  --||-- CREF + CHR        |       CK 34 pF --+--| CH1    |--+-- ON --+
 PLATE-||-- CO             SNS--/-- VCM (tie)       |  OTA   |           +--> comparator --> COMP
 D0..D2-||-- CD (dither)      |       CK 34 pF --+--| CH2    |--+-- OP --+    (preamplifier,
            (all on SNS)      |                     |        |  |
                              +--/-- SN ---------+  +--------+  |             StrongARM, SR latch)
                                 P1              +------||------+
                                                     CINT 25 pF

 sequencer (rtl/sequencer.sv): CLK 960 kHz -> P1 P2 PLATE FB CHOP STROBE RSTI D0..D2, COMP -> FB and count
 bias: constant-gm beta multiplier -> 1 uA to the OTA (RC-filtered inside it) and 1 uA to the comparator
```

## Operation

A frame is 16 periods of the 960 kHz clock and makes one decision. The sense node SNS is connected to the summing node SP in clocks 2 to 7 and to SN in clocks 9 to 14, and is tied to VCM in the other clocks. The plates move in clock 3 and return in clock 10, so each frame moves a differential charge of 2 VREF (CS + CO - CR - CT - FB (CREF + CHR)) into the integrator and no common-mode charge. CHOP swaps both choppers in clock 0, a whole clock away from either transfer, and the comparator is strobed in clock 15. The second chopper sits between the OTA's two stages, inside the Miller loop, so a swap flips only the first stage's output of a few millivolts, and the second stage and the integrator's outputs never move with it. FB takes the decision at the next clock 0.

With the trim code that cancels the baseline, the mean of FB is (dC + CO) / (CREF + CHR). CO is 0.3 pF and CHR 0.6 pF, of the same 12.1 um plate as the 0.3 pF CREF, so a 0.15 pF input gives a density of 0.5 at the typical corner and the 0.3 pF span maps to 0.33 to 0.67.

| Clock | P2 | P1 | Tie | PLATE | Event |
|---|---|---|---|---|---|
| 0 | 0 | 0 | 1 | A | CHOP toggles, FB takes the decision of clock 15 |
| 1 | 0 | 0 | 1 | A | the OTA settles the chopped offset step |
| 2 to 7 | 1 | 0 | 0 | A, then B from clock 3 | SNS on SP |
| 8 | 0 | 0 | 1 | B | SNS dumps its sample into VCM |
| 9 to 14 | 0 | 1 | 0 | B, then A from clock 10 | SNS on SN |
| 15 | 0 | 0 | 1 | A | STROBE |

The excitation block makes the tie from the P1 and P2 requests with break-before-make, so the sequencer has no tie output. The tie closes only after both transfer switches have opened, and a transfer switch closes only after the tie has opened. The charge that SNS holds when a transfer opens (the common-mode share of the plate charge that was not integrated, and the noise sampled with it) goes into VCM instead of to the other summing node. The reference charge takes the same path as the sensor charge, so the density does not move.

The loop is dithered, because a first-order loop locks onto idle tones, and CO / (CREF + CHR) is exactly 1/3, so a well-trimmed part parks the lower peak of a full-span sine on the density-1/3 tone. Three dither plates CD of 57, 114 and 229 fF sit on SNS, driven between VREF and VSS by the bits D0 to D2 of the sequencer's LFSR (x^23 + x^18 + 1), which steps three times in clock 3 of every converting frame. The plates move only in clock 3, while SNS sits on SP, so their charge reaches one summing node and each frame carries D(n) - D(n-1), with D(n) half the capacitance of the plates set. The comparator therefore sees white dither spanning 200 fF of input, while the bitstream carries it shaped like the loop's own quantisation error. The dither's charge telescopes, so it leaves the density alone.

While rst_n is low and for two frames after its release, RSTI closes the CINT reset switches, ties SNS to VCM and shorts the OTA's bias filter, and P1 and P2 stay open. The sequencer restarts the same two-frame reset by itself in two cases. A run of eight equal decisions, longer than any density inside the span gives, is taken as an overload: the decision is still given out and counted, the integrator is reset, and the `overload` output is set until rst_n. A change of the trim code, which the sequencer reads through a two-flop synchroniser, resets the integrator at the next frame boundary and drops the decision of the frame in which the code changed, because that frame mixed two codes. chop_en low holds CHOP still for the unchopped reference mode.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 1.5 V plate reference |
| VCM | input | 0.75 V common-mode reference |
| SNS | analog | sensor common electrode |
| EXS, EXR | output | drives of the sensor plate CS and the reference plate CR |
| T0 to T6 | input | baseline trim code, 2.065 um units (9.8 fF typical) |
| P1, P2, PLATE, FB, CHOP, STROBE, RSTI | input | phases from the sequencer |
| D0 to D2 | input | dither bits from the sequencer, 57, 114 and 229 fF plates |
| COMP | output | comparator decision to the sequencer |

The sequencer (`rtl/sequencer.sv`) has the ports clk, rst_n, comp, chop_en and trim[6:0] (the code on T6 to T0) in, and p1, p2, plate, fb, chop, strobe, rst_int, count (ones in the bitstream since reset), valid (one clock at each decision), dither[2:0] (to D2 to D0) and overload (set by a run of eight equal decisions, cleared by rst_n) out.

## Operating conditions

- VCM must be a quiet reference, with at most 5 uV rms of sampled noise (for example 30 nV/sqrt(Hz) behind 100 ohm and 100 nF). The tie samples it twice a frame and the summing nodes pass it to the two openings. The testbenches drive it through 100 ohm with 10 nF on the board.
- VREF must carry at most 10 uV rms of sampled noise (for example 30 nV/sqrt(Hz) behind 2 ohm and 1 uF). About half of the 12 pF of plates sample it four times a frame.
- VREF may be present while VDD is down. The plate drivers and the trim pass devices take their gates from latching level shifters on VREF. VREF draws less than 1 uA while VDD falls from its corner value to 0 V (`vref_sequence`). While VDD rises from 0 V with VREF present, VREF draws more than 1 uA for part of the rise, because the level shifters' inputs are undefined there.
- VCM must not be present while VDD is down. The n-wells of the mid-rail transmission gates sit on VDD, so VCM feeds VDD through them (7 to 34 uA with VDD at 0 V). On a chip VCM is normally derived from VDD.
- The trim code may be written at any time while VDD is in its range. The sequencer must see the same code as the T0 to T6 pins, because it restarts the integrator on a code change and so clears the charge that a wrong code piled up (`overload`).

## Blocks

| Block | File | Content |
|---|---|---|
| bias | `cells/bias.spice` | beta multiplier on res_high_po with start-up, cascoded 1 uA outputs |
| ota | `cells/ota.spice` | input chopper, two-stage Miller OTA with nulling resistors and the second chopper between its stages, resistive-sense CMFB, an RC filter on the mirror gates shorted in reset; the drawn core |
| excite | `cells/excite.spice` | plate drivers behind level shifters on VREF, CREF, CHR, CO and the dither plates, transfer switches, the sense-node tie with its break-before-make logic |
| trim | `cells/trim.spice` | seven binary groups of 2.065 um cap_mim_m3_1 units, pass devices in the VREF domain |
| comparator | `cells/comparator.spice` | lvt preamplifier, StrongARM latch, NAND set-reset latch |
| integrator | `cells/integrator.spice` | the OTA, CINT of 25 pF a side, anchors of 34 pF from each summing node to VCM, and the reset switches |
| padchop | `cells/padchop.spice` | the analog top level |

The OTA core is drawn by `layout/ota.py` (klayout.db) and measures 278.8 by 451.8 um. Its input pair is a common-centroid checkerboard with dummies, the first-stage loads and CMFB diodes are common-centroid, the CMFB pair and second stage are interdigitated, every matched group sits in its own guard ring, and the choppers sit beside the pair. The Miller and bypass capacitors are cap_mim_m3_1 and every resistor is res_high_po. `doc/ota_layout.png` is made from the GDS by `layout/plot.py`.

![OTA core layout](doc/ota_layout.png)

## Results

The figures below come from `.ci/run` on a clean clone of commit 20df4dd with an empty HOME (8 cores): its `signoff run` of `signoff/padchop.toml` and of `signoff/ota.toml`. The OTA core is simulated from its extracted layout, and every other block from its schematic with junction areas and estimated wire loads. Model figures come from the frame model with parameters measured on the transistors at the same corner and sample, and their noise is an estimate from `.noise`. The datasheet (`doc/datasheet.md`) ends in the same figures.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| SNDR in 10 Hz at OSR 3000, full-span sine, worst of a sweep of 384 cases (baselines 4.5, 5.0 and 5.5 pF, 8 residuals across a trim step, 4 tones, 4 seeds), references at their noise limits, measured leak and memory | at least 84 dB | 85.04 dB | ff_hot (85.25 at tt, 85.93 at ss_cold; means 86.63, 87.27 and 87.57 dB) | model |
| SNDR, typical with mismatch (8 samples) | at least 84 dB | 85.24 dB | tt (85.24 to 85.80) | model |
| Residual baseline after trim, 4.5 to 5.5 pF | at most 2% | 1.979% | ss_cold (1.634% at tt, 1.333% at ff_hot, half its 8.00 fF step, which the 1 fF grid misses) | model |
| Residual baseline after trim, with mismatch (8 samples) | at most 2% | 1.678% | tt | model |
| Residual baseline before trim | reported | 333.0 to 333.3% | every corner | model |
| 1 Hz noise, unchopped over chopped, mean of seeds 1 to 6 (stretch) | at least 20 dB | 11.55 dB, not met | ff_hot (13.66 at tt, 15.59 at ss_cold) | model |
| Density over 48 decisions at 0.15 pF, typical | 0.46 to 0.54 | 0.521 | tt | loop |
| Density, every corner | 0.44 to 0.56 | 0.542 | ff_hot (0.521 at tt, 0.500 at ss_cold) | loop |
| Density, typical with mismatch (3 samples) | 0.46 to 0.54 | 0.521 | tt | loop |
| Model density against transistors over the same 48 decisions | at most 4% | 0.0% | every corner | loop with the model |
| Supply current, typical | at most 60 uA | 42.5 uA | tt (32.9 at ss_cold, 58.5 at ff_hot) | loop |
| OTA DC gain under the integrator load | at least 70 dB | 83.1 dB | ss_cold | ota_ac |
| Differential loop phase margin, worst of three states | at least 60 deg | 74.6 deg | ss_cold, in reset (79.3 at tt, 78.9 at ff_hot) | ota_ac |
| CMFB phase margin | at least 45 deg | 91.3 deg | ff_hot | ota_ac |
| Bias start-up | at most 20 us | 4.68 us | ss_cold | startup (schematic) |
| Bias start-up with mismatch (8 samples) | at most 20 us | 3.29 us | tt | startup (schematic) |
| Sequencer testbench failures and unknown outputs | 0 | 0 and 0 | one run | Icarus, logic |
| Sequencer routed by the stock OpenROAD flow, violations | 0 | 0 | one run | flow |
| Sequencer worst slack, slow and fast corner, 5% derate | at least 0 ns | 0.174 and 0.119 ns | one run | flow, the flow's own extraction |
| Extracted OTA gain and phase margin (`signoff/ota.toml`) | 70 dB, 60 deg | 83.1 dB, 74.6 deg | ss_cold | ota_ac |

The sweep's worst case lies at 5.5012 pF with -0.171 fF left after the code, a tone at 1.49 Hz and seed 2 at tt, at 5.5000 pF, +0.203 fF, 1.49 Hz and seed 2 at ss_cold, and at 5.0070 pF, +2.452 fF, 4.69 Hz and seed 1 at ff_hot. Without the dither the worst cases are 83.86, 83.46 and 83.33 dB, and without any noise 85.72, 85.69 and 86.68 dB against 91.10, 89.64 and 92.44 dB with it. The model steps the loop with the leak of each chop phase, the memory and its tail that its calibration walk measures on the transistors at the same corner and sample. The leak is resolved to about 1e-4 a frame, and moving it by 1e-4 either way moves the worst case by at most 0.33 dB (ss_cold, with the parameters of the same runs). `doc/model.md` gives the whole sweep and mismatch at the extremes; the denser sweep of `make sweep` was not rerun with the moved chopper.

The span uses densities 0.33 to 0.67, so the 0.04 window of the density rows is 36 fF of input, 12% of the 0.3 pF span, and one decision in 48 is 18.75 fF. The density rows therefore catch a broken converter, not a gain error of a few percent. The model's agreement row carries the accuracy of the model against the transistors, bit for bit over the same 48 decisions with the sequencer's dither; over dC of 0 to 0.3 pF at tt the model's density equalled the transistors' at all six points before the dither (`make transfer` on commit bea9303).

The project's own rows hold the cases of the design reviews on the transistors.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Sense-node noise, `.noise` weighted for the two samples of a frame (an estimate) | at most 27.2 uV | 26.4 uV | ff_hot (21.9 at tt, 18.3 at ss_cold) | ota_noise |
| OTA current within 1% before the reset ends | at most 58 us | 12.8 us | ss_cold | ota_start |
| Share of the plate charge that the integrator takes, steady-state frame steps at dC of 0 and 0.3 pF, the smaller branch | at least 0.7 | 0.936 | ff_hot (0.940 at tt, 0.942 at ss_cold) | frame_transfer |
| Residual baseline after the trim search on the transistors, baselines 4.5 to 5.5 pF | at most 2% | 1.563% | tt (0.147% at ss_cold, 1.333% at ff_hot) | trim_span |
| Sense node against VCM at the end of reset, from either rail | at most 5 mV | 0 mV | every corner | reset_sense |
| Summing-node common mode with 1 nA drawn from each summing node | within 20 mV | -2.52 mV | ff_hot | loop_leak |
| Density with 1 nA drawn from each summing node | 0.44 to 0.56 | 0.542 | ff_hot | loop_leak |
| Comparator wrong decisions at 0.5 mV | 0 | 0 | every corner | comparator (schematic) |
| Comparator offset, 3 sigma of 8 samples | at most 10 mV | 3.3 mV | tt | comparator (schematic) |
| VREF current with VDD stepped from its corner value to 0 V | at most 1 uA | 0.53 uA | ff_hot (0.011 at tt, 0.0008 at ss_cold) | vref_sequence |
| Density over the 48 decisions after code 0 is replaced by the searched code, without an rst_n pulse | 0.44 to 0.56 | 0.521 | tt | overload |
| The same with a one-clock rst_n pulse | 0.44 to 0.56 | 0.521 | tt | overload_reset |
| Longest run of equal decisions over the SNDR sweep (the sequencer restarts at 8) | at most 7 | 4 | ff_hot (3 at tt and ss_cold) | model |
| Leak per frame with the plates held, signed, the larger of the two chop phases, from the model's calibration walk (resolved to about 1e-4) | within 5e-4 | 1.86e-4 | ff_hot (8.0e-5 at tt, 8.8e-5 at ss_cold) | model bench, transistors |
| The same, typical with mismatch (8 samples) | within 5e-4 | 2.23e-4 | tt (-9.1e-5 to 2.23e-4) | model bench, transistors |

The frame-transfer bench also prints each branch's slope and curvature, the transfer's deviation from one straight line, and the noiseless SNDR of the model stepped with the measured branches on the static input. It fits the branches to 17 to 34 aF a frame, while the SNDR row hangs on the transfer at about 10 aF, so its deviation (4.3 to 23.8 aF over the corners) and its noiseless SNDR with the measured branches (77.9 to 89.5 dB, against 89.6 to 92.4 dB with one straight step) neither hold nor clear the row; the item is open in `signoff/pending`, and `doc/model.md` gives the figures.

The planted faults were caught in the same run as follows: reset_gates_swapped by transfer_share (the patched copy reads a share of the feedback charge of -0.0003, -0.0006 and -0.0002 at tt, ss_cold and ff_hot over its first frames, and the bench prints that share and stops), trim_msb_extra_unit by baseline_trimmed (2.52 to 3.90% over the corners, against 2%), p1_overlaps_strobe by the sequencer testbench (687 failures), and well_tie_open by LVS.

In `.ci/run` on a clean clone of commit 20df4dd with an empty HOME (8 cores, with two other simulations running beside it for most of the run), the spec rows took 2087 s, the faults 687 s and the whole run 2777 s (46.3 minutes), over the 30-minute aim, which stays open in `signoff/pending`; both configurations ended SIGNOFF PASS and the 289 unit tests passed. A whole-converter loop run there took 620 to 851 s of ngspice CPU time, a model run 225 to 299 s, and a frame-transfer run 665 to 701 s.

Open items, with their reasons, are in `signoff/pending`, which CI prints.

## Corners and mismatch

Each block's shortest bench was run once at the crossings that the specification's ranges allow, and the whole loop at ff, 85 C, 1.62 V (`make crossings` on commit 3348a01, with the extracted OTA core and every other block as schematic). The table is in `doc/crossings.md`. Every row held at every crossing. The smallest margins were 64.2 deg of differential phase margin at ss, -20 C, 1.62 V with the passives low, and 25.9 uV of sense-node noise at ff, 85 C, 1.62 V against its 27.2 uV limit. The loop gave 0.542 at ff, 85 C, 1.62 V, with 56.9 uA of supply current.

Mismatch at the extremes (`make mismatch` on commit 913f5d0, with the second chopper between the OTA's stages and the model calibrated on the walk, `doc/mismatch.md`) gave a loop density of 0.500 at ss_cold and 0.542 at ff_hot in each of three samples, none crossing the 0.44 to 0.56 rows, and a model SNDR, worst of the row's sweep, of 85.56 to 85.99 dB at ss_cold and 84.79 to 85.12 dB at ff_hot over four samples, with a measured leak of -5.5e-5 to 2.0e-4 and -5.1e-5 to 3.5e-4 a frame. The comparator's offset stayed within -5.2 to 3.7 mV at 3 sigma of eight samples, the bias started within 4.70 us, and the OTA's offset with the choppers held still was 0.64 mV sigma at every corner, which the chopper moves to 30 kHz. The residual baseline after trim of those model samples was 1.986 to 2.027% at ss_cold, one of four above the 2% row; no row holds it with mismatch at the extremes yet, and the trim margin is the next piece of work. The crossings were not rerun with the dither or the moved chopper.

## Tools and tests

The project needs the `signoff` sign-off command, ngspice 45 with its d_cosim co-simulation of Icarus Verilog, Icarus Verilog 13, Yosys with read_slang, the OpenROAD flow scripts (at `$FLOW_HOME`) with OpenROAD and OpenSTA, Magic and netgen, KLayout's Python module (in `$PYTHON_EXE`), and Python 3 with pytest, numpy and matplotlib. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | the whole converter at tt, 48 decisions at 0.15 pF, printing the density |
| `make test` | builds the RTL and the OTA layout, then runs `signoff run` on `signoff/padchop.toml` with the unit tests and `signoff run` on `signoff/ota.toml` beside it, and prints their logs when they end; it fails if any of the three fails |
| `make layout` | the OTA core's GDS under `build/layout/` |
| `make logic` | the sequencer's self-checking testbench in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd, under `build/flow/` |
| `make crossings` | outside CI: each block's shortest bench at the corner crossings and the loop at ff, 85 C, 1.62 V, tabled in `build/crossings/crossings.md` |
| `make mismatch` | outside CI: loop density, the model's SNDR sweep, comparator offset, bias start-up and OTA offset with mismatch at ss_cold and ff_hot, tabled in `build/mismatch/mismatch.md` |
| `make transfer` | outside CI: the whole converter at tt at dC of 0, 0.05, 0.1, 0.2, 0.25 and 0.3 pF, under `build/transfer/` |
| `make sweep` | outside CI: the denser SNDR sweep (3456 cases a corner) from the model parameters that the last `signoff run signoff/padchop.toml` saved |
| `make plots` | the datasheet's curves in `doc/` from the last `signoff run signoff/padchop.toml` and `make transfer` |

The loop bench (`benches/loop.py`) sizes the bench sensor at each corner from the kit's MIM parameters, so the sensor keeps its stated capacitance while the on-chip capacitors move. It then searches the trim code in AC runs in the reset state, picks the nearest code over all 128, and runs the transient with the sequencer in d_cosim. At each corner it also clocks the model's calibration frames in the session of its search and compares the model's 48 decisions with the transistors'.

The model of errors and noise (`benches/frame_loop.py`, `benches/model_figures.py`, run by `benches/model.py`) steps the loop frame by frame with parameters measured at its own corner and sample. Its calibration clocks the whole converter from the board through a walk of 38 frames, which takes OP - ON to ±50 and ±100 mV from both sides with turns at ±150 mV and holds the plates at each state, and a fit of the held frames gives the leak of each chop phase, the memory of the two frames before and the tail of the summing nodes' common mode. The loop bench and the frame-transfer bench calibrate their models with the same walk. Its equations, parameters and figures are in `doc/model.md`.

The frame-transfer bench (`benches/frame_transfer.py`) clocks the whole converter from the board with FB set by an ideal first-order loop, fits the frame step of each FB level against dC in steady state, gives the share row from it, and steps the frame model with the measured branches for a noiseless SNDR (`doc/model.md`).

The flow bench (`benches/flow.sh`) runs the stock OpenROAD flow on the sequencer with the configuration in `flow/`, then times the routed netlist in OpenSTA at the slow and the fast corner, one corner a session, with a 5% derate.
