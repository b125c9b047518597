"""Model of errors and noise: block simulations at the corner, then the frame-by-frame loop."""

import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402
import frame_loop  # noqa: E402
import model_figures  # noqa: E402

SPAN_STEP = 1e-15
SEED = 1

# the sweep behind the SNDR row
SNDR_BASELINES = (4.5e-12, 5.0e-12, 5.5e-12)
RESIDUAL_STEPS = 8
TONES = (13, 23, 41, 67)
SEEDS = (1, 2, 3, 4)
CHOP_SEEDS = tuple(range(1, 7))

# sampled noise of the references, at the limits of the datasheet's operating conditions
VREF_NOISE = 10e-6
VCM_NOISE = 5e-6


def where(parameters, case, nominal):
    """Baseline, residual after its searched code, tone and seed of a case."""
    sensed = model_figures.with_baseline(parameters, case.baseline - nominal)
    code = model_figures.searched_code(sensed, case.baseline)
    residual = model_figures.baseline_residual(sensed, case.baseline, code)
    return case.baseline, residual, case.tone * model_figures.BIN_WIDTH, case.seed


def main():
    run = converter.Run.from_environment()
    folder, vdd, vref, vcm, temperature = run.folder, run.vdd, run.vref, run.vcm, run.temperature
    corner = not os.environ.get("SIGNOFF_SEED")

    ota = converter.ota_figures(folder)
    offset = converter.comparator_offset(folder, vdd, vcm)
    blocks = converter.converter_figures(folder, vdd)
    model = converter.parameters(blocks, ota, offset, vref, temperature, references=(VREF_NOISE, VCM_NOISE))
    nominal = blocks["c_sensor"]

    for name in ("c_sensor", "c_delta", "c_reference", "c_parasitic", "c_offset", "c_feedback",
                 "c_integrator", "c_anchor"):
        print(f"{name}_ff = {blocks[name] * 1e15:.3f}")
    for bit, weight in enumerate(blocks["trim_weights"]):
        print(f"trim_bit{bit}_ff = {weight * 1e15:.3f}")
    for bit, plate in enumerate(blocks["dither_plates"]):
        print(f"dither_bit{bit}_ff = {plate * 1e15:.3f}")
    print(f"c_sense_ff = {model.c_sense * 1e15:.1f}")
    print(f"c_plates_ff = {model.c_plates * 1e15:.1f}")
    print(f"share = {model.share:.4f}")
    print(f"scale_mv_per_ff = {blocks['scale'] * 1e-12:.4f}")
    print(f"injection_chop0_mv = {blocks['injection'][0] * 1e3:.4f}")
    print(f"injection_chop1_mv = {blocks['injection'][1] * 1e3:.4f}")
    print(f"injection_offset_ff = {np.mean(blocks['injection']) / blocks['scale'] * 1e15:.3f}")
    print(f"input_check_ff = {blocks['input_check'] * 1e15:.3f}")
    print(f"release_mv = {blocks['release'] * 1e3:.4f}")
    print(f"ota_gain_db = {ota['gain_db']:.2f}")
    for phase in (0, 1):
        print(f"leak_chop{phase} = {model.leak[phase]:.3e}")
        for half in ("positive", "negative"):
            print(f"leak_{half}_chop{phase} = {blocks['halves'][f'leak_{half}'][phase]:.3e}")
    print(f"leak_worst = {max(model.leak, key=abs):.3e}")
    print(f"leak_resolution = {blocks['leak_resolution']:.1e}")
    print(f"leak_of_gain = {model.gain_leak:.3e}")
    for back, share in enumerate(model.memory, 1):
        print(f"memory_{back} = {share:.5f}")
    print(f"memory_tail = {model.tail:.3e}")
    print(f"memory_tail_decay = {model.tail_decay:.4f}")
    for power, value in enumerate(blocks["drift"], 1):
        print(f"injection_drift_{power}_uv = {value * 1e6:.2f}")
    print(f"held_residual_uv = {blocks['held_residual'] * 1e6:.2f}")
    print(f"walk_min_mv = {min(blocks['states']) * 1e3:.1f}")
    print(f"walk_max_mv = {max(blocks['states']) * 1e3:.1f}")
    print(f"comparator_offset_mv = {offset * 1e3:.3f}")
    print(f"sense_noise_uv = {model.sense_noise * 1e6:.2f}")
    print(f"flicker_1hz_nv = {model.flicker_1hz * 1e9:.1f}")
    print(f"vref_noise_uv = {model.vref_noise * 1e6:.1f}")
    print(f"vcm_noise_uv = {model.vcm_noise * 1e6:.1f}")
    (folder / "model_parameters.json").write_text(json.dumps(
        {"nominal": nominal, "code": blocks["code"], "parameters": {
            name: getattr(model, name) for name in model.__dataclass_fields__}}, indent=1) + "\n")

    baselines = np.arange(4.5e-12, 5.5e-12 + SPAN_STEP / 2, SPAN_STEP)
    print(f"baseline_trimmed_pct = {model_figures.worst_residual_pct(model, baselines):.3f}")
    print(f"baseline_untrimmed_pct = {model_figures.worst_residual_pct(model, baselines, searched=False):.3f}")

    # the row: the worst of the sweep, with the dither and the reference noise at their limits
    dithered = model_figures.sweep(model, SNDR_BASELINES, RESIDUAL_STEPS, TONES, SEEDS, nominal=nominal)
    baseline, residual, tone, seed = where(model, dithered.worst, nominal)
    print(f"sndr_db = {dithered.sndr.min():.2f}")
    print(f"sndr_mean_db = {dithered.sndr.mean():.2f}")
    print(f"sndr_worst_baseline_pf = {baseline * 1e12:.4f}")
    print(f"sndr_worst_residual_ff = {residual * 1e15:.3f}")
    print(f"sndr_worst_tone_hz = {tone:.3f}")
    print(f"sndr_worst_seed = {seed}")
    print(f"sndr_cases = {len(dithered.cases)}")
    longest = int(dithered.longest.max())

    if corner:
        undithered = model_figures.sweep(model, SNDR_BASELINES, RESIDUAL_STEPS, TONES, SEEDS, dither=False,
                                         nominal=nominal)
        print(f"sndr_undithered_db = {undithered.sndr.min():.2f}")
        print(f"sndr_undithered_mean_db = {undithered.sndr.mean():.2f}")
        quiet = converter.parameters(blocks, ota, offset, vref, temperature)
        unreferenced = model_figures.sweep(quiet, SNDR_BASELINES, RESIDUAL_STEPS, TONES, SEEDS, nominal=nominal)
        print(f"sndr_quiet_references_db = {unreferenced.sndr.min():.2f}")
        print(f"sndr_quiet_references_mean_db = {unreferenced.sndr.mean():.2f}")
        for name, dither in (("sndr_noiseless", True), ("sndr_noiseless_undithered", False)):
            noiseless = model_figures.sweep(model, SNDR_BASELINES, RESIDUAL_STEPS, TONES, (None,), dither=dither,
                                            nominal=nominal)
            print(f"{name}_db = {noiseless.sndr.min():.2f}")
            if dither:
                longest = max(longest, int(noiseless.longest.max()))
    print(f"longest_run = {longest}")

    gains = model_figures.chop_gain_db(model, converter.BASELINE, CHOP_SEEDS, nominal=nominal)
    print(f"chop_gain_db = {gains.mean():.2f}")
    print(f"chop_gain_min_db = {gains.min():.2f}")
    print(f"chop_gain_max_db = {gains.max():.2f}")

    # output spectrum of the full-span sine, for the datasheet
    code = model_figures.searched_code(model, converter.BASELINE)
    frames = model_figures.SETTLING + model_figures.RECORD
    bits = frame_loop.run(model, converter.BASELINE, code, model_figures.sine_delta(), frames, noise=True, seed=SEED)
    frequency, density = model_figures.output_psd(bits[model_figures.SETTLING:], model.c_feedback)
    # transfer line of the noiseless model at the nominal baseline, for the datasheet
    steps = np.linspace(0, model_figures.SPAN, 31)
    line = [frame_loop.run(model, converter.BASELINE, code, delta, 4097)[1:].mean() for delta in steps]
    np.savetxt(folder / "model_transfer.txt", np.column_stack([steps, line]), header="delta_c_f density")

    # every bin up to 230 Hz, then means over bands of a fiftieth of a decade
    edges = np.unique(np.concatenate([np.arange(1, 2001), np.geomspace(2001, len(frequency), 200).astype(int)]))
    rows = [(frequency[low:high].mean(), density[low:high].mean()) for low, high in zip(edges, edges[1:])]
    np.savetxt(folder / "model_spectrum.txt", rows, header="frequency_hz psd_f2_per_hz")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time: {used.ru_utime + used.ru_stime:.1f} s")


if __name__ == "__main__":
    main()
