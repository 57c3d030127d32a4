# =============================================================================
# lo_buffer.py: conduction window of one LO buffer at a switch gate
# =============================================================================

import numpy as np

from .conversion import conduction_share, conduction_spans
from .errors import MeasureError
from .tones import check_whole_cycles, last_periods


def measure(table):
    f_lo = table.parameter("flo")
    threshold = table.parameter("vth")
    if f_lo <= 0:
        raise MeasureError(f"{table.path.name}: flo must be positive")

    first, length = last_periods(table, 1.0 / f_lo, "LO")
    check_whole_cycles(table, length, [("LO", f_lo)])
    window = slice(first, first + length)
    drive = table.column("g")[window] - table.column("bb")[window]

    # A gate that stays on or off, or rings across the threshold, has no
    # single window per period, so its share would mean nothing.
    periods = round(length * table.time_step() * f_lo)
    left = drive - threshold
    turn_ons = int(np.count_nonzero((left <= 0) & (np.roll(left, -1) > 0)))
    if turn_ons != periods:
        raise MeasureError(
            f"{table.path.name}: the gate turns the switch on {turn_ons} times "
            f"in {periods} LO periods")

    share = conduction_share(conduction_spans(drive, threshold))
    return [("conduction_pct", 100.0 * share)]
