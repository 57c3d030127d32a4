# =============================================================================
# test_model_params.py: model parameters from block-run records
# =============================================================================

import math

import numpy as np
import pytest

from devmfrx_meas.errors import MeasureError
from devmfrx_meas.model_params import (common_node_capacitance, input_impedance,
                                       parameter_text, rolloff, stepped_phasors,
                                       switch_parameters, transfer_curve)

F_LO = 1e9
PERIOD = 1 / F_LO
EDGE = 40e-12


# ---- switch -----------------------------------------------------------------

def square_gate(start_share, width_share, periods=3, points=4000):
    """Gate at 1.8 V for a share of each period, else 0, from the given start."""
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    phase = (time / PERIOD - start_share) % 1.0
    return time, np.where(phase < width_share, 1.8, 0.0)


def step_sweep(on_siemens=0.1):
    gate = np.linspace(0, 2.1, 211)
    return gate, np.where(gate > 0.9, on_siemens, 0.0)


def test_rectangular_switch_gives_its_own_window_and_resistance():
    time, gate = square_gate(0.2, 0.25)
    result = switch_parameters(*step_sweep(0.1), time, gate, F_LO, EDGE)
    assert result["r_on"] == pytest.approx(10.0, rel=1e-6)
    assert result["window"] == pytest.approx(0.25, abs=2e-3)
    assert result["delay"] == pytest.approx(0.2 * PERIOD - EDGE, abs=2e-12)


def test_narrow_window_is_not_taken_for_a_wide_one():
    time, gate = square_gate(0.0, 0.125)
    result = switch_parameters(*step_sweep(0.05), time, gate, F_LO, 0.0)
    assert result["r_on"] == pytest.approx(20.0, rel=1e-6)
    assert result["window"] == pytest.approx(0.125, abs=2e-3)


def test_tapered_edge_counts_through_the_source():
    # Half the window at full conductance, half at a tenth: through 50 ohm the
    # weak half carries (1/60)/(1/150)... of the strong half's current.
    time = np.linspace(0, 3 * PERIOD, 12001)
    phase = (time / PERIOD) % 1.0
    gate = np.where(phase < 0.125, 1.8, np.where(phase < 0.25, 1.2, 0.0))
    sweep_gate = np.linspace(0, 2.1, 2101)
    sweep = np.where(sweep_gate > 1.5, 0.1, np.where(sweep_gate > 1.0, 0.01, 0.0))
    result = switch_parameters(sweep_gate, sweep, time, gate, F_LO, 0.0)
    strong = 0.1 / (1 + 50 * 0.1)
    weak = 0.01 / (1 + 50 * 0.01)
    expected = 0.125 * (1 + weak / strong)
    assert result["window"] == pytest.approx(expected, abs=3e-3)


def test_window_that_wraps_the_period_keeps_its_delay():
    time, gate = square_gate(0.9, 0.25)
    result = switch_parameters(*step_sweep(), time, gate, F_LO, 0.0)
    assert result["delay"] == pytest.approx(-0.1 * PERIOD, abs=2e-12)


def test_switch_that_never_turns_on_fails():
    time, gate = square_gate(0.0, 0.25)
    with pytest.raises(MeasureError, match="never turns"):
        switch_parameters(*step_sweep(), time, gate * 0.3, F_LO, 0.0)


def test_gate_beyond_the_sweep_fails():
    time, gate = square_gate(0.0, 0.25)
    with pytest.raises(MeasureError, match="above"):
        switch_parameters(*step_sweep(), time, gate * 1.3, F_LO, 0.0)


def test_short_gate_record_fails():
    time, gate = square_gate(0.0, 0.25)
    with pytest.raises(MeasureError, match="shorter"):
        switch_parameters(*step_sweep(), time[:1000], gate[:1000], F_LO, 0.0)


# ---- TIA input ----------------------------------------------------------------

def test_input_impedance_resistance_and_inductance():
    result = input_impedance(286.0, 2 * math.pi * 10e6 * 276e-9, 10e6)
    assert result["r_in"] == pytest.approx(286.0)
    assert result["l_in"] == pytest.approx(276e-9)


def test_capacitive_input_fails():
    with pytest.raises(MeasureError, match="capacitive"):
        input_impedance(286.0, -20.0, 10e6)


def test_negative_input_resistance_fails():
    with pytest.raises(MeasureError):
        input_impedance(-286.0, 17.0, 10e6)


def test_common_node_capacitance_from_the_series_value():
    c_dc, c_x = 60e-12, 0.6e-12
    series = c_dc * c_x / (c_dc + c_x)
    assert common_node_capacitance(series, c_dc) == pytest.approx(c_x, rel=1e-9)


def test_common_node_series_value_above_c_dc_fails():
    with pytest.raises(MeasureError, match="between"):
        common_node_capacitance(61e-12, 60e-12)


# ---- roll-off -------------------------------------------------------------------

def second_order(frequency, a0, f_n, q):
    ratio = frequency / f_n
    return a0 / (1 - ratio ** 2 + 1j * ratio / q)


def test_rolloff_recovers_a_second_order_response():
    frequency = np.logspace(6, 9.5, 141)
    result = rolloff(frequency, second_order(frequency, -29.0, 650e6, 0.25), 10e6)
    assert result["a0"] == pytest.approx(-29.0, rel=1e-3)
    assert result["f_n"] == pytest.approx(650e6, rel=1e-3)
    assert result["q"] == pytest.approx(0.25, rel=1e-3)


def test_rolloff_keeps_a_peaking_response_apart_from_a_flat_one():
    frequency = np.logspace(6, 9.5, 141)
    result = rolloff(frequency, second_order(frequency, 12.0, 300e6, 1.2), 10e6)
    assert result["q"] == pytest.approx(1.2, rel=1e-3)
    assert result["a0"] > 0


def test_rolloff_without_a_fall_fails():
    frequency = np.logspace(6, 8, 41)
    with pytest.raises(MeasureError, match="never falls"):
        rolloff(frequency, second_order(frequency, 10.0, 5e9, 0.5), 10e6)


def test_rolloff_reference_outside_the_sweep_fails():
    frequency = np.logspace(7, 9, 41)
    with pytest.raises(MeasureError, match="outside"):
        rolloff(frequency, second_order(frequency, 10.0, 3e8, 0.5), 1e6)


# ---- transfer curve ---------------------------------------------------------------

def curve_output(drive, slope, a3, a5):
    """Fundamental and third harmonic of slope*x + a3 x^3 + a5 x^5 on x = drive cos."""
    u = slope * drive
    return (u + 0.75 * a3 * u ** 3 + 0.625 * a5 * u ** 5,
            0.25 * a3 * u ** 3 + 0.3125 * a5 * u ** 5)


def synthetic_levels(a3, a5=0.0, slope=1.0, gain=-29.0, inverting=True, phase=0.3):
    levels = []
    for emf in (2e-3, 4e-3, 8e-3, 16e-3, 24e-3, 32e-3, 40e-3, 48e-3):
        bb = 0.545 * emf
        first, third = curve_output(abs(gain) * bb, slope, a3, a5)
        sign = -1 if inverting else 1
        levels.append({"emf": emf * np.exp(1j * phase), "bb": bb * np.exp(1j * phase),
                       "out": sign * first * np.exp(1j * phase),
                       "out3": sign * third * np.exp(3j * phase)})
    return levels


def test_transfer_curve_recovers_a_compressing_cubic():
    result = transfer_curve(synthetic_levels(-0.06), -29.0)
    assert result["a3"] == pytest.approx(-0.06, rel=1e-3)
    assert result["a5"] == pytest.approx(0.0, abs=1e-4)
    assert result["slope"] == pytest.approx(1.0, rel=1e-6)


def test_transfer_curve_sign_holds_for_an_expanding_curve_and_a_plain_output():
    result = transfer_curve(synthetic_levels(0.04, inverting=False), -29.0)
    assert result["a3"] == pytest.approx(0.04, rel=1e-3)


def test_transfer_curve_is_normalised_to_the_small_signal_slope():
    result = transfer_curve(synthetic_levels(-0.06, slope=0.5), -29.0)
    assert result["slope"] == pytest.approx(0.5, rel=1e-6)
    assert result["a3"] == pytest.approx(-0.06, rel=1e-3)


def test_transfer_curve_range_stops_where_the_curve_turns_over():
    result = transfer_curve(synthetic_levels(-1.0), -29.0)
    turn = math.sqrt(1 / (3 * 1.0))
    assert result["x_max"] == pytest.approx(turn, rel=1e-3)


def test_transfer_curve_needs_rising_levels():
    levels = synthetic_levels(-0.06)
    levels[3], levels[4] = levels[4], levels[3]
    with pytest.raises(MeasureError, match="rise"):
        transfer_curve(levels, -29.0)


def test_stepped_phasors_read_each_level():
    f_test = 10e6
    time = np.arange(0, 12 / f_test, 1e-10)
    level = np.array([1.0, 2.0, 3.0])[np.minimum((time * f_test / 4).astype(int), 2)]
    tone = level * np.sin(2 * np.pi * f_test * time)
    out = -5 * tone + 0.1 * tone ** 3
    result = stepped_phasors(time, {"out": out, "bb": tone, "emf": tone}, f_test, 4, 2)
    assert len(result) == 3
    for index, entry in enumerate(result):
        amplitude = index + 1.0
        assert abs(entry["bb"]) == pytest.approx(amplitude, rel=1e-3)
        assert abs(entry["out3"]) == pytest.approx(0.1 * amplitude ** 3 / 4, rel=1e-2)


def test_stepped_phasors_need_three_levels():
    time = np.arange(0, 8e-7, 1e-10)
    tone = np.sin(2 * np.pi * 10e6 * time)
    with pytest.raises(MeasureError, match="levels"):
        stepped_phasors(time, {"out": tone, "bb": tone, "emf": tone}, 10e6, 4, 2)


# ---- parameter file ---------------------------------------------------------------

def full_set():
    return {"f_lo": 1e9, "r_on": 10.0, "window": 0.24, "delay": 1e-10, "c_dc": 6e-11,
            "c_x": 6e-13, "c_n": 1e-11, "r_in": 287.0, "l_in": 2.76e-7, "z_t": -8000.0, "f_n": 6.4e8,
            "q": 0.25, "a3": -0.06, "a5": -0.01, "x_max": 1.5, "v_cm": 0.9}


def test_parameter_text_holds_every_key_once():
    text = parameter_text(full_set(), "test")
    names = [line.split("=")[0].strip() for line in text.splitlines()[1:]]
    assert names == list(full_set())


def test_parameter_text_missing_key_fails():
    values = full_set()
    del values["q"]
    with pytest.raises(MeasureError, match="q"):
        parameter_text(values, "test")


def test_parameter_text_not_a_number_fails():
    values = full_set()
    values["z_t"] = float("nan")
    with pytest.raises(MeasureError, match="z_t"):
        parameter_text(values, "test")
