#!/usr/bin/env python3
# =============================================================================
# supply_loss.py: settling after a supply loss and bypass pulse
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devmfrx_meas.cli import run  # noqa: E402

if __name__ == "__main__":
    sys.exit(run("supply_loss", ["supply_loss.dat", "supply_loss_op.dat"]))
