# ============================================================================
# soa.py   Device-limit lines of a run log, with the switch waiver
# ============================================================================

import re

MARKER = "Initial Transient Solution"
EXCEEDED = re.compile(r"^\S*\s*(\S+): \S+: (\w+)=\S+ has exceeded \w+=\S+\s*$")
BOTTOM_PLATE = re.compile(r"^BP[PN][0-6]$")
BOOSTED_GATES = {"gate_p", "gate_n"}
INPUTS = {"VINP", "VINN"}


class SoaError(ValueError):
    pass


def exceeded(log_text):
    """Distinct (instance path, quantity) pairs over the limit after the initial solution.

    The operating-point search tries voltages far past any limit, so lines
    before the initial transient solution are not counted."""
    if MARKER not in log_text:
        raise SoaError("the log has no initial transient solution")
    found = set()
    for line in log_text.split(MARKER, 1)[1].splitlines():
        if "has exceeded" not in line:
            continue
        match = EXCEEDED.match(line.strip())
        if not match:
            raise SoaError(f"unread limit line: {line.strip()}")
        found.add((match.group(1).lower(), match.group(2)))
    return found


def subckt_devices(netlist_text, name):
    """{instance: (nodes, model)} of one .subckt, joining continuation lines."""
    lines = []
    for line in netlist_text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    devices, inside, seen = {}, False, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == name.lower()
            seen = seen or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise SoaError(f"unread device line: {line}")
            devices[words[0].lower()] = (nodes[:-1], nodes[-1])
    if not seen:
        raise SoaError(f"the netlist has no .subckt {name}")
    return devices


def main_switches(devices):
    """NMOS that join an input to a bottom-plate line under a boosted gate."""
    names = set()
    for name, (nodes, model) in devices.items():
        if "nmos" not in model or len(nodes) != 4:
            continue
        drain, gate, source, _ = nodes
        ends = {drain, source}
        if gate in BOOSTED_GATES and ends & INPUTS and any(BOTTOM_PLATE.match(end) for end in ends):
            names.add(name)
    return names


def judge(pairs, instance, switches):
    """(waived, violations): the boosted switches' gate-to-bulk lines are waived."""
    waived = violations = 0
    for path, quantity in pairs:
        parts = path.split(".")
        inside = instance.lower() in parts
        device = parts[parts.index(instance.lower()) + 1] if inside and parts.index(instance.lower()) + 1 < len(parts) else None
        if quantity == "Vgb" and device in switches:
            waived += 1
        else:
            violations += 1
    return waived, violations
