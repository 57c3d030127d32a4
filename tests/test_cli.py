# =============================================================================
# test_cli.py: command-line entry points as the sign-off runs them
# =============================================================================

import os
import re
import subprocess
import sys

import pytest

import test_bandwidth
import test_conversion
import test_stability
import test_startup
from conftest import MEASURE, ROOT, garble, write_dat

FIGURE_LINE = re.compile(r"^[a-z][a-z0-9_]* = [-+]?\d+(\.\d+)?([eE][-+]?\d+)?$")

EXPECTED = {
    "conversion": ["gain_db", "gain_q_db", "image_rejection_db", "s11_db", "zin_re_ohm",
                   "zin_im_ohm", "power_mw", "cm_drift_mv", "conduction_pct", "conduction_mean_pct",
                   "overlap_pct", "ripple_flo_mv", "ripple_2flo_mv", "cm_ripple_flo_mv",
                   "cm_ripple_2flo_mv", "emission_flo_dbm", "emission_2flo_dbm",
                   "emission_3flo_dbm", "emission_4flo_dbm", "offset_i_mv", "offset_q_mv"],
    "bandwidth": ["bw_mhz", "peaking_db", "gain_10mhz_db"],
    "stability": ["tia_gain_margin_db"] * 2 + ["cmfb_phase_margin_deg"] * 2,
    "startup": ["settle_ns", "ready_ns", "op_supply_ma", "por_release_us", "ready_last_ns",
                "ocm_min_v", "idd_max_ma"],
}


# ---- runs -------------------------------------------------------------------
#
# Every invocation is started at once and awaited together, because the
# interpreter's own start-up dominates the time of each.

def start(name, arguments, signoff_dir, home):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["HOME"] = str(home)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    command = [sys.executable, str(MEASURE / "post.py")] + ([name] if name else [])
    return subprocess.Popen([*command, *map(str, arguments)],
                            cwd=ROOT, env=environment, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE)


@pytest.fixture(scope="module")
def results(module_dat, tmp_path_factory):
    home = tmp_path_factory.mktemp("home")

    nominal = test_conversion.record(module_dat).parent
    test_bandwidth.record(module_dat, test_bandwidth.second_order(80e6, 0.9))
    test_stability.record(module_dat, *(test_stability.single_pole(-0.5, 1e8),) * 2,
                          *(test_stability.two_pole(1e3, 2e5, 50e6),) * 2)
    test_startup.transient(module_dat)
    test_startup.operating_point(module_dat)

    empty = tmp_path_factory.mktemp("empty")
    no_operating_point = tmp_path_factory.mktemp("no_operating_point")
    (no_operating_point / "startup.dat").write_text((nominal / "startup.dat").read_text())

    garbled = tmp_path_factory.mktemp("garbled")
    garble(nominal / "conversion.dat", 500, garbled / "conversion.dat")

    flat = tmp_path_factory.mktemp("flat")
    test_bandwidth.record(lambda name, columns: write_dat(flat / name, columns),
                          test_bandwidth.flat)

    plan = {}
    for name in EXPECTED:
        plan["nominal", name] = (name, [], nominal)
        plan["unset", name] = (name, [], None)
        plan["missing", name] = (name, [], empty)
    plan["argument"] = ("startup", [nominal / "startup.dat"], empty)
    plan["no_operating_point"] = ("startup", [], no_operating_point)
    plan["garbled"] = ("conversion", [], garbled)
    plan["undecided"] = ("bandwidth", [], flat)
    plan["extra"] = ("conversion", [nominal / "conversion.dat", "extra"], None)
    plan["no_bench"] = (None, [], nominal)
    plan["unknown_bench"] = ("coupling", [], nominal)

    running = {key: start(*how, home) for key, how in plan.items()}
    finished = {}
    for key, process in running.items():
        stdout, stderr = process.communicate(timeout=60)
        finished[key] = subprocess.CompletedProcess(process.args, process.returncode,
                                                    stdout, stderr)
    return finished


def assert_one_line_failure(result, pattern):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert re.search(pattern, lines[0]), lines[0]


# ---- normal runs ------------------------------------------------------------

@pytest.mark.parametrize("name", list(EXPECTED))
def test_prints_only_figure_lines(results, name):
    result = results["nominal", name]
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert all(FIGURE_LINE.match(line) for line in lines), lines
    assert [line.split(" = ")[0] for line in lines] == EXPECTED[name]


def test_nominal_values_reach_stdout(results):
    figures = dict(line.split(" = ") for line in results["nominal", "conversion"].stdout.splitlines())
    assert float(figures["gain_db"]) == pytest.approx(27.96, abs=0.01)
    assert float(figures["overlap_pct"]) == pytest.approx(1.5, abs=0.01)


def test_arguments_override_signoff_dir(results):
    result = results["argument"]
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[2] == "op_supply_ma = 2.5"


# ---- failures ---------------------------------------------------------------

@pytest.mark.parametrize("name", list(EXPECTED))
def test_fails_without_file_or_signoff_dir(results, name):
    assert_one_line_failure(results["unset", name], "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("name", list(EXPECTED))
def test_fails_on_missing_file(results, name):
    assert_one_line_failure(results["missing", name], rf"{name}\.dat: file not found")


def test_startup_fails_without_operating_point(results):
    assert_one_line_failure(results["no_operating_point"], r"startup_op\.dat: file not found")


def test_garbled_line_prints_no_figure(results):
    assert_one_line_failure(results["garbled"], "line 501 holds non-numeric token")


def test_undecided_result_prints_no_figure(results):
    assert_one_line_failure(results["undecided"], "bandwidth is undecided")


def test_extra_argument_is_refused(results):
    assert_one_line_failure(results["extra"], "too many arguments")


def test_bench_name_is_required(results):
    assert_one_line_failure(results["no_bench"], "no bench is not a bench with measurements")


def test_unknown_bench_is_refused(results):
    assert_one_line_failure(results["unknown_bench"], "'coupling' is not a bench with measurements")
