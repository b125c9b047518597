# Design notes

Failures met while designing padchop, each with its cause and its fix. Figures come from the schematic unless a note says otherwise.

## Converter and benches

**Trim unit too small for a fixed sensor.** With the bench sensor held at its stated value, a 5.5 pF baseline against the 4.5 pF CR needs 1.0 pF of trim at cap low, where 127 units of 1.95 um give only 0.91 pF. The unit is now 2.065 um, which gives 8.0 fF at cap low (1.016 pF for 127 units) and 11.9 fF at cap high, where half a unit is 1.98% of full scale. The window for a square unit that meets both ends is only 2.051 to 2.075 um, so the residual at cap high has almost no margin.

**Density at the cap corners.** The on-chip CREF moves by about -12% and +13% at cap low and cap high while the sensor does not, so the density at 0.15 pF leaves 0.5. With CO and CHR of two and four trim units it reaches 0.556 at cap low, and one count in 48 decisions (0.021) then crosses the 0.56 limit. CO and CHR are 0.3 and 0.6 pF plates of the same 12.1 um size as CREF, which brings the ideal density to 0.523 at cap low and 0.480 at cap high, at the cost of using densities 0.33 to 0.67 for the span.

**A parameter named dc.** A bench parameter called `dc` was substituted into every `dc` keyword of the source lines. It is now `delta_c`.

**d_cosim runs one analysis a session.** A second analysis in the same ngspice session found a co-simulator with no ports, and every output stayed at zero. d_cosim also has no operating point of its own, so its outputs sat at zero during the AC runs of the trim search, RSTI was low and the sense node floated (CB read 1e-21 F). Worse, one mismatch sample hung for good in the restart of the co-simulator between two AC runs. The search therefore runs in a session of its own, on the same netlist with the sequencer's reset state held by board sources, and the transient runs in a second session with the sequencer in d_cosim. Both decks add their logic after every device that draws mismatch, and the transient session compares five capacitances across the circuit with the search session's before it starts, so a different sample fails the run.

**Lower-cased co-simulation path.** ngspice lowers the case of the netlist, the string of d_cosim's sim_args too, so in a clone under a folder with capitals the co-simulator found no program, ran with no ports, and the loop bench saw no decision. The compiled sequencer is named relative to the run folder, and the bench fails on ngspice's "unable to open" and port-count warnings.

**Meter sign.** The AC meters sit between a pin and its plate, so the plate moves by -1 V, and the first search read CB as -5 pF. The drive of a meter is now taken as -1 V.

**Icarus misreports `$isunknown`.** Icarus 13 returned 1 from `$isunknown` on known vectors, so the reset test counted every output as unknown. The testbench uses a reduction XOR compared with `'bx` instead.

**Power-up reset without an edge.** With rst_n low from time zero the asynchronous reset had no edge, so the outputs were unknown until the first clock. The testbench starts rst_n unknown and drives it low after 1 ns, as a reset at power-up does.

**Operating point unreliable for the sequencing deck.** With the summing and sense nodes floating, the operating point fell back to a transient one and gave false VREF currents. The sequencing deck steps VDD in a transient instead and reads settled averages.

**A stop condition that stays armed.** After `stop when` paused the overload transient, `resume` stopped again at the next step. The bench deletes the stop with `delete all` before it resumes.

**Overload wind-up.** Code 0 on a 5.5 pF baseline piles up excess charge for 16 decisions, and once the searched code is set the integrator unwinds it one feedback step a frame, so the next 48 decisions gave 0.708 at tt (`overload`). Nothing in the converter sees the code change, so the trim procedure asserts rst_n after a write, and with that pulse the next 48 decisions give 0.500 (`overload_reset`).

**Overload restart alone.** A restart after a run of eight equal decisions clears the integrator only while the wrong code is still set. A wrong code that ends a few frames after a restart leaves up to eight frames of excess charge, which unwinds as extra ones after the code is right (0.5625 over 48 decisions at tt in a frame model of 3 frames of code 0 on a 5.5 pF baseline). The sequencer also reads the trim code through a synchroniser and restarts the integrator at the next frame boundary whenever the code changes.

**Comparator stand-in with a run of eight.** The sequencer testbench's comparator stand-in is an 8-bit maximal-length LFSR, whose sequence holds a run of eight equal bits once every 255 frames. That run tripped the overload restart in the middle of the clock-by-clock timing run. The stand-in now flips the eighth equal decision, and the restart is tested by its own directed runs.

## Model

**Idle tones behind one sample.** The SNDR row was one seed, one tone and three baselines. Swept over residuals across a whole trim step, four tones and four seeds, the undithered loop's worst case was 83.2 dB at tt against a mean of 87.2 dB, with the worst cases at residuals within a fraction of a femtofarad of zero, where CO / (CREF + CHR) = 1/3 parks the sine's lower peak on an idle tone. Three dither plates stepped by the sequencer's LFSR, moving only while SNS sits on SP, lift the worst case by about 2 dB at the same mean. In the frame model at tt, 300 fF of span gave a worst case 0.1 to 0.4 dB lower than 200 fF, and second-order-shaped dither (plates that carry d(n) - 2 d(n-1) + d(n-2)) lowered both the worst case and the mean, by 0.6 to 3 dB from 300 to 900 fF.

**VREF term counted twice.** The first VREF term of the model took each of the four samples of a frame as a full plate charge at the input, where a charge on one summing node is half of it, and read 4 times the variance (34 uV then cost 4.7 dB instead of about 1.2 dB). Each sample is (C_plates / 2) v / (2 VREF) at the input, which a unit test now holds.

**Integrator read after the chop swap.** The first calibration frames read OP - ON late in clock 1, and the step of a frame came out at 30 mV for 0.45 pF of plate capacitance at tt, 40% short of the 50 mV that the strobe sees. After the chop swap the integrator reads low by about 40% of its state until SNS closes onto a summing node, and the charge is all there again by the end of the first transfer. The model bench reads OP - ON in clock 15, after both transfers, where the comparator reads it.

**Meter on CP.** The meter added to the bench's CP had its positive node on the plate, against the orientation of the other meters, so CP read -1 pF and C_SNS 11.1 pF instead of 13.1 pF. The model's SNDR at tt read about 1 dB high with it. The meter now drives the plate by -1 V like the others.

**Timestep at a phase edge.** In one mismatch sample at tt the calibration transient stopped at P1's closing edge with a timestep too small at the EXR meter, where the sequencer in d_cosim had never stopped. The calibration frames are integrated with gear, which took 68 s for that sample, and the ngspice session now fails on a timestep message at once instead of at the first missing measurement.

**Frame steps that remember the decision before.** The first fit of the steady-state frame steps (frame_transfer bench, tt, schematic with the extracted OTA) took each step as a quadratic in dC for each FB level plus a chop ripple, and left 132 uV rms of residual, with the two branch slopes 1.3% apart. Two effects were missing. A frame after one with FB low steps 0.47 mV more than one after FB high, a memory of the previous decision of 0.46% of the feedback step, which only moves a little of the feedback charge into the next frame and so is linear. And the frame in which dC changes steps about 40 uV short, carrying part of the change into the next frame, which a signal at a few hertz never does. The fit now has a term for the decision before and leaves out the frames in which dC changes, and its residual is 1.9 uV rms (17 aF of input), with the same figures at reltol 1e-5 and a 20 ns step limit within 0.5 uV. At reltol 1e-3 the steps scattered by about 3 uV, so the bench runs at 1e-4. With the values of dC in rising order a slow drift over the run could read as curvature, and the transfer's deviation from a straight line read 15.3 aF at tt; with the values mixed (0.15, 0, 0.3, 0.075, 0.225 pF), twelve frames before the first read and terms for the chop ripple's change with FB and for the leak, it read 3.1 aF, with a residual of 2.4 to 4.3 uV (24 to 34 aF) over the corners. That is still more than the 10 aF that the SNDR row hangs on, so the item stays open.

**A planted fault that stopped the bench instead of failing its row.** With transfer_share in the frame-transfer bench, the reset_gates_swapped fault made the trim search's range check stop the run (CB read 4.97 pF and CR 2.43 pF in the broken reset state), so the row had no value and the fault check counted it as an error, not a catch (the first `.ci/run` on commit 65db9db). A first repair read the sensor without the range check and went on, but at ss_cold the broken reset state then gave a negative trim weight and the code search stopped instead (the second `.ci/run`, on commit 2c4ce06). Now, where the reset-state AC runs cannot be read, the bench clocks the warm-up frames and one block more with FB alternating and takes the feedback plates' capacitance from their instances; in either case, after the warm-up frames, where FB-low frames do not step OP - ON up and FB-high frames down by at least a tenth of the feedback charge, it prints that share as transfer_share and takes no other figure. The patched copy reads -0.0003, -0.0010 and -0.0002 at tt, ss_cold and ff_hot.

**Leak read from one-sided holds and a drift.** The first leak bench moved OP - ON up to a state and held the plates there, so every positive state was reached from below and every negative one from above. The summing nodes' common mode that a plate frame leaves decays by about 19% a frame through the tie, and each transfer turns part of it into a differential step, so a held frame after a run of steps in one direction steps on by a few tens of microvolts in the same direction, and that tail read as a leak with the sign of the state. The calibration now walks OP - ON through ±50 and ±100 mV from both sides and fits the tail with the decay that the measured capacitances give. The walk's held frames also drift slowly after the reset (the injection of a frame moves by 0.1 mV over the walk at ff_hot), and since the walk goes up, down and up again in time, the drift read as a leak too: without it the fit gave -6e-5 at tt and -3.6e-4 at ff_hot, and moved by 2e-4 between walks with two and three held frames. A quadratic drift of the injection in time took the residual from 4.1 to 0.4 uV at tt and from 16.3 to 2.6 uV at ff_hot, and the two walks then agreed within 6e-5 with the same decay.

## Sequencer flow

**Reset removal before repair.** Before repair the removal checks from rst_n to the counter failed by up to 0.9 ns. The repair after the clock tree, with a hold margin of 0.1 ns, put in three hold buffers, and both corners then end with about 0.11 ns of hold slack (the flow's own extraction).

## Bias

**Supply sensitivity.** Plain mirrors of L = 2 um moved the outputs 9% over 1.62 to 1.98 V, and L = 8 um only halved that. The outputs are cascoded, with the cascode gate lifted about 0.2 V above the mirror gate by res_high_po units. They now move 0.5% over the supply range.

**Slow self-cascode.** Self-cascode outputs with wide top devices put about 20 pF on the gate line and started far too slowly. Small cascode devices with the resistor level shift replaced them.

**Width ratio in one instance.** A W = 12 um device against W = 4 um gave a ratio of 3.28, because the kit's model bins depend on width. Every ratio is made of repeated identical units.

**Start-up current.** An inverter-style start-up with an always-on long pull-up drew about 80 nA. The start-up node is now pulled up by a small mirror copy and pulled down only in the zero-current state, and the path then carries a few pA.

**Stuck zero state.** A pull-down on the start-up node that relied on leakage left the zero state for more than 60 us. It is now driven from the mirror gate, which also made its hold capacitor unnecessary.

**Slow start at ss_cold.** Cascodes of 4/4 um put about 2 pF on the cascode gate behind the 0.6 Mohm shift resistor, and ss_cold took 8.8 us to start. Cascodes of 2/1 um bring it to 4.7 us.

**Ringing in the bench.** Trapezoidal integration rang on the ammeter currents, and the settled reading alternated by 0.5%. The start-up deck uses Gear integration.

**Bias pin voltage.** A pfet_01v8 diode of 4/2 um at 1 uA puts each IB pin 1.12 to 1.18 V below VDD, so at ss_cold with 1.62 V the bias outputs see only 0.44 V. They stay saturated down to about 0.25 V.

## Comparator

**Regeneration stepped over.** At the default reltol of 1e-3 ngspice stepped over the latch's regeneration and decided wrongly even at 20 mV. Every simulation runs at reltol = 1e-4.

**State-dependent load.** A 0.5 mV input repeated the previous decision, because the set-reset NAND inputs loaded the latch outputs by a capacitance that depended on the stored state. Two inverters on each latch output make both sides look alike during reset.

**Offset.** The first lvt preamplifier pair (10/1 um) and small latch devices gave 2.85 mV sigma. The pair is 20/2 um and the latch pairs 4/0.5 and 2/0.3 um, which gives 1.3 mV sigma over eight samples at tt.

**Kickback.** With the larger latch the kickback reached 2.8 mV, because the latch pulls its input gates down about 0.2 V when it fires and the preamplifier's drain overlap passes the step back to its inputs. 100 fF on each preamplifier output bring it to 0.5 mV, almost all common mode.

**Bench lost under mismatch.** A crossing measure found nothing where an offset above the 0.5 mV test input kept Q still. Each small strobe now follows a preset of the opposite answer, and the delay is measured only where Q moved.

## OTA and integrator

**Second stable state.** At ss_cold the OTA found an operating point with both outputs at VDD and 3.8 uA. The inputs follow the outputs through the reset switches, the pair and the loads turn off, and nothing lifts the first stage. Two pfets from the tail to the first-stage outputs, gated by the bias line, stay off in normal operation and carry the tail current into the first stage once the input common mode leaves the pair's range.

**Compatibility mode.** Plain ngspice gave mirror currents about 10% lower than the sign-off runs, which use `ngbehavior=hsa` and read `nf` differently. Runs by hand use the same start-up file.

**Stray figures.** `meas` prints "name = value" lines, which the sign-off tool reads as figures. The benches send those to /dev/null and echo only their figures.

**Phase wrap in the common-mode loop.** The common-mode margin read 444 degrees at ff_hot with SNS on SP, because the VCM-driven loop gain is negative at DC (the CMFB pair's common-mode rejection limits it) and the continuous phase started at 180 degrees. The bench reads the plain phase at crossover, and a margin above 180 degrees counts as negative.

**Load flicker.** First-stage loads of W/L = 1/2 had 0.6 times the pair's gm, and their flicker dominated at 100 kHz. They are now W/L = 1/8 with L = 16 um.

**Settling tail.** A 0.5 pF bypass across the common-mode sense resistors left a slow pole-zero pair in the CMFB loop, and the unequal summing-node loads turned it into a differential error of 1.6e-4 (tt) and 2.4e-4 (ss_cold) after four clocks. A 2 pF bypass gives 2.9e-5 and 6.7e-5.

**Gain at ff_hot.** The second-stage nfet at L = 1 um with 2 Mohm sense resistors gave 78 dB. At 60/3 um with 4 Mohm it gives 81.5 dB.

**Bench bias of the summing nodes.** 10 Gohm across each CINT let junction leakage move the summing nodes by 14 mV at tt and more at 85 C. The loop-gain bench uses 100 Mohm.

**Sense-node noise counted twice.** SNS took the single-ended voltage of one summing node at the end of each transfer, common mode included, and carried it to the other summing node, so each sample counted twice. With the OTA fed by the bias block, `.noise` of v(SNS) with SNS on SP (30 kHz to 1 GHz, schematic, an estimate) gave 80 uV at tt, most of it from the bias block's noise through the OTA's mirrors, then the CMFB diode load and tail, and the second stage. SNS is now tied to VCM whenever no transfer is requested, so each sample counts once. The OTA and the integrator were then changed in the steps below, each measured with `signoff sim signoff/padchop.toml ota_noise` on the schematic (an estimate). The figures of steps 0 to 4 integrate the spectrum from 30 kHz to 1 GHz, and that of step 5 is the bench's weighted figure.

| Step | Change | tt | ff_hot |
|---|---|---|---|
| 0 | as built, OTA fed by the bias block | 80.2 uV | |
| 1 | 1 Mohm, 1 pF filter on the mirror gates, CMFB amplifier at 8 uA | 50.8 uV | |
| 2 | Miller capacitor 21 pF a side, filter 2 Mohm and 2 pF | 40.1 uV | 50.0 uV |
| 3 | Miller capacitor 31.5 pF a side | 36.5 uV | 45.2 uV |
| 4 | 15 pF from each summing node to VCM, sense bypass 8 pF | 24.7 uV | 29.3 uV |
| 5 | anchors 34 pF, nulling resistor 10.4 kohm | | 26.4 uV (weighted) |

Three other tries moved the figure little and were dropped: 4 and 8 pF of load on each output (47.3 uV at ff_hot after step 3), the CMFB amplifier at 16 uA (47.5 uV, 10 uA more), and a 40 kohm resistor in series with SNS (36.7 uV at tt). After step 3 most of the noise was common mode below the CMFB bandwidth and second-stage noise above the loop's crossover, both coupled onto the floating summing node through CINT. The anchors hold that node, and what remains at ff_hot is a third the transfer switch's own kT/C.

**Reset-state margin with the anchors.** In reset the anchors hang on the OTA outputs through the reset switches, and the margin fell to 54 deg with 25 pF anchors at ff_hot. Smaller reset switches made it worse (58.6 deg), larger ones helped a little (64.7 deg). Doubling the nulling resistor to 10.4 kohm moves the zero onto the output pole and gives 68 to 82 deg over the corners with 34 pF.

**Filter short that never conducted.** The first short across the mirror-gate filter was a minimum pfet gated low in reset. Its source sits at IB, 1.1 V below VDD, so it never turned on at ss_cold and tt, and the OTA current was still 1.7% low when the reset ended at ss_cold (`ota_start`). It is now an nfet gated by the second reset inverter, and the current settles within 1% in 12.4 us at ss_cold.

**Leak from the output chopper.** With the output chopper after the second stage, every chop swap flipped the core's outputs against OP and ON, so the second stage and its 31.5 pF of Miller capacitance a side had to slew by twice the integrator state each frame. At ss_cold with OP - ON at +147 mV, OP - ON read 46 mV at the end of clock 1, the summing nodes had taken a 42 mV differential kick through CINT, and SP - SN was still 0.81 mV when P2 opened at the end of clock 7, against 7 uV at a state of zero (waveforms of a held-plate run, extracted OTA). At ff_hot the summing nodes were still 10 mV apart when P2 closed and 27 uV apart when it opened. The sense node carried that state-dependent error to VCM at each opening. The model bench's calibration walk read it as a leak of 1.21e-3 and 1.10e-3 a frame in chop phases 0 and 1 at ss_cold, 4.6e-4 and 2.6e-4 at tt and 3.7e-4 and 1.3e-4 at ff_hot, against 3.5e-5 to 5.1e-5 from the small-signal formula C_SNS / (A CINT), and with it the model's worst case fell to 82.09 dB at ss_cold. The second chopper now sits between the two stages, inside the Miller loop, so only the first stage's output of a few millivolts changes sign at a swap. The leak is then 8.0e-5 at tt, 9.7e-5 at ss_cold and 1.9e-4 at ff_hot, alike in both chop phases, and the worst case 85.67, 85.92 and 85.02 dB (`signoff sim signoff/padchop.toml model` at each corner on commits 5c834f1 and 913f5d0, with the benches of 913f5d0).

## Excitation

**Mid-rail switches at ss_cold.** A plain pfet does not conduct at 0.75 V from a 1.62 V supply at -20 C, which left the sense-node switches, the reset switch of SNS and the keepers on their nfets alone. They are lvt transmission gates (L = 0.35 um for the pfet, the kit's shortest lvt pfet).

**Charge left on the floating common mode.** The transfer bench with CINT of 5 pF integrated 0.454 of the plate charge in a half frame (tt, schematic), close to the 2 CINT / (2 CINT + C_SNS) = 0.44 of the second review. CINT of 25 pF raises it to 0.818.

**Sense node left floating in reset.** With the SNS reset switch held open, the sense node sat 587 mV above VCM at the end of the integrator reset when it started at VDD, and 134 mV below when it started at VSS (reset_sense bench, tt, schematic). With the switch it sits at VCM to within the bench's resolution.

**Keepers under leakage.** With 1 nA drawn from each summing node, the summing-node common mode ended 8.2 mV below VCM after 48 decisions with the keepers, and 26.8 mV below without them, still falling (loop_leak bench, tt, schematic). Once SNS was tied to VCM between transfers, the tie pulled the common mode back at every transfer, and the keepers were removed because their own kT/C added about 0.9 aF to the in-band noise. With the tie alone the common mode ends 1.2 mV from VCM at ff_hot with the same leakage.

**Plate drivers conducting through at low VDD.** The plate drivers on VREF took their gates straight from the VDD domain, so once VDD fell below about 1.2 V with VREF held, both devices of a driver conducted (42 uA at 0.8 V at tt, 169 uA at ff_hot, `vref_sequence`). Each driver pair now takes its gate from a latch-type level shifter on VREF, which also holds its state once VDD is gone. The worst VREF current is 0.01 uA at tt and 0.41 uA at ff_hot.

**VREF fed VDD through the trim wells.** The trim pass pfets had their n-wells on VDD and their diffusion at VREF, so the junctions conducted once VDD dropped (430 uA from VREF at VDD = 0 at tt). Gated from the VDD domain, a pass pfet also conducted into the grounded plate of a cleared bit at 0.8 V (38 uA). The wells are on VREF, the gates come from a latching level shifter on VREF, and the pass pfet is hvt, because a regular one leaked 0.17 uA from VREF at ff_hot with no gate drive. The shifters cannot flip with VDD at 0.8 V at ss_cold, so the trim code must not change while VDD is low.

**VCM fed VDD at VDD = 0.** The n-wells of the mid-rail transmission gates sit on VDD, so with VDD at 0 V and VCM held, VCM feeds VDD through them (13 uA at tt, 34 uA at ff_hot, `vref_sequence`). Moving those wells would change every mid-rail switch and the drawn core, so the README asks that VCM never be present without VDD, and the item stays on the pending list.

## Layout

**n-well spacing between groups.** Groups stacked 1.6 um apart left differently tied n-wells 1.0 um apart, under the 1.27 um rule (both KLayout's deck and Magic). The gap between groups is 2 um.

**Contacts at the ring corners.** Contact arrays overlapped at the corners of the tap rings, and a 0.4 um tap left only 0.115 um around each contact against 0.12 um. The ring sides are split at the corners and the ring is 0.45 um wide.

**Via3 outside metal 4.** The top-plate landing of a MIM unit had its via3 outside the 0.8 um metal 4 strap. A metal 4 pad covers the landing.

**Latch-up spacing in the pair.** In the four-row input pair, p-diffusion sat more than 15 um from an n-tap (Magic's LU.3). Tap straps run between the rows.

**Mirror order.** LVS found `xmloadp` at W = 16 um against 40 um, because the generator of the interleaved mirror sequence swapped the P and N units on one half. It now builds a half, a centre and the mirrored half.

**Margin with the parasitics.** With the nulling resistors at 5.2 kohm, the extracted margin was 60.1 deg against 65.1 deg on the schematic. The extraction shows 0.39 pF from each output to VSS, mostly MIM bottom plates, and 0.36 pF from `cmsense` to each output. With 10.4 kohm the extracted core and the schematic agree within 0.1 deg (68.3 deg at ss_cold).
