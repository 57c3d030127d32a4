# =============================================================================
# test_startup.py: power-up settling and ready time on synthetic records
# =============================================================================

import numpy as np
import pytest

from conftest import garble
from devmfrx_meas import MeasureError, read_table
from devmfrx_meas import startup

STEP = 20e-9
SUPPLY = 1.8
RAMP = 200e-9
REFERENCE = 20e-6
OP = {"m_ocm_i": 0.9, "m_ocm_q": 0.9, "vsup": SUPPLY, "ven": SUPPLY, "iref": REFERENCE,
      "m_bb0": 0.45, "m_gate": 1.1, "m_idd": 2.5e-3}


def rising(time, final, start, tau):
    return final * (1 - np.exp(-np.clip(time - start, 0, None) / tau))


def falling(time, final, start, tau):
    """Jumps to 1.5 times its final value at start, then decays onto it."""
    return np.where(time < start, 0.0,
                    final * (1 + 0.5 * np.exp(-np.clip(time - start, 0, None) / tau)))


def pulse(time, spans):
    """Settle pulse whose half-supply crossings fall at each (begin, end)."""
    signal = np.zeros_like(time)
    for begin, end in spans:
        signal += np.interp(time, [begin - STEP / 2, begin + STEP / 2, end - STEP / 2,
                                   end + STEP / 2], [0, SUPPLY, SUPPLY, 0], left=0, right=0)
    return signal


def transient(dat, duration=80e-6, tau_cm=3e-6, tau_bb=1e-6, ramp_to=SUPPLY,
              settle_at=((100e-9, 8e-6),), **override):
    time = np.arange(round(duration / STEP) + 1) * STEP
    columns = {
        "time": time,
        "vsup": ramp_to * np.clip(time / RAMP, 0, 1),
        "ven": ramp_to * np.clip(time / RAMP, 0, 1),
        "iref": REFERENCE * np.clip(time / RAMP, 0, 1),
        "vsettle": pulse(time, settle_at),
        "m_ocm_i": rising(time, 1.003 * OP["m_ocm_i"], 100e-9, tau_cm),
        "m_ocm_q": rising(time, OP["m_ocm_q"], 100e-9, 0.5 * tau_cm),
        "m_bb0": rising(time, OP["m_bb0"], 150e-9, tau_bb),
        "m_gate": falling(time, OP["m_gate"], 200e-9, 0.5e-6),
        "m_idd": rising(time, OP["m_idd"], 50e-9, 0.2e-6),
    }
    columns.update(override)
    return dat("startup.dat", columns)


def operating_point(dat, rows=1, **override):
    values = {**OP, **override}
    return dat("startup_op.dat", {name: np.full(rows, value) for name, value in values.items()})


def figures(dat, **transient_options):
    return dict(startup.measure(read_table(transient(dat, **transient_options)),
                                read_table(operating_point(dat))))


def expected_settle_ns(tau_cm, tau_bb):
    """Last band exit minus the supply's 90% point, from the waveforms above."""
    band_cm = 100e-9 + tau_cm * np.log(1.003 / (1.003 - 0.98))
    band_bb = 150e-9 + tau_bb * np.log(50)
    band_gate = 200e-9 + 0.5e-6 * np.log(25)
    band_idd = 50e-9 + 0.2e-6 * np.log(50)
    return (max(band_cm, band_bb, band_gate, band_idd) - 0.9 * RAMP) * 1e9


# ---- settling ---------------------------------------------------------------

@pytest.mark.parametrize("tau_cm, tau_bb", [(3e-6, 1e-6), (1e-6, 3e-6), (0.1e-6, 0.2e-6)])
def test_settle_time_of_slowest_signal(dat, tau_cm, tau_bb):
    result = figures(dat, tau_cm=tau_cm, tau_bb=tau_bb)
    assert result["settle_ns"] == pytest.approx(expected_settle_ns(tau_cm, tau_bb), abs=1.0)


def test_settle_time_value(dat):
    # bb0 at 3 us: 150 ns + 3 us * ln 50 - 180 ns
    assert figures(dat, tau_cm=1e-6, tau_bb=3e-6)["settle_ns"] == pytest.approx(11706.1, abs=1.0)


# ---- ready time ---------------------------------------------------------------
# The supply crosses 90% at 180 ns, the reference of both figures.

def test_ready_when_pulse_ends_after_settling(dat):
    result = figures(dat, settle_at=((100e-9, 20e-6),))
    assert result["settle_ns"] == pytest.approx(expected_settle_ns(3e-6, 1e-6), abs=1.0)
    assert result["ready_ns"] == pytest.approx(19820.0, abs=1e-3)


def test_ready_when_pulse_ends_before_settling(dat):
    result = figures(dat, settle_at=((100e-9, 8e-6),))
    assert result["ready_ns"] == pytest.approx(expected_settle_ns(3e-6, 1e-6), abs=1.0)
    assert result["ready_ns"] == result["settle_ns"]


def test_ready_takes_the_last_pulse(dat):
    result = figures(dat, settle_at=((100e-9, 16e-6), (17e-6, 25e-6)))
    assert result["ready_ns"] == pytest.approx(24820.0, abs=1e-3)


def test_pulse_ended_before_the_supply_settles_is_not_counted(dat):
    result = figures(dat, settle_at=((60e-9, 140e-9),))
    assert result["ready_ns"] == result["settle_ns"]


def test_pulse_without_end_is_undecided(dat):
    with pytest.raises(MeasureError, match="vsettle is still high at the last sample"):
        figures(dat, settle_at=((100e-9, 90e-6),))


def test_settle_probe_missing(dat):
    path = transient(dat)
    path.write_text(path.read_text().replace("vsettle", "vbypass"))
    with pytest.raises(MeasureError, match="column 'vsettle' is missing"):
        startup.measure(read_table(path), read_table(operating_point(dat)))


def test_operating_supply_current(dat):
    assert figures(dat)["op_supply_ma"] == pytest.approx(2.5, rel=1e-9)


# ---- refusals ---------------------------------------------------------------

def test_record_shorter_than_60_us(dat):
    with pytest.raises(MeasureError, match="shorter than 60 us"):
        figures(dat, duration=50e-6)


def test_signal_outside_band_at_the_end(dat):
    time = np.arange(4001) * STEP
    with pytest.raises(MeasureError, match="m_gate is still .* settling is undecided"):
        figures(dat, m_gate=rising(time, 1.05 * OP["m_gate"], 0, 1e-6))


def test_zero_operating_point_value(dat):
    with pytest.raises(MeasureError, match="'m_bb0' is exactly 0 at the operating point"):
        startup.measure(read_table(transient(dat)), read_table(operating_point(dat, m_bb0=0.0)))


def test_operating_point_with_two_rows(dat):
    with pytest.raises(MeasureError, match="2 rows, not one"):
        startup.measure(read_table(transient(dat)), read_table(operating_point(dat, rows=2)))


def test_monitored_signal_missing_from_operating_point(dat):
    point = dat("startup_op.dat", {name: [value] for name, value in OP.items() if name != "m_gate"})
    with pytest.raises(MeasureError, match="startup_op.dat: column 'm_gate' is missing"):
        startup.measure(read_table(transient(dat)), read_table(point))


def test_supply_current_column_missing(dat):
    path = transient(dat)
    path.write_text(path.read_text().replace("m_idd", "m_iss"))
    with pytest.raises(MeasureError, match="column 'm_idd' is missing"):
        startup.measure(read_table(path), read_table(operating_point(dat)))


def test_supply_that_never_reaches_90_percent(dat):
    with pytest.raises(MeasureError, match="vsup never reaches 90%"):
        figures(dat, ramp_to=1.5)


# ---- ready time from the last event ---------------------------------------------
# The reference arrives 30 us late unless a test says otherwise: it rises over
# 200 ns from ref_at and is within 1% of 20 uA 198 ns later.

LATE = 30e-6


def kick(time, name, at, depth, tau):
    """A monitored signal at its operating point that jumps to depth at a time and decays back."""
    final = OP[name]
    elapsed = np.clip(time - at, 0, None)
    return np.where(time < at - STEP / 2, final, final + (depth - final) * np.exp(-elapsed / tau))


def late_record(dat, ref_at=LATE, supply_ramp=RAMP, en_at=0.0, duration=100e-6,
                settle_at=((100e-9, 8e-6), (30.1e-6, 40e-6)), kicks=()):
    time = np.arange(round(duration / STEP) + 1) * STEP
    supply = SUPPLY * np.clip(time / supply_ramp, 0, 1)
    enable = np.clip((time - en_at) / RAMP, 0, 1) if en_at else 1.0
    columns = {
        "vsup": supply,
        "ven": supply * enable,
        "iref": REFERENCE * np.clip((time - ref_at) / RAMP, 0, 1),
        "m_bb0": rising(time, OP["m_bb0"], supply_ramp, 0.2e-6),
    }
    for name in ("m_ocm_i", "m_ocm_q", "m_gate", "m_idd"):
        columns[name] = np.full_like(time, OP[name])

    # kicks of one signal combine by their larger excursion
    for name, at, depth, tau in kicks:
        pick = np.minimum if depth < OP[name] else np.maximum
        columns[name] = pick(columns[name], kick(time, name, at, depth, tau))
    return transient(dat, duration=duration, settle_at=settle_at, **columns)


def late_figures(dat, **options):
    return dict(startup.measure(read_table(late_record(dat, **options)),
                                read_table(operating_point(dat))))


CM_DIP = ("m_ocm_i", 30.2e-6, 0.45, 2e-6)


def test_ready_from_the_reference_when_the_pulse_ends_last(dat):
    result = late_figures(dat, kicks=[CM_DIP])
    assert result["ready_last_ns"] == pytest.approx(40e3 - 30198, abs=1.0)


def test_ready_from_the_reference_when_settling_ends_last(dat):
    # m_ocm_i is back within 2% 2 us * ln 25 after its dip at 30.2 us
    result = late_figures(dat, kicks=[CM_DIP], settle_at=((100e-9, 8e-6), (30.1e-6, 33e-6)))
    assert result["ready_last_ns"] == pytest.approx(30200 + 2e3 * np.log(25) - 30198, abs=1.0)


@pytest.mark.parametrize("ref_at, supply_ramp, start", [
    (LATE, RAMP, LATE + 0.99 * RAMP),
    (0.0, LATE, 0.99 * LATE),
])
def test_ready_counts_from_the_later_of_supply_and_reference(dat, ref_at, supply_ramp, start):
    result = late_figures(dat, ref_at=ref_at, supply_ramp=supply_ramp)
    assert result["ready_last_ns"] == pytest.approx((40e-6 - start) * 1e9, abs=1.0)


def test_ready_counts_from_a_late_enable(dat):
    # nc_en crosses half supply half way through its 200 ns rise
    result = late_figures(dat, ref_at=0.0, en_at=LATE)
    assert result["ready_last_ns"] == pytest.approx((40e-6 - LATE - 0.5 * RAMP) * 1e9, abs=1.0)


def test_ready_of_a_receiver_settled_at_the_event_is_zero(dat):
    result = late_figures(dat, settle_at=((100e-9, 8e-6),))
    assert result["ready_last_ns"] == 0.0


def test_bypass_release_reads_the_last_pulse(dat):
    assert late_figures(dat)["por_release_us"] == pytest.approx(40.0, abs=1e-3)


def test_bypass_release_without_a_pulse_fails(dat):
    with pytest.raises(MeasureError, match="vsettle never falls through half the supply"):
        late_figures(dat, settle_at=())


@pytest.mark.parametrize("first, second", [("m_ocm_i", "m_ocm_q"), ("m_ocm_q", "m_ocm_i")])
def test_lowest_common_mode_after_the_bypass_ends(dat, first, second):
    # the deep dip falls inside the pulse and is not counted
    kicks = [(first, 31e-6, 0.1, 0.5e-6), (second, 42e-6, 0.6, 0.5e-6)]
    assert late_figures(dat, kicks=kicks)["ocm_min_v"] == pytest.approx(0.6, abs=1e-3)


def test_lowest_common_mode_counts_from_the_supply_after_an_early_pulse(dat):
    # the pulse ends at 8 us while the supply ramps to 30 us; the dip at
    # 12 us is on the ramp and is not counted
    kicks = [("m_ocm_i", 12e-6, 0.1, 0.5e-6), ("m_ocm_q", 32e-6, 0.5, 0.5e-6)]
    result = late_figures(dat, ref_at=0.0, supply_ramp=LATE, kicks=kicks,
                          settle_at=((100e-9, 8e-6),))
    assert result["ocm_min_v"] == pytest.approx(0.5, abs=1e-3)


def test_lowest_common_mode_without_a_pulse_counts_from_the_event(dat):
    kicks = [("m_ocm_q", 30.4e-6, 0.3, 0.5e-6)]
    result = late_figures(dat, kicks=kicks, settle_at=((100e-9, 8e-6),))
    assert result["ocm_min_v"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("early, late", [(7.5e-3, 3.75e-3), (3.75e-3, 7.5e-3)])
def test_largest_supply_current_after_the_last_event(dat, early, late):
    kicks = [("m_idd", 1e-6, early, 1e-6), ("m_idd", 31e-6, late, 1e-6)]
    assert late_figures(dat, kicks=kicks)["idd_max_ma"] == pytest.approx(late * 1e3, rel=1e-9)


def test_record_shorter_than_60_us_after_the_last_event(dat):
    with pytest.raises(MeasureError, match="after the last event, shorter than 60 us"):
        late_figures(dat, duration=85e-6)


def test_reference_that_never_arrives(dat):
    with pytest.raises(MeasureError, match="iref is still 0 at the last sample, outside 1%"):
        late_figures(dat, ref_at=200e-6)


def test_reference_column_missing(dat):
    path = late_record(dat)
    path.write_text(path.read_text().replace("iref", "ibia"))
    with pytest.raises(MeasureError, match="column 'iref' is missing"):
        startup.measure(read_table(path), read_table(operating_point(dat)))


def test_reference_of_zero_at_the_operating_point(dat):
    with pytest.raises(MeasureError, match="'iref' is exactly 0 at the operating point"):
        startup.measure(read_table(late_record(dat)), read_table(operating_point(dat, iref=0.0)))


def test_garbled_record(dat):
    path = garble(late_record(dat), 40)
    with pytest.raises(MeasureError, match="line 41 holds non-numeric token"):
        startup.measure(read_table(path), read_table(operating_point(dat)))
