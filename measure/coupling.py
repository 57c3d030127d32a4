#!/usr/bin/env python3
# =============================================================================
# coupling.py: output coupling to the other half of the TIA
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devmfrx_meas.cli import report  # noqa: E402
from devmfrx_meas.errors import MeasureError  # noqa: E402


def compute(arguments):
    if len(arguments) > 1:
        raise MeasureError("too many arguments, expected at most 1")
    path = arguments[0] if arguments else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise MeasureError("no netlist given and SIGNOFF_NETLIST is not set")
    from devmfrx_meas.coupling import measure
    return measure(path)


if __name__ == "__main__":
    sys.exit(report("coupling", lambda: compute(sys.argv[1:])))
