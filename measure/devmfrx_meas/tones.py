# =============================================================================
# tones.py: whole-period windows and single-bin DFT phasors
# =============================================================================

import math

import numpy as np

from .errors import MeasureError

CYCLE_TOLERANCE = 1e-3


def last_periods(table, period, label):
    """Start index and length of the last whole number of periods."""
    step = table.time_step()
    total = table.rows
    count = math.floor(total * step / period * (1 + 1e-9))
    length = round(count * period / step)
    while count >= 1 and length > total:
        count -= 1
        length = round(count * period / step)
    if count < 1:
        raise MeasureError(
            f"{table.path.name}: record of {(total - 1) * step:.6g} s is shorter than "
            f"one {label} period ({period:.6g} s)")
    if length < 2:
        raise MeasureError(f"{table.path.name}: window over one {label} period is too short")
    return total - length, length


def check_cycles(span, tones, source=""):
    """Every named tone must fit the window in whole cycles, else it leaks."""
    for label, frequency in tones:
        cycles = frequency * span
        if abs(cycles - round(cycles)) > CYCLE_TOLERANCE:
            raise MeasureError(
                f"{source}{label} ({frequency:.9g} Hz) runs {cycles:.6f} cycles "
                f"in the {span:.6g} s window, not a whole number")


def check_whole_cycles(table, length, tones):
    check_cycles(length * table.time_step(), tones, f"{table.path.name}: ")


def phasor(signal, time, frequency):
    """Complex amplitude of the tone at frequency (negative for the lower sideband)."""
    return 2.0 * np.mean(signal * np.exp(-2j * np.pi * frequency * time))
