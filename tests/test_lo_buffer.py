# =============================================================================
# test_lo_buffer.py: gate conduction window on synthetic records
# =============================================================================

import numpy as np
import pytest

from conftest import garble, run_post
from devmfrx_meas import MeasureError, read_table
from devmfrx_meas import lo_buffer

F_LO = 1e9
STEP = 1 / (200 * F_LO)
VTH = 0.8
V_BB = 0.4


def gate(time, width, level, centre=0.375, slope=5.0):
    """Gate crossing level exactly at centre -/+ width/2 (period fractions)."""
    phase = (time * F_LO - centre + 0.5) % 1.0 - 0.5
    return np.clip(level + slope * (width / 2 - np.abs(phase)), 0.0, 1.8)


def record(dat, width=0.23, periods=4.3, bb=V_BB, vth=VTH, g=None, flo=F_LO):
    time = 6e-9 + np.arange(round(periods / F_LO / STEP) + 1) * STEP
    if g is None:
        g = gate(time, width, bb + vth)
    return dat("lo_buffer.dat", {"time": time, "g": g, "bb": bb, "flo": flo, "vth": vth})


def window(path):
    return dict(lo_buffer.measure(read_table(path)))["conduction_pct"]


# ---- known windows ----------------------------------------------------------

@pytest.mark.parametrize("width", [0.12, 0.23, 0.26])
def test_window_of_known_width(dat, width):
    assert window(record(dat, width=width)) == pytest.approx(100 * width, abs=0.01)


def test_threshold_counts_from_the_baseband_level(dat):
    # Crossing 0.8 V above 0 V instead would widen the window to 39%
    time = 6e-9 + np.arange(861) * STEP
    assert window(record(dat, g=gate(time, 0.23, V_BB + VTH))) == pytest.approx(23.0, abs=0.01)
    assert window(record(dat, g=gate(time, 0.23, V_BB + VTH), bb=0.0)) == pytest.approx(39.0, abs=0.01)


def test_inverted_gate_reads_the_high_share(dat):
    time = 6e-9 + np.arange(861) * STEP
    low = 1.8 - gate(time, 0.23, 1.8 - V_BB - VTH)
    assert window(record(dat, g=low)) == pytest.approx(77.0, abs=0.01)


def test_window_ignores_the_start_of_the_record(dat):
    time = 6e-9 + np.arange(861) * STEP
    g = gate(time, 0.23, V_BB + VTH)
    g[time < 6.25e-9] = 1.8
    assert window(record(dat, g=g)) == pytest.approx(23.0, abs=0.01)


# ---- records without one window per period ----------------------------------

@pytest.mark.parametrize("level", [0.0, 1.8])
def test_stuck_gate_fails(dat, level):
    with pytest.raises(MeasureError, match="turns the switch on 0 times in 4 LO periods"):
        window(record(dat, g=np.full(861, level)))


def test_gate_ringing_across_threshold_fails(dat):
    time = 6e-9 + np.arange(861) * STEP
    twice = np.maximum(gate(time, 0.1, V_BB + VTH, centre=0.2),
                       gate(time, 0.1, V_BB + VTH, centre=0.6))
    with pytest.raises(MeasureError, match="on 8 times in 4 LO periods"):
        window(record(dat, g=twice))


def test_record_shorter_than_a_period_fails(dat):
    with pytest.raises(MeasureError, match="shorter than one LO period"):
        window(record(dat, periods=0.8))


def test_zero_lo_frequency_fails(dat):
    with pytest.raises(MeasureError, match="flo must be positive"):
        window(record(dat, flo=0.0))


# ---- damaged records --------------------------------------------------------

def test_missing_gate_column(dat):
    path = record(dat)
    path.write_text(path.read_text().replace(" g ", " h ", 1))
    with pytest.raises(MeasureError, match="column 'g' is missing"):
        window(path)


def test_garbled_record(dat):
    path = garble(record(dat), 300)
    with pytest.raises(MeasureError, match="line 301 holds non-numeric token"):
        window(path)


# ---- command line -----------------------------------------------------------

def test_post_prints_the_window(dat):
    result = run_post("lo_buffer", record(dat).parent)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "conduction_pct"
    assert float(value) == pytest.approx(23.0, abs=0.01)


def test_post_without_a_record_fails(tmp_path):
    result = run_post("lo_buffer", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "lo_buffer.dat: file not found" in result.stderr
