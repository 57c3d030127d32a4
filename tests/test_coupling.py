# =============================================================================
# test_coupling.py: other-half coupling from small netlists
# =============================================================================

import subprocess
import sys

import pytest

from conftest import MEASURE, ROOT
from devmfrx_meas import MeasureError
from devmfrx_meas.coupling import measure

NETLIST = """\
* extracted test cell
.subckt devmfrx_tia in_p in_n out_p out_n nt_p nt_n vdd vss
X0 out_n nt_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X1 out_p nt_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X2 g2np in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X3 g2pp in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X4 g2nn in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X5 g2pn in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
C0 out_p in_n {out_p_in}
C1 nt_n out_p 3f
C2 out_p g2nn 2.5e-15
C3 out_p in_p 40f
C4 out_p vss 60f
C5 out_n in_p {out_n_in}
C6 out_n
+ g2pp 0.002p
C7 in_n vss 1.3p
.ends
"""


def netlist(tmp_path, out_p_in="5f", out_n_in="5fF", text=NETLIST):
    path = tmp_path / "devmfrx_tia.spice"
    path.write_text(text.format(out_p_in=out_p_in, out_n_in=out_n_in))
    return path


def test_sums_each_output_against_the_other_half(tmp_path):
    figures = dict(measure(netlist(tmp_path)))
    assert figures["out_p_other_half_ff"] == pytest.approx(10.5)
    assert figures["out_n_other_half_ff"] == pytest.approx(7.0)
    assert figures["other_half_ff"] == pytest.approx(10.5)


@pytest.mark.parametrize("values, worst", [(("5f", "9f"), 11.0), (("9f", "5f"), 14.5)])
def test_worst_output_in_either_order(tmp_path, values, worst):
    figures = dict(measure(netlist(tmp_path, *values)))
    assert figures["other_half_ff"] == pytest.approx(worst)


def test_units_are_read_as_written(tmp_path):
    figures = dict(measure(netlist(tmp_path, out_p_in="0.01p", out_n_in="5e-15")))
    assert figures["out_p_other_half_ff"] == pytest.approx(15.5)
    assert figures["out_n_other_half_ff"] == pytest.approx(7.0)


def test_neutralising_capacitor_itself_is_not_parasitic(tmp_path):
    text = NETLIST.replace("C1 nt_n out_p 3f\n", "")
    figures = dict(measure(netlist(tmp_path, text=text)))
    assert figures["out_p_other_half_ff"] == pytest.approx(7.5)


def test_missing_net_fails(tmp_path):
    text = NETLIST.replace("g2nn", "g2nn_renamed")
    with pytest.raises(MeasureError, match="net 'g2nn' is not in the netlist"):
        measure(netlist(tmp_path, text=text))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError, match="capacitance '5x' is not a number|unknown unit"):
        measure(netlist(tmp_path, out_p_in="5x"))


def test_capacitor_without_value_fails(tmp_path):
    text = NETLIST.replace("C4 out_p vss 60f", "C4 out_p vss")
    with pytest.raises(MeasureError, match="line 13 is a capacitor without a value"):
        measure(netlist(tmp_path, text=text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        measure(tmp_path / "none.spice")


def run(arguments, environment):
    return subprocess.run([sys.executable, str(MEASURE / "coupling.py"), *arguments],
                          cwd=ROOT, env=environment, text=True, capture_output=True, timeout=60)


def test_command_reads_signoff_netlist(tmp_path):
    result = run([], {"SIGNOFF_NETLIST": str(netlist(tmp_path)), "PATH": ""})
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["out_p_other_half_ff = 10.5", "out_n_other_half_ff = 7",
                                          "other_half_ff = 10.5"]


def test_command_without_netlist_fails(tmp_path):
    result = run([], {"PATH": ""})
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_NETLIST is not set" in result.stderr
