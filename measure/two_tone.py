#!/usr/bin/env python3
# =============================================================================
# two_tone.py: in-band IIP3, IM3 and gain from two RF tones
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devmfrx_meas.cli import run  # noqa: E402

if __name__ == "__main__":
    sys.exit(run("two_tone", ["two_tone.dat"]))
