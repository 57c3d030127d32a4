# =============================================================================
# test_conversion.py: conversion figures on synthetic records
# =============================================================================

import numpy as np
import pytest

from conftest import garble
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


# ---- LO ripple, emission and offset -----------------------------------------

def tones(time, amplitudes, phase=0.4):
    """Sum of LO harmonics, amplitudes given as {order: peak volts}."""
    return sum(peak * np.cos(2 * np.pi * order * F_LO * time + phase * order)
               for order, peak in amplitudes.items())


def leaking(dat, i_diff=None, q_diff=None, i_common=None, q_common=None, pin=None,
            offsets=(0.0, 0.0)):
    """Record with the given LO harmonics on the outputs and the RF pin."""
    base = read_table(record(dat))
    columns = dict(zip(base.names, base.data.T))
    time = columns["time"]
    channels = (("ip", "in", i_diff, i_common, offsets[0], np.cos),
                ("qp", "qn", q_diff, q_common, offsets[1], np.sin))
    for positive, negative, diff, common, offset, shape in channels:
        differential = (0.25 * shape(2 * np.pi * F_IF * time + 0.3) + offset
                        + tones(time, diff or {}))
        mode = 0.9 + tones(time, common or {}, phase=1.1)
        columns[positive] = mode + differential / 2
        columns[negative] = mode - differential / 2
    rf = RF_VOLT * np.cos(2 * np.pi * (F_LO + F_IF) * time + 0.7)
    columns["rf"] = rf + tones(time, pin or {}, phase=2.0)
    return figures(dat("conversion.dat", columns))


def dbm(peak):
    return 10 * np.log10(peak ** 2 / (2 * 50) / 1e-3)


def test_output_ripple_of_known_peaks(dat):
    result = leaking(dat, i_diff={1: 0.030, 2: 0.004}, i_common={1: 0.002, 2: 0.0054})
    assert result["ripple_flo_mv"] == pytest.approx(30.0, rel=1e-6)
    assert result["ripple_2flo_mv"] == pytest.approx(4.0, rel=1e-6)
    assert result["cm_ripple_flo_mv"] == pytest.approx(2.0, rel=1e-6)
    assert result["cm_ripple_2flo_mv"] == pytest.approx(5.4, rel=1e-6)


def test_common_mode_tone_is_not_differential_ripple(dat):
    result = leaking(dat, i_common={1: 0.02})
    assert result["cm_ripple_flo_mv"] == pytest.approx(20.0, rel=1e-6)
    assert result["ripple_flo_mv"] < 1e-9


@pytest.mark.parametrize("i_peak, q_peak", [(0.030, 0.012), (0.012, 0.030)])
def test_ripple_takes_the_worse_channel(dat, i_peak, q_peak):
    result = leaking(dat, i_diff={1: i_peak, 2: q_peak / 3}, q_diff={1: q_peak, 2: i_peak / 3},
                     i_common={1: i_peak / 5, 2: q_peak / 7},
                     q_common={1: q_peak / 5, 2: i_peak / 7})
    worse = max(i_peak, q_peak)
    assert result["ripple_flo_mv"] == pytest.approx(1e3 * worse, rel=1e-6)
    assert result["ripple_2flo_mv"] == pytest.approx(1e3 * worse / 3, rel=1e-6)
    assert result["cm_ripple_flo_mv"] == pytest.approx(1e3 * worse / 5, rel=1e-6)
    assert result["cm_ripple_2flo_mv"] == pytest.approx(1e3 * worse / 7, rel=1e-6)


def test_emission_of_known_pin_tones(dat):
    # 1 mV peak across 50 ohm is 10 nW, -50 dBm
    result = leaking(dat, pin={1: 0.001, 2: 0.002, 3: 0.0005, 4: 0.0031})
    assert result["emission_flo_dbm"] == pytest.approx(-50.0, abs=1e-6)
    assert result["emission_2flo_dbm"] == pytest.approx(dbm(0.002), abs=1e-6)
    assert result["emission_3flo_dbm"] == pytest.approx(dbm(0.0005), abs=1e-6)
    assert result["emission_4flo_dbm"] == pytest.approx(-40.17, abs=0.01)


def test_rf_tone_is_not_emission(dat):
    result = leaking(dat, pin={2: 0.001})
    assert result["emission_2flo_dbm"] == pytest.approx(-50.0, abs=1e-6)
    for name in ("flo", "3flo", "4flo"):
        assert -200.0 <= result[f"emission_{name}_dbm"] < -150


def test_empty_bins_read_low_without_failing(dat):
    result = leaking(dat)
    assert result["ripple_flo_mv"] < 1e-9
    assert result["cm_ripple_2flo_mv"] < 1e-9
    assert all(-200.0 <= result[f"emission_{name}_dbm"] < -150
               for name in conversion.HARMONICS)


def test_silent_pin_reads_the_floor():
    time = np.arange(1600) * STEP
    assert conversion.emission_dbm(np.zeros_like(time), time, F_LO) == -200.0


@pytest.mark.parametrize("offsets", [(0.012, -0.007), (-0.030, 0.0045)])
def test_signed_output_offsets(dat, offsets):
    result = leaking(dat, offsets=offsets, i_diff={1: 0.03})
    assert result["offset_i_mv"] == pytest.approx(1e3 * offsets[0], abs=1e-6)
    assert result["offset_q_mv"] == pytest.approx(1e3 * offsets[1], abs=1e-6)


def test_common_mode_is_not_offset(dat):
    result = leaking(dat, i_common={1: 0.01})
    assert result["offset_i_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["offset_q_mv"] == pytest.approx(0.0, abs=1e-9)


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


@pytest.mark.parametrize("column", ["rf", "qn"])
def test_missing_output_or_pin_column(dat, column):
    path = record(dat)
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(f" {column} ", " spare ", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=f"column '{column}' is missing"):
        figures(path)


def test_garbled_record(dat):
    path = garble(record(dat), 700)
    with pytest.raises(MeasureError, match="line 701 holds non-numeric token"):
        figures(path)
