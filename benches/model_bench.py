#!/usr/bin/env python3
# ============================================================================
# model_bench.py   Model SNDR from block runs at the corner
# ============================================================================

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from donestep import characterise, model, spectrum  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--count", type=int, default=4096, help="conversions")
    parser.add_argument("--cycles", type=int, default=2039, help="input cycles in the record")
    parser.add_argument("--amplitude", type=float, default=0.78, help="differential peak, V")
    parser.add_argument("--period", type=float, default=25.0, help="clock period, ns")
    args = parser.parse_args()

    context = characterise.environment()
    parameters = characterise.characterise(fast=True, context=context)
    for name, value in sorted(parameters.items()):
        print(f"parameter {name}: {value}")

    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    inputs = model.sine_inputs(args.count, args.cycles, args.amplitude)
    codes = model.run(inputs, context["SIGNOFF_DIR"], parameters, fast=True,
                      period_ns=args.period, seed=seed)
    sndr = spectrum.sndr_db(codes, args.cycles)
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {spectrum.sfdr_db(codes, args.cycles):.3f}")
    print(f"enob = {spectrum.enob(sndr):.3f}")
    print(f"input_khz = {1e6 / (20 * args.period) * args.cycles / args.count:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (characterise.CharacterisationError, model.ModelError, ValueError) as error:
        raise SystemExit(f"model_bench: {error}")
