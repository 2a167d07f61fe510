#!/usr/bin/env python3
# ============================================================================
# run_flow.py   Sequencer through the stock OpenROAD flow, then timing
# ============================================================================

import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
DESIGN = "donestep_seq"
PLATFORM = "ihp-sg13g2"

STA_SCRIPT = """
read_liberty {liberty}
read_verilog {results}/6_final.v
link_design {design}
read_spef {results}/6_final.spef
read_sdc {root}/flow/constraint.sdc
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def run(command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"run_flow: {' '.join(command[:2])} failed, see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("run_flow: FLOW_HOME is not set")
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "flow")))
    os.makedirs(folder, exist_ok=True)
    cores = str(min(4, os.cpu_count() or 1))

    run(["make", "-f", os.path.join(flow_home, "Makefile"),
         f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"DESIGN_HOME={ROOT}", f"NUM_CORES={cores}"],
        os.path.join(folder, "flow.log"), folder)

    results = os.path.join(folder, "results", PLATFORM, DESIGN, "base")
    route_log = os.path.join(folder, "logs", PLATFORM, DESIGN, "base", "5_2_route.log")
    with open(route_log) as handle:
        counts = re.findall(r"Number of violations = (\d+)\.", handle.read())
    if not counts:
        raise SystemExit(f"run_flow: no violation count in {route_log}")

    library = os.path.join(flow_home, "platforms", PLATFORM, "lib")
    setup, hold = [], []
    for corner, liberty in (("slow", "sg13g2_stdcell_slow_1p08V_125C.lib"),
                            ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib")):
        script = os.path.join(folder, f"sta_{corner}.tcl")
        with open(script, "w") as handle:
            handle.write(STA_SCRIPT.format(liberty=os.path.join(library, liberty), results=results,
                                           design=DESIGN, root=ROOT))
        log = os.path.join(folder, f"sta_{corner}.log")
        run(["sta", "-no_init", "-exit", script], log, folder)
        with open(log) as handle:
            found = dict(re.findall(r"^worst slack (max|min) (\S+)$", handle.read(), re.MULTILINE))
        if set(found) != {"max", "min"}:
            raise SystemExit(f"run_flow: no setup and hold slack in {log}")
        print(f"{corner}: setup {float(found['max']):.4f} ns, hold {float(found['min']):.4f} ns")
        setup.append(float(found["max"]))
        hold.append(float(found["min"]))

    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"route_violations = {int(counts[-1])}")


if __name__ == "__main__":
    main()
