# =============================================================================
# conftest.py: package path, records and the post command
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "measure"
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(MEASURE))


def write_dat(path, columns):
    """Write columns the way ngspice wrdata does (wr_vecnames, numdgt=12)."""
    names = list(columns)
    values = np.column_stack([np.broadcast_to(np.asarray(columns[name], float),
                                              np.shape(columns[names[0]]))
                              for name in names])
    row_format = " " + "% .12e " * len(names)
    lines = [" " + "".join(f"{name:<20}" for name in names)]
    lines += [row_format % tuple(row) for row in values]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def run_post(bench, folder):
    """Run measure/post.py for one bench on the records in folder."""
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(MEASURE / "post.py"), bench], cwd=ROOT,
                          env=environment, text=True, capture_output=True)


def garble(path, index, target=None):
    """Copy a record with one letter of line index (from 0) spoiled."""
    lines = Path(path).read_text().splitlines()
    lines[index] = lines[index].replace("e", "x", 1)
    target = Path(target or path)
    target.write_text("\n".join(lines) + "\n")
    return target


@pytest.fixture
def dat(tmp_path):
    def make(name, columns):
        return write_dat(tmp_path / name, columns)
    return make


@pytest.fixture(scope="module")
def module_dat(tmp_path_factory):
    folder = tmp_path_factory.mktemp("records")

    def make(name, columns):
        return write_dat(folder / name, columns)
    return make
