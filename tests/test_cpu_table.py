# =============================================================================
# test_cpu_table.py: run-minutes from signoff's command and log times
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))
from cpu_table import CpuTableError, format_table, tabulate  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "sweeps" / "cpu_table.py"
START = 1_800_000_000


def tool_run(folder, relative, seconds, start=START):
    """X.log.cmd written at the start and X.log at the end, as signoff leaves them."""
    log = folder / relative
    log.parent.mkdir(parents=True, exist_ok=True)
    command = log.with_name(log.name + ".cmd")
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


@pytest.fixture
def config(tmp_path):
    return tmp_path / "devmfrx"


def test_known_minutes_by_bench(config):
    tool_run(config, "spec/conversion/tt/run.log", 60)
    tool_run(config, "spec/conversion/tt/post.log", 6)
    tool_run(config, "spec/conversion/ss_hot/run.log", 120)
    tool_run(config, "spec/noise/tt/run.log", 30)
    tool_run(config, "cells/devmfrx_tia/extract.log", 12)
    table = tabulate([config])
    assert table[("devmfrx", "spec/conversion")] == (3, pytest.approx(3.1))
    assert table[("devmfrx", "spec/noise")] == (1, pytest.approx(0.5))
    assert table[("devmfrx", "cells")] == (1, pytest.approx(0.2))


def test_fault_counts_its_nested_runs_not_its_wrapper(config):
    tool_run(config, "faults/narrow/run.log", 600)
    tool_run(config, "faults/narrow/build.log", 30)
    tool_run(config, "faults/narrow/run/spec/model/tt/command.log", 240)
    tool_run(config, "faults/narrow/run/spec/model/ss_hot/command.log", 180)
    assert tabulate([config])[("devmfrx", "faults/narrow")] == (3, pytest.approx(7.5))


@pytest.mark.parametrize("order", [1, -1])
def test_rows_sorted_by_minutes_in_either_order(config, order):
    for bench, seconds in [("bandwidth", 300), ("conversion", 900)][::order]:
        tool_run(config, f"spec/{bench}/tt/run.log", seconds)
    text = format_table(tabulate([config]))
    assert text.index("spec/conversion") < text.index("spec/bandwidth")
    assert "- 15.0" in text and "- 5.0" in text
    assert text.rstrip().endswith("- 20.0")


def test_two_configurations_kept_apart(tmp_path):
    tool_run(tmp_path / "devmfrx", "spec/stability/tt/run.log", 60)
    tool_run(tmp_path / "devmfrx_tia", "spec/stability/tt/run.log", 120)
    table = tabulate([tmp_path / "devmfrx", tmp_path / "devmfrx_tia"])
    assert table[("devmfrx", "spec/stability")][1] == pytest.approx(1.0)
    assert table[("devmfrx_tia", "spec/stability")][1] == pytest.approx(2.0)


# ---- missing or garbled input ----------------------------------------------------

def test_missing_log_fails(config):
    tool_run(config, "spec/conversion/tt/run.log", 60)
    (config / "spec/conversion/tt/run.log").unlink()
    with pytest.raises(CpuTableError, match="log is missing"):
        tabulate([config])


def test_log_older_than_command_fails(config):
    tool_run(config, "spec/conversion/tt/run.log", -5)
    with pytest.raises(CpuTableError, match="older"):
        tabulate([config])


def test_empty_or_missing_folder_fails(tmp_path):
    (tmp_path / "devmfrx").mkdir()
    with pytest.raises(CpuTableError, match="no tool run"):
        tabulate([tmp_path / "devmfrx"])
    with pytest.raises(CpuTableError, match="no such"):
        tabulate([tmp_path / "nothing"])


def test_command_line_fails_without_folders_and_on_bad_input(tmp_path):
    assert subprocess.run([sys.executable, str(SCRIPT)], capture_output=True).returncode == 2
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "nothing")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "no such" in result.stderr
