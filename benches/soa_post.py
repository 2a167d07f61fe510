#!/usr/bin/env python3
# ============================================================================
# soa_post.py   Counts device-limit lines of the switch_soa run
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from donestep import soa  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            log_text = handle.read()
        with open(os.path.join(folder, "cells.spice")) as handle:
            netlist_text = handle.read()
    except OSError as error:
        raise SystemExit(f"soa_post: {error}")
    try:
        switches = soa.main_switches(soa.subckt_devices(netlist_text, "sampling_switch"))
        if len(switches) != 14:
            raise soa.SoaError(f"{len(switches)} boosted bottom-plate switches found, 14 expected")
        waived, violations = soa.judge(soa.exceeded(log_text), "xswitch", switches)
    except soa.SoaError as error:
        raise SystemExit(f"soa_post: {error}")

    # Without a waived line the limit flag did not reach the models.
    if waived == 0:
        raise SystemExit("soa_post: no gate-to-bulk line of the switches, so the SOA flag did not act")
    print(f"soa_waived = {waived}")
    print(f"soa_violations = {violations}")


if __name__ == "__main__":
    main()
