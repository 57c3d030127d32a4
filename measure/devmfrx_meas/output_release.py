# =============================================================================
# output_release.py: recovery after both outputs are held low
# =============================================================================

import numpy as np

from .errors import MeasureError
from .startup import settling

EDGE = "vfree"
EDGE_FRACTION = 0.5
OUTPUT_CM = "m_ocm"
PULLED_FRACTION = 0.1
M2P_GATES = ("g2pp", "g2pn")


def measure(table, op_table):
    """Settling after the release, the output CM held, and the M2P gates' rise.

    A record whose outputs never came near 0 V shows nothing of the low state,
    so it is refused rather than passed.
    """
    start, settle_ns, point = settling(table, op_table, EDGE, EDGE_FRACTION)
    time = table.column("time")
    release = int(np.searchsorted(time, start)) - 1

    held_cm = table.column(OUTPUT_CM)[release]
    if held_cm > PULLED_FRACTION * point[OUTPUT_CM]:
        raise MeasureError(
            f"{table.path.name}: output CM is {held_cm:.4g} V at the release, above "
            f"{100 * PULLED_FRACTION:g}% of {point[OUTPUT_CM]:.4g} V, so the outputs "
            f"were not held low")

    rises = []
    for name in M2P_GATES:
        if name not in point:
            raise MeasureError(f"{op_table.path.name}: column '{name}' is missing")
        rises.append(table.column(name)[release] - point[name])

    return [
        ("settle_ns", settle_ns),
        ("held_cm_mv", held_cm * 1e3),
        ("m2p_gate_rise_mv", max(rises) * 1e3),
    ]
