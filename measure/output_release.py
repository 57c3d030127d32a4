#!/usr/bin/env python3
# =============================================================================
# output_release.py: recovery of the outputs after a forced low state
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devmfrx_meas.cli import run  # noqa: E402

if __name__ == "__main__":
    sys.exit(run("output_release", ["output_release.dat", "output_release_op.dat"]))
