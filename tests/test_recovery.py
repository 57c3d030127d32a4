# =============================================================================
# test_recovery.py: settling and ready time after the enable edge and a supply loss
# =============================================================================


import numpy as np
import pytest

from conftest import garble, run_post
from devmfrx_meas import MeasureError, read_table
from devmfrx_meas import enable_edge, supply_loss

STEP = 20e-9
SUPPLY = 1.8
OP = {"vsup": SUPPLY, "ven": SUPPLY, "vsettle": 0.0,
      "m_idd": 8.2e-3, "m_cm": 0.9, "m_gate_n": 0.72, "m_gate_p": 0.75}


def samples(duration):
    return np.arange(round(duration / STEP) + 1) * STEP


def pulse(time, begin, end):
    """Settle pulse whose half-supply crossings fall at begin and end."""
    return np.interp(time, [0, begin - STEP / 2, begin + STEP / 2, end - STEP / 2,
                            end + STEP / 2, time[-1] + 1], [0, 0, SUPPLY, SUPPLY, 0, 0])


def approach(time, start, initial, final, tau):
    """Holds initial until start, then decays onto final."""
    elapsed = np.clip(time - start, 0, None)
    return np.where(time < start, initial, final + (initial - final) * np.exp(-elapsed / tau))


def operating_point(dat, name, **override):
    values = {**OP, **override}
    return dat(name, {key: [value] for key, value in values.items()})


# ---- enable edge --------------------------------------------------------------
# nc_en crosses half supply at 2.01 us; the gates start from the rails.

EDGE = 2.01e-6


def enable_record(dat, duration=66e-6, tau_n=1e-6, tau_p=0.5e-6, settle_at=(2.03e-6, 7.03e-6),
                  **override):
    time = samples(duration)
    columns = {
        "time": time,
        "vsup": np.full_like(time, SUPPLY),
        "ven": np.interp(time, [0, 2.0e-6, 2.02e-6, time[-1]], [0, 0, SUPPLY, SUPPLY]),
        "vsettle": pulse(time, *settle_at) if settle_at else np.zeros_like(time),
        "m_idd": approach(time, EDGE, 3.3e-3, OP["m_idd"], 0.2e-6),
        "m_cm": np.full_like(time, OP["m_cm"]),
        "m_gate_n": approach(time, EDGE, 0.0, OP["m_gate_n"], tau_n),
        "m_gate_p": approach(time, EDGE, SUPPLY, OP["m_gate_p"], tau_p),
    }
    columns.update(override)
    return dat("enable_edge.dat", columns)


def enable_figures(dat, **options):
    return dict(enable_edge.measure(read_table(enable_record(dat, **options)),
                                    read_table(operating_point(dat, "enable_edge_op.dat"))))


@pytest.mark.parametrize("tau_n, tau_p, expected_ns", [
    (1e-6, 0.5e-6, 1e3 * np.log(50)),
    (0.5e-6, 1.5e-6, 1.5e3 * np.log(1.05 / 0.015)),
])
def test_enable_settles_with_slowest_gate(dat, tau_n, tau_p, expected_ns):
    result = enable_figures(dat, tau_n=tau_n, tau_p=tau_p)
    assert result["settle_ns"] == pytest.approx(expected_ns, abs=1.0)


def test_enable_bypass_pulse(dat):
    result = enable_figures(dat)
    assert result["bypass_fired"] == 1
    assert result["bypass_us"] == pytest.approx(5.0, abs=1e-6)


def test_enable_pulse_before_the_edge_is_not_counted(dat):
    result = enable_figures(dat, settle_at=(0.5e-6, 1.5e-6))
    assert result["bypass_fired"] == 0
    assert result["bypass_us"] == 0
    assert result["ready_ns"] == result["settle_ns"]


def test_enable_without_pulse(dat):
    result = enable_figures(dat, settle_at=None)
    assert (result["bypass_fired"], result["bypass_us"]) == (0, 0)
    assert result["ready_ns"] == result["settle_ns"]


# Settling takes 1 us * ln 50 = 3.91 us after the edge at 2.01 us.
@pytest.mark.parametrize("pulse_end, expected_ns", [
    (7.03e-6, 5020.0),
    (4.03e-6, 1e3 * np.log(50)),
    (40.01e-6, 38000.0),
])
def test_enable_ready_is_the_later_event(dat, pulse_end, expected_ns):
    result = enable_figures(dat, settle_at=(2.03e-6, pulse_end))
    assert result["settle_ns"] == pytest.approx(1e3 * np.log(50), abs=1.0)
    assert result["ready_ns"] == pytest.approx(expected_ns, abs=1.0)


def test_enable_edge_falling_instead(dat):
    time = samples(66e-6)
    falling = np.interp(time, [0, 2.0e-6, 2.02e-6, time[-1]], [SUPPLY, SUPPLY, 0, 0])
    with pytest.raises(MeasureError, match="ven is below 50% of 1.8 V at the last sample"):
        enable_figures(dat, ven=falling)


def test_enable_record_short_after_the_edge(dat):
    time = samples(64e-6)
    late = np.interp(time, [0, 6.0e-6, 6.02e-6, time[-1]], [0, 0, SUPPLY, SUPPLY])
    with pytest.raises(MeasureError, match="57.99 us after the ven edge, shorter than 60 us"):
        enable_figures(dat, duration=64e-6, ven=late)


def test_enable_with_nothing_moving(dat):
    time = samples(66e-6)
    with pytest.raises(MeasureError, match="no monitored signal leaves its band after the ven"):
        enable_figures(dat, m_idd=np.full_like(time, OP["m_idd"]),
                       m_gate_n=np.full_like(time, OP["m_gate_n"]),
                       m_gate_p=np.full_like(time, OP["m_gate_p"]))


def test_enable_pulse_still_high_at_the_end(dat):
    with pytest.raises(MeasureError, match="vsettle is still high at the last sample"):
        enable_figures(dat, settle_at=(2.03e-6, 70e-6))


def test_enable_operating_point_without_ven(dat):
    values = {name: [value] for name, value in OP.items() if name != "ven"}
    with pytest.raises(MeasureError, match="enable_edge_op.dat: column 'ven' is missing"):
        enable_edge.measure(read_table(enable_record(dat)),
                            read_table(dat("enable_edge_op.dat", values)))


# ---- supply loss --------------------------------------------------------------
# vdd falls at 2 us, sits at 0 V until 3.2 us and is back at 3.4 us; it
# crosses 90% on the way up at 3.38 us.

RETURN = 3.4e-6
START = 3.38e-6


def loss_record(dat, duration=75e-6, tau_idd=2e-6, tau_cm=1e-6, back=RETURN,
                settle_at=(3.3e-6, 8.3e-6), **override):
    time = samples(duration)
    low = back - 0.2e-6
    recovered_idd = approach(time, back, 1.6 * OP["m_idd"], OP["m_idd"], tau_idd)
    recovered_cm = approach(time, back, 0.0, OP["m_cm"], tau_cm)
    lost = (time > 2.0e-6) & (time < back)
    columns = {
        "time": time,
        "vsup": np.interp(time, [0, 2.0e-6, 2.2e-6, low, back, max(back, time[-1]) + 1e-6],
                          [SUPPLY, SUPPLY, 0, 0, SUPPLY, SUPPLY]),
        "ven": np.full_like(time, SUPPLY),
        "vsettle": pulse(time, *settle_at),
        "m_idd": np.where(time <= 2.0e-6, OP["m_idd"], np.where(lost, 0.0, recovered_idd)),
        "m_cm": np.where(time <= 2.0e-6, OP["m_cm"], np.where(lost, 0.0, recovered_cm)),
        "m_gate_n": np.full_like(time, OP["m_gate_n"]),
        "m_gate_p": np.full_like(time, OP["m_gate_p"]),
    }
    columns.update(override)
    return dat("supply_loss.dat", columns)


def loss_figures(dat, **options):
    return dict(supply_loss.measure(read_table(loss_record(dat, **options)),
                                    read_table(operating_point(dat, "supply_loss_op.dat"))))


@pytest.mark.parametrize("tau_idd, tau_cm, expected_ns", [
    (2e-6, 1e-6, 20 + 2e3 * np.log(30)),
    (0.5e-6, 3e-6, 20 + 3e3 * np.log(50)),
])
def test_loss_settles_from_the_return(dat, tau_idd, tau_cm, expected_ns):
    result = loss_figures(dat, tau_idd=tau_idd, tau_cm=tau_cm)
    assert result["settle_ns"] == pytest.approx(expected_ns, abs=1.0)


# The pulse rises at 3.3 us while vsup is 0.9 V, so it crosses half the
# instantaneous supply 11.1 ns before its mid-point.
EARLY_RISE = 0.0111111e-6


def test_loss_bypass_pulse_spanning_the_return(dat):
    result = loss_figures(dat)
    assert result["bypass_fired"] == 1
    assert result["bypass_us"] == pytest.approx(5.0 + EARLY_RISE * 1e6, abs=1e-6)


def test_loss_short_pulse(dat):
    result = loss_figures(dat, settle_at=(3.3e-6, 3.88e-6))
    assert result["bypass_us"] == pytest.approx(0.58 + EARLY_RISE * 1e6, abs=1e-6)
    assert result["ready_ns"] == result["settle_ns"]


# A dip to half supply from 2 to 12 us: settle follows vdd at exactly half
# the operating supply through the dip and stays high 6 us after the return.
def test_loss_pulse_through_a_half_supply_dip(dat):
    time = samples(75e-6)
    supply = np.interp(time, [0, 2.0e-6, 2.2e-6, 11.8e-6, 12.0e-6, time[-1]],
                       [SUPPLY, SUPPLY, SUPPLY / 2, SUPPLY / 2, SUPPLY, SUPPLY])
    settle = np.where(time < 2.1e-6, 0.0, np.minimum(supply, pulse(time, 2.1e-6, 18.0e-6)))
    result = loss_figures(dat, back=12.0e-6, tau_idd=0.5e-6, tau_cm=0.5e-6,
                          vsup=supply, vsettle=settle)
    start = 11.8e-6 + 0.2e-6 * 0.8
    assert result["bypass_fired"] == 1
    assert result["bypass_us"] == pytest.approx(18.0 - 2.1, abs=0.02)
    assert result["ready_ns"] == pytest.approx((18.0e-6 - start) * 1e9, abs=1.0)


# The pulse spans the return and ends 4.92 us after vsup crosses 90%.
@pytest.mark.parametrize("tau_idd, tau_cm, expected_ns", [
    (2e-6, 1e-6, 20 + 2e3 * np.log(30)),
    (0.5e-6, 0.5e-6, 4920.0),
])
def test_loss_ready_is_the_later_event(dat, tau_idd, tau_cm, expected_ns):
    result = loss_figures(dat, tau_idd=tau_idd, tau_cm=tau_cm)
    assert result["ready_ns"] == pytest.approx(expected_ns, abs=1.0)


def test_loss_pulse_without_end_is_undecided(dat):
    with pytest.raises(MeasureError, match="vsettle is still high at the last sample"):
        loss_figures(dat, settle_at=(3.3e-6, 80e-6))


def test_loss_supply_that_never_returns(dat):
    with pytest.raises(MeasureError, match="vsup is below 90% of 1.8 V at the last sample"):
        loss_figures(dat, back=80e-6)


def test_loss_record_short_after_the_return(dat):
    with pytest.raises(MeasureError, match="us after the vsup edge, shorter than 60 us"):
        loss_figures(dat, duration=70e-6, back=12.4e-6, settle_at=(12.3e-6, 17.3e-6))


def test_loss_without_settle_column(dat):
    path = loss_record(dat)
    path.write_text(path.read_text().replace("vsettle", "vbypass"))
    with pytest.raises(MeasureError, match="column 'vsettle' is missing"):
        supply_loss.measure(read_table(path),
                            read_table(operating_point(dat, "supply_loss_op.dat")))


def test_loss_garbled_record(dat):
    path = garble(loss_record(dat), 300)
    with pytest.raises(MeasureError, match="line 301 holds non-numeric token"):
        supply_loss.measure(read_table(path),
                            read_table(operating_point(dat, "supply_loss_op.dat")))


# ---- command line -----------------------------------------------------------

def test_scripts_print_every_figure(dat, tmp_path):
    loss_record(dat)
    operating_point(dat, "supply_loss_op.dat")
    enable_record(dat)
    operating_point(dat, "enable_edge_op.dat")
    for name in ("enable_edge", "supply_loss"):
        result = run_post(name, tmp_path)
        assert result.returncode == 0, result.stderr
        names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
        assert names == ["settle_ns", "ready_ns", "bypass_fired", "bypass_us"]


def test_scripts_fail_without_operating_point(dat, tmp_path):
    loss_record(dat)
    enable_record(dat)
    for name in ("enable_edge", "supply_loss"):
        result = run_post(name, tmp_path)
        assert result.returncode == 1
        assert f"{name}_op.dat: file not found" in result.stderr
