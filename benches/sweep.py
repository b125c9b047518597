"""Denser SNDR sweep than the model bench's, from the parameters that a model run saved."""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import frame_loop  # noqa: E402
import model  # noqa: E402
import model_figures  # noqa: E402

STEPS = 16
TONES = (11, 13, 17, 23, 31, 41, 53, 67, 79)
SEEDS = tuple(range(1, 9))


def load(path):
    saved = json.loads(Path(path).read_text())
    try:
        return frame_loop.Parameters.from_mapping(saved["parameters"]), float(saved["nominal"])
    except (KeyError, TypeError, ValueError) as error:
        raise frame_loop.ModelError(f"{path}: no model parameters ({error})") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="model_parameters.json of each model run")
    arguments = parser.parse_args()
    for path in arguments.runs:
        parameters, nominal = load(path)
        result = model_figures.sweep(parameters, model.SNDR_BASELINES, STEPS, TONES, SEEDS, nominal=nominal)
        baseline, residual, tone, seed = model.where(parameters, result.worst, nominal)
        print(f"{path}: {len(result.cases)} cases, worst {result.sndr.min():.2f} dB, mean {result.sndr.mean():.2f} dB, "
              f"at {baseline * 1e12:.4f} pF with {residual * 1e15:+.3f} fF left, {tone:.2f} Hz, seed {seed}; "
              f"longest run {result.longest.max()}")


if __name__ == "__main__":
    main()
