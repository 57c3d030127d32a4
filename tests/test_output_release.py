# =============================================================================
# test_output_release.py: recovery after a forced low state, synthetic records
# =============================================================================


import numpy as np
import pytest

from conftest import garble, run_post
from devmfrx_meas import MeasureError, read_table
from devmfrx_meas import output_release

STEP = 20e-9
SUPPLY = 1.8
OP = {"vfree": SUPPLY, "m_idd": 4.1e-3, "m_ocm": 0.9, "g2pp": 0.75, "g2pn": 0.75}

# The outputs are pulled low from 2 us and released at 12 us; vfree crosses
# half supply at 12.01 us, the reference of the settling time.
PULL = 2.0e-6
RELEASE = 12.0e-6
START = 12.01e-6
HELD_CM = 0.03


def samples(duration):
    return np.arange(round(duration / STEP) + 1) * STEP


def approach(time, start, initial, final, tau):
    """Holds initial until start, then decays onto final."""
    elapsed = np.clip(time - start, 0, None)
    return np.where(time < start, initial, final + (initial - final) * np.exp(-elapsed / tau))


def record(dat, duration=74e-6, tau_cm=0.5e-6, tau_idd=1e-6, idd_after=0.9,
           rise_p=15e-3, rise_n=10e-3, held_cm=HELD_CM, **override):
    time = samples(duration)
    held = (time >= PULL) & (time < START)
    columns = {
        "time": time,
        "vfree": np.interp(time, [0, PULL, PULL + STEP, RELEASE, RELEASE + STEP, time[-1] + 1],
                           [SUPPLY, SUPPLY, 0, 0, SUPPLY, SUPPLY]),
        "m_idd": np.where(held, 1.15 * OP["m_idd"],
                          approach(time, START, idd_after * OP["m_idd"], OP["m_idd"], tau_idd)),
        "m_ocm": np.where(time < PULL, OP["m_ocm"],
                          approach(time, START, held_cm, OP["m_ocm"], tau_cm)),
        "g2pp": np.where(held, OP["g2pp"] + rise_p, OP["g2pp"]),
        "g2pn": np.where(held, OP["g2pn"] + rise_n, OP["g2pn"]),
    }
    columns.update(override)
    return dat("output_release.dat", columns)


def operating_point(dat, **override):
    values = {**OP, **override}
    return dat("output_release_op.dat", {name: [value] for name, value in values.items()})


def figures(dat, **options):
    return dict(output_release.measure(read_table(record(dat, **options)),
                                       read_table(operating_point(dat))))


# ---- settling -----------------------------------------------------------------
# The CM leaves its band at 0.87 V * exp(-t / tau) = 18 mV, the supply current
# at 10% * exp(-t / tau) = 2%.

@pytest.mark.parametrize("tau_cm, tau_idd, expected_ns", [
    (0.3e-6, 1e-6, 1e3 * np.log(5)),
    (2e-6, 0.2e-6, 2e3 * np.log(0.87 / 0.018)),
])
def test_settles_with_the_slower_signal(dat, tau_cm, tau_idd, expected_ns):
    result = figures(dat, tau_cm=tau_cm, tau_idd=tau_idd)
    assert result["settle_ns"] == pytest.approx(expected_ns, abs=1.0)


def test_slow_supply_current_sets_the_figure(dat):
    # 9% low, back through a 36 us time constant: 36 us * ln 4.5
    result = figures(dat, tau_idd=36e-6, idd_after=0.91)
    assert result["settle_ns"] == pytest.approx(36e3 * np.log(4.5), abs=2.0)


def test_supply_current_still_low_at_the_end(dat):
    with pytest.raises(MeasureError, match="m_idd is still .* outside 2% of 0.0041"):
        figures(dat, tau_idd=36e-6, idd_after=0.85)


# ---- held level and gate rise -------------------------------------------------

def test_held_cm(dat):
    assert figures(dat)["held_cm_mv"] == pytest.approx(1e3 * HELD_CM, abs=1e-6)


@pytest.mark.parametrize("rise_p, rise_n", [(15e-3, 10e-3), (10e-3, 15e-3)])
def test_gate_rise_takes_the_larger(dat, rise_p, rise_n):
    assert figures(dat, rise_p=rise_p, rise_n=rise_n)["m2p_gate_rise_mv"] == \
        pytest.approx(15.0, abs=1e-6)


def test_gate_fall_keeps_its_sign(dat):
    assert figures(dat, rise_p=-4e-3, rise_n=-6e-3)["m2p_gate_rise_mv"] == \
        pytest.approx(-4.0, abs=1e-6)


# ---- records that show no release ----------------------------------------------

def test_outputs_never_pulled_low(dat):
    with pytest.raises(MeasureError, match="were not held low"):
        figures(dat, held_cm=0.2)


def test_pull_without_release(dat):
    time = samples(74e-6)
    late = np.interp(time, [0, 70e-6, 70e-6 + STEP, time[-1]], [SUPPLY, SUPPLY, 0, 0])
    with pytest.raises(MeasureError, match="vfree is below 50% of 1.8 V at the last sample"):
        figures(dat, vfree=late)


def test_record_short_after_the_release(dat):
    with pytest.raises(MeasureError, match="shorter than 60 us"):
        figures(dat, duration=60e-6)


def test_gate_missing_from_operating_point(dat):
    values = {name: [value] for name, value in OP.items() if name != "g2pn"}
    with pytest.raises(MeasureError, match="output_release_op.dat: column 'g2pn' is missing"):
        output_release.measure(read_table(record(dat)),
                               read_table(dat("output_release_op.dat", values)))


def test_garbled_record(dat):
    path = garble(record(dat), 200)
    with pytest.raises(MeasureError, match="line 201 holds non-numeric token"):
        output_release.measure(read_table(path), read_table(operating_point(dat)))


# ---- command line -----------------------------------------------------------

def test_script_prints_every_figure(dat, tmp_path):
    record(dat)
    operating_point(dat)
    result = run_post("output_release", tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["settle_ns", "held_cm_mv", "m2p_gate_rise_mv"]


def test_script_fails_without_operating_point(dat, tmp_path):
    record(dat)
    result = run_post("output_release", tmp_path)
    assert result.returncode == 1
    assert "output_release_op.dat: file not found" in result.stderr
