# =============================================================================
# test_hold_bypass.py: the bias netlist copy with settle held high
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))
from hold_bypass import hold_bypass  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "sweeps" / "hold_bypass.py"

BIAS = """** sch_path: devmfrx_bias.sch
**.subckt devmfrx_bias ibias nc_en settle vdd vss
*.opin settle
XMNP3 settle por_2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMPP4 settle nc_en_b nor_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
XMN9 nc_en_b settle_sense vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
**.ends
.subckt other settle vdd
XM1 settle vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
.ends
"""


def test_settle_cut_from_its_drivers_and_tied_to_vdd():
    lines = hold_bypass(BIAS).splitlines()
    assert "XMNP3 settle_free por_2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1" in lines
    assert lines[4].startswith("XMPP4 settle_free nc_en_b")
    # A net whose name only contains the word is left alone.
    assert "settle_sense" in lines[5] and "settle_free" not in lines[5]
    # The source sits inside devmfrx_bias, just before its end.
    assert lines[6] == "Vhold settle vdd 0" and lines[7] == "**.ends"
    # The port list and other subcircuits are untouched.
    assert lines[1] == "**.subckt devmfrx_bias ibias nc_en settle vdd vss"
    assert "XM1 settle vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1" in lines


@pytest.mark.parametrize("text, message", [
    ("**.subckt devmfrx_tia in_p settle vdd vss\nXM1 settle a b c x\n**.ends\n", "no devmfrx_bias"),
    ("**.subckt devmfrx_bias ibias vdd vss\nXM1 a b c d x\n**.ends\n", "settle port"),
    ("**.subckt devmfrx_bias settle vdd\nXM1 settle a b c x\n", "no end"),
    ("**.subckt devmfrx_bias settle vdd\nXM1 a b c d x\n**.ends\n", "no device drives"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(SystemExit, match=message):
        hold_bypass(text)


def test_command_line(tmp_path):
    source = tmp_path / "devmfrx_bias.spice"
    source.write_text(BIAS)
    target = tmp_path / "held.spice"
    subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], check=True)
    assert "Vhold settle vdd 0" in target.read_text()
    assert subprocess.run([sys.executable, str(SCRIPT), str(source)]).returncode != 0
