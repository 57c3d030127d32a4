#!/usr/bin/env python3
# =============================================================================
# post.py: figures of one bench from its data files
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devmfrx_meas.cli import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main())
