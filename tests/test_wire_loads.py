# =============================================================================
# test_wire_loads.py: estimated against extracted net capacitance
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))
from wire_loads import WireLoadError, format_table  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "sweeps" / "wire_loads.py"

ESTIMATES = """* loads
cw_rf     rf      vss   222f
cw_g0     g_0     vss   12f
"""

EXTRACTED = """* flat extraction
.subckt devmfrx rf g_0 vss
C0 rf vss 150f
C1 rf g_0 0.5f
C2 g_0 vss 2.0e-15
C3 a_node vss 99f
X1 rf g_0 vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
.ends
"""


def write(folder, estimates=ESTIMATES, extraction=EXTRACTED):
    first, second = folder / "loads.inc", folder / "macro.spice"
    first.write_text(estimates)
    second.write_text(extraction)
    return first, second


def rows(text):
    return {line.split()[0]: [float(value) for value in line.split()[1:]]
            for line in text.splitlines()[2:]}


def test_sums_every_capacitor_on_a_net(tmp_path):
    table = rows(format_table(*write(tmp_path)))
    assert table["rf"] == [222.0, 150.0, 0.5]
    assert table["g_0"] == [12.0, 2.0, 0.5]


def test_units_and_order(tmp_path):
    extraction = EXTRACTED.replace("150f", "0.3p").replace("2.0e-15", "4f")
    table = rows(format_table(*write(tmp_path, extraction=extraction)))
    assert table["rf"][1:] == pytest.approx([300.0, 0.5])
    assert table["g_0"][1:] == pytest.approx([4.0, 0.5])
    assert list(table) == ["rf", "g_0"]


def test_ground_and_coupling_are_kept_apart_in_either_order(tmp_path):
    extraction = EXTRACTED.replace("C0 rf vss 150f", "C0 vss rf 150f").replace(
        "C1 rf g_0 0.5f", "C1 g_0 rf 3f")
    table = rows(format_table(*write(tmp_path, extraction=extraction)))
    assert table["rf"][1:] == pytest.approx([150.0, 3.0])
    assert table["g_0"][1:] == pytest.approx([2.0, 3.0])


def test_net_missing_from_extraction_fails(tmp_path):
    extraction = EXTRACTED.replace("g_0", "xmix_g_0")
    with pytest.raises(WireLoadError, match="g_0"):
        format_table(*write(tmp_path, extraction=extraction))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(WireLoadError, match="not a number"):
        format_table(*write(tmp_path, extraction=EXTRACTED.replace("150f", "lots")))
    with pytest.raises(WireLoadError, match="unknown unit"):
        format_table(*write(tmp_path, extraction=EXTRACTED.replace("150f", "1meg")))


def test_load_not_to_ground_fails(tmp_path):
    with pytest.raises(WireLoadError, match="not a load to vss"):
        format_table(*write(tmp_path, estimates=ESTIMATES.replace("g_0     vss", "g_0     rf")))


def test_missing_file_fails_from_the_command_line(tmp_path):
    estimates, _ = write(tmp_path)
    finished = subprocess.run([sys.executable, str(SCRIPT), str(estimates),
                               str(tmp_path / "absent.spice")],
                              capture_output=True, text=True)
    assert finished.returncode == 1
    assert "file not found" in finished.stderr
