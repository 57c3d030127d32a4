# =============================================================================
# model_params.py: model parameters from the block runs
# =============================================================================

import math

import numpy as np

from .errors import MeasureError
from .tones import phasor

SOURCE_OHM = 50.0
ROLLOFF_SPAN_DB = 6.0


# ---- switch -----------------------------------------------------------------

def switch_parameters(gate_sweep, conductance_sweep, time, gate, f_lo, edge_delay):
    """On-resistance, conduction window and window delay of one switch.

    The conductance over the last LO period comes from the gate waveform
    through the DC sweep of the same switch. The window is that of a
    rectangular switch of the same on-resistance that passes the same mean
    current from the 50 ohm source, because the taper of each edge conducts
    through the source, not into a short. The delay runs from the middle of
    the LO source's rising edge (edge_delay after the pulse starts) to the
    start of that rectangle, which is centred on the conductance's centroid,
    and is given between minus one window and one period less one window.
    """
    gate_sweep = np.asarray(gate_sweep, float)
    conductance_sweep = np.asarray(conductance_sweep, float)
    time = np.asarray(time, float)
    gate = np.asarray(gate, float)
    if gate_sweep.size < 2 or np.any(np.diff(gate_sweep) <= 0):
        raise MeasureError("switch sweep: gate voltage is not increasing")
    if f_lo <= 0:
        raise MeasureError("switch: LO frequency must be positive")
    period = 1.0 / f_lo
    if time.size < 16 or time[-1] - time[0] < period * (1 - 1e-6):
        raise MeasureError("switch: gate record is shorter than one LO period")

    window_mask = time >= time[-1] - period * (1 - 1e-9)
    window_time = time[window_mask]
    conductance = np.interp(gate[window_mask], gate_sweep, conductance_sweep)
    conductance = np.clip(conductance, 0.0, None)
    peak = float(conductance.max())
    if peak <= 0:
        raise MeasureError("switch: the gate never turns the switch on")
    if gate[window_mask].max() > gate_sweep[-1] * (1 + 1e-3):
        raise MeasureError("switch: gate swings above the DC sweep's range")

    r_on = 1.0 / peak
    current = np.where(conductance > 0,
                       conductance / (1.0 + SOURCE_OHM * conductance), 0.0)
    window = float(np.mean(current) * (SOURCE_OHM + r_on))
    if not 0 < window < 0.5:
        raise MeasureError(f"switch: conduction window {window:.4g} of the period is out of range")

    angle = np.angle(np.sum(conductance * np.exp(2j * np.pi * window_time / period)))
    centroid = (angle / (2 * np.pi)) % 1.0 * period
    delay = centroid - window * period / 2 - edge_delay
    delay = (delay + window * period) % period - window * period
    return {"r_on": r_on, "window": window, "delay": delay}


# ---- TIA input and roll-off -------------------------------------------------

def input_impedance(real_part, imaginary_part, frequency):
    """Input resistance and series inductance of the TIA at one frequency.

    Below its resonance near 250 MHz the input is a resistance in series with
    an inductance, so a capacitive input means a different circuit.
    """
    if real_part <= 0:
        raise MeasureError(f"TIA input resistance {real_part:.4g} ohm is not positive")
    if frequency <= 0:
        raise MeasureError("TIA input: frequency must be positive")
    if imaginary_part < 0:
        raise MeasureError(f"TIA input is capacitive ({imaginary_part:.4g} ohm) at "
                           f"{frequency:.4g} Hz, not a resistance with series inductance")
    return {"r_in": real_part, "l_in": imaginary_part / (2 * math.pi * frequency)}


def common_node_capacitance(c_series, c_dc):
    """Common node's own capacitance from its series value with C_dc."""
    if not 0 < c_series < c_dc:
        raise MeasureError(f"common node: series capacitance {c_series:.4g} F must lie "
                           f"between 0 and C_dc ({c_dc:.4g} F)")
    return c_dc * c_series / (c_dc - c_series)


def rolloff(frequency, gain, f_reference):
    """Low-frequency gain, natural frequency and Q of the voltage gain.

    1/A(f) = (1 + j f / (f_n Q) - f^2 / f_n^2) / A0 is fitted by linear least
    squares from f_reference to where |A| has fallen 6 dB below its value there.
    """
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain, complex)
    if frequency.size != gain.size or frequency.size < 4:
        raise MeasureError("roll-off: too few or mismatched AC points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("roll-off: frequency is not increasing")
    if not frequency[0] <= f_reference <= frequency[-1]:
        raise MeasureError(f"roll-off: {f_reference:.4g} Hz lies outside the AC sweep")
    if np.any(gain == 0):
        raise MeasureError("roll-off: gain is exactly zero at some frequency")

    reference = abs(np.interp(f_reference, frequency, np.abs(gain)))
    floor = reference * 10 ** (-ROLLOFF_SPAN_DB / 20)
    below = np.nonzero((frequency > f_reference) & (np.abs(gain) < floor))[0]
    if below.size == 0:
        raise MeasureError(f"roll-off: gain never falls {ROLLOFF_SPAN_DB:g} dB within the sweep")
    mask = (frequency >= f_reference * (1 - 1e-9)) & (frequency < frequency[below[0]])
    if mask.sum() < 3:
        raise MeasureError("roll-off: fewer than three points in the fitted span")

    scale = f_reference * 10
    inverse = 1.0 / gain[mask]
    normalised = frequency[mask] / scale
    weight = np.abs(gain[mask])
    count = normalised.size
    matrix = np.zeros((2 * count, 3))
    target = np.zeros(2 * count)
    matrix[:count, 0] = 1.0
    matrix[:count, 2] = -normalised ** 2
    target[:count] = inverse.real
    matrix[count:, 1] = normalised
    target[count:] = inverse.imag
    weights = np.concatenate([weight, weight])
    solution, *_ = np.linalg.lstsq(matrix * weights[:, None], target * weights, rcond=None)
    inverse_gain, damping, curvature = solution
    if inverse_gain == 0:
        raise MeasureError("roll-off: fitted low-frequency gain is infinite")
    damping /= inverse_gain
    curvature /= inverse_gain
    if damping <= 0 or curvature <= 0:
        raise MeasureError("roll-off: the response is not a second-order low-pass "
                           f"(terms {damping:.4g}, {curvature:.4g})")
    f_n = scale / math.sqrt(curvature)
    q = math.sqrt(curvature) / damping
    return {"a0": 1.0 / inverse_gain, "f_n": f_n, "q": q}


# ---- transfer curve ---------------------------------------------------------

def stepped_phasors(time, signals, f_test, level_periods, settle_periods):
    """Phasors of every level of a stepped tone, over its last periods.

    signals maps names to arrays; the result holds, for each level, the
    fundamental of each signal and the third harmonic of 'out'.
    """
    time = np.asarray(time, float)
    period = 1.0 / f_test
    span = level_periods * period
    if time.size < 2:
        raise MeasureError("transfer curve: record holds fewer than two samples")
    length = time[-1] - time[0] + float(np.median(np.diff(time)))
    levels = int(math.floor(length / span * (1 + 1e-6)))
    if levels < 3:
        raise MeasureError(f"transfer curve: record holds {levels} levels, at least 3 needed")
    result = []
    for level in range(levels):
        start = time[0] + level * span + settle_periods * period
        stop = time[0] + (level + 1) * span
        mask = (time >= start - 1e-6 * period) & (time < stop - 1e-6 * period)
        if mask.sum() < 16:
            raise MeasureError(f"transfer curve: level {level} holds too few samples")
        moments = time[mask]
        entry = {name: phasor(np.asarray(values, float)[mask], moments, f_test)
                 for name, values in signals.items()}
        entry["out3"] = phasor(np.asarray(signals["out"], float)[mask], moments, 3 * f_test)
        result.append(entry)
    return result


def transfer_curve(levels, small_signal_gain):
    """Odd curve out = u + a3 u^3 + a5 u^5 over the fitted range of u.

    u is the output that the small-signal gain would give: the smallest
    level's input at that gain, scaled with the source EMF so that any
    compression at the input is part of the curve. The fundamental and the
    signed third harmonic of every level are fitted together.
    """
    if len(levels) < 3:
        raise MeasureError("transfer curve: at least three levels are needed")
    emf = np.array([abs(level["emf"]) for level in levels])
    if np.any(emf <= 0) or np.any(np.diff(emf) <= 0):
        raise MeasureError("transfer curve: source levels must rise from level to level")
    first_input = abs(levels[0]["bb"])
    if first_input <= 0:
        raise MeasureError("transfer curve: no tone at the TIA input")
    drive = abs(small_signal_gain) * first_input * emf / emf[0]

    fundamental = np.array([abs(level["out"]) for level in levels])
    if np.any(fundamental <= 0):
        raise MeasureError("transfer curve: no output tone at some level")
    third = np.array([
        (level["out3"] * np.conj(level["out"]) ** 3).real / abs(level["out"]) ** 3
        for level in levels])

    weights = 1.0 / drive
    matrix = np.vstack([
        np.column_stack([drive, 0.75 * drive ** 3, 0.625 * drive ** 5]),
        np.column_stack([np.zeros_like(drive), 0.25 * drive ** 3, 0.3125 * drive ** 5]),
    ])
    target = np.concatenate([fundamental, third])
    row_weights = np.concatenate([weights, weights])
    (linear, cubic, quintic), *_ = np.linalg.lstsq(
        matrix * row_weights[:, None], target * row_weights, rcond=None)
    if linear <= 0:
        raise MeasureError("transfer curve: fitted small-signal slope is not positive")

    a3 = cubic / linear ** 3
    a5 = quintic / linear ** 5
    x_max = linear * drive[-1]
    x_max = min(x_max, _first_flat_point(a3, a5, x_max))
    return {"a3": a3, "a5": a5, "x_max": x_max, "slope": linear}


def _first_flat_point(a3, a5, limit):
    """Lowest positive u where 1 + 3 a3 u^2 + 5 a5 u^4 reaches zero, else limit."""
    roots = np.roots([5 * a5, 0.0, 3 * a3, 0.0, 1.0]) if a5 != 0 else \
        np.roots([3 * a3, 0.0, 1.0]) if a3 != 0 else np.array([])
    real = [root.real for root in roots if abs(root.imag) < 1e-12 and root.real > 0]
    return min(real + [limit])


# ---- parameter file ---------------------------------------------------------

PARAMETER_ORDER = ["f_lo", "r_on", "window", "delay", "c_dc", "c_x", "c_n", "r_in",
                   "l_in", "z_t", "f_n", "q", "a3", "a5", "x_max", "v_cm"]


def parameter_text(values, heading):
    missing = [name for name in PARAMETER_ORDER if name not in values]
    if missing:
        raise MeasureError(f"model parameters: {', '.join(missing)} missing")
    lines = [f"# {heading}"]
    for name in PARAMETER_ORDER:
        value = float(values[name])
        if not math.isfinite(value):
            raise MeasureError(f"model parameters: {name} is {value}")
        lines.append(f"{name:<8} = {value:.9e}")
    return "\n".join(lines) + "\n"
