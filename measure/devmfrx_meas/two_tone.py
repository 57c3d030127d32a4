# =============================================================================
# two_tone.py: in-band IIP3 from two equal RF tones
# =============================================================================

import math

import numpy as np

from .datafile import uniform_step
from .errors import MeasureError
from .tones import check_cycles, last_periods, phasor

# A tone below this share of its signal's peak is taken as absent. wrdata
# keeps 12 digits, so the products of a linear record are rounding residue
# and would otherwise pass as an IIP3 some 100 dB too high.
FLOOR = 1e-9


# ---- window -----------------------------------------------------------------

def window_span(time):
    """Length of a uniformly sampled window, taken as periodic (samples times step)."""
    return time.size * uniform_step(time)


# ---- tone levels ------------------------------------------------------------

def level(signal, time, frequency, label):
    """Amplitude of one tone, refused at the floor."""
    amplitude = abs(phasor(signal, time, frequency))
    if amplitude <= FLOOR * float(np.max(np.abs(signal))):
        raise MeasureError(f"no {label} at {frequency / 1e6:.9g} MHz, so its level is undecided")
    return amplitude


# ---- figures ----------------------------------------------------------------

def iip3_figures(time, output, pin, f_lo, f_first, f_second, p_tone_dbm):
    """IIP3 per tone of available power, IM3 and gain, from one whole window.

    The IM3 product on the worse side is judged against the mean level of the
    two fundamentals in dB.
    """
    time, output, pin = (np.asarray(values, dtype=float) for values in (time, output, pin))
    if time.ndim != 1 or time.size < 2:
        raise MeasureError(f"time must hold at least two samples in one column, not {time.shape}")
    for name, values in (("output", output), ("pin", pin)):
        if values.shape != time.shape:
            raise MeasureError(f"{name} holds {values.shape} samples, time holds {time.shape}")
    for name, values in (("time", time), ("output", output), ("pin", pin)):
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} holds a value that is not finite")
    for name, value in (("f_lo", f_lo), ("f_first", f_first), ("f_second", f_second)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be a positive frequency, not {value}")
    if not math.isfinite(p_tone_dbm):
        raise MeasureError(f"tone power must be finite, not {p_tone_dbm}")

    fundamentals = [("fundamental", abs(f_first - f_lo)), ("fundamental", abs(f_second - f_lo))]
    products = [("IM3 product", abs(2 * f_first - f_second - f_lo)),
                ("IM3 product", abs(2 * f_second - f_first - f_lo))]
    offsets = [frequency for _, frequency in fundamentals + products]
    if min(offsets) == 0 or len(set(offsets)) != 4:
        raise MeasureError(
            f"tones at {f_first:.9g} and {f_second:.9g} Hz with the LO at {f_lo:.9g} Hz "
            f"give IF fundamentals and IM3 products that are zero or coincide")

    span = window_span(time)
    check_cycles(span, [("LO", f_lo), ("first tone", f_first), ("second tone", f_second)]
                 + [(f"{label} at IF", frequency) for label, frequency in fundamentals + products])

    wanted = [level(output, time, frequency, f"{label} in the output")
              for label, frequency in fundamentals]
    unwanted = [level(output, time, frequency, f"{label} in the output")
                for label, frequency in products]
    source = level(pin, time, f_first, "first tone on the RF pin")

    fundamental_db = float(np.mean(20.0 * np.log10(wanted)))
    im3_dbc = 20.0 * math.log10(max(unwanted)) - fundamental_db
    gain_db = 20.0 * math.log10(wanted[0] / source)

    return [
        ("iip3_dbm", p_tone_dbm - im3_dbc / 2),
        ("im3_dbc", im3_dbc),
        ("gain_db", gain_db),
    ]


def measure(table):
    f_lo = table.parameter("flo")
    f_first = table.parameter("ffirst")
    f_second = table.parameter("fsecond")
    power = table.parameter("ptone")
    spacing = abs(f_second - f_first)
    if spacing == 0:
        raise MeasureError(f"{table.path.name}: the two tones are at the same frequency")

    first, length = last_periods(table, 1.0 / spacing, "tone spacing")
    window = slice(first, first + length)

    def signal(name):
        return table.column(name)[window]

    try:
        return iip3_figures(signal("time"), signal("ip") - signal("in"), signal("rf"),
                            f_lo, f_first, f_second, power)
    except MeasureError as error:
        raise MeasureError(f"{table.path.name}: {error}") from None
