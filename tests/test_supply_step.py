# =============================================================================
# test_supply_step.py: ready time after a supply step and back
# =============================================================================


import numpy as np
import pytest

from conftest import garble, run_post
from devmfrx_meas import MeasureError, read_table
from devmfrx_meas import supply_step

STEP = 20e-9
NOMINAL = 1.8
SHIFT = -0.18
STEP_AT = 2e-6
BACK_AT = 65e-6
EDGE = 1e-6
REFERENCE = 20e-6


def samples(duration):
    return np.arange(round(duration / STEP) + 1) * STEP


def supply(time, nominal, shift):
    return np.interp(time, [0, STEP_AT, STEP_AT + EDGE, BACK_AT, BACK_AT + EDGE, time[-1] + 1],
                     [nominal, nominal, nominal + shift, nominal + shift, nominal, nominal])


def arrival(nominal, shift):
    """The supply's entry into 1% of the held value, then of the nominal one."""
    held = nominal + shift
    into_held = STEP_AT + EDGE * (1 - 0.01 * held / abs(shift))
    into_nominal = BACK_AT + EDGE * (1 - 0.01 * nominal / abs(shift))
    return into_held, into_nominal


def follow(time, nominal, held, tau):
    """Moves with the supply's steps and settles on each level with tau."""
    level = np.where(time < STEP_AT, nominal, held)
    after_step = np.clip(time - STEP_AT, 0, None)
    after_back = np.clip(time - BACK_AT, 0, None)
    first = nominal + (held - nominal) * (1 - np.exp(-after_step / tau))
    second = held + (nominal - held) * (1 - np.exp(-after_back / tau))
    return np.where(time < STEP_AT, level, np.where(time < BACK_AT, first, second))


def pulse(time, spans, vsup):
    """Settle pulse at the supply's level, half-supply crossings at each (begin, end)."""
    level = np.zeros_like(time)
    for begin, end in spans:
        level += np.interp(time, [begin - STEP / 2, begin + STEP / 2, end - STEP / 2,
                                  end + STEP / 2], [0, 1, 1, 0], left=0, right=0)
    return level * vsup


def record(dat, nominal=NOMINAL, shift=SHIFT, duration=130e-6, tau=1e-6,
           spans=((2.5e-6, 12e-6), (65.5e-6, 80e-6)), dip=None, **override):
    time = samples(duration)
    vsup = supply(time, nominal, shift)
    held = nominal + shift
    columns = {
        "time": time,
        "vsup": vsup,
        "ven": vsup,
        "vsettle": pulse(time, spans, vsup),
        "iref": np.full_like(time, REFERENCE),
        "m_idd": follow(time, 8.2e-3, 8.2e-3 * held / nominal, tau),
        "m_ocm_i": follow(time, nominal / 2, held / 2, tau),
        "m_ocm_q": follow(time, nominal / 2, held / 2, 0.5 * tau),
        "m_gate": follow(time, 0.75, 0.75 + shift, 2 * tau),
        "t_back": np.full_like(time, BACK_AT),
    }
    if dip:
        name, at, depth = dip
        columns[name] = np.where(np.abs(time - at) < STEP / 2, depth, columns[name])
    columns.update(override)
    return dat("supply_step.dat", columns)


def operating_points(dat, nominal=NOMINAL, shift=SHIFT, held_supply=None):
    held = nominal + shift
    points = []
    for name, level in (("supply_step_held_op.dat", held), ("supply_step_op.dat", nominal)):
        vsup = held_supply if held_supply is not None and level == held else level
        values = {"vsup": vsup, "ven": vsup, "vsettle": 0.0, "iref": REFERENCE,
                  "m_idd": 8.2e-3 * level / nominal, "m_ocm_i": level / 2, "m_ocm_q": level / 2,
                  "m_gate": 0.75 + (shift if level == held else 0.0)}
        points.append(dat(name, {key: [value] for key, value in values.items()}))
    return points


def figures(dat, nominal=NOMINAL, shift=SHIFT, **options):
    path = record(dat, nominal=nominal, shift=shift, **options)
    held, nominal_point = operating_points(dat, nominal, shift)
    return dict(supply_step.measure(read_table(path), read_table(held), read_table(nominal_point)))


# ---- ready times --------------------------------------------------------------

@pytest.mark.parametrize("nominal, shift", [(1.8, -0.18), (1.62, 0.18)])
def test_ready_times_when_the_pulses_end_last(dat, nominal, shift):
    into_held, into_nominal = arrival(nominal, shift)
    result = figures(dat, nominal, shift)
    assert result["ready_step_ns"] == pytest.approx((12e-6 - into_held) * 1e9, abs=1.0)
    assert result["ready_back_ns"] == pytest.approx((80e-6 - into_nominal) * 1e9, abs=1.0)


def test_ready_times_when_settling_ends_last(dat):
    # the gate's step of 0.18 V from 0.75 V leaves 2% of either level for
    # 2 us * ln(0.18 / 0.0114) and ln(0.18 / 0.015) after each edge starts
    into_held, into_nominal = arrival(NOMINAL, SHIFT)
    result = figures(dat, spans=((2.5e-6, 3e-6), (65.5e-6, 66e-6)))
    assert result["ready_step_ns"] == pytest.approx(
        (STEP_AT + 2e-6 * np.log(0.18 / (0.02 * 0.57)) - into_held) * 1e9, abs=25.0)
    assert result["ready_back_ns"] == pytest.approx(
        (BACK_AT + 2e-6 * np.log(0.18 / (0.02 * 0.75)) - into_nominal) * 1e9, abs=25.0)


def test_lowest_common_mode_of_each_edge(dat):
    result = figures(dat, dip=("m_ocm_q", 20e-6, 0.3))
    assert result["ocm_min_step_v"] == pytest.approx(0.3, abs=1e-9)
    assert result["ocm_min_back_v"] == pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize("at, name", [(30e-6, "idd_max_step_ma"), (90e-6, "idd_max_back_ma")])
def test_largest_supply_current_of_each_edge(dat, at, name):
    result = figures(dat, dip=("m_idd", at, 12e-3))
    assert result[name] == pytest.approx(12.0, rel=1e-9)
    other = "idd_max_back_ma" if name == "idd_max_step_ma" else "idd_max_step_ma"
    assert result[other] < 9.0


# ---- refusals ---------------------------------------------------------------

def test_step_unsettled_when_the_supply_steps_back(dat):
    with pytest.raises(MeasureError, match="m_gate is still .* settling is undecided"):
        figures(dat, tau=20e-6)


def test_pulse_still_high_when_the_supply_steps_back(dat):
    with pytest.raises(MeasureError, match="vsettle is still high at the last sample"):
        figures(dat, spans=((2.5e-6, 70e-6),))


def test_record_shorter_than_60_us_after_the_step_back(dat):
    with pytest.raises(MeasureError, match="shorter than 60 us"):
        figures(dat, duration=120e-6)


def test_step_back_outside_the_record(dat):
    time = samples(130e-6)
    with pytest.raises(MeasureError, match="step back at 200 us lies outside the record"):
        figures(dat, t_back=np.full_like(time, 200e-6))


def test_step_back_column_missing(dat):
    path = record(dat)
    path.write_text(path.read_text().replace("t_back", "t_edge"))
    held, nominal = operating_points(dat)
    with pytest.raises(MeasureError, match="column 't_back' is missing"):
        supply_step.measure(read_table(path), read_table(held), read_table(nominal))


def test_held_operating_point_at_the_nominal_supply(dat):
    held, nominal = operating_points(dat, held_supply=NOMINAL)
    with pytest.raises(MeasureError, match="held supply equals the nominal one"):
        supply_step.measure(read_table(record(dat)), read_table(held), read_table(nominal))


def test_garbled_record(dat):
    path = garble(record(dat), 100)
    held, nominal = operating_points(dat)
    with pytest.raises(MeasureError, match="line 101 holds non-numeric token"):
        supply_step.measure(read_table(path), read_table(held), read_table(nominal))


# ---- command line -----------------------------------------------------------

def test_post_prints_every_figure(dat, tmp_path):
    record(dat)
    operating_points(dat)
    result = run_post("supply_step", tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["ready_step_ns", "ocm_min_step_v", "idd_max_step_ma",
                     "ready_back_ns", "ocm_min_back_v", "idd_max_back_ma"]


def test_post_fails_without_the_held_operating_point(dat, tmp_path):
    record(dat)
    operating_points(dat)
    (tmp_path / "supply_step_held_op.dat").unlink()
    result = run_post("supply_step", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "supply_step_held_op.dat: file not found" in result.stderr
