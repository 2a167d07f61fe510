#!/usr/bin/env python3
# ============================================================================
# adc_post.py   Figures of the whole-converter benches
# ============================================================================

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from donestep import codes, linearity, power, sinefit, waveforms  # noqa: E402

SUPPLIES = ("vdd", "vrefp", "vrefn")
BIAS_A = 10e-6


def arguments(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["dc", "sine", "startup"])
    parser.add_argument("--data", default="adc.dat")
    parser.add_argument("--vdd", type=float, default=None, help="default: SIGNOFF_VDD")
    parser.add_argument("--skip", type=int, default=1, help="warm-up conversions")
    parser.add_argument("--count", type=int, required=True, help="conversions judged")
    parser.add_argument("--overrange", action="store_true", help="one more conversion, over range")
    parser.add_argument("--cycles", type=int, default=7)
    parser.add_argument("--power", action="store_true")
    args = parser.parse_args(argv)
    if args.vdd is None:
        if "SIGNOFF_VDD" not in os.environ:
            raise SystemExit("adc_post: no supply given and SIGNOFF_VDD is not set")
        args.vdd = float(os.environ["SIGNOFF_VDD"])
    return args


def report(args):
    """Prints the figures of one run and returns the judged conversions."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = waveforms.read_table(os.path.join(folder, args.data))
    found = codes.conversions(table, args.vdd)
    needed = args.skip + args.count + (1 if args.overrange else 0)
    if len(found) < needed:
        raise SystemExit(f"adc_post: {len(found)} conversions, {needed} needed")
    judged = found[args.skip:args.skip + args.count]
    for number, item in enumerate(judged, start=1):
        print(f"conversion {number}: vin {item.vin * 1e3:+.3f} mV code {item.code}")

    vins = [item.vin for item in judged]
    values = [item.code for item in judged]
    if args.mode == "dc":
        print(f"code_error_lsb = {linearity.worst_error(vins, values):.4f}")
        print(f"offset_lsb = {linearity.offset(vins, values):.4f}")
        print(f"gain_error_pct = {linearity.gain_error_pct(vins, values):.4f}")
        if args.overrange:
            print(f"overrange_code = {found[args.skip + args.count].code}")
    elif args.mode == "sine":
        print(f"code_error_lsb = {sinefit.worst_error(values, args.cycles):.4f}")
    else:
        print(f"first_good_conversion = {linearity.first_good(vins, values)}")

    if args.power:
        time = waveforms.column(table, "time")
        start, stop = judged[0].sample_time, judged[-1].sample_time
        # ngspice counts a source's current into its positive node as positive
        total = 0.0
        for name in SUPPLIES:
            total += power.average_power(time, waveforms.column(table, name),
                                         -waveforms.column(table, f"i(v{name})"), start, stop)
        bias = waveforms.column(table, "ibias")
        total += power.average_power(time, bias, bias * 0 + BIAS_A, start, stop)
        print(f"power_mw = {total * 1e3:.4f}")
    return judged


def main():
    report(arguments())


if __name__ == "__main__":
    try:
        main()
    except (waveforms.WaveformError, ValueError) as error:
        raise SystemExit(f"adc_post: {error}")
