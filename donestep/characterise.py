# ============================================================================
# characterise.py   Block runs that set the model's parameters
# ============================================================================

import math
import os
import re
import subprocess

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
BOLTZMANN = 1.380649e-23

# listed cells, whose schematics the signoff netlist replaces
CELLS = ("sampling_switch", "cdac", "comparator", "residue_amp_core",
         "residue_amp_network", "residue_amp_phases")
DAC_SIDE_F = 2.45e-12

# coarse codes of the amplifier deck's last two cycles
LOW_CODE = 0
HIGH_CODE = 63

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class CharacterisationError(RuntimeError):
    pass


def environment():
    """Header, netlist and corner of the signoff run that called the bench."""
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP",
              "SPICE_USERINIT_DIR")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise CharacterisationError(f"not run from signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in needed}


def deck_text(deck, header, netlist, parameters=None):
    """A bench deck with the run's header and cells in place of the cells' schematics."""
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().splitlines()
    cell_include = re.compile(r"^\.include\s+(\.\./)?spice/(%s)\.spice\s*$" % "|".join(CELLS), re.I)
    body = [line for line in lines[1:] if not cell_include.match(line.strip())]
    for name, value in (parameters or {}).items():
        pattern = re.compile(r"^\.param\s+%s\s*=.*$" % re.escape(name))
        hits = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise CharacterisationError(f"{deck} defines .param {name} {len(hits)} times")
        body[hits[0]] = f".param {name} = {value}"
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def run_deck(name, deck, context, parameters=None):
    """Runs a deck in the run folder and returns the 'name = number' figures it printed."""
    folder = context["SIGNOFF_DIR"]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck_text(deck, context["SIGNOFF_HEADER"], context["SIGNOFF_NETLIST"],
                               parameters))
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise CharacterisationError(f"{name}: ngspice exit code {result.returncode}, see {log}")
    if re.search(r"^\s*(Error|error):", text, re.M):
        raise CharacterisationError(f"{name}: ngspice reported an error, see {log}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, names, deck):
    values = []
    for name in names:
        if name not in figures:
            raise CharacterisationError(f"{deck} printed no {name}")
        if not math.isfinite(figures[name]):
            raise CharacterisationError(f"{deck} printed {name} = {figures[name]}")
        values.append(figures[name])
    return values


def comparator(context):
    offset_mv, = need(run_deck("char_comp_offset", "benches/comp_offset.sp", context),
                      ["offset_mv"], "comp_offset")
    noise_mv, = need(run_deck("char_comp_noise", "benches/comp_noise.sp", context),
                     ["noise_mv"], "comp_noise")
    return {"comp_offset": offset_mv * 1e-3, "comp_noise": noise_mv * 1e-3}


def dac(context):
    figures = run_deck("char_dac_weights", "benches/dac_weights.sp", context)
    names = [f"weight_b{bit}" for bit in range(6)] + ["weight_spare", "unit_step_mv",
                                                      "vrefp_v", "vrefn_v"]
    values = dict(zip(names, need(figures, names, "dac_weights")))
    span = values["vrefp_v"] - values["vrefn_v"]
    if not 0.7 < span < 0.9:
        raise CharacterisationError(f"dac_weights: reference span {span:.4f} V")
    result = {name: values[name] for name in names[:7]}
    result["vrefp"] = values["vrefp_v"]
    result["vrefn"] = values["vrefn_v"]
    # the share of the input that reaches the top plates, against their parasitics
    result["attenuation"] = 64 * values["unit_step_mv"] * 1e-3 / span
    return result


def shifted_level(code, span):
    """Differential DAC level of a coarse code with SHIFT, ideal weights."""
    return (2 * code - 63) / 64 * span


def amplifier(context, fast, span):
    setting = "fast" if fast else "slow"
    figures = run_deck(f"char_amp_{setting}", "benches/char/amp_char.sp", context,
                       {"fast": 1 if fast else 0})
    waveform = os.path.join(context["SIGNOFF_DIR"], "amp_char.dat")
    if os.path.exists(waveform):
        os.replace(waveform, os.path.join(context["SIGNOFF_DIR"], f"amp_char_{setting}.dat"))
    return amplifier_parameters(figures, span)


def amplifier_parameters(figures, span):
    """Residue transfer at D1 = 32 and what RESAMPLE leaves at D1 = 0 and 63."""
    inputs = need(figures, [f"amp_in_{index}" for index in range(4)], "amp_char")
    outputs = need(figures, [f"amp_out_{index}" for index in range(4)], "amp_char")
    amp_time, tau, slew = need(figures, ["amp_time_ns", "amp_tau_ns", "amp_slew_v_per_ns"],
                               "amp_char")
    if any(second <= first for first, second in zip(inputs, inputs[1:])):
        raise CharacterisationError(f"amp_char: inputs {inputs} do not rise")
    if any(second <= first for first, second in zip(outputs, outputs[1:])):
        raise CharacterisationError(f"amp_char: outputs {outputs} do not rise")
    if tau <= 0 or slew <= 0:
        raise CharacterisationError(f"amp_char: time constant {tau} ns, slew {slew} V/ns")
    if not 0.7 < span < 0.9:
        raise CharacterisationError(f"amp_char: reference span {span} V")

    # The table holds the DAC's charge at D1 = 32. At another code the same
    # residue leaves that charge plus a share of the code level's distance
    # from mid-scale, which RESAMPLE has not yet removed.
    parameters = {"amp_in": inputs, "amp_out": outputs, "amp_time": amp_time, "amp_tau": tau,
                  "amp_slew": slew}
    for side, code in (("low", LOW_CODE), ("high", HIGH_CODE)):
        level_in, held = need(figures, [f"{side}_in", f"{side}_out"], "amp_char")
        distance = shifted_level(code, span) - shifted_level(32, span)
        expected = float(np.interp(level_in - distance, inputs, outputs))
        parameters[f"resample_left_{side}"] = (held - expected) / distance
    return parameters


def sampling(context):
    """kT/C of the two sides' sampling capacitors, differential."""
    kelvin = float(context["SIGNOFF_TEMP"]) + 273.15
    return {"sample_noise": math.sqrt(2 * BOLTZMANN * kelvin / DAC_SIDE_F)}


def characterise(fast=True, context=None):
    context = context or environment()
    parameters = {}
    parameters.update(comparator(context))
    parameters.update(dac(context))
    parameters.update(amplifier(context, fast, parameters["vrefp"] - parameters["vrefn"]))
    parameters.update(sampling(context))
    return parameters
