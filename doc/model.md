# Model of errors and noise

The model steps the first-order loop one frame at a time at 60 kHz, with parameters that the model bench (`benches/model.py`) measures on the transistors at its own corner and mismatch sample. The loop is in `benches/frame_loop.py`, which the whole-converter bench (`benches/loop.py`) also imports, and the figures are taken in `benches/model_figures.py`. Noise figures are estimates, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise that the model adds comes from `.noise` and from kT/C.

## Equations

The state x is OP - ON at the strobe. In frame n the net plate capacitance is

    C_n = CB + dC_n + CO - CR - CT(code)

and the loop is

    b_n     = 1 if x_n > V_cmp, else 0
    x_{n+1} = (1 - lambda) x_n + k (C_n - b_n (CREF + CHR) + nu_n) + q_inj(c_n)

with b_0 = 0 and x_0 = x_rel, as the sequencer and the integrator reset leave them. The chop phase c_n alternates 0, 1, 0 while chopping and stays 0 with chop_en low.

| Term | Meaning | Value |
|---|---|---|
| k | step of OP - ON per farad of net plate capacitance and frame | measured, 2 VREF s / CINT with s the integrated share |
| lambda | leak per frame | C_SNS / (A CINT), because each half frame the tie dumps the sense node's copy of the virtual-ground error |
| q_inj(c) | change of OP - ON over a frame with no plate charge, per chop phase | measured, switch and chopper injection, the OTA offset times C_SNS, and any differential leakage |
| V_cmp | comparator threshold at OP - ON | the preamplifier's input offset |
| nu_n | input-referred noise of the frame | below |

The noise of a frame, referred to input capacitance, is

    nu_n = (C_SNS / VREF) [ w_open (sigma (g1 - g2) + 2 s_n d_n) + w_tie sqrt(kT / C_SNS) (g3 - g4) ]

where g1 to g4 are independent unit normal samples, sigma is the sense-node noise of one transfer opening, d_n is the differential flicker at the summing nodes with the one-sided density S_d(1 Hz) (1 Hz / f), and s_n is the chopper's sign (+1 always when unchopped). The two openings of a frame see +d and -d on opposite summing nodes, so the flicker adds and only the chopper moves it to 30 kHz. The weights w_open and w_tie are the charge model's of the noise budget (`sample_weights` in `benches/noise_budget.py`), taken with the measured C_SNS, CINT and CK. Every sequence is drawn from numpy's generator with seed 1, and the flicker is white noise shaped in the frequency domain.

## Parameters

Each run of the model bench simulates the blocks through the corner's header and netlist, with the OTA from its extracted layout.

| Parameter | How it is measured |
|---|---|
| CB, dC, CR, CP | AC runs of the whole converter in the reset state, the charge into SNS from each bench capacitor's meter |
| trim bit weights | the same AC runs, each bit set in turn, as the loop's trim search does |
| CO, CREF + CHR | the same AC runs with PLATE set, with FB high and then low |
| CINT, CK | the capacitances of the integrator's MIM instances at the corner and sample |
| C_SNS | the sum of CB, dC, CR, the whole trim array, CO, CREF, CHR and CP (switch and wire capacitance of about 0.1 pF left out) |
| k, q_inj, x_rel | a transient of the whole converter in the same session: the reset, then seven frames clocked from the board, OP - ON read in clock 15 of each |
| A | `benches/ota_ac.sp` in a session of its own, the worst DC gain of its three states |
| sigma, S_d(1 Hz) | `benches/ota_noise.sp` in a session of its own, `sns_noise_uv`, and the differential spot density at 1 Hz with the white density at 30 kHz taken out |
| V_cmp | two operating points of the comparator fed by the bias block, at zero and at 2 mV of input (the latch's own offset is not included) |

The calibration frames are, after the frame that carries the reset release, two frames with the plates held (the injection of each chop phase), two with the plates moving and FB low, and two with FB high. The difference between the FB-low and FB-high frames gives k from the measured CREF + CHR, so incomplete settling of the transfers is part of k. The net plate capacitance that the FB-low frames then give agrees with the AC runs within 1 fF. OP - ON is read in clock 15, where the comparator reads it. In clock 1 it still reads up to 40% low after the chop swap, and recovers once SNS closes onto a summing node.

The mismatch runs draw each deck's sample from the same seed, but the OTA decks hold other devices than the whole converter, so the OTA's gain and noise come from a draw of their own. The figures that mismatch moves most (trim weights, CO, CREF, CHR, the injection) come from the whole converter.

## Figures

| Figure | Definition |
|---|---|
| `sndr_db` | a sine of 0.3 pF peak to peak about dC = 0.15 pF, chopped, with noise; 4096 frames dropped, then 2^19 frames (8.74 s) through a Hann window; the tone on bin 23 (2.63 Hz); signal in bins 21 to 25, noise and distortion in bins 3 to 87 (10 Hz, OSR 3000) less the signal bins; the worst of baselines of 4.5, 5.0 and 5.5 pF, each with its own searched code and its own C_SNS |
| `baseline_trimmed_pct` | the largest residual baseline CB - CR - CT(code) + q_inj / k over baselines of 4.5 to 5.5 pF in 1 fF steps, as a share of the 0.3 pF span, with the code that puts the converter's zero nearest |
| `baseline_untrimmed_pct` | the same with code 0 |
| `chop_gain_db` | the output density between 0.5 and 2 Hz at dC = 0.15 pF, unchopped over chopped, with the same seed |
| `density_gap_pct` (loop bench) | the model's density over the same 48 decisions from the same start, noiseless, with the parameters that the loop bench measures in its own run, against the transistors' density, in percent of the density's full scale of 0 to 1 (the 0.9 pF of CREF + CHR, so 1% is 9 fF and one decision is 2.08%) |

The loop bench measures its parameters in the session of its trim search, so its model sees the same mismatch sample as its transient. Its comparison leaves out the noise, because the transient is noiseless.

## Left out

The model has no slewing or settling nonlinearity (the calibration frames are linear in the plate charge to within 1 fF), no comparator noise or latch offset (both are shaped by the loop), no noise on VCM or VREF, and no common-mode leakage, which the project's loop_leak rows hold on the transistors. Its C_SNS holds no switch or wire capacitance.
