"""In-band noise budget of the converter, referred to the input capacitance."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

BOLTZMANN = 1.380649e-23
VREF = 1.5
OSR = 3000
FULL_SPAN = 0.3e-12
FEEDBACK = 0.9e-12
SENSE = 14e-12
INTEGRATOR = 25e-12
ANCHOR = 34e-12


class BudgetError(ValueError):
    pass


def _positive(value, what):
    try:
        number = measure.finite(value, what)
    except measure.MeasureError as error:
        raise BudgetError(str(error)) from None
    if number <= 0:
        raise BudgetError(f"{what} must be positive: {value!r}")
    return number


def sample_weights(sense=SENSE, anchor=ANCHOR, integrator=INTEGRATOR, frames=400):
    """Integrator step from one tie sample and from one sample at transfer opening, each against
    one frame of plate charge, for an ideal OTA with its output common mode held.

    The summing nodes share one common-mode voltage v. A transfer puts the sense node's charge
    on one summing node, the anchors hold the common mode to VCM, and each summing node's
    CINT turns (CINT + anchor) / CINT of the common-mode step into differential output."""
    sense = _positive(sense, "sense capacitance")
    anchor = float(anchor)
    if not math.isfinite(anchor) or anchor < 0:
        raise BudgetError(f"anchor capacitance must be zero or positive: {anchor!r}")
    integrator = _positive(integrator, "integrator capacitance")
    held = 2 * (anchor + integrator)
    gain = (anchor + integrator) / integrator

    def step(plate, tie, opening):
        common, output = 0.0, 0.0
        for frame in range(frames):
            first = frame == 0
            # sense node onto SP: plate charge, and the tie's sample carried in
            after = (plate * first + sense * tie * first + held * common) / (sense + held)
            output += (after - common) * gain
            common = after
            # the sample left on the sense node when it lets go of SP
            shift = -sense * opening * first / held
            output += shift * gain
            common += shift
            # sense node onto SN from VCM, plates return
            after = (-plate * first + held * common) / (sense + held)
            output -= (after - common) * gain
            common = after
        return output

    signal = step(1.0, 0.0, 0.0)
    tie = abs(step(0.0, 1.0, 0.0)) / sense
    opening = abs(step(0.0, 0.0, 1.0)) / sense
    return tie / signal, opening / signal


def budget(sigma_uv, gain_db, temp_c, sense=SENSE, anchor=ANCHOR, integrator=INTEGRATOR):
    """Terms in farads rms in band, and the SNDR estimate in dB for a full-span sine."""
    sigma = _positive(sigma_uv, "sense-node noise") * 1e-6
    gain = 10 ** (_positive(gain_db, "OTA gain") / 20)
    kelvin = float(temp_c) + 273.15
    if not 200 < kelvin < 450:
        raise BudgetError(f"temperature out of range: {temp_c!r}")
    tie_weight, opening_weight = sample_weights(sense, anchor, integrator)

    # two openings and two tie samples a frame, each an independent sample
    opening = math.sqrt(2) * opening_weight * sense * sigma / VREF / math.sqrt(OSR)
    tie = math.sqrt(2) * tie_weight * math.sqrt(BOLTZMANN * kelvin * sense) / VREF / math.sqrt(OSR)

    # first-order loop with the leak of the finite gain, white quantisation of a unit step
    leak = (1 + (sense + anchor) / integrator) / gain
    shaped = math.pi ** 2 / (3 * OSR ** 3) + leak ** 2 / OSR
    quantisation = FEEDBACK * math.sqrt(shaped / 12)

    total = math.sqrt(opening ** 2 + tie ** 2 + quantisation ** 2)
    signal = FULL_SPAN / 2 / math.sqrt(2)
    return {
        "opening_weight": opening_weight,
        "tie_weight": tie_weight,
        "opening_af": opening * 1e18,
        "tie_af": tie * 1e18,
        "quantisation_af": quantisation * 1e18,
        "total_af": total * 1e18,
        "sndr_db": 20 * math.log10(signal / total),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sigma-uv", required=True, help="ota_noise.sns_noise_uv")
    parser.add_argument("--gain-db", required=True, help="ota_ac.gain_db")
    parser.add_argument("--temp", required=True, help="temperature in C")
    arguments = parser.parse_args()
    terms = budget(arguments.sigma_uv, arguments.gain_db, arguments.temp)
    for name, value in terms.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
