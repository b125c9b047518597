Design review
=============

The plan was reviewed before design work, and again later against the specification. Each finding below was worked as a concrete case. The table gives the case, its severity, the fix in the design and the bench or run that covers it. Rows marked *model* are covered by the model bench's rows (sndr, sndr_mismatch, baseline_trimmed and baseline_trimmed_mismatch at every corner or with mismatch) and by the loop bench's density_agreement.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A full-span sine asks for more than one reference charge a frame, because CREF equalled the span and the trim leaves up to half a unit. The integrator clips.
     - high
     - Headroom capacitors CO (with the sensor plate) and CHR (with CREF under FB). The density is (dC + CO) / (CREF + CHR), which is 0.5 at 0.15 pF.
     - ``loop`` (density at 0.15 pF), *model* (sndr)
   * - 2
     - The chop swap and the opening of P1 fell on one clock edge. An output swap with SNS still connected returns a charge proportional to the integrator state.
     - high
     - A whole clock separates the chop swap from both transfers (P1 opens after clock 14, CHOP moves in clock 0, P2 closes in clock 2).
     - ``logic`` (asserted gaps), ``loop``
   * - 3
     - An 8 fF unit shrinks 19% at cap low, and 127 of them no longer span the baseline. A code found at one corner and reused at another leaves up to 15% of full scale.
     - high
     - Larger unit, and every bench searches its own code at its own corner and mismatch sample. The unit was raised again by the second review (case 2 below).
     - ``loop``, ``trim_span``, *model* (baseline_trimmed)
   * - 4
     - The input common mode floats, so the differential feedback factor is 0.6 to 1.0, not 0.2. An OTA compensated for 0.2 keeps 15 degrees in reset.
     - medium
     - The OTA is compensated for a feedback factor of 1 with a nulling resistor in series with each Miller capacitor. The sequencer holds P1 and P2 open during reset.
     - ``ota_ac`` (worst of three states), ``logic``
   * - 5
     - After reset the summing nodes, the sense node and the OTA gates float in common mode, and junction leakage walks them out of the input range in about an hour.
     - high
     - Keeper capacitors switched between VCM and the summing nodes while SNS floats. They move only common-mode charge.
     - ``loop_leak`` (summing-node common mode with 1 nA drawn from each node)
   * - 6
     - The integrator leak and the 12.6 pF sense node leave about 82.7 dB of SNDR at ff_hot with an OTA that just meets 70 dB.
     - high
     - The OTA is designed for 76 dB at every corner, CINT is raised (to 25 pF after the second review), and the model takes gain, noise and offset from each corner.
     - ``ota_ac`` (gain_db at every corner), *model* (sndr)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The input common mode floats, so a plate charge Q also lifts both summing nodes. With CINT of 5 pF only 2 CINT / (2 CINT + C_SNS) = 0.44 of Q is integrated in a half frame, and the input-referred kT/C noise rises by 1 / sqrt(0.44).
     - high
     - CINT is 25 pF a side. The transfer bench measures a share of 0.818 at tt (0.454 with 5 pF). The model's calibration frames measure the step of a whole frame on the transistors, so the share enters its charge equation as measured.
     - ``frame_transfer`` (transfer_share, the share in steady state; the half-frame bench that measured 0.818 was replaced by it), *model*
   * - 2
     - The bench sensor was made of kit capacitors that shrink with the on-chip ones, which hid a short trim range and loop overload at cap low. A real 5.5 pF baseline against a 4.5 pF CR needs 1.0 pF of trim there.
     - high
     - The bench sensor is sized at every corner from the kit's MIM parameters, so it holds its stated value. The trim unit is 2.065 um (8.0 fF at cap low, so 127 units span 1.016 pF, and 11.9 fF at cap high, where half a unit is 1.98% of full scale). CO and CHR are 0.3 and 0.6 pF plates, so the span maps to densities of 0.33 to 0.67 at tt and 0.15 pF gives 0.52 at cap low and 0.48 at cap high.
     - ``trim_span``, ``loop`` at every corner, *model* (baseline_trimmed)
   * - 3
     - While rst_n is low, P1 and P2 are open and nothing defines the sense node. Leakage takes it to a rail, and the first P2 then dumps about nine reference charges into the integrator.
     - high
     - A switch in the excitation block ties SNS to VCM while RSTI is asserted. The sequencer asserts RSTI for as long as rst_n is low and for two frames after.
     - ``reset_sense`` (SNS against VCM at the end of reset, from either rail)

Review of the first working circuit
-----------------------------------

One reviewer read the specification, the plan and the circuit as built, worked cases by hand and ran a few single-corner benches on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 7
     - SNS samples the single-ended voltage of the summing node it sits on, common mode included, and carried it to the other summing node, so each sample counted twice. ``.noise`` gave 58 uV at tt and 71 uV at ff_hot, about 76 dB of SNDR.
     - high
     - SNS is tied to VCM between transfers, the OTA's mirror gates are filtered, the CMFB runs at 8 uA, the Miller capacitors are 31.5 pF a side, and the summing nodes are anchored to VCM by 34 pF (reviewed below).
     - ``ota_noise`` (sense_noise row at every corner), the noise budget, *model* (sndr)
   * - 8
     - The density rows hold 0.04 of density, 36 fF of input or 12% of the span, so they no longer catch a gain error of a few percent.
     - medium
     - Stated beside the results. The model's agreement row and the transfer curve carry the accuracy.
     - *model* (density_agreement)
   * - 9
     - netgen read the parameterised switch of the OTA at its default pfet width, so a layout drawn as simulated would fail LVS.
     - medium
     - The switches are the fixed subcircuits ``ota_switch_in`` and ``ota_switch_out``.
     - LVS of the OTA core in ``signoff/ota.toml``
   * - 10
     - The trim pass pfets had their n-well on VDD and their diffusion at VREF, so VREF fed VDD through the wells (40 uA at VDD = 0.8 V, 0.5 mA at VDD = 0).
     - medium
     - The pass pfets sit in the VREF domain.
     - ``vref_sequence`` (VREF current while VDD steps down)
   * - 11
     - ota_ac ran the OTA at an ideal 1 uA at every corner, while the bias block gives 0.785 uA at ss_cold and 1.33 uA at ff_hot.
     - low
     - The OTA benches are fed by the bias block.
     - ``ota_ac``, ``ota_noise`` and ``ota_start`` at every corner
   * - 12
     - Trim code 0 on a 5.5 pF baseline saturates the loop at density 1. Recovery once the code is right had not been tried.
     - medium
     - A case that starts overloaded and then sets the searched code.
     - ``overload`` (density over the next 48 decisions)

Review of the sense-node tie
----------------------------

A fresh reviewer read only the specification and the changed plan (SNS tied to VCM whenever no transfer is requested, with break-before-make in the excitation block, and an RC filter on the OTA's mirror gates). It ran its own operating-point and charge-model decks. It found no fault in the break-before-make logic (request edges, RSTI asserted during a transfer, the first transfer after reset), the tie's headroom at ss_cold, its charge injection, the charge dumped into VCM, or the density, which stayed 24 of 48 in 297 runs of a charge model with and without the tie.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A sample taken when a transfer opens shifts the summing-node common mode, and the next transfer turns part of it into differential charge. It weighs 0.633 of the signal gain, not 0.5. Four kT C_SNS samples are taken a frame, two of them inside the ``.noise`` figure.
     - medium
     - The budget takes the weights from a charge model of the tie scheme (``benches/noise_budget.py``), 0.559 with the anchors, and counts the tie's two samples apart from the sense-node figure.
     - ``tests/test_noise_budget.py``, the noise budget, *model* (sndr)
   * - 14
     - The CMFB sense network put kT/(4 pF) on the output common mode with a 20 kHz corner. SNS takes its two samples of a frame seven clocks apart, so this noise is differenced, not cancelled, and a cut at 30 kHz left part of it out.
     - medium
     - The sense resistors are bypassed by 8 pF a side. ``ota_noise`` weights the spectrum by 2 sin^2(pi f 7 Tclk) from 1 Hz instead of cutting it at 30 kHz.
     - ``ota_noise`` (sense_noise row)
   * - 15
     - A filter on the mirror gates with a time constant of tens of microseconds leaves the OTA unbiased through the reset and the first decisions.
     - high
     - The filter is shorted while RSTI is asserted, by an nfet (see 16).
     - ``ota_start`` (OTA current within 1% before the reset ends, every corner)

Review of the summing-node anchors
----------------------------------

A second fresh reviewer read only the specification and the plan with the tie, anchor capacitors of 15 pF from each summing node to VCM, and the quieter OTA. It ran operating-point decks, a charge model and an ideal first-order loop. It found no fault in the headroom (the common-mode rise per transfer is at most 9.2 mV, and code 0 on a 5.5 pF baseline rails the outputs after 15 to 27 frames as before), the density (24 of 48 for every start state it tried), the keepers' job, which the tie now does, the CMFB sense network with the 8 pF bypass, or the VCM loading, which is linear in the plate charge. The anchors were raised to 34 pF afterwards, which moves the same terms further in the same direction.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The minimum pfet meant to short the mirror-gate filter in reset has its source at the gates, 1.1 V below VDD, and measures about 1 Gohm at ss_cold. The gates still settle with 8 us and reach 1% of the final current only about 57 us after the bias starts.
     - medium
     - An nfet gated by RSTI. Without the fix, ``ota_start`` measured the OTA current still 1.7% low when the reset ended at ss_cold.
     - ``ota_start`` at every corner
   * - 17
     - The budget had no term for VCM, which the anchors now pass to the openings with a weight of 0.19 above the CMFB bandwidth, and none for the keepers' kT/C (about 0.9 aF).
     - medium
     - The keepers are removed, because the tie pulls the summing-node common mode to VCM at every transfer. VCM must be a quiet reference: less than 6 uV rms of sampled noise at 85 C keeps its term under 1 aF, which is stated as an operating condition.
     - ``loop_leak`` (summing-node common mode with 1 nA drawn from each node), the operating conditions in the README
   * - 18
     - The slower differential loop leaves 1.4% of the step at the opening of a transfer at ss (the plan asked for 1e-4), and the charge model's weights assume full settling.
     - low
     - The residual is linear in the plate charge, so it scales the sensor and reference charge alike. The half-frame bench printed it until the steady-state frame-transfer bench replaced it, and the model's calibration frames measure the step of a whole frame, residual included.
     - ``frame_transfer`` (branch slopes and curvature, which hold any residual that is not linear), *model*

Review of the built converter
-----------------------------

After the model, the sequencer's flow, the drawn OTA core and the datasheet were in place, two fresh reviewers read the whole design, one as a design-review board and one auditing the model of errors and noise. Both ran short benches and the model's own code. The rows below are theirs that the SNDR row and the loop bear on. Their findings on the trim margin and on VREF sequencing are held with the trim array and excitation layout.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The SNDR row was one noise seed, one tone and three baselines of a tonal first-order loop. CO / (CREF + CHR) is exactly 1/3, so a well-trimmed part parks the sine's lower peak on the density-1/3 tone. Over 13 residuals across a trim step, four tones and two seeds the model's worst case was 84.8 dB at ss_cold and 84.9 dB at tt, and a finer sweep reached 83.3 dB.
     - high
     - The row is the worst of a sweep (residuals across a whole trim step at three baselines, four tones, four seeds), and the loop is dithered: three binary plates on SNS, stepped by the sequencer's LFSR only while SNS sits on SP, so each frame carries D(n) - D(n-1) and the comparator sees white dither of 200 fF (reviewed below).
     - *model* (sndr, sndr_mismatch, with the sweep's mean, worst case and its place, before and after the dither); ``loop`` (density rows and density_agreement with the dither)
   * - 20
     - The model stepped the loop with one gain k, checked linear to 1 fF, while a second harmonic of -84 dBc is 0.01 fF of transfer error. The two FB branches differ in slope by 0.4%, with a curvature in each that nearly cancels it.
     - high
     - A steady-state frame-transfer bench measures both branches at five values of dC after twelve frames from reset, and the model steps the loop with them and prints the transfer-limited SNDR without noise. Its fit resolves the transfer to 24 to 34 aF a frame, not the 10 aF that the row needs, so the item is open in ``signoff/pending`` (transfer_resolution).
     - ``frame_transfer`` at every corner (branch slopes and curvature, transfer_dev_af, and sndr_transfer_noiseless_db: the frame model at the bench's corner stepped with the measured branches, beside sndr_straight_noiseless_db with one straight step)
   * - 21
     - No term held the noise of VREF or VCM. About 6 pF of plates sample VREF four times a frame, and the tie and the summing nodes sample VCM.
     - medium
     - Both are sampled terms of the model, taken at the limits that the datasheet's operating conditions state (10 uV and 5 uV rms sampled), and the row is taken with both at those limits.
     - *model* (sndr, with sndr_quiet_references_db printed beside it)
   * - 22
     - The SNDR counted noise in 80 of the 88 bins of the band without scaling, so it read 0.4 dB high.
     - low
     - The bins that dc and the tone take are filled at the band's mean noise density.
     - ``tests/test_model_figures.py`` (filled bins), *model* (sndr)
   * - 23
     - The chopper's stretch row read one seed, and seeds 1 to 6 scatter from 11.8 to 18.3 dB at tt. Its explanation was wrong: the white floor is about 35% tie kT/C and 65% sampled OTA noise, and about 55% of the sense-node noise at tt is the summing nodes' common mode, which the two openings seven clocks apart do not cancel.
     - low
     - The row is the mean over six seeds, with the spread printed, and the explanation is corrected.
     - *model* (chop_gain_db)
   * - 24
     - The transfer-share row read the first frame after reset, which carries the summing nodes' common-mode offset (0.944 at ff_hot against about 0.90 ideal, 1.024 at one crossing).
     - low
     - The share is the difference of two plate charges in steady state.
     - ``frame_transfer`` (transfer_share)

Review of the dithered loop
---------------------------

A fresh reviewer read only the specification and the plan with the dither plates, the LFSR and the overload restart. It ran a frame model of the loop and sequencer with the same LFSR and restart, a charge model of the summing nodes with the tie, a primitivity check of the polynomial and AC runs of the dither plate at three corners, and worked headroom, stability and noise by hand. It found no false trip inside the span (longest run 3 at tt and ss_cold, 4 at ff_hot, with residuals of 2% of the span, a chopped offset ripple of 10% of full scale and noise, against a trip at 8), densities of 0.326 to 0.720 over the corners, no lock-up of the LFSR (x^23 + x^18 + 1 is primitive, and three steps a frame keep the period at 2^23 - 1 frames), an integrator swing of about 0.13 V differential in the span, and a feedback factor that moves from 0.347 to 0.345.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The overload restart alone leaves charge behind when a wrong code ends a few frames after a restart. Code 0 on a 5.5 pF baseline for 3 frames, then the searched code: the run is three ones at the change, the excess unwinds as five more ones, and the 48 decisions after the change read 0.5625 at tt and 0.5833 at ff_hot. Durations of 2, 12 or 22 frames never reach a run of 8. The bench's 16 frames happen to give 0.521.
     - medium
     - The sequencer also takes the trim code, through a two-flop synchroniser, and restarts the integrator at the next frame boundary whenever the code changes, dropping that frame's decision and without setting ``overload``. In the reviewer's model the worst case over durations of 0 to 40 frames then fell to that of a clean start (2.1% at tt, 4.2% at ff_hot).
     - ``logic`` (trim-change restart cases), ``overload`` (the code change without an rst_n pulse)
   * - 26
     - The dither's common-mode step is 4.6 mV, not 2.5 mV, because the single-ended charge divides over 2 CINT + 2 CK + C_SNS. The tie restores it by about 20% a frame, so a dither step is read 4.9% high in its own frame and the excess returns over the frames after.
     - low
     - The figure is corrected. The model takes each dither plate as half its measured capacitance, which is what the charge sums to, and the frame-to-frame tail is left out. The loop's agreement with the transistors carries it.
     - ``loop`` (density_agreement), ``loop`` (summing-node common mode)
   * - 27
     - The extra 0.4 pF on SNS costs about 0.17 dB, not 0.1 dB, because the sampled OTA noise scales with C_SNS squared.
     - low
     - The figure is corrected. The model takes C_SNS with the dither plates.
     - *model* (sndr)

Review of the dithered loop's model
-----------------------------------

A fresh reviewer read the dithered, self-restarting loop and its model against the specification and ran the project's model code on the parameters of a clean-clone CI run, and a whole-converter transient of its own with the plates held after three plate frames.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The frame-transfer bench's noiseless SNDR with the measured branches (84.5 dB at tt, 79.4 dB at ss_cold, 82.5 dB at ff_hot) evaluated the branch polynomials on the whole net plate capacitance, dither and noise included, although the branches were fitted with the dither held still, so a dither step of up to 200 fF took a decision-dependent gain and a square term that the loop does not shape. With the branches on the static input tt reads about 90.4 dB.
     - medium
     - The branches are evaluated on the static net plate capacitance alone (the sensor, the trim and the input), and the dither and the noise take the straight step. The bench prints the undithered figure beside the dithered one.
     - ``frame_transfer`` at every corner
   * - 29
     - The fit of single frame steps leaves 24 to 34 aF a frame, so its deviations from a straight line (3.1, 16.4 and 15.9 aF) cannot be told apart, while the 84 dB row hangs on the transfer at about 10 aF.
     - medium
     - Not built yet. The bench still fits single frame steps, so the transfer's shape at 10 aF stays open on the pending list, and the SNDR row is taken with one straight step.
     - ``frame_transfer`` (transfer_dev_af, fit_residual_af), the pending list
   * - 30
     - The model took the leak per frame from C_SNS / (A CINT) with the OTA's DC gain (3.5e-5 at ss_cold). Measured on the whole converter with the plates held after three plate frames, the leak was 1.0 to 1.3e-3 a frame at ss_cold, about 1.5e-4 at tt and about -1.5e-4 at ff_hot, and the first held frame carried 0.87% of the last plate frame's step at ss_cold. With that leak the model's worst case fell under 84 dB at ss_cold.
     - high
     - The leak came from the output chopper after the second stage, whose swaps flipped the core's outputs and left the summing nodes unsettled when the transfers opened. The second chopper now sits between the OTA's stages, inside the Miller loop. The model bench measures the leak of each chop phase, the memory of the two frames before and the common-mode tail on a walk of the whole converter across ±150 mV at its corner and sample, and the model steps the loop with them. The leak is now 8.0e-5 at tt, 8.8e-5 at ss_cold and 1.86e-4 at ff_hot, against 1.21e-3 at ss_cold before, and the worst case 85.25, 85.93 and 85.04 dB.
     - *model* (sndr, sndr_mismatch), ``integrator_leak``, ``integrator_leak_mismatch``

Review of the second chopper between the stages
-----------------------------------------------

A fresh reviewer read the specification and the plan with the second chopper moved inside the Miller loop, and worked the change with a numpy frame model, a small-signal model of the Miller loop and a linear ngspice integrator with ideal switches, with the switch thresholds taken from the kit's published device tables. It found no case that fails a row. Checked with no fault: the Miller loop's stability in the three feedback states and both chop states (the switches sit outside the nulling branch, and their pole lies above 70 MHz), the gap between the chop phases, the switches' kT/C and charge injection at the first-stage node, the unchopped flicker of the second stage (about 0.2 aF in band against 3.1 aF of kT/C), the offset step against the transfers' timing, start-up and overload, and the supply current.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The second chopper's lvt nfets of W/L = 1/0.15 um sit at the second stage's gate voltage (0.62 V at ss_cold), where body effect and the short-channel threshold leave about 0.12 to 0.15 V of overdrive at ss, -20 C, 1.62 V, and 3.5 to 7 kohm of on-resistance. No row fails, since the phase margin moves by under 1.6 deg for 20 kohm.
     - low
     - No change. The extracted OTA keeps 74.6 deg of margin in reset and 91.2 deg in transfer at ss_cold.
     - ``ota_ac`` (extracted, ss_cold), ``signoff/ota.toml``
   * - 32
     - At each swap the input-pair gates move between SP and SN while the first-stage outputs flip, so a charge of twice the gate-drain capacitance times the second stage's input (its offset and Vout / A2) reaches CINT every frame, about 0.1% of the span per 10 mV of second-stage offset. A `.noise` run with the choppers held does not see it.
     - low
     - No change. The model takes the injection of each chop phase and the leak from the calibration walk on the transistors, which hold this charge, and the input-pair gates and the first-stage outputs are kept apart in the layout.
     - *model* (injection, leak), ``integrator_leak``
   * - 33
     - The stretch row of 1 Hz noise, unchopped over chopped, tops out at about 13 to 15 dB with the sense node's kT/C counted, whatever the OTA.
     - low
     - No change. The row gates nothing and stays on the pending list with its analysis.
     - *model* (chop_gain_db)
   * - 34
     - The documents gave the whole clock between the chop swap and the transfers, and OP - ON reading up to 40% low in clock 1, as reasons that no longer hold with the outputs unflipped; OP - ON now moves at a swap only by the offset ripple.
     - low
     - The reasons are restated. The clock between the swap and the transfers is kept, because the chopped offset step still settles in it.
     - ``logic`` (asserted gaps)

Documents against the runs
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - Documents claimed VREF under 1 uA while VDD rises, gave 1.183% at ff_hot against half a step of 1.333%, let a trim read keep the farther tied code, and omitted D0 to D2.
     - low
     - README and datasheet restated.
     - none
