# ============================================================================
# codes.py   Pair sampled inputs with the codes the converter delivered
# ============================================================================

from dataclasses import dataclass

from .waveforms import WaveformError, column, crossings, value_at

LSB_V = 1.6 / 1024
BITS = 10


@dataclass
class Conversion:
    sample_time: float
    vin: float
    code: int


def ideal_code(vin):
    """Continuous code whose centre lies at vin (offset binary, 0 V between 511 and 512)."""
    return vin / LSB_V + 511.5


def conversions(table, vdd, read_delay=10e-9):
    """Conversions in order: input at each TRACK fall, code at the VALID that answers it.

    The k-th sampling instant after reset belongs to the k-th VALID pulse.  DOUT is
    read read_delay after VALID rises, once the bridges have settled.
    """
    time = column(table, "time")
    half = vdd / 2
    samples = crossings(time, column(table, "track"), half, rising=False)
    strobes = crossings(time, column(table, "valid"), half, rising=True)
    if len(strobes) == 0:
        raise WaveformError("no VALID pulse in the record")
    if len(samples) < len(strobes):
        raise WaveformError(f"{len(strobes)} VALID pulses but {len(samples)} sampling instants")

    vinp = column(table, "vinp")
    vinn = column(table, "vinn")
    bits = [column(table, f"dout{bit}") for bit in range(BITS)]
    result = []
    for sample, strobe in zip(samples, strobes):
        if strobe <= sample:
            raise WaveformError(f"VALID at {strobe:g} s precedes its sample at {sample:g} s")
        vin = value_at(time, vinp, sample) - value_at(time, vinn, sample)
        code = 0
        for bit, wave in enumerate(bits):
            level = value_at(time, wave, strobe + read_delay)
            if abs(level - half) < 0.25 * vdd:
                raise WaveformError(f"DOUT{bit} at {level:.3f} V is no logic level")
            code |= (level > half) << bit
        result.append(Conversion(sample, vin, code))
    return result


def agreement(model_codes, transistor_codes):
    """Largest absolute and signed mean difference of model less transistor codes."""
    model_codes, transistor_codes = list(model_codes), list(transistor_codes)
    if not model_codes or len(model_codes) != len(transistor_codes):
        raise ValueError(f"{len(model_codes)} model codes against {len(transistor_codes)} transistor codes")
    differences = []
    for model_code, transistor_code in zip(model_codes, transistor_codes):
        if not all(isinstance(code, int) and 0 <= code < 1 << BITS for code in (model_code, transistor_code)):
            raise ValueError(f"not a {BITS}-bit code: {model_code!r} or {transistor_code!r}")
        differences.append(model_code - transistor_code)
    return max(abs(difference) for difference in differences), sum(differences) / len(differences)
