# =============================================================================
# conversion.py: gain, match, image rejection, LO timing and leakage
# =============================================================================

import numpy as np

from .errors import MeasureError
from .tones import check_whole_cycles, last_periods, phasor

PHASES = (0, 90, 180, 270)
SOURCE_OHM = 50.0


# ---- conduction windows -----------------------------------------------------

def conduction_spans(drive, threshold):
    """Conducting part of every sample interval, as (start, end) fractions.

    The signal is taken as linear between samples and periodic over the
    window, so the last interval closes on the first sample.
    """
    left = drive - threshold
    right = np.roll(left, -1)
    start = np.zeros_like(left)
    end = np.zeros_like(left)

    both = (left > 0) & (right > 0)
    end[both] = 1.0

    rising = (left <= 0) & (right > 0)
    start[rising] = -left[rising] / (right[rising] - left[rising])
    end[rising] = 1.0

    falling = (left > 0) & (right <= 0)
    end[falling] = left[falling] / (left[falling] - right[falling])
    return start, end


def conduction_share(spans):
    start, end = spans
    return float(np.mean(end - start))


def overlap_share(first, second):
    start = np.maximum(first[0], second[0])
    end = np.minimum(first[1], second[1])
    return float(np.mean(np.clip(end - start, 0.0, None)))


# ---- image rejection --------------------------------------------------------
#
# A tone above the LO lands at -fif in I + jQ with this phase order, so the
# wanted sideband is the negative one.

def image_rejection_db(in_phase, quadrature, time, f_if):
    output = in_phase + 1j * quadrature
    wanted = abs(phasor(output, time, -f_if))
    image = abs(phasor(output, time, f_if))
    return _db(wanted, "I + jQ at -fif", image, "I + jQ at +fif")


# ---- common-mode drift ------------------------------------------------------

DRIFT_SHARE = 0.1


def common_mode_drift(positive, negative):
    """Output common mode over the last tenth of the window less the first tenth."""
    common = (positive + negative) / 2
    span = max(1, int(round(DRIFT_SHARE * common.size)))
    return float(np.mean(common[-span:]) - np.mean(common[:span]))


# ---- LO ripple and emission -------------------------------------------------

HARMONICS = {"flo": 1, "2flo": 2, "3flo": 3, "4flo": 4}
EMISSION_FLOOR_W = 1e-23


def ripple(channels, time, frequency):
    """Worse peak amplitude of the channels' tones at frequency."""
    return max(abs(phasor(signal, time, frequency)) for signal in channels)


def emission_dbm(pin, time, frequency):
    """Power of the pin's tone at frequency into the source resistance.

    The source's EMF holds nothing at LO harmonics, so the pin voltage lies
    across the source resistance alone. A bin that holds nothing reads as the
    floor of -200 dBm instead of minus infinity.
    """
    power = abs(phasor(pin, time, frequency)) ** 2 / (2 * SOURCE_OHM)
    return 10.0 * float(np.log10(max(power, EMISSION_FLOOR_W) / 1e-3))


def lo_leakage(signal, time, f_lo):
    """Output ripple, pin emission and output offset, from windowed columns."""
    differential = [signal("ip") - signal("in"), signal("qp") - signal("qn")]
    common = [(signal("ip") + signal("in")) / 2, (signal("qp") + signal("qn")) / 2]
    figures = [
        ("ripple_flo_mv", 1e3 * ripple(differential, time, f_lo)),
        ("ripple_2flo_mv", 1e3 * ripple(differential, time, 2 * f_lo)),
        ("cm_ripple_flo_mv", 1e3 * ripple(common, time, f_lo)),
        ("cm_ripple_2flo_mv", 1e3 * ripple(common, time, 2 * f_lo)),
    ]
    for name, order in HARMONICS.items():
        figures.append((f"emission_{name}_dbm", emission_dbm(signal("rf"), time, order * f_lo)))
    figures += [
        ("offset_i_mv", 1e3 * float(np.mean(differential[0]))),
        ("offset_q_mv", 1e3 * float(np.mean(differential[1]))),
    ]
    return figures


# ---- figures ----------------------------------------------------------------

def measure(table):
    f_lo = table.parameter("flo")
    f_if = table.parameter("fif")
    threshold = table.parameter("vth")
    if f_if <= 0 or f_lo <= 0:
        raise MeasureError(f"{table.path.name}: flo and fif must be positive")
    f_rf = f_lo + f_if

    first, length = last_periods(table, 1.0 / f_if, "IF")
    check_whole_cycles(table, length, [("IF tone", f_if), ("RF tone", f_rf), ("LO", f_lo)])
    check_whole_cycles(table, int(round(DRIFT_SHARE * length)), [("LO in a drift span", f_lo)])
    window = slice(first, first + length)

    def signal(name):
        return table.column(name)[window]

    time = signal("time")
    rf = phasor(signal("rf"), time, f_rf)
    irf = phasor(signal("irf"), time, f_rf)
    in_phase = signal("ip") - signal("in")
    quadrature = signal("qp") - signal("qn")

    if abs(rf) == 0 or abs(irf) == 0:
        raise MeasureError(f"{table.path.name}: no RF tone at {f_rf:.9g} Hz")
    impedance = rf / irf
    reflection = (impedance - SOURCE_OHM) / (impedance + SOURCE_OHM)

    gain_i = abs(phasor(in_phase, time, f_if)) / abs(rf)
    gain_q = abs(phasor(quadrature, time, f_if)) / abs(rf)

    drift = [common_mode_drift(signal("ip"), signal("in")),
             common_mode_drift(signal("qp"), signal("qn"))]

    supply = signal("vsup") * (signal("idd") + signal("iddlo") + signal("iref"))

    spans = [conduction_spans(signal(f"g{phase}") - signal(f"bb{phase}"), threshold)
             for phase in PHASES]
    conduction = [100.0 * conduction_share(span) for span in spans]
    overlap = [100.0 * overlap_share(spans[k], spans[(k + 1) % 4]) for k in range(4)]

    return [
        ("gain_db", _db(gain_i, "I output at the IF")),
        ("gain_q_db", _db(gain_q, "Q output at the IF")),
        ("image_rejection_db", image_rejection_db(in_phase, quadrature, time, f_if)),
        ("s11_db", _db(abs(reflection), "reflection")),
        ("zin_re_ohm", float(impedance.real)),
        ("zin_im_ohm", float(impedance.imag)),
        ("power_mw", 1e3 * float(np.mean(supply))),
        ("cm_drift_mv", 1e3 * max(abs(value) for value in drift)),
        ("conduction_pct", min(conduction)),
        ("conduction_mean_pct", float(np.mean(conduction))),
        ("overlap_pct", max(overlap)),
    ] + lo_leakage(signal, time, f_lo)


def _db(value, label, reference=1.0, reference_label=""):
    if value <= 0:
        raise MeasureError(f"{label} is exactly zero, so its level in dB is undecided")
    if reference <= 0:
        raise MeasureError(f"{reference_label} is exactly zero, so the ratio is undecided")
    return 20.0 * float(np.log10(value / reference))
