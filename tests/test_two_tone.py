# =============================================================================
# test_two_tone.py: IIP3 figures on synthetic two-tone records
# =============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import MEASURE, ROOT, garble
from devmfrx_meas import MeasureError, read_table
from devmfrx_meas import two_tone

F_LO = 1e9
F_FIRST = F_LO + 10e6
F_SECOND = F_LO + 11e6
STEP = 1 / (16 * F_LO)
WINDOW = 1e-6


def emf_amplitude(p_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (p_dbm / 10))


def dbm_of_emf(amplitude):
    return 10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3)


def cubic(time, p_dbm, a1, a3, f_lo=F_LO, f_first=F_FIRST, f_second=F_SECOND):
    """Matched pin and a memoryless cubic of the pin's baseband image."""
    amplitude = emf_amplitude(p_dbm) / 2
    pin = amplitude * (np.cos(2 * np.pi * f_first * time + 0.4)
                       + np.cos(2 * np.pi * f_second * time - 1.1))
    pin += 0.2 * np.cos(2 * np.pi * f_lo * time)
    baseband = amplitude * (np.cos(2 * np.pi * abs(f_first - f_lo) * time + 0.4)
                            + np.cos(2 * np.pi * abs(f_second - f_lo) * time - 1.1))
    return pin, 0.02 + a1 * baseband + a3 * baseband ** 3


def exact_iip3(p_dbm, a1, a3):
    """Two equal tones A through a1 x + a3 x^3: fundamental a1 A + 9/4 a3 A^3, IM3 3/4 |a3| A^3."""
    amplitude = emf_amplitude(p_dbm) / 2
    fundamental = abs(a1 * amplitude + 9 / 4 * a3 * amplitude ** 3)
    product = 3 / 4 * abs(a3) * amplitude ** 3
    return p_dbm + 10 * math.log10(fundamental / product)


def a3_for(iip3_dbm, a1):
    """Cubic coefficient whose small-signal IIP3 is iip3_dbm, A_IP3^2 = 4/3 |a1/a3|."""
    amplitude = emf_amplitude(iip3_dbm) / 2
    return -4 / 3 * a1 / amplitude ** 2


def window(length=WINDOW):
    return np.arange(round(length / STEP)) * STEP


def figures(time, output, pin, p_dbm, f_lo=F_LO, f_first=F_FIRST, f_second=F_SECOND):
    return dict(two_tone.iip3_figures(time, output, pin, f_lo, f_first, f_second, p_dbm))


def cubic_figures(time, p_dbm, a1, a3, **tones):
    pin, output = cubic(time, p_dbm, a1, a3, **tones)
    return figures(time, output, pin, p_dbm, **tones)


# ---- memoryless cubic -------------------------------------------------------

def test_small_signal_iip3_of_known_cubic():
    time = window()
    a1 = 30.0
    result = cubic_figures(time, -70, a1, a3_for(-10.0, a1))
    assert result["iip3_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert result["im3_dbc"] == pytest.approx(2 * (-70 - -10.0), abs=0.02)
    assert result["gain_db"] == pytest.approx(20 * math.log10(a1), abs=0.01)


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_iip3_matches_closed_form_with_compression(sign):
    time = window()
    a1 = 30.0
    a3 = sign * abs(a3_for(-12.0, a1))
    result = cubic_figures(time, -35, a1, a3)
    assert result["iip3_dbm"] == pytest.approx(exact_iip3(-35, a1, a3), abs=1e-6)


def test_iip3_does_not_follow_input_power():
    time = window()
    a1 = 30.0
    a3 = a3_for(-8.0, a1)
    low = cubic_figures(time, -70, a1, a3)
    high = cubic_figures(time, -60, a1, a3)
    assert high["im3_dbc"] - low["im3_dbc"] == pytest.approx(20.0, abs=0.02)
    assert high["iip3_dbm"] == pytest.approx(low["iip3_dbm"], abs=0.02)


def test_tones_below_the_lo_give_the_same_figures():
    time = window()
    a1 = 30.0
    a3 = a3_for(-10.0, a1)
    result = cubic_figures(time, -50, a1, a3, f_first=F_LO - 10e6, f_second=F_LO - 11e6)
    assert result["iip3_dbm"] == pytest.approx(exact_iip3(-50, a1, a3), abs=1e-6)


# ---- unequal sides ----------------------------------------------------------

def tone_set(time, levels):
    """Output with given amplitudes at 9, 10, 11 and 12 MHz IF."""
    output = np.zeros_like(time)
    for (frequency, amplitude), phase in zip(levels.items(), (0.3, -0.8, 1.9, 2.6)):
        output += amplitude * np.cos(2 * np.pi * frequency * time + phase)
    return output


def pin_of(time, p_dbm):
    amplitude = emf_amplitude(p_dbm) / 2
    return amplitude * (np.cos(2 * np.pi * F_FIRST * time) + np.cos(2 * np.pi * F_SECOND * time))


@pytest.mark.parametrize("lower, upper", [(1e-4, 4e-4), (4e-4, 1e-4)])
def test_worse_im3_side_is_judged(lower, upper):
    time = window()
    output = tone_set(time, {9e6: lower, 10e6: 0.1, 11e6: 0.1, 12e6: upper})
    result = figures(time, output, pin_of(time, -40), -40)
    expected = 20 * math.log10(4e-4 / 0.1)
    assert result["im3_dbc"] == pytest.approx(expected, abs=1e-6)
    assert result["iip3_dbm"] == pytest.approx(-40 - expected / 2, abs=1e-6)


def test_fundamentals_are_averaged_in_db():
    time = window()
    output = tone_set(time, {9e6: 1e-4, 10e6: 0.05, 11e6: 0.2, 12e6: 1e-4})
    result = figures(time, output, pin_of(time, -40), -40)
    assert result["im3_dbc"] == pytest.approx(20 * math.log10(1e-4 / 0.1), abs=1e-6)


def test_gain_is_taken_on_the_first_tone():
    time = window()
    output = tone_set(time, {9e6: 1e-4, 10e6: 0.05, 11e6: 0.2, 12e6: 1e-4})
    pin = pin_of(time, -40)
    result = figures(time, output, pin, -40)
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.05 / (emf_amplitude(-40) / 2)),
                                              abs=1e-6)


# ---- undecided records ------------------------------------------------------

def test_linear_output_has_no_im3():
    time = window()
    pin, output = cubic(time, -40, 30.0, 0.0)
    with pytest.raises(MeasureError, match="no IM3 product in the output at 9 MHz"):
        figures(time, output, pin, -40)


def test_one_missing_im3_side_fails():
    time = window()
    output = tone_set(time, {9e6: 1e-4, 10e6: 0.1, 11e6: 0.1, 12e6: 0.0})
    with pytest.raises(MeasureError, match="no IM3 product in the output at 12 MHz"):
        figures(time, output, pin_of(time, -40), -40)


def test_dead_output_fails():
    time = window()
    with pytest.raises(MeasureError, match="no fundamental in the output at 10 MHz"):
        figures(time, np.full_like(time, 0.9), pin_of(time, -40), -40)


def test_pin_without_tone_fails():
    time = window()
    output = tone_set(time, {9e6: 1e-4, 10e6: 0.1, 11e6: 0.1, 12e6: 1e-4})
    pin = 0.2 * np.cos(2 * np.pi * F_LO * time)
    with pytest.raises(MeasureError, match="no first tone on the RF pin"):
        figures(time, output, pin, -40)


def test_unequal_lengths_fail():
    time = window()
    pin, output = cubic(time, -40, 30.0, a3_for(-10.0, 30.0))
    with pytest.raises(MeasureError, match="output holds"):
        figures(time, output[:-1], pin, -40)
    with pytest.raises(MeasureError, match="pin holds"):
        figures(time, output, pin[1:], -40)


def test_partial_period_fails():
    time = window(WINDOW * 0.9)
    pin, output = cubic(time, -40, 30.0, a3_for(-10.0, 30.0))
    with pytest.raises(MeasureError, match="not a whole number"):
        figures(time, output, pin, -40)


def test_uneven_steps_fail():
    time = window()
    time[100] += STEP / 3
    pin, output = cubic(time, -40, 30.0, a3_for(-10.0, 30.0))
    with pytest.raises(MeasureError, match="not uniform"):
        figures(time, output, pin, -40)


def test_coinciding_tones_fail():
    time = window()
    pin, output = cubic(time, -40, 30.0, a3_for(-10.0, 30.0))
    with pytest.raises(MeasureError, match="zero or coincide"):
        figures(time, output, pin, -40, f_second=F_FIRST)


def test_non_finite_power_fails():
    time = window()
    pin, output = cubic(time, -40, 30.0, a3_for(-10.0, 30.0))
    with pytest.raises(MeasureError, match="tone power must be finite"):
        figures(time, output, pin, float("nan"))


# ---- records as the bench writes them ---------------------------------------

def record(dat, p_dbm=-40.0, periods=1.2, a3=None, **override):
    """two_tone.dat with 0.2 us of start-up before the last whole period."""
    time = np.arange(round(periods * WINDOW / STEP)) * STEP + 300e-9
    a3 = a3_for(-10.0, 30.0) if a3 is None else a3
    pin, output = cubic(time, p_dbm, 30.0, a3)
    output = np.where(time < 300e-9 + (periods - 1) * WINDOW, 0.0, output)
    columns = {"time": time, "rf": pin, "ip": 0.9 + output / 2, "in": 0.9 - output / 2,
               "flo": F_LO, "ffirst": F_FIRST, "fsecond": F_SECOND, "ptone": p_dbm}
    columns.update(override)
    return dat("two_tone.dat", columns)


def test_record_gives_the_closed_form(dat):
    a3 = a3_for(-10.0, 30.0)
    result = two_tone.measure(read_table(record(dat, a3=a3)))
    assert [name for name, _ in result] == ["iip3_dbm", "im3_dbc", "gain_db"]
    assert dict(result)["iip3_dbm"] == pytest.approx(exact_iip3(-40, 30.0, a3), abs=1e-4)


def test_record_shorter_than_one_spacing_period_fails(dat):
    with pytest.raises(MeasureError, match="shorter than one tone spacing period"):
        two_tone.measure(read_table(record(dat, periods=0.8)))


def test_record_without_tone_frequency_fails(dat):
    path = record(dat)
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("ffirst", "fother")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="column 'ffirst' is missing"):
        two_tone.measure(read_table(path))


def test_record_with_equal_tones_fails(dat):
    with pytest.raises(MeasureError, match="same frequency"):
        two_tone.measure(read_table(record(dat, fsecond=F_FIRST)))


def test_garbled_record_fails(dat):
    path = garble(record(dat), 700)
    with pytest.raises(MeasureError, match="line 701 holds non-numeric token"):
        read_table(path)


# ---- command line -----------------------------------------------------------

def run_script(arguments, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(MEASURE / "post.py"), "two_tone",
                           *map(str, arguments)],
                          cwd=ROOT, env=environment, text=True, capture_output=True, timeout=60)


def test_script_prints_three_figures(dat):
    path = record(dat)
    result = run_script([], signoff_dir=path.parent)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == \
        ["iip3_dbm", "im3_dbc", "gain_db"]


def test_script_fails_on_missing_file(tmp_path):
    result = run_script([], signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "two_tone.dat: file not found" in result.stderr
