#!/usr/bin/env python3
# ============================================================================
# run_logic.py   Compile and run a sequencer testbench in Icarus
# ============================================================================

import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
BENCHES = {
    "reset": ("logic_reset_tb", "unknown_outputs"),
    "bench": ("logic_bench_tb", "failures"),
}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: run_logic.py {'|'.join(BENCHES)}")
    top, figure = BENCHES[sys.argv[1]]
    folder = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic"))
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, f"{top}.vvp")
    sources = [os.path.join(ROOT, "rtl", "donestep_seq.sv"), os.path.join(ROOT, "model", "donestep_model.sv"),
               os.path.join(ROOT, "benches", f"{top}.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image, *sources], check=True)
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, check=True)
    sys.stdout.write(run.stdout)
    found = re.findall(rf"^{figure} = (\d+)$", run.stdout, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"run_logic: the bench printed {len(found)} values of {figure}")


if __name__ == "__main__":
    main()
