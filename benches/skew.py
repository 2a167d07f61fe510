#!/usr/bin/env python3
# ============================================================================
# skew.py   Whole converter with one phase line delayed
# ============================================================================

import argparse
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, HERE)

import adc_post  # noqa: E402
from donestep import characterise, waveforms  # noqa: E402

CORE = ".include spice/donestep_core.spice"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("post", nargs=argparse.REMAINDER, help="arguments of adc_post.py")
    args = parser.parse_args()

    given = [value for name, value in os.environ.items() if name.upper() == "SIGNOFF_SKEW_LINE"]
    if len(given) != 1:
        raise SystemExit("skew: no skew_line given")
    line = float(given[0])
    if line != int(line) or not 0 <= line <= 6:
        raise SystemExit(f"skew: skew_line {given[0]} is not a line number 0 to 6")
    context = characterise.environment()
    text = characterise.deck_text(args.deck, context["SIGNOFF_HEADER"], context["SIGNOFF_NETLIST"])
    if text.count(CORE) != 1:
        raise SystemExit(f"skew: {args.deck} does not include the core once")
    text = text.replace(CORE, f".param skew_line = {int(line)}\n.include benches/skew_core.inc")
    folder = context["SIGNOFF_DIR"]
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, "run.log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"skew: ngspice exit code {result.returncode}, see {log}")
    print(f"skew_line = {int(line)}")
    adc_post.report(adc_post.arguments(args.post))


if __name__ == "__main__":
    try:
        main()
    except (characterise.CharacterisationError, waveforms.WaveformError, ValueError) as error:
        raise SystemExit(f"skew: {error}")
