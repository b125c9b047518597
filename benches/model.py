"""Model of errors and noise: block simulations at the corner, then the frame-by-frame loop."""

import dataclasses
import math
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
SNDR_BASELINES = (4.5e-12, 5.0e-12, 5.5e-12)
SEED = 1


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    vcm = float(os.environ["SIGNOFF_VCM"])
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    ota = converter.ota_figures(folder)
    offset = converter.comparator_offset(folder, vdd, vcm)
    blocks = converter.converter_figures(folder, vdd)
    model = converter.parameters(blocks, ota, offset, vref, temperature)

    for name in ("c_sensor", "c_delta", "c_reference", "c_parasitic", "c_offset", "c_feedback",
                 "c_integrator", "c_anchor"):
        print(f"{name}_ff = {blocks[name] * 1e15:.3f}")
    for bit, weight in enumerate(blocks["trim_weights"]):
        print(f"trim_bit{bit}_ff = {weight * 1e15:.3f}")
    print(f"c_sense_ff = {model.c_sense * 1e15:.1f}")
    print(f"share = {model.share:.4f}")
    print(f"scale_mv_per_ff = {blocks['scale'] * 1e-12:.4f}")
    print(f"injection_chop0_mv = {blocks['injection'][0] * 1e3:.4f}")
    print(f"injection_chop1_mv = {blocks['injection'][1] * 1e3:.4f}")
    print(f"injection_offset_ff = {np.mean(blocks['injection']) / blocks['scale'] * 1e15:.3f}")
    print(f"input_check_ff = {blocks['input_check'] * 1e15:.3f}")
    print(f"release_mv = {blocks['release'] * 1e3:.4f}")
    print(f"ota_gain_db = {ota['gain_db']:.2f}")
    print(f"leak_per_frame = {model.leak:.3e}")
    print(f"comparator_offset_mv = {offset * 1e3:.3f}")
    print(f"sense_noise_uv = {model.sense_noise * 1e6:.2f}")
    print(f"flicker_1hz_nv = {model.flicker_1hz * 1e9:.1f}")

    baselines = np.arange(4.5e-12, 5.5e-12 + SPAN_STEP / 2, SPAN_STEP)
    print(f"baseline_trimmed_pct = {model_figures.worst_residual_pct(model, baselines):.3f}")
    print(f"baseline_untrimmed_pct = {model_figures.worst_residual_pct(model, baselines, searched=False):.3f}")
    worst = math.inf
    for baseline in SNDR_BASELINES:
        # the sense node carries the baseline's own capacitance
        sensed = dataclasses.replace(model, c_sense=model.c_sense + baseline - blocks["c_sensor"])
        code = model_figures.searched_code(sensed, baseline)
        sndr = model_figures.sndr_db(sensed, baseline, code, SEED)
        label = f"{baseline * 1e12:.1f}".replace(".", "p")
        print(f"sndr_cb{label}p_db = {sndr:.2f}")
        worst = min(worst, sndr)
    print(f"sndr_db = {worst:.2f}")
    code = model_figures.searched_code(model, converter.BASELINE)
    print(f"sndr_noiseless_db = {model_figures.sndr_db(model, converter.BASELINE, code, SEED, noise=False):.2f}")
    print(f"chop_gain_db = {model_figures.chop_gain_db(model, converter.BASELINE, code, SEED):.2f}")

    # output spectrum of the full-span sine, for the datasheet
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
