#!/usr/bin/env python3
# =============================================================================
# mismatch.py: image rejection and output offsets of the short blocks
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devmfrx_meas.cli import run  # noqa: E402

if __name__ == "__main__":
    sys.exit(run("mismatch", ["mismatch_op.dat", "mismatch_ac.dat", "mismatch_lo.dat"]))
