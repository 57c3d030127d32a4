#!/usr/bin/env python3
# =============================================================================
# model.py: model bench, parameters and agreement with the transistors
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devmfrx_meas.cli import report  # noqa: E402
from devmfrx_meas.errors import MeasureError  # noqa: E402


WITHOUT_TRANSISTORS = "--without-transistors"


def compute(transistors):
    from devmfrx_meas.model_bench import figures

    settings = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_F_LO"):
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"{name} is not set")
        settings[name] = value
    try:
        f_lo = float(settings["SIGNOFF_F_LO"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_F_LO is '{settings['SIGNOFF_F_LO']}'") from None
    return figures(Path.cwd(), Path(settings["SIGNOFF_DIR"]), settings["SIGNOFF_HEADER"],
                   settings["SIGNOFF_NETLIST"], f_lo, transistors)


def main(arguments):
    if arguments not in ([], [WITHOUT_TRANSISTORS]):
        print(f"model: unknown arguments '{' '.join(arguments)}', "
              f"expected none or {WITHOUT_TRANSISTORS}", file=sys.stderr)
        return 1
    transistors = not arguments
    return report("model" if transistors else "model_fit", lambda: compute(transistors))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
