# =============================================================================
# mismatch.py: image rejection and output offset from short blocks
# =============================================================================

import math

import numpy as np

from .conversion import PHASES, conduction_share, conduction_spans
from .errors import MeasureError
from .tones import check_whole_cycles, last_periods

IRR_LIMIT_DB = 30.0

# Beyond this the image is below the records' rounding, so the figure is
# printed as a bound.
IRR_CEILING_DB = 200.0


# ---- conduction windows -----------------------------------------------------

def window_fundamental(spans, time, step, f_lo):
    """Complex amplitude of the LO fundamental of a 0/1 conduction window.

    Each sample interval contributes the exact integral of exp(-j w t) over
    its conducting part. A window of duty d centred at t_c gives
    2 sin(pi d) / pi * exp(-j w t_c).
    """
    start, end = spans
    omega = 2 * np.pi * f_lo
    first = time + start * step
    last = time + end * step
    pieces = (np.exp(-1j * omega * first) - np.exp(-1j * omega * last)) / (1j * omega)
    return complex(2.0 * np.sum(pieces) / (time.size * step))


def lo_balance(table):
    """I and Q fundamentals of the switching functions, and the four widths."""
    f_lo = table.parameter("flo")
    if f_lo <= 0:
        raise MeasureError(f"{table.path.name}: flo must be positive")
    threshold = table.parameter("vth")

    first, length = last_periods(table, 1.0 / f_lo, "LO")
    check_whole_cycles(table, length, [("LO", f_lo)])
    window = slice(first, first + length)
    time = table.column("time")[window]
    step = table.time_step()
    level = table.column("bb")[window]

    fundamentals = {}
    widths = {}
    for phase in PHASES:
        drive = table.column(f"g{phase}")[window] - level
        spans = conduction_spans(drive, threshold)
        widths[phase] = conduction_share(spans)
        if widths[phase] <= 0 or widths[phase] >= 1:
            raise MeasureError(
                f"{table.path.name}: switch {phase} conducts {100 * widths[phase]:.3g}% "
                f"of the time, so its window is undecided")
        fundamentals[phase] = window_fundamental(spans, time, step, f_lo)

    in_phase = fundamentals[0] - fundamentals[180]
    quadrature = fundamentals[90] - fundamentals[270]
    return in_phase, quadrature, widths


# ---- image rejection ----------------------------------------------------------
#
# With Q a quarter period after I, a tone above the LO gives
# I + jQ = A_I cos(x + d_I) - j g A_I sin(x + d_Q - e), where g is the Q/I
# amplitude ratio, d_I and d_Q the TIA phases and e the advance of the Q
# window. The wanted and image bins then stand in the ratio below with
# theta = d_Q - d_I - e.

def image_rejection(ratio, theta):
    """Image rejection, as a power ratio, of amplitude ratio and phase error (rad)."""
    if not (math.isfinite(ratio) and math.isfinite(theta)) or ratio <= 0:
        raise MeasureError(f"amplitude ratio {ratio} and phase {theta} give no image rejection")
    wanted = 1 + 2 * ratio * math.cos(theta) + ratio ** 2
    image = 1 - 2 * ratio * math.cos(theta) + ratio ** 2
    if image <= 0:
        return math.inf
    return wanted / image


def image_rejection_db(ratio, theta):
    value = image_rejection(ratio, theta)
    if value <= 0:
        raise MeasureError("the wanted sideband is exactly cancelled")
    return 10 * math.log10(value) if math.isfinite(value) else math.inf


# ---- offsets and TIA gains ----------------------------------------------------

def single_row(table):
    if table.rows != 1:
        raise MeasureError(f"{table.path.name}: holds {table.rows} rows, not one")
    return {name: float(table.data[0, index]) for index, name in enumerate(table.names)}


def tia_gains(table):
    row = single_row(table)
    for name in ("gi_re", "gi_im", "gq_re", "gq_im"):
        if name not in row:
            raise MeasureError(f"{table.path.name}: column '{name}' is missing")
    gain_i = complex(row["gi_re"], row["gi_im"])
    gain_q = complex(row["gq_re"], row["gq_im"])
    if gain_i == 0 or gain_q == 0:
        raise MeasureError(f"{table.path.name}: a TIA gain is exactly zero")
    return gain_i, gain_q


def offsets(table):
    row = single_row(table)
    for name in ("off_i", "off_q"):
        if name not in row:
            raise MeasureError(f"{table.path.name}: column '{name}' is missing")
    return row["off_i"], row["off_q"]


# ---- figures ------------------------------------------------------------------

def measure(op_table, ac_table, lo_table):
    offset_i, offset_q = offsets(op_table)
    gain_i, gain_q = tia_gains(ac_table)
    lo_i, lo_q, widths = lo_balance(lo_table)

    tia_ratio = abs(gain_q) / abs(gain_i)
    tia_phase = np.angle(gain_q / gain_i)
    lo_ratio = abs(lo_q) / abs(lo_i)
    lo_advance = np.angle(1j * lo_q / lo_i)

    ratio = tia_ratio * lo_ratio
    theta = float(tia_phase - lo_advance)
    theta = math.remainder(theta, 2 * math.pi)
    rejection = image_rejection_db(ratio, theta)

    width_i = (widths[0] + widths[180]) / 2
    width_q = (widths[90] + widths[270]) / 2

    return [
        ("image_rejection_db", min(rejection, IRR_CEILING_DB)),
        ("irr_at_least_30db", 1.0 if rejection >= IRR_LIMIT_DB else 0.0),
        ("gain_diff_db", 20 * math.log10(ratio)),
        ("phase_error_deg", math.degrees(theta)),
        ("tia_gain_diff_db", 20 * math.log10(tia_ratio)),
        ("tia_phase_diff_deg", math.degrees(tia_phase)),
        ("lo_gain_diff_db", 20 * math.log10(lo_ratio)),
        ("lo_advance_deg", math.degrees(lo_advance)),
        ("lo_width_diff_pct", 100 * (width_q - width_i)),
        ("offset_i_mv", 1e3 * offset_i),
        ("offset_q_mv", 1e3 * offset_q),
    ]
