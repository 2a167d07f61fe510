# ============================================================================
# model.py   Run the real-number model in Icarus
# ============================================================================

import math
import os
import subprocess

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SOURCES = ("rtl/donestep_seq.sv", "model/donestep_model.sv", "benches/model_tb.sv")
TABLE_SIZE = 16

SCALARS = ("vrefp", "vrefn", "weight_spare", "attenuation", "comp_offset", "comp_noise",
           "sample_noise", "amp_time", "amp_tau", "amp_slew", "resample_left_low",
           "resample_left_high")


class ModelError(RuntimeError):
    pass


def write_parameters(path, parameters):
    """One 'name value' line a parameter; the amplifier table as amp_in/amp_out lists."""
    lines = []
    for name, value in parameters.items():
        if name in ("amp_in", "amp_out"):
            continue
        if name not in SCALARS and not (name.startswith("weight_b") and name[8:] in "012345"):
            raise ModelError(f"unknown model parameter {name}")
        lines.append((name, value))
    if ("amp_in" in parameters) != ("amp_out" in parameters):
        raise ModelError("the amplifier table needs both amp_in and amp_out")
    if "amp_in" in parameters:
        inputs, outputs = list(parameters["amp_in"]), list(parameters["amp_out"])
        if len(inputs) != len(outputs) or not 2 <= len(inputs) <= TABLE_SIZE:
            raise ModelError("the amplifier table needs 2 to 16 pairs")
        if any(second <= first for first, second in zip(inputs, inputs[1:])):
            raise ModelError("amplifier table inputs must rise")
        lines.append(("amp_points", len(inputs)))
        lines += [(f"amp_in_{index}", value) for index, value in enumerate(inputs)]
        lines += [(f"amp_out_{index}", value) for index, value in enumerate(outputs)]
    with open(path, "w") as handle:
        for name, value in lines:
            value = float(value)
            if not math.isfinite(value):
                raise ModelError(f"model parameter {name} is not finite")
            handle.write(f"{name} {value:.9e}\n")


def compile_model(folder):
    image = os.path.join(folder, "model.vvp")
    sources = [os.path.join(ROOT, source) for source in SOURCES]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", image, *sources],
                   check=True, capture_output=True, text=True)
    return image


def run(inputs, folder, parameters=None, fast=True, period_ns=25.0, seed=1, name="model"):
    """Codes of the model for a list of differential inputs in volts, one a conversion."""
    inputs = [float(value) for value in inputs]
    if not inputs or not all(math.isfinite(value) for value in inputs):
        raise ModelError("inputs must be a non-empty list of finite voltages")
    os.makedirs(folder, exist_ok=True)
    image = compile_model(folder)
    inputs_path = os.path.join(folder, f"{name}.inputs")
    codes_path = os.path.join(folder, f"{name}.codes")
    with open(inputs_path, "w") as handle:
        handle.writelines(f"{value:.12e}\n" for value in inputs)
    arguments = ["vvp", "-n", image, f"+inputs={inputs_path}", f"+codes={codes_path}",
                 f"+period={period_ns}", f"+fast={1 if fast else 0}", f"+seed={int(seed)}"]
    if parameters is not None:
        parameters_path = os.path.join(folder, f"{name}.parameters")
        write_parameters(parameters_path, parameters)
        arguments.append(f"+parameters={parameters_path}")
    if os.path.exists(codes_path):
        os.remove(codes_path)
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise ModelError(f"model run failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    return read_codes(codes_path, len(inputs))


def read_codes(path, count):
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle):
            fields = line.split()
            if len(fields) != 2 or int(fields[0]) != number:
                raise ModelError(f"line {number + 1} of {path} is not 'index code'")
            code = int(fields[1])
            if not 0 <= code <= 1023:
                raise ModelError(f"code {code} out of range in {path}")
            codes.append(code)
    if len(codes) != count:
        raise ModelError(f"{len(codes)} codes for {count} inputs")
    return codes


def sine_inputs(count, cycles, amplitude, phase=0.1):
    """Coherent sine, one value a conversion."""
    return [amplitude * math.sin(2 * math.pi * cycles * index / count + phase)
            for index in range(count)]
