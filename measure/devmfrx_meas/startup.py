# =============================================================================
# startup.py: settling and ready time against an operating point
# =============================================================================

import numpy as np

from .errors import MeasureError

BAND = 0.02
SUPPLY_FRACTION = 0.9
MINIMUM_RECORD_S = 60e-6
PREFIX = "m_"
PULSE = "vsettle"


def operating_point(table):
    if table.rows != 1:
        raise MeasureError(f"{table.path.name}: operating point holds {table.rows} rows, not one")
    return {name: float(table.data[0, index]) for index, name in enumerate(table.names)}


def crossing(time, signal, k, level):
    """Time where the signal passes level between samples k and k + 1."""
    fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def arrival_time(time, signal, final, fraction, name):
    """Last time a signal rises through a fraction of its final value."""
    level = fraction * final
    below = np.flatnonzero(signal < level)
    if below.size == 0:
        raise MeasureError(
            f"{name} is never below {100 * fraction:g}% of {final:.4g} V, "
            f"so the record holds no edge")
    k = below[-1]
    if k == signal.size - 1:
        if signal.max() < level:
            raise MeasureError(f"{name} never reaches {100 * fraction:g}% of {final:.4g} V")
        raise MeasureError(
            f"{name} is below {100 * fraction:g}% of {final:.4g} V at the last sample")
    return crossing(time, signal, k, level)


def last_excursion(time, signal, final, name):
    """Last time a signal is outside its band, or None if it never leaves."""
    limit = BAND * abs(final)
    outside = np.abs(signal - final) > limit
    if outside[-1]:
        raise MeasureError(
            f"{name} is still {signal[-1]:.6g} at the last sample, outside 2% of {final:.6g}, "
            f"so settling is undecided")
    flagged = np.flatnonzero(outside)
    if flagged.size == 0:
        return None
    k = flagged[-1]

    # re-entry point between the last outside sample and the next
    edge = final + np.sign(signal[k] - final) * limit
    return crossing(time, signal, k, edge)


def settling(table, op_table, edge="vsup", fraction=SUPPLY_FRACTION):
    """Start of the event, settling time in ns after it, and the operating point.

    The event starts where the edge column last rises through the given
    fraction of its operating-point value.
    """
    time = table.column("time")
    table.time_step()
    point = operating_point(op_table)
    monitored = [name for name in table.names if name.startswith(PREFIX)]
    if "m_idd" not in monitored:
        raise MeasureError(f"{table.path.name}: column 'm_idd' is missing")
    for name in monitored + [edge]:
        if name not in point:
            raise MeasureError(f"{op_table.path.name}: column '{name}' is missing")
        if point[name] == 0:
            raise MeasureError(
                f"{op_table.path.name}: '{name}' is exactly 0 at the operating point, "
                f"a relative band around it is meaningless")

    start = arrival_time(time, table.column(edge), point[edge], fraction, edge)
    if time[-1] - start < MINIMUM_RECORD_S:
        raise MeasureError(
            f"{table.path.name}: record lasts {(time[-1] - start) * 1e6:.4g} us after the "
            f"{edge} edge, shorter than {MINIMUM_RECORD_S * 1e6:g} us, so settling is undecided")

    excursions = [last_excursion(time, table.column(name), point[name], name)
                  for name in monitored]
    excursions = [value for value in excursions if value is not None]
    if not excursions or max(excursions) <= start:
        raise MeasureError(
            f"{table.path.name}: no monitored signal leaves its band after the {edge} edge, "
            f"so the record does not show the event")
    return start, (max(excursions) - start) * 1e9, point


def pulse_edges(table):
    """Rise and fall times of the bypass pulse through half the supply, in pairs.

    The level is half the supply at each instant, because settle is a logic
    output of the bias block and follows vdd down during a partial loss. A
    pulse already high when the record begins rises at the first sample.
    """
    time = table.column("time")
    above = table.column(PULSE) - table.column("vsup") / 2
    high = above > 0
    if high[-1]:
        raise MeasureError(f"{PULSE} is still high at the last sample, so the pulse has no end")

    rises = [crossing(time, above, k, 0.0) for k in np.flatnonzero(~high[:-1] & high[1:])]
    falls = [crossing(time, above, k, 0.0) for k in np.flatnonzero(high[:-1] & ~high[1:])]
    if high[0]:
        rises.insert(0, float(time[0]))
    return rises, falls


def bypass_pulse(table, start):
    """Length in s of the first bypass pulse that ends after start, 0 if none."""
    for begin, end in zip(*pulse_edges(table)):
        if end > start:
            return end - begin
    return 0.0


def ready_ns(table, start, settle_ns):
    """Later of the settling time and the last end of the bypass pulse, in ns after start.

    The operating point can settle while the bypass still shorts the
    auxiliary gate resistors, so the coupling high-pass, and with it the
    noise at low IF, is not yet final.
    """
    _, falls = pulse_edges(table)
    ends = [end for end in falls if end > start]
    if not ends:
        return settle_ns
    return max(settle_ns, (ends[-1] - start) * 1e9)


def recovery(table, op_table, edge, fraction):
    """Settling and ready time from the last rise of edge, and the bypass pulse after it."""
    start, settle_ns, point = settling(table, op_table, edge, fraction)
    pulse = bypass_pulse(table, start)
    return [
        ("settle_ns", settle_ns),
        ("ready_ns", ready_ns(table, start, settle_ns)),
        ("bypass_fired", float(pulse > 0)),
        ("bypass_us", pulse * 1e6),
    ]


def measure(table, op_table):
    start, settle_ns, point = settling(table, op_table)
    return [
        ("settle_ns", settle_ns),
        ("ready_ns", ready_ns(table, start, settle_ns)),
        ("op_supply_ma", point["m_idd"] * 1e3),
    ]
