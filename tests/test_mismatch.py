# =============================================================================
# test_mismatch.py: image rejection and offsets of the short mismatch bench
# =============================================================================

import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import MEASURE, ROOT, garble
from devmfrx_meas import MeasureError, read_table
from devmfrx_meas import mismatch

F_LO = 1e9
STEP = 1 / (200 * F_LO)
VTH = 0.45
BB = 0.4
GAIN = -15.8 + 1.8j
FILES = ("mismatch_op.dat", "mismatch_ac.dat", "mismatch_lo.dat")


def textbook_db(ratio, theta_deg):
    cosine = math.cos(math.radians(theta_deg))
    return 10 * math.log10((1 + 2 * ratio * cosine + ratio ** 2) /
                           (1 - 2 * ratio * cosine + ratio ** 2))


# ---- synthetic records --------------------------------------------------------

def gate(time, centre, width):
    """Gate crossing the threshold exactly at centre -/+ width/2 (period fractions)."""
    phase = (time * F_LO - centre + 0.5) % 1.0 - 0.5
    inside = width / 2 - np.abs(phase)
    return np.clip(BB + VTH + 5.0 * inside, 0.0, 1.8)


def lo_record(dat, periods=6, widths=(0.25,) * 4, shifts=(0.0,) * 4, **override):
    """Windows a quarter period apart; shifts delay each window (period fractions)."""
    time = 4e-9 + np.arange(round(periods / F_LO / STEP) + 1) * STEP
    columns = {"time": time}
    for k, phase in enumerate(mismatch.PHASES):
        columns[f"g{phase}"] = gate(time, k / 4 + 0.125 + shifts[k], widths[k])
    columns.update({"bb": BB, "vth": VTH, "flo": F_LO})
    columns.update(override)
    return dat("mismatch_lo.dat", columns)


def ac_record(dat, gain_i=GAIN, gain_q=GAIN):
    return dat("mismatch_ac.dat", {"frequency": [1e7], "gi_re": [gain_i.real],
                                   "gi_im": [gain_i.imag], "gq_re": [gain_q.real],
                                   "gq_im": [gain_q.imag]})


def op_record(dat, offset_i=0.0, offset_q=0.0):
    return dat("mismatch_op.dat", {"bbi_p": [0.9], "off_i": [offset_i], "off_q": [offset_q],
                                   "v_bb": [BB]})


def records(dat, offsets=(0.0, 0.0), gains=(GAIN, GAIN), **lo):
    return (op_record(dat, *offsets), ac_record(dat, *gains), lo_record(dat, **lo))


def figures(paths):
    return dict(mismatch.measure(*(read_table(path) for path in paths)))


def rotated(gain, degrees):
    return gain * np.exp(1j * np.radians(degrees))


def scaled(gain, decibels):
    return gain * 10 ** (decibels / 20)


# ---- window fundamental -------------------------------------------------------

@pytest.mark.parametrize("width, centre", [(0.25, 0.125), (0.2, 0.6)])
def test_window_fundamental_of_known_window(dat, width, centre):
    table = read_table(lo_record(dat, periods=4, widths=(width,) * 4,
                                 shifts=(centre - 0.125, 0.0, 0.0, 0.0)))
    time = table.column("time")[:-1]
    spans = mismatch.conduction_spans(table.column("g0")[:-1] - BB, VTH)
    value = mismatch.window_fundamental(spans, time, STEP, F_LO)
    assert abs(value) == pytest.approx(2 * math.sin(math.pi * width) / math.pi, rel=1e-6)
    assert np.angle(value * np.exp(2j * np.pi * centre)) == pytest.approx(0.0, abs=1e-6)


# ---- known answers ------------------------------------------------------------

def test_equal_channels_give_no_image(dat):
    result = figures(records(dat))
    assert result["image_rejection_db"] == mismatch.IRR_CEILING_DB
    assert result["irr_at_least_30db"] == 1
    assert result["gain_diff_db"] == pytest.approx(0.0, abs=1e-6)
    assert result["phase_error_deg"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("error_db", [0.5, -0.5])
def test_amplitude_error_alone(dat, error_db):
    result = figures(records(dat, gains=(GAIN, scaled(GAIN, error_db))))
    expected = textbook_db(10 ** (error_db / 20), 0.0)
    assert expected == pytest.approx(30.8, abs=0.05)
    assert result["image_rejection_db"] == pytest.approx(expected, abs=1e-3)
    assert result["tia_gain_diff_db"] == pytest.approx(error_db, abs=1e-6)
    assert result["gain_diff_db"] == pytest.approx(error_db, abs=1e-6)
    assert result["irr_at_least_30db"] == 1


@pytest.mark.parametrize("error_deg", [2.0, -2.0])
def test_phase_error_alone(dat, error_deg):
    result = figures(records(dat, gains=(GAIN, rotated(GAIN, error_deg))))
    expected = textbook_db(1.0, error_deg)
    assert expected == pytest.approx(35.16, abs=0.01)
    assert result["image_rejection_db"] == pytest.approx(expected, abs=1e-3)
    assert result["phase_error_deg"] == pytest.approx(error_deg, abs=1e-6)


def test_late_q_window_is_a_negative_advance(dat):
    result = figures(records(dat, shifts=(0.0, 2 / 360, 0.0, 2 / 360)))
    assert result["lo_advance_deg"] == pytest.approx(-2.0, abs=1e-4)
    assert result["phase_error_deg"] == pytest.approx(2.0, abs=1e-4)
    assert result["image_rejection_db"] == pytest.approx(textbook_db(1.0, 2.0), abs=1e-3)


@pytest.mark.parametrize("tia_deg, expected_deg", [(2.0, 0.0), (-2.0, -4.0)])
def test_window_and_tia_phases_combine_with_their_signs(dat, tia_deg, expected_deg):
    # the Q windows run 2 degrees early
    result = figures(records(dat, gains=(GAIN, rotated(GAIN, tia_deg)),
                             shifts=(0.0, -2 / 360, 0.0, -2 / 360)))
    assert result["phase_error_deg"] == pytest.approx(expected_deg, abs=1e-4)
    if expected_deg == 0.0:
        assert result["image_rejection_db"] > 100
    else:
        assert result["image_rejection_db"] == pytest.approx(textbook_db(1.0, 4.0), abs=1e-3)
        assert result["irr_at_least_30db"] == 0


@pytest.mark.parametrize("widths", [(0.25, 0.26, 0.25, 0.26), (0.26, 0.25, 0.26, 0.25)])
def test_window_widths_set_the_lo_gain(dat, widths):
    result = figures(records(dat, widths=widths))
    expected = 20 * math.log10(math.sin(math.pi * widths[1]) / math.sin(math.pi * widths[0]))
    assert result["lo_gain_diff_db"] == pytest.approx(expected, abs=1e-4)
    assert result["lo_width_diff_pct"] == pytest.approx(100 * (widths[1] - widths[0]), abs=1e-4)
    assert result["image_rejection_db"] == pytest.approx(textbook_db(10 ** (expected / 20), 0),
                                                         abs=1e-2)


def test_window_and_tia_gains_multiply(dat):
    widths = (0.25, 0.26, 0.25, 0.26)
    lo_db = 20 * math.log10(math.sin(math.pi * 0.26) / math.sin(math.pi * 0.25))
    result = figures(records(dat, widths=widths, gains=(GAIN, scaled(GAIN, -0.3))))
    assert result["gain_diff_db"] == pytest.approx(lo_db - 0.3, abs=1e-4)


def test_swapped_q_windows_are_caught(dat):
    result = figures(records(dat, gains=(GAIN, scaled(GAIN, 0.5)),
                             shifts=(0.0, 0.5, 0.0, -0.5)))
    assert result["image_rejection_db"] == pytest.approx(-textbook_db(10 ** (0.5 / 20), 0.0),
                                                         abs=1e-3)
    assert result["irr_at_least_30db"] == 0


def test_q_channel_of_opposite_sign_is_caught(dat):
    result = figures(records(dat, gains=(GAIN, -scaled(GAIN, 0.5))))
    assert result["image_rejection_db"] < -30
    assert result["irr_at_least_30db"] == 0


@pytest.mark.parametrize("offsets", [(0.012, -0.034), (-0.034, 0.012)])
def test_offsets_keep_their_channel_and_sign(dat, offsets):
    result = figures(records(dat, offsets=offsets))
    assert result["offset_i_mv"] == pytest.approx(1e3 * offsets[0], abs=1e-9)
    assert result["offset_q_mv"] == pytest.approx(1e3 * offsets[1], abs=1e-9)


# ---- refusals -----------------------------------------------------------------

def test_missing_gate_column(dat):
    paths = records(dat)
    text = paths[2].read_text().replace("g270", "gxyz", 1)
    paths[2].write_text(text)
    with pytest.raises(MeasureError, match="column 'g270' is missing"):
        figures(paths)


def test_missing_offset_column(dat):
    paths = list(records(dat))
    paths[0] = dat("mismatch_op.dat", {"bbi_p": [0.9], "off_i": [0.0], "v_bb": [BB]})
    with pytest.raises(MeasureError, match="column 'off_q' is missing"):
        figures(paths)


def test_operating_point_of_two_rows(dat):
    paths = list(records(dat))
    paths[0] = dat("mismatch_op.dat", {"off_i": [0.0, 0.1], "off_q": [0.0, 0.1]})
    with pytest.raises(MeasureError, match="holds 2 rows, not one"):
        figures(paths)


def test_garbled_gain(dat):
    paths = list(records(dat))
    garble(paths[1], 1)
    with pytest.raises(MeasureError, match="non-numeric"):
        figures(paths)


def test_dead_switch(dat):
    paths = records(dat, widths=(0.25, 0.25, -0.1, 0.25))
    with pytest.raises(MeasureError, match="switch 180 conducts 0%"):
        figures(paths)


def test_lo_record_shorter_than_one_period(dat):
    with pytest.raises(MeasureError, match="shorter than one LO period"):
        figures(records(dat, periods=0.8))


def test_dead_tia(dat):
    with pytest.raises(MeasureError, match="gain is exactly zero"):
        figures(records(dat, gains=(GAIN, 0j)))


# ---- command line ---------------------------------------------------------------

def run_cli(folder):
    return subprocess.run([sys.executable, str(MEASURE / "post.py"), "mismatch",
                           *(str(folder / name) for name in FILES)],
                          cwd=ROOT, text=True, capture_output=True)


def test_command_prints_every_figure(tmp_path, dat):
    paths = records(dat, gains=(GAIN, scaled(GAIN, 0.5)), offsets=(0.02, -0.01))
    result = run_cli(paths[0].parent)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["image_rejection_db"]) == pytest.approx(textbook_db(10 ** 0.025, 0.0),
                                                                 abs=1e-3)
    assert float(printed["offset_q_mv"]) == pytest.approx(-10.0, abs=1e-6)
    assert printed["irr_at_least_30db"] == "1"


def test_command_fails_on_a_missing_file(dat):
    paths = records(dat)
    paths[1].unlink()
    result = run_cli(paths[0].parent)
    assert result.returncode == 1
    assert "file not found" in result.stderr
    assert result.stdout == ""
