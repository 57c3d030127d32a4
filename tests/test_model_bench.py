# =============================================================================
# test_model_bench.py: model bench's gains, printed values and runs
# =============================================================================

import math

import numpy as np
import pytest

from devmfrx_meas.datafile import read_table
from devmfrx_meas.errors import MeasureError
from devmfrx_meas.model_bench import Runs, echoed, emf_amplitude, model_gain

F_LO = 1e9
F_IF = 10e6
STEP = 1 / (64 * F_LO)


def model_record(dat, gain, pin=1e-3, count=6400, name="tone.dat"):
    time = np.arange(count + 1) * STEP + 300e-9
    rf = pin * np.cos(2 * np.pi * (F_LO + F_IF) * time)
    output = gain * pin * np.cos(2 * np.pi * F_IF * time + 0.4)
    return read_table(dat(name, {"time": time, "rf_emf": 2 * rf, "rf": rf,
                                 "bbi_p": 0.9 + output / 2, "bbi_n": 0.9 - output / 2,
                                 "bbq_p": 0.9 + 0 * time, "bbq_n": 0.9 + 0 * time}))


# ---- gains ------------------------------------------------------------------

def test_model_gain_known_answer(dat):
    assert model_gain(model_record(dat, 48.0), F_LO, F_IF) == pytest.approx(
        20 * math.log10(48.0), abs=1e-3)


def test_model_gain_tells_a_factor_of_two(dat):
    full = model_gain(model_record(dat, 48.0, name="full.dat"), F_LO, F_IF)
    half = model_gain(model_record(dat, 24.0, name="half.dat"), F_LO, F_IF)
    assert full - half == pytest.approx(6.02, abs=0.01)


def test_model_gain_without_output_fails(dat):
    with pytest.raises(MeasureError, match="no tone"):
        model_gain(model_record(dat, 0.0), F_LO, F_IF)


def test_model_gain_missing_column_fails(dat):
    time = np.arange(6401) * STEP
    table = read_table(dat("short.dat", {"time": time, "rf": np.cos(time)}))
    with pytest.raises(MeasureError, match="missing"):
        model_gain(table, F_LO, F_IF)


def test_emf_of_the_conversion_drive():
    assert emf_amplitude(-50) == pytest.approx(2e-3, rel=1e-9)
    assert emf_amplitude(-44) / emf_amplitude(-50) == pytest.approx(10 ** 0.3, rel=1e-9)


# ---- printed values ---------------------------------------------------------

def test_echoed_reads_named_values():
    output = "noise\nv_bb = 0.389851\nzin_re = 286.05\nother = 1\n"
    assert echoed(output, ["v_bb", "zin_re"], "deck") == {"v_bb": 0.389851, "zin_re": 286.05}


def test_echoed_missing_value_fails():
    with pytest.raises(MeasureError, match="c_dc not printed"):
        echoed("c_n = 1e-11\n", ["c_n", "c_dc"], "deck")


def test_echoed_garbled_value_fails():
    with pytest.raises(MeasureError, match="c_n"):
        echoed("c_n = nan(ind)x\n", ["c_n"], "deck")


# ---- simulator runs -----------------------------------------------------------

def runs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd = 1.8\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    folder = tmp_path / "run"
    folder.mkdir()
    return Runs(tmp_path, folder, header, cells, minutes=1)


def test_spice_run_prints_its_values(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nv1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 {scale}\n"
                    ".control\nop\nlet half = v(b)\necho \"half = $&half\"\n.endc\n")
    output = runs(tmp_path).spice("divider", deck.name, {"scale": 1000.0})
    assert echoed(output, ["half"], "divider")["half"] == pytest.approx(0.9)


def test_spice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n")
    with pytest.raises(MeasureError, match="broken"):
        runs(tmp_path).spice("broken", deck.name)


def test_missing_header_fails(tmp_path):
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        Runs(tmp_path, tmp_path, tmp_path / "none.spice", tmp_path / "none.spice")
