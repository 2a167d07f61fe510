#!/usr/bin/env python3
# ============================================================================
# model_records.py   Model DNL, INL and SNDR against input frequency
# ============================================================================

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from donestep import characterise, histogram, model, spectrum  # noqa: E402

RECORD = 4096
CYCLES = (13, 101, 409, 1021, 1531, 2039)
SETTINGS = {"fast": (True, 2.0e6), "slow": (False, 0.5e6)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--per-code", type=int, default=20, help="ramp conversions a code")
    parser.add_argument("--amplitude", type=float, default=0.78, help="differential peak, V")
    args = parser.parse_args()

    context = characterise.environment()
    folder = context["SIGNOFF_DIR"]
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    shared = {}
    shared.update(characterise.comparator(context))
    shared.update(characterise.dac(context))
    shared.update(characterise.sampling(context))

    for setting, (fast, rate) in SETTINGS.items():
        parameters = dict(shared)
        parameters.update(characterise.amplifier(context, fast, shared["vrefp"] - shared["vrefn"]))

        # slow ramp over both end codes
        count = args.per_code * 1050
        ramp = [-0.82 + 1.64 * index / (count - 1) for index in range(count)]
        codes = model.run(ramp, folder, parameters, fast=fast, seed=seed, name=f"ramp_{setting}")
        dnl, inl = histogram.from_ramp(codes)
        print(f"dnl_{setting}_lsb = {histogram.worst(dnl):.4f}")
        print(f"inl_{setting}_lsb = {histogram.worst(inl):.4f}")
        missing = int(sum(1 for value in dnl if value <= -0.999))
        print(f"missing_codes_{setting} = {missing}")

        # coherent sines across the band
        for cycles in CYCLES:
            inputs = model.sine_inputs(RECORD, cycles, args.amplitude)
            codes = model.run(inputs, folder, parameters, fast=fast, seed=seed,
                              name=f"sine_{setting}_{cycles}")
            kilohertz = rate * cycles / RECORD / 1e3
            print(f"input of sndr_{setting}_{cycles}_db: {kilohertz:.2f} kHz")
            print(f"sndr_{setting}_{cycles}_db = {spectrum.sndr_db(codes, cycles):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (characterise.CharacterisationError, model.ModelError, ValueError) as error:
        raise SystemExit(f"model_records: {error}")
