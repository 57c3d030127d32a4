#!/usr/bin/env python3
# =============================================================================
# enable_edge.py: settling after the enable edge and bypass pulse
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devmfrx_meas.cli import run  # noqa: E402

if __name__ == "__main__":
    sys.exit(run("enable_edge", ["enable_edge.dat", "enable_edge_op.dat"]))
