# =============================================================================
# test_conversion.py: conversion figures on synthetic records
# =============================================================================

import numpy as np
import pytest

from devmfrx_meas import MeasureError, read_table
from devmfrx_meas import conversion

F_LO = 1e9
F_IF = 10e6
STEP = 1 / (16 * F_LO)
VTH = 0.45
RF_VOLT = 0.01


def figures(path):
    return dict(conversion.measure(read_table(path)))


def gate(time, centre, width, level):
    """Gate voltage crossing level exactly at centre -/+ width/2 (period fractions)."""
    phase = (time * F_LO - centre + 0.5) % 1.0 - 0.5
    inside = width / 2 - np.abs(phase)
    return np.clip(level + 5.0 * inside, 0.0, 1.8)


def record(dat, periods=1.4, gain_i=25.0, gain_q=20.0, q_sign=-1.0, impedance=40 + 15j,
           widths=(0.26, 0.245, 0.255, 0.27), flo=F_LO, **override):
    time = np.arange(round(periods / F_IF / STEP)) * STEP
    f_rf = F_LO + F_IF
    rf = RF_VOLT * np.cos(2 * np.pi * f_rf * time + 0.7)
    irf = np.real(RF_VOLT * np.exp(1j * (2 * np.pi * f_rf * time + 0.7)) / impedance)
    lo_leak = 0.05 * np.cos(2 * np.pi * F_LO * time) + 0.02 * np.cos(4 * np.pi * F_LO * time)

    in_phase = gain_i * RF_VOLT * np.cos(2 * np.pi * F_IF * time + 0.3) + lo_leak
    quadrature = q_sign * gain_q * RF_VOLT * np.sin(2 * np.pi * F_IF * time + 0.3)

    # start-up current before the window must not enter the mean
    idd = 5e-3 + 1e-3 * np.cos(2 * np.pi * F_LO * time) + np.where(time < 0.3 / F_IF, 20e-3, 0.0)

    columns = {
        "time": time, "rf": rf + 0.3 * np.cos(2 * np.pi * F_LO * time), "irf": irf,
        "ip": 0.9 + in_phase / 2, "in": 0.9 - in_phase / 2,
        "qp": 0.9 + quadrature / 2, "qn": 0.9 - quadrature / 2,
    }
    for k, (phase, width) in enumerate(zip(conversion.PHASES, widths)):
        base = 0.2 + 0.05 * k
        columns[f"g{phase}"] = gate(time, k / 4 + 0.125, width, base + VTH)
        columns[f"bb{phase}"] = np.full_like(time, base)
    columns.update({"idd": idd, "iddlo": 3e-3, "iref": 0.1e-3, "vsup": 1.8,
                    "flo": flo, "fif": F_IF, "vth": VTH})
    columns.update(override)
    return dat("conversion.dat", columns)


@pytest.fixture(scope="module")
def nominal(module_dat):
    return figures(record(module_dat))


def overlaps(widths):
    return [max(0.0, (widths[k] + widths[(k + 1) % 4]) / 2 - 0.25) * 100 for k in range(4)]


# ---- gains and match --------------------------------------------------------

def test_gain_of_known_ratio(nominal):
    result = nominal
    assert result["gain_db"] == pytest.approx(20 * np.log10(25.0), abs=0.01)
    assert result["gain_q_db"] == pytest.approx(20 * np.log10(20.0), abs=0.01)


def test_input_match_of_known_impedance(nominal):
    result = nominal
    gamma = (40 + 15j - 50) / (40 + 15j + 50)
    assert result["s11_db"] == pytest.approx(20 * np.log10(abs(gamma)), abs=0.01)
    assert result["zin_re_ohm"] == pytest.approx(40.0, rel=1e-3)
    assert result["zin_im_ohm"] == pytest.approx(15.0, rel=1e-3)


def test_capacitive_input_has_negative_reactance(dat):
    result = figures(record(dat, impedance=70 - 30j))
    assert result["zin_re_ohm"] == pytest.approx(70.0, rel=1e-3)
    assert result["zin_im_ohm"] == pytest.approx(-30.0, rel=1e-3)


# ---- image rejection --------------------------------------------------------

def test_correct_quadrature_rejects_image(dat):
    assert figures(record(dat, gain_q=25.0, q_sign=-1.0))["image_rejection_db"] > 60


def test_swapped_quadrature_gives_negative_rejection(dat):
    assert figures(record(dat, gain_q=25.0, q_sign=+1.0))["image_rejection_db"] < -60


def test_dead_quadrature_gives_zero_rejection():
    time = np.arange(1600) * STEP
    in_phase = np.cos(2 * np.pi * F_IF * time)
    rejection = conversion.image_rejection_db(in_phase, np.zeros_like(time), time, F_IF)
    assert rejection == pytest.approx(0.0, abs=1e-9)


def test_dead_quadrature_fails_its_own_gain(dat):
    with pytest.raises(MeasureError, match="Q output at the IF is exactly zero"):
        figures(record(dat, q_sign=0.0))


def test_quadrature_gain_error_sets_rejection(nominal):
    ratio = 20.0 / 25.0
    expected = 20 * np.log10((1 + ratio) / (1 - ratio))
    result = nominal
    assert result["image_rejection_db"] == pytest.approx(expected, abs=0.01)


# ---- power ------------------------------------------------------------------

def test_power_is_window_mean(nominal):
    assert nominal["power_mw"] == pytest.approx(1.8 * 8.1, rel=1e-6)


# ---- common-mode drift ------------------------------------------------------

def drifting(dat, slope_i, slope_q, ripple=0.0):
    """Record whose I and Q common modes ramp at the given slopes (V/s)."""
    base = read_table(record(dat))
    columns = dict(zip(base.names, base.data.T))
    time = columns["time"]
    lo_ripple = ripple * np.cos(2 * np.pi * F_LO * time)
    for name, slope in (("ip", slope_i), ("in", slope_i), ("qp", slope_q), ("qn", slope_q)):
        columns[name] = columns[name] + slope * time + lo_ripple
    return figures(dat("conversion.dat", columns))


def test_steady_common_mode_has_no_drift(nominal):
    assert nominal["cm_drift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_common_mode_ramp_of_known_drift(dat):
    # a ramp gains 0.9 of its rise over the window between the two tenths
    slope = 3e-3 / (0.9 / F_IF)
    assert drifting(dat, slope, 0.0)["cm_drift_mv"] == pytest.approx(3.0, rel=1e-3)


def test_falling_common_mode_reads_as_positive_drift(dat):
    slope = -3e-3 / (0.9 / F_IF)
    assert drifting(dat, slope, 0.0)["cm_drift_mv"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("slopes", [(3e-3, -5e-3), (-5e-3, 3e-3)])
def test_common_mode_drift_takes_the_worse_channel(dat, slopes):
    slope_i, slope_q = (value / (0.9 / F_IF) for value in slopes)
    assert drifting(dat, slope_i, slope_q)["cm_drift_mv"] == pytest.approx(5.0, rel=1e-3)


def test_lo_ripple_on_the_common_mode_is_not_drift(dat):
    assert drifting(dat, 0.0, 0.0, ripple=0.05)["cm_drift_mv"] == pytest.approx(0.0, abs=1e-3)


# ---- conduction and overlap -------------------------------------------------

@pytest.mark.parametrize("widths", [(0.27, 0.255, 0.245, 0.26),
                                    (0.245, 0.26, 0.27, 0.255)])
def test_conduction_and_overlap_pick_the_worst(dat, widths):
    result = figures(record(dat, widths=widths))
    assert result["conduction_pct"] == pytest.approx(100 * min(widths), abs=0.01)
    assert result["conduction_mean_pct"] == pytest.approx(100 * np.mean(widths), abs=0.01)
    assert result["overlap_pct"] == pytest.approx(max(overlaps(widths)), abs=0.01)


def test_nominal_conduction_and_overlap(nominal):
    widths = (0.26, 0.245, 0.255, 0.27)
    assert nominal["conduction_pct"] == pytest.approx(24.5, abs=0.01)
    assert nominal["conduction_mean_pct"] == pytest.approx(100 * np.mean(widths), abs=0.01)
    assert nominal["overlap_pct"] == pytest.approx(1.5, abs=0.01)


def test_overlap_is_zero_with_gaps(dat):
    result = figures(record(dat, widths=(0.22, 0.23, 0.24, 0.21)))
    assert result["conduction_pct"] == pytest.approx(21.0, abs=0.01)
    assert result["overlap_pct"] == pytest.approx(0.0, abs=1e-9)


# ---- refusals ---------------------------------------------------------------

def test_record_shorter_than_one_if_period(dat):
    with pytest.raises(MeasureError, match="shorter than one IF period"):
        figures(record(dat, periods=0.9))


def test_tone_not_whole_in_window(dat):
    with pytest.raises(MeasureError, match="not a whole number"):
        figures(record(dat, flo=F_LO * 1.0003))


def test_missing_threshold_column(dat):
    path = record(dat)
    text = path.read_text().replace("vth ", "vtx ")
    path.write_text(text)
    with pytest.raises(MeasureError, match="column 'vth' is missing"):
        figures(path)


def test_varying_supply_parameter_column(dat):
    path = record(dat)
    table = read_table(path)
    fif = table.column("fif").copy()
    fif[-1] = 11e6
    with pytest.raises(MeasureError, match="'fif' is not constant"):
        figures(dat("conversion.dat", {**dict(zip(table.names, table.data.T)), "fif": fif}))


def test_dead_output_is_undecided(dat):
    with pytest.raises(MeasureError, match="I output at the IF is exactly zero"):
        figures(record(dat, gain_i=0.0, ip=0.9, **{"in": 0.9}))
