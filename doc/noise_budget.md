# Noise budget

The converter's in-band noise is referred to the input capacitance and compared with a full-span sine of 0.3 pF peak to peak (106 fF rms) in the 10 Hz band at OSR 3000. The figures below are estimates from the schematic, because ngspice has no periodic noise analysis and its devices are silent in transient. They come from `signoff sim signoff/padchop.toml ota_noise` and `ota_ac` at each corner on the commit that introduced this page, put through `benches/noise_budget.py`. The model of errors and noise (`doc/model.md`) now gives the SNDR from the same figures with the loop itself, and compares it with this budget.

## Terms

SNS takes four independent samples a frame. Each sample enters the integrator with a weight against the signal gain of one frame, which a charge model of the tie scheme gives for an ideal OTA with its output common mode held (`sample_weights` in `benches/noise_budget.py`).

| Term | Per frame | Weight | Source of the figure |
|---|---|---|---|
| Transfer openings (OTA, its bias, CMFB and the transfer switch) | two samples of sigma on C_SNS | 0.559 | `ota_noise.sns_noise_uv` |
| Tie openings | two samples of kT/C_SNS | 0.500 | temperature and C_SNS |
| Quantisation | white, unit step in density, shaped by (1 - z^-1), with the leak (1 + (C_SNS + C_K) / CINT) / A | | `ota_ac.gain_db` |

The budget takes C_SNS = 14 pF (a 5.5 pF baseline with the whole trim array), CINT = 25 pF, anchors C_K = 34 pF, CREF + CHR = 0.9 pF and VREF = 1.5 V. The sampled figure sigma is `.noise` of v(SNS) with SNS on SP, from 1 Hz to 1 GHz, weighted by 2 sin^2(pi f 7 Tclk). The two samples of a frame are taken seven clocks apart from opposite summing nodes, so the common mode is differenced between them and the chopper moves the differential flicker to 30 kHz. The weight averages 1 above about 30 kHz and falls to zero at dc. VCM is taken as a quiet reference, and its own noise is not in the budget (see the operating conditions in the README).

## Per corner

| Corner | sigma | OTA gain | Openings | Tie | Quantisation | Total | SNDR estimate |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 21.8 uV | 83.6 dB | 2.94 aF | 2.07 aF | 3.01 aF | 4.69 aF | 87.1 dB |
| ss_cold, -20 C | 18.0 uV | 83.2 dB | 2.43 aF | 1.90 aF | 3.03 aF | 4.32 aF | 87.8 dB |
| ff_hot, 85 C | 26.4 uV | 81.4 dB | 3.56 aF | 2.26 aF | 3.10 aF | 5.24 aF | 86.1 dB |

The target is 86 dB at every corner, 2 dB above the specification's 84 dB for what the model adds (chopper residue, injection, tones, mismatch). The project's row sense_noise holds sigma to 27.2 uV at every corner, which is the figure that leaves 86.0 dB at ff_hot.

About a third of sigma's power at ff_hot is the transfer switch's own kT/C, which no change to the OTA removes. The remainder is split between the second stage and nulling resistor (above the loop's crossover) and the CMFB amplifier, tail and first-stage loads (below the CMFB bandwidth of about 0.1 MHz).

## Low-frequency figures for the model

`ota_noise` also prints the spot density at 1 Hz, the density at the 30 kHz chopper frequency and the frequency where the spectrum falls to sqrt(2) times the latter, for v(SNS) and for its differential and common-mode parts. The differential part is what the chopper moves: 593 nV/sqrt(Hz) at 1 Hz against 13.8 nV/sqrt(Hz) at 30 kHz at tt, a flicker corner near 5 kHz. The common-mode part has a larger spot density (4.4 uV/sqrt(Hz) at 1 Hz), which the difference of the two samples of a frame removes.
