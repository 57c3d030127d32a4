# =============================================================================
# startup.py: settling and ready time against an operating point
# =============================================================================

import numpy as np

from .datafile import Table
from .errors import MeasureError

BAND = 0.02
EVENT_BAND = 0.01
SUPPLY_FRACTION = 0.9
ENABLE_FRACTION = 0.5
MINIMUM_RECORD_S = 60e-6
PREFIX = "m_"
PULSE = "vsettle"
REFERENCE = "iref"
OUTPUT_CM = ("m_ocm_i", "m_ocm_q")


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


def last_excursion(time, signal, final, name, band=BAND):
    """Last time a signal is outside its band, or None if it never leaves."""
    limit = band * abs(final)
    outside = np.abs(signal - final) > limit
    if outside[-1]:
        raise MeasureError(
            f"{name} is still {signal[-1]:.6g} at the last sample, outside {100 * band:g}% "
            f"of {final:.6g}, so settling is undecided")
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


# ---- ready time from the last event -----------------------------------------

def segment(table, begin, end):
    """Rows of a table from time begin up to, not including, time end."""
    time = table.column("time")
    rows = (time >= begin) & (time < end)
    if rows.sum() < 2:
        raise MeasureError(
            f"{table.path.name}: fewer than two samples from {begin * 1e6:.4g} "
            f"to {end * 1e6:.4g} us")
    return Table(table.path, table.names, table.data[rows])


def enable_rise(time, signal, final):
    """Last rise of nc_en through half its final value, None if it never falls below."""
    if not np.any(signal < ENABLE_FRACTION * final):
        return None
    return arrival_time(time, signal, final, ENABLE_FRACTION, "ven")


def event_times(table, point):
    """Arrival of the supply and the reference within 1% of their final values, and of nc_en.

    An input that stays at its final value throughout has no event.
    """
    time = table.column("time")
    for name in ("vsup", REFERENCE, "ven"):
        if name not in point:
            raise MeasureError(f"column '{name}' is missing from the operating point")
        if point[name] == 0:
            raise MeasureError(f"'{name}' is exactly 0 at the operating point, "
                               f"so its arrival cannot be judged")
    events = {
        "vsup": last_excursion(time, table.column("vsup"), point["vsup"], "vsup", EVENT_BAND),
        REFERENCE: last_excursion(time, table.column(REFERENCE), point[REFERENCE],
                                  REFERENCE, EVENT_BAND),
        "ven": enable_rise(time, table.column("ven"), point["ven"]),
    }
    return {name: moment for name, moment in events.items() if moment is not None}


def last_event_figures(table, point):
    """Ready time from the last event, lowest output CM after the bypass, largest supply current.

    The ready time runs from the last event to the later of every monitored
    signal within 2% of the operating point and the last end of the bypass
    pulse. The output common mode is read from the later of the last end of
    the pulse and the supply's arrival, since it follows the supply while that
    still rises, or from the last event where no pulse ended.
    """
    time = table.column("time")
    table.time_step()
    events = event_times(table, point)
    if not events:
        raise MeasureError(f"{table.path.name}: no supply, reference or nc_en event in the record")
    start = max(events.values())
    if time[-1] - start < MINIMUM_RECORD_S:
        raise MeasureError(
            f"{table.path.name}: record lasts {(time[-1] - start) * 1e6:.4g} us after the "
            f"last event, shorter than {MINIMUM_RECORD_S * 1e6:g} us, so settling is undecided")

    monitored = [name for name in table.names if name.startswith(PREFIX)]
    for name in ("m_idd",) + OUTPUT_CM:
        if name not in monitored:
            raise MeasureError(f"{table.path.name}: column '{name}' is missing")
    for name in monitored:
        if name not in point:
            raise MeasureError(f"column '{name}' is missing from the operating point")
    excursions = [last_excursion(time, table.column(name), point[name], name)
                  for name in monitored]
    _, falls = pulse_edges(table)
    ready = max([start] + [value for value in excursions if value is not None] + falls)

    supply_up = events.get("vsup", time[0])
    quiet = time >= (max(falls[-1], supply_up) if falls else start)
    common_mode = np.minimum(*(table.column(name) for name in OUTPUT_CM))
    return [
        ("ready_last_ns", (ready - start) * 1e9),
        ("ocm_min_v", float(common_mode[quiet].min())),
        ("idd_max_ma", float(table.column("m_idd")[time >= start].max()) * 1e3),
    ]


def bypass_release_us(table):
    """End of the last bypass pulse, in us from the start of the record."""
    _, falls = pulse_edges(table)
    if not falls:
        raise MeasureError(f"{PULSE} never falls through half the supply, so the bypass has no end")
    return (falls[-1] - table.column("time")[0]) * 1e6


def measure(table, op_table):
    start, settle_ns, point = settling(table, op_table)
    return [
        ("settle_ns", settle_ns),
        ("ready_ns", ready_ns(table, start, settle_ns)),
        ("op_supply_ma", point["m_idd"] * 1e3),
        ("por_release_us", bypass_release_us(table)),
        *last_event_figures(table, point),
    ]
