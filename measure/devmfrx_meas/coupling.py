# =============================================================================
# coupling.py: output coupling to the other half, from a netlist
# =============================================================================

import re
from pathlib import Path

from .errors import MeasureError

# Each output against the other half's nets that close the neutralising loop
OTHER_HALF = {
    "out_p": ("in_n", "nt_n", "g2nn", "g2pn"),
    "out_n": ("in_p", "nt_p", "g2np", "g2pp"),
}

PREFIXES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def farads(token, where):
    match = VALUE.match(token)
    if not match:
        raise MeasureError(f"{where}: capacitance '{token}' is not a number")
    suffix = match.group(2).lower()
    if len(suffix) > 1 and suffix.endswith("f"):
        suffix = suffix[:-1]
    if suffix not in PREFIXES:
        raise MeasureError(f"{where}: capacitance '{token}' has an unknown unit")
    return float(match.group(1)) * PREFIXES[suffix]


def statements(path):
    """Logical lines with continuations joined, comments dropped, lower case."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = raw.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise MeasureError(f"{Path(path).name}: line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((number, text))
    return [(number, text.lower()) for number, text in lines]


def coupling(path):
    """Parasitic capacitance between each pair of nets, in farads."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    pairs = {}
    nets = set()
    for number, text in statements(path):
        fields = text.split()
        if fields[0].startswith((".subckt", ".ends", ".end", ".include", ".param", ".option")):
            if fields[0] == ".subckt":
                nets.update(fields[2:])
            continue
        nets.update(field for field in fields[1:] if "=" not in field)
        if fields[0].startswith("c"):
            if len(fields) < 4:
                raise MeasureError(f"{path.name}: line {number} is a capacitor without a value")
            if fields[3].startswith("sky130_"):
                continue
            value = farads(fields[3].split("=")[-1], f"{path.name}: line {number}")
            key = frozenset(fields[1:3])
            pairs[key] = pairs.get(key, 0.0) + value
    return pairs, nets


def measure(path):
    pairs, nets = coupling(path)
    figures = []
    for output, others in OTHER_HALF.items():
        for net in (output, *others):
            if net not in nets:
                raise MeasureError(f"{Path(path).name}: net '{net}' is not in the netlist")
        total = sum(pairs.get(frozenset((output, other)), 0.0) for other in others)
        figures.append((f"{output}_other_half_ff", 1e15 * total))
    figures.append(("other_half_ff", max(value for _, value in figures)))
    return figures
