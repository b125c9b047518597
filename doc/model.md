# Model of errors and noise

The model steps the first-order loop one frame at a time at 60 kHz, with parameters that the model bench (`benches/model.py`) measures on the transistors at its own corner and mismatch sample. The loop is in `benches/frame_loop.py`, which the whole-converter bench (`benches/loop.py`) also imports, and the figures are taken in `benches/model_figures.py`. Noise figures are estimates, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise that the model adds comes from `.noise` and from kT/C.

## Equations

The state x is OP - ON at the strobe. In frame n the net plate capacitance is

    C_n = CB + dC_n + CO - CR - CT(code) + D(n) - D(n-1) + nu_n

where D(n) is the dither level of frame n (below) and nu_n the frame's input-referred noise. The loop is

    b_n     = 1 if x_n > V_cmp, else 0
    s_n     = k (C_n - b_n (CREF + CHR) + e_b(C_n - C0)) + q_inj(c_n)
    x_{n+1} = (1 - lambda(c_n)) x_n + s_n + mu_1 s_{n-1} + mu_2 s_{n-2} + nu T_n
    T_n     = s_{n-3} + rho T_{n-1}

with b_0 = 0 and x_0 = x_rel, as the sequencer and the integrator reset leave them. The chop phase c_n alternates 0, 1, 0 while chopping and stays 0 with chop_en low.

| Term | Meaning | Value |
|---|---|---|
| k | step of OP - ON per farad of net plate capacitance and frame | measured, 2 VREF s / CINT with s the integrated share |
| e_b | deviation of the frame step with FB = b from the straight step, as input capacitance, a quadratic about C0 | measured in steady state by the frame-transfer bench, which steps the model with it at its own corner; zero in the model bench |
| lambda(c) | leak per frame in chop phase c, signed | measured on the calibration walk; the small-signal share C_SNS / (A CINT), which the tie dumps each half frame as the sense node's copy of the virtual-ground error, is printed beside it |
| mu_1, mu_2 | memory, the share of a frame's step that the next frame and the one after add again | measured on the calibration walk |
| nu, rho | tail of the memory from the frames further back, and its decay a frame | nu measured on the calibration walk, rho = (2 (CINT + CK) / (2 (CINT + CK) + C_SNS))^2 |
| q_inj(c) | change of OP - ON over a frame with no plate charge, per chop phase | measured, switch and chopper injection, the OTA offset times C_SNS, and any differential leakage |
| V_cmp | comparator threshold at OP - ON | the preamplifier's input offset |
| D(n) | dither level, half the capacitance of the dither plates set in frame n | the sequencer's LFSR bits, weighted by the plates' measured capacitance |

The dither plates move only in clock 3, while SNS sits on SP, from the level of the frame before. Their charge reaches one summing node, which is half the differential charge of a plate of the same size that moves in both halves, so D(n) is half the capacitance of the plates set. The loop integrates D(n) - D(n-1), so the comparator sees D(n), white and spanning about 200 fF, while the output carries the dither shaped like the loop's own quantisation error. The sequence is the sequencer's: a 23-bit LFSR (x^23 + x^18 + 1, seed 0x5A5A5A) stepped three times in clock 3 of every converting frame, whose three lowest bits set the plates. The sequencer restarts the integrator reset after a run of eight equal decisions, so the model reports its longest run.

The noise of a frame, referred to input capacitance, is

    nu_n = (C_SNS / VREF) [ w_open (sqrt(sigma^2 + v_cm^2) (g1 - g2) + 2 s_n d_n) + w_tie sqrt(kT / C_SNS + v_cm^2) (g3 - g4) ]
           + (C_pl / (2 VREF)) v_ref g5

where g1 to g5 are independent unit normal samples, sigma is the sense-node noise of one transfer opening, d_n is the differential flicker at the summing nodes with the one-sided density S_d(1 Hz) (1 Hz / f), and s_n is the chopper's sign (+1 always when unchopped). The two openings of a frame see +d and -d on opposite summing nodes, so the flicker adds and only the chopper moves it to 30 kHz. The weights w_open and w_tie are the charge model's of the noise budget (`sample_weights` in `benches/noise_budget.py`), taken with the measured C_SNS, CINT and CK.

VCM reaches each opening through the summing nodes and each tie sample directly, with its sampled noise v_cm. VREF is sampled four times a frame, twice as the tie opens and twice as a transfer opens, each time by the plates then at VREF, about half of the plate capacitance C_pl. A sample v on C_pl / 2 puts C_pl v / 2 on one summing node, which is C_pl v / (4 VREF) at the input, and four of them give the last term. Both are counted as independent samples, which overstates noise slower than a frame. The model takes v_ref and v_cm at the limits of the datasheet's operating conditions, 10 uV and 5 uV rms.

The noise records are drawn from numpy's generator with the case's seed, and the flicker is white noise shaped in the frequency domain.

## Parameters

Each run of the model bench simulates the blocks through the corner's header and netlist, with the OTA from its extracted layout.

| Parameter | How it is measured |
|---|---|
| CB, dC, CR, CP | AC runs of the whole converter in the reset state, the charge into SNS from each bench capacitor's meter |
| trim bit weights | the same AC runs, each bit set in turn, as the loop's trim search does |
| CO, CREF + CHR | the same AC runs with PLATE set, with FB high and then low |
| CINT, CK | the capacitances of the integrator's MIM instances at the corner and sample |
| C_SNS | the sum of CB, dC, CR, the whole trim array, CO, CREF, CHR and CP (switch and wire capacitance of about 0.1 pF left out) |
| k, q_inj, x_rel, lambda, mu, nu | a transient of the whole converter in the same session: the reset, then the 38 frames of the calibration walk clocked from the board, OP - ON read in clock 15 of each |
| rho | CINT, CK and C_SNS as measured above |
| A | `benches/ota_ac.sp` in a session of its own, the worst DC gain of its three states |
| sigma, S_d(1 Hz) | `benches/ota_noise.sp` in a session of its own, `sns_noise_uv`, and the differential spot density at 1 Hz with the white density at 30 kHz taken out |
| V_cmp | two operating points of the comparator fed by the bias block, at zero and at 2 mV of input (the latch's own offset is not included) |

The calibration walk starts with the frame that carries the reset release and two frames with the plates held. Plate frames with FB low then step OP - ON up by about 50 mV each, and plate frames with FB high step it down, through +50, +100, +150, +100, +50, 0, -50, -100, -150, -100, -50 and 0 mV. The plates are held for two frames at every state but the turns at ±150 mV and 0, with one held frame more where needed so that each hold starts in chop phase 0, so the states at ±50 and ±100 mV are each held once after a step up and once after a step down (38 frames in all). A least-squares fit of the held frames after the first three, each within two frames of a plate frame, gives q_inj and lambda of each chop phase, mu_1, mu_2 and nu, with a slow drift of the injection over the walk as a quadratic in time; q_inj is taken at the end of the walk. The drift took the rms residual of the fit from 4.1 to 0.4 uV at tt and from 6.8 to 0.7 uV at ss_cold. A cubic would follow the walk's own shape in time (up, down, up) and take the leak with it. The held frames are fitted a second time on the states above and on those below zero alone, with the memory of the whole walk, for the leak's linearity, and the rms residual of the fit is printed. The plate frames, less their injection, leak, memory and tail, give k from the difference of the FB-low and FB-high steps and the measured CREF + CHR, so incomplete settling of the transfers is part of k, and the net plate capacitance that the FB-low frames then give agrees with the AC runs within 0.6 fF. OP - ON is read in clock 15, where the comparator reads it, and the transient steps at up to 100 ns (against 20 ns the leak, memory and injection agreed to three digits at tt).

The tail is the summing nodes' common mode. A plate frame puts its charge on one summing node at a time, and the common mode that it leaves decays by about 19% a frame, as each transfer shares the tied sense node with one summing node; each transfer also turns part of it into a differential step. The fit takes its decay rho from the measured capacitances, because the walk resolves rho only roughly. With the drift in the fit the rms residual is least for rho between 0.80 and 0.85 at every corner, where the capacitances give 0.79 to 0.82, but it changes by under 0.1 uV from 0.75 to 0.85 while the leak moves by about 1.5e-4 (model bench runs on commit 913f5d0). The bench prints as `leak_resolution` how far the leak moves when rho is 0.05 larger or smaller. Left out, the tail reads as a leak wherever the states of one sign are all reached from one side. The loop bench and the frame-transfer bench calibrate their own models with the same walk.

The mismatch runs draw each deck's sample from the same seed, but the OTA decks hold other devices than the whole converter, so the OTA's gain and noise come from a draw of their own. The figures that mismatch moves most (trim weights, CO, CREF, CHR, the injection) come from the whole converter.

## The transfer in steady state

The frame-transfer bench (`benches/frame_transfer.py`) clocks the whole converter from the board with FB set by an ideal first-order loop, so that the integrator swings as in conversion, and reads OP - ON in clock 15 of every frame. After twelve frames at dC = 150 fF it holds dC at 150, 0, 300, 75 and 225 fF for seven frames each, out of order so that a slow drift over the run does not read as curvature, changing it in clock 0 while SNS is tied to VCM, and leaves out the frame in which dC changes. A least-squares fit gives each branch (FB low and FB high) as offset + slope dC + curvature dC^2, with the terms that do not bend the transfer fitted beside them: a chop ripple (a frame in chop phase 0 steps by +r, one in phase 1 by -r) and its change with FB, a memory of the decision before, and the leak of the state at the frame's start. It prints both branches, their slope difference, the transfer's largest deviation from its best straight line over the span, found from (1 - rho) low(dC) + rho high(dC) = 0, and the fit's residual. The bench then calibrates the model at its corner as the model bench does and runs the noiseless dithered sweep twice, with one straight step and with the measured branches. Each branch enters as e_b(u) = (s_b / s - 1) u + (c_b / s) u^2, with s the mean slope of the two branches and u the net plate capacitance less its value at dC = 0 and the nominal baseline, so only the branches' shape is added and the offsets stay with the calibration frames.

The transistor run is at reltol 1e-4 with a 50 ns step limit; at tt its steps agree with a run at reltol 1e-5 and 20 ns within 1.6 uV and its fitted branches within 0.5 uV. The share row reads the difference of the FB-low (and FB-high) steps at 0 and 0.3 pF, k CINT / (2 VREF) per unit plate charge, and takes the smaller branch. After the warm-up frames the bench checks that FB-low frames step OP - ON up and FB-high frames down by at least a tenth of the feedback charge; where they do not, it prints the share of the feedback charge over those frames as the share and takes no other figure.

## Figures

| Figure | Definition |
|---|---|
| `sndr_db` | the worst SNDR of a sweep of 384 cases: a sine of 0.3 pF peak to peak about dC = 0.15 pF, chopped and dithered, with noise and the reference noise at its limits; 4096 frames dropped, then 2^19 frames (8.74 s) through a Hann window; signal in the tone's bin and two on each side, noise and distortion in bins 3 to 87 (10 Hz, OSR 3000) less the signal bins, with the 8 bins of dc and the signal filled at the mean density of the other 80; over baselines of 4.5, 5.0 and 5.5 pF, each moved in 8 steps of an eighth of the trim unit so that the residual after its own searched code covers a whole step, tones on bins 13, 23, 41 and 67 (1.5, 2.6, 4.7 and 7.7 Hz) and seeds 1 to 4, each baseline with its own C_SNS |
| `sndr_mean_db`, `sndr_worst_*` | the mean of the same cases, and the baseline, residual, tone and seed of the worst |
| `sndr_undithered_db`, `sndr_quiet_references_db` | the same sweep without the dither, and with VREF and VCM noiseless (corners only) |
| `sndr_noiseless_db`, `sndr_noiseless_undithered_db` | the worst of the same baselines, residuals and tones without any noise, with one straight step, dithered and not (corners only) |
| `sndr_transfer_noiseless_db` (frame_transfer bench) | the worst of the same noiseless dithered sweep with the two branches that the bench measures at its corner (e_b above), beside `sndr_straight_noiseless_db`, the same sweep from the same calibration with one straight step |
| `leak_chop0`, `leak_chop1`, `leak_worst` | lambda of each chop phase from the calibration walk, and the larger in magnitude, signed; `leak_of_gain` is C_SNS / (A CINT) beside it |
| `leak_positive_chop*`, `leak_negative_chop*` | the same fitted on the states at and above zero, and at and below zero, with the memory of the whole walk |
| `memory_1`, `memory_2`, `memory_tail`, `memory_tail_decay` | mu_1, mu_2, nu and rho |
| `leak_resolution` | the largest change of either phase's lambda when the fit takes rho 0.05 larger or smaller |
| `injection_drift_*_uv` | the linear and quadratic drift of the injection over the walk |
| `held_residual_uv` | the rms residual of the fit of the held frames |
| `longest_run` | the longest run of equal decisions in any dithered case of the sweeps, against the sequencer's restart at 8 |
| `baseline_trimmed_pct` | the largest residual baseline CB - CR - CT(code) + q_inj / k over baselines of 4.5 to 5.5 pF in 1 fF steps, as a share of the 0.3 pF span, with the code that puts the converter's zero nearest |
| `baseline_untrimmed_pct` | the same with code 0 |
| `chop_gain_db` | the output density between 0.5 and 2 Hz at dC = 0.15 pF, unchopped over chopped with the same seed, the mean over seeds 1 to 6 (the least and greatest printed beside it) |
| `density_gap_pct` (loop bench) | the model's density over the same 48 decisions from the same start, noiseless, with the parameters that the loop bench measures in its own run, against the transistors' density, in percent of the density's full scale of 0 to 1 (the 0.9 pF of CREF + CHR, so 1% is 9 fF and one decision is 2.08%) |

The loop bench measures its parameters in the session of its trim search, so its model sees the same mismatch sample as its transient. Its comparison leaves out the noise, because the transient is noiseless, and it runs the sequencer's own dither sequence from the first converting frame.

The cases of a sweep run side by side, one numpy vector a frame across all of them, so a 384-case sweep takes about half a minute. `make sweep` runs a denser one (16 residual steps, 9 tones, 8 seeds, 3456 cases a corner) from the parameters that the last `signoff run` saved at each corner.

## Left out

The model has no comparator noise or latch offset (both are shaped by the loop) and no common-mode leakage, which the project's loop_leak rows hold on the transistors. Its C_SNS holds no switch or wire capacitance. The model bench steps the loop with the straight step. The measured branches enter only the frame-transfer bench's noiseless figure, and without the memory of the decision before (a frame after FB high steps about 0.47 mV, 0.46% of the feedback step, less than one after FB low), which moves a little of the feedback charge into the next frame and is linear. The dither's common-mode share returns over the frames after a step (a step reads about 5% high in its own frame, and the excess returns), and the model takes each plate as half its capacitance, which is what the charge sums to. The reference noise is counted as independent samples, which overstates noise slower than a frame.

## Results

The figures below come from the model bench in `.ci/run` on a clean clone of commit 20df4dd with an empty HOME, at each corner and with 8 mismatch samples at tt, with the OTA core from its extracted layout and the other blocks from their schematics. The SNDR and the chopper's gain are estimates, because their noise comes from `.noise`. The sweep's worst case is the row's figure; the mean and the place of the worst are printed beside it.

| Figure | tt | ss_cold | ff_hot | tt, 8 mismatch samples |
|---|---|---|---|---|
| SNDR, worst of the sweep (384 cases), dithered, references at their noise limits | 85.25 dB | 85.93 dB | 85.04 dB | 85.24 to 85.80 dB |
| SNDR, mean of the sweep | 87.27 dB | 87.57 dB | 86.63 dB | |
| Where the worst lies: baseline, residual after its code, tone, seed | 5.5012 pF, -0.171 fF, 1.49 Hz, 2 | 5.5000 pF, +0.203 fF, 1.49 Hz, 2 | 5.0070 pF, +2.452 fF, 4.69 Hz, 1 | |
| The same sweep without the dither, worst and mean | 83.86, 87.09 dB | 83.46, 87.43 dB | 83.33, 86.62 dB | |
| The same sweep with noiseless references, worst | 85.79 dB | 86.11 dB | 85.40 dB | |
| Noiseless worst, dithered and undithered | 91.10, 85.72 dB | 89.64, 85.69 dB | 92.44, 86.68 dB | |
| Longest run of equal decisions (restart at 8) | 3 | 3 | 4 | 3 |
| Residual baseline after trim | 1.634% | 1.979% | 1.333% (half its 8.00 fF step, which the 1 fF grid misses) | 1.631 to 1.678% |
| Residual baseline at code 0 | 333.2% | 333.3% | 333.2% | |
| 1 Hz noise, unchopped over chopped, mean of seeds 1 to 6 (least, greatest) | 13.66 dB (11.88, 15.27) | 15.59 dB (13.20, 16.88) | 11.55 dB (9.65, 12.89) | |
| C_SNS | 13.50 pF | 13.98 pF | 13.06 pF | |
| k CINT / (2 VREF), the integrated share of a frame | 0.937 | 0.931 | 0.936 | |
| Static offset q_inj / k | -0.53 fF | -0.24 fF | -0.54 fF | |
| Leak lambda, chop phases 0 and 1 | 8.0e-5, 8.0e-5 | 8.8e-5, 8.2e-5 | 1.77e-4, 1.86e-4 | -9.1e-5 to 2.23e-4 |
| Leak on the states above and below zero, phase 0 | 7.9e-5, 8.3e-5 | 1.18e-4, 9.4e-5 | 2.21e-4, 1.11e-4 | |
| Leak that rho 0.05 off would move, the fit's resolution | 1.0e-4 | 8.7e-5 | 1.0e-4 | 9.3e-5 to 1.1e-4 |
| Leak of the DC gain alone, C_SNS / (A CINT) | 3.6e-5 | 3.5e-5 | 5.1e-5 | |
| Memory mu_1, mu_2 | 0.0054, 0.0004 | 0.0143, 0.0001 | 0.0018, 0.0005 | mu_1 0.0042 to 0.0073 |
| Tail nu and its decay rho | 3.3e-4, 0.806 | 2.6e-4, 0.819 | 3.7e-4, 0.791 | |
| Drift of the injection over the walk, linear and quadratic | -98, +67 uV | -168, +114 uV | -362, +260 uV | |
| Rms residual of the walk's fit | 0.52 uV | 0.86 uV | 2.84 uV | 0.33 to 3.41 uV |
| Dither plates, AC | 57.2, 114.5, 229.0 fF | 66.1, 132.2, 264.5 fF | 49.2, 98.3, 196.6 fF | |

The leak is about twice what the DC gain alone gives and alike in both chop phases, and the memory is largest at ss_cold, where the OTA is slowest. With the output chopper after the second stage the same walk read 4.6e-4 and 2.6e-4 at tt, 1.21e-3 and 1.10e-3 at ss_cold and 3.7e-4 and 1.3e-4 at ff_hot, and the worst case fell to 85.25, 82.09 and 85.07 dB (`signoff sim signoff/padchop.toml model` on commit 5c834f1 with the benches of commit 913f5d0, which step the walk at 100 ns and a reltol of 1e-4). Moving the leak by 1e-4 either way moves the worst case by at most 0.33 dB (ss_cold), and leaving out the memory and the tail moves it by at most 0.14 dB (the parameters of model bench runs on commit 913f5d0).

The dither lifts the worst case by 1.4 dB at tt, 2.5 dB at ss_cold and 1.7 dB at ff_hot, and without noise by 5.4, 4.0 and 5.8 dB: it removes more in tones than it adds to the white floor. The reference noise at its limits costs 0.5 dB at tt, 0.2 dB at ss_cold and 0.4 dB at ff_hot on the worst case. Mismatch at the extremes (`make mismatch` on commit 913f5d0, `doc/mismatch.md`, 4 samples a corner) gave worst cases of 85.56 to 85.99 dB at ss_cold and 84.79 to 85.12 dB at ff_hot, with a leak of -5.5e-5 to 2.0e-4 and -5.1e-5 to 3.5e-4.

The denser sweep of `make sweep` (`benches/sweep.py`: 3456 cases a corner, 16 residual steps, tones on bins 11 to 79, seeds 1 to 8) gave 85.34, 85.76 and 85.09 dB on the parameters of the design before the chopper moved, with the formula's leak, and was not rerun.

The frame-transfer bench, in the same CI run, measured the branches in steady state. Their slopes differ by 0.35% at tt, 0.36% at ss_cold and 0.29% at ff_hot. The transfer's deviation from one straight line reads 4.3 aF at tt, 23.8 aF at ss_cold and 10.6 aF at ff_hot, against a fit residual of 17, 18 and 34 aF a frame, so the bench does not resolve the transfer's shape at the 10 aF that the row needs. With the branches on the static input and the dither and noise on the straight step, the model's noiseless worst case reads 89.47, 77.91 and 87.32 dB (undithered 86.97, 77.90 and 86.91 dB), against 91.10, 89.64 and 92.44 dB with one straight step. The row is taken with one straight step, and the item stays open in `signoff/pending`.

The net plate capacitance that the calibration frames measure agrees with the AC runs within 0.6 fF at every corner. Across the span (`make transfer` at tt on commit bea9303, before the dither) the model's density over the 48 decisions equals the transistors' at all six points from dC = 0 to 0.3 pF.

### Against the noise budget

The noise budget (`doc/noise_budget.md`) estimated the SNDR from the sense-node noise and the OTA gain with white quantisation noise, noiseless references and C_SNS of 14 pF. Its figures below are those of its own page. The sweep's mean is the figure to set beside it, because the budget holds no tones.

| Corner | Budget | Model, mean of the sweep | Model, worst of the sweep | Reason for the gap |
|---|---|---|---|---|
| tt | 87.1 dB | 87.27 dB | 85.25 dB | The worst case is a tone of the first-order loop that the dither lowers but does not remove, at a residual of -0.2 fF, where CO / (CREF + CHR) = 1/3 parks the sine's lower peak on the density-1/3 idle tone. The references' noise at its limits costs 0.3 dB on the mean. |
| ss_cold | 87.8 dB | 87.57 dB | 85.93 dB | As at tt; the noiseless worst case is 89.6 dB, the lowest of the three corners. |
| ff_hot | 86.1 dB | 86.63 dB | 85.04 dB | The measured C_SNS is 13.1 pF at cap low against the budget's 14 pF, which lowers the openings' and the tie's terms. |

### Chopper gain at 1 Hz

The stretch row asks for the input-referred noise at 1 Hz to be at least 20 dB below the same circuit unchopped. One seed scatters by several dB, because the band of 0.5 to 2 Hz holds 13 bins, so the figure is the mean over six seeds. Unchopped, the OTA's differential flicker adds w_open 2 C_SNS S_d(1 Hz)^(1/2) / VREF, about 5.8 aF/sqrt(Hz) at tt, to a white floor that chopping leaves in place. That floor is about 35% the tie's kT/C and 65% the sampled OTA noise of the two openings, and about 55% of the sense-node noise at tt is the summing nodes' common mode, which the two openings of a frame, seven clocks apart, sample on opposite summing nodes and so do not cancel. The ratio is therefore set by how far the OTA's flicker at 1 Hz rises above that floor. The large input pair that keeps the flicker low keeps the ratio near 14 dB, and only a quieter common mode at the summing nodes would raise it, together with the SNDR. The row stays unmet.
