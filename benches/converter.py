#!/usr/bin/env python3
# ============================================================================
# converter.py   Whole-converter deck, its figures and the model's agreement
# ============================================================================

import argparse
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, HERE)

import adc_post  # noqa: E402
from donestep import characterise, model, waveforms  # noqa: E402
from donestep import codes as converter_codes  # noqa: E402


def simulate(deck, context):
    folder = context["SIGNOFF_DIR"]
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(characterise.deck_text(deck, context["SIGNOFF_HEADER"],
                                            context["SIGNOFF_NETLIST"]))
    # d_cosim finds the sequencer by a path relative to the run folder
    log = os.path.join(folder, "run.log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"converter: ngspice exit code {result.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("setting", choices=["fast", "slow"])
    parser.add_argument("post", nargs=argparse.REMAINDER, help="arguments of adc_post.py")
    args = parser.parse_args()

    context = characterise.environment()
    simulate(args.deck, context)
    judged = adc_post.report(adc_post.arguments(args.post))

    # A mismatch sample draws other values in each block deck than in the
    # converter deck, so the model is compared at the corners only.
    if os.environ.get("SIGNOFF_SEED"):
        print("model agreement: not run in a mismatch sample")
        return
    fast = args.setting == "fast"
    parameters = characterise.characterise(fast=fast, context=context)
    for name, value in sorted(parameters.items()):
        print(f"parameter {name}: {value}")
    inputs = [item.vin for item in judged]
    codes = model.run(inputs, context["SIGNOFF_DIR"], parameters, fast=fast, seed=1)
    for number, (code, item) in enumerate(zip(codes, judged), start=1):
        print(f"conversion {number}: transistors {item.code} model {code}")
    largest, mean = converter_codes.agreement(codes, [item.code for item in judged])
    print(f"model_agreement_lsb = {largest}")
    print(f"model_mean_difference_lsb = {mean:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (characterise.CharacterisationError, model.ModelError, waveforms.WaveformError,
            ValueError) as error:
        raise SystemExit(f"converter: {error}")
