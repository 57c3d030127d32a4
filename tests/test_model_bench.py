# =============================================================================
# test_model_bench.py: model bench's gains, printed values and runs
# =============================================================================

import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import MEASURE, ROOT
from devmfrx_meas import model_bench
from devmfrx_meas.datafile import read_table
from devmfrx_meas.errors import MeasureError
from devmfrx_meas.model_bench import Runs, echoed, emf_amplitude, model_gain
from devmfrx_meas.model_params import PARAMETER_ORDER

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


def test_override_replaces_the_decks_default(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\n.param scale = 1000\nv1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 {scale}\n"
                    ".control\nop\nlet half = v(b)\necho \"half = $&half\"\n.endc\n")
    run = runs(tmp_path)
    plain = echoed(run.spice("plain", deck.name), ["half"], "plain")["half"]
    changed = echoed(run.spice("changed", deck.name, overrides={"scale": 3000.0}),
                     ["half"], "changed")["half"]
    assert plain == pytest.approx(0.9)
    assert changed == pytest.approx(1.35)


def test_spice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n")
    with pytest.raises(MeasureError, match="broken"):
        runs(tmp_path).spice("broken", deck.name)


def test_missing_header_fails(tmp_path):
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        Runs(tmp_path, tmp_path, tmp_path / "none.spice", tmp_path / "none.spice")


# ---- with and without the whole receiver ---------------------------------------

def stub_runs(monkeypatch, dat, f_lo, model_gain_linear, transistor_db):
    """Block runs, model runs and the receiver run replaced by known answers."""
    calls = []
    values = {name: 1.0 for name in PARAMETER_ORDER}

    def model(self, name, parameters, tones, start, stop, steps=64):
        calls.append(name)
        time = np.arange(6401) * STEP + start
        rf = 1e-3 * np.cos(2 * np.pi * (f_lo + F_IF) * time)
        output = model_gain_linear * 1e-3 * np.cos(2 * np.pi * F_IF * time)
        return read_table(dat(f"{name}.dat", {"time": time, "rf": rf, "bbi_p": output / 2,
                                               "bbi_n": -output / 2}))

    def receiver(runs):
        calls.append("model_receiver")
        return transistor_db

    monkeypatch.setattr(model_bench, "block_parameters", lambda runs, f_lo: (values, 1.0))
    monkeypatch.setattr(model_bench.Runs, "model", model)
    monkeypatch.setattr(model_bench, "transistor_gain", receiver)
    return calls


def stub_figures(tmp_path, f_lo, transistors):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return dict(model_bench.figures(tmp_path, tmp_path, header, header, f_lo, transistors))


def test_agreement_against_the_receiver_run(tmp_path, dat, monkeypatch):
    calls = stub_runs(monkeypatch, dat, 5e8, 48.0, 30.0)
    figures = stub_figures(tmp_path, 5e8, True)
    assert calls == ["model_tone", "model_receiver"]
    assert figures["gain_db"] == pytest.approx(20 * math.log10(48.0), abs=1e-3)
    assert figures["transistor_gain_db"] == 30.0
    assert figures["gain_error_db"] == pytest.approx(20 * math.log10(48.0) - 30.0, abs=1e-3)


def test_agreement_is_absolute_either_way(tmp_path, dat, monkeypatch):
    stub_runs(monkeypatch, dat, 5e8, 24.0, 30.0)
    figures = stub_figures(tmp_path, 5e8, True)
    assert figures["gain_error_db"] == pytest.approx(30.0 - 20 * math.log10(24.0), abs=1e-3)


def test_model_alone_makes_no_receiver_or_two_tone_run(tmp_path, dat, monkeypatch):
    calls = stub_runs(monkeypatch, dat, F_LO, 48.0, 30.0)
    figures = stub_figures(tmp_path, F_LO, False)
    assert calls == ["model_tone"]
    assert figures["gain_db"] == pytest.approx(20 * math.log10(48.0), abs=1e-3)
    assert "gain_error_db" not in figures and "iip3_dbm" not in figures
    assert figures["r_on_ohm"] == 1.0


# ---- command line ---------------------------------------------------------------

def run_model(*arguments):
    return subprocess.run([sys.executable, str(MEASURE / "model.py"), *arguments], cwd=ROOT,
                          env={"PATH": "/usr/bin:/bin"}, text=True, capture_output=True)


def test_unknown_argument_is_refused():
    finished = run_model("--without-transistor")
    assert finished.returncode == 1
    assert finished.stdout == ""
    assert "--without-transistor'" in finished.stderr


@pytest.mark.parametrize("arguments, label", [((), "model:"),
                                              (("--without-transistors",), "model_fit:")])
def test_missing_setting_fails_under_its_bench(arguments, label):
    finished = run_model(*arguments)
    assert finished.returncode == 1
    assert finished.stdout == ""
    assert finished.stderr.startswith(label) and "SIGNOFF_DIR is not set" in finished.stderr
