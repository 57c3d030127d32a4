# ============================================================================
# plot_figures.py: datasheet plots from the last sign-off run
# ============================================================================
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
from devmfrx_meas.bandwidth import gain_curve  # noqa: E402
from devmfrx_meas.datafile import read_table  # noqa: E402

RUN = ROOT / "build" / "signoff" / "devmfrx" / "spec"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
GROUPS = ["source", "switch", "m1", "sink", "mirror", "aux", "rg", "m5_rcm"]


def if_response(target):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        folder = RUN / "bandwidth" / f"{corner}_f_lo_1000000000.0"
        frequency, gain = gain_curve(read_table(folder / "bandwidth.dat"))
        axes.plot(frequency / 1e6, gain, marker=".", label=corner)
    axes.axhline(26, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("IF (MHz), LO 1 GHz")
    axes.set_ylabel("RF pin to I output (dB)")
    axes.set_xlim(0, 200)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def noise_shares(target):
    record = (ROOT / "sweeps" / "noise_shares.txt").read_text()
    shares = {}
    for corner in CORNERS:
        line = re.search(rf"^noise_shares {corner}: (.*)$", record, re.M)
        if not line:
            raise SystemExit(f"plot_figures: no noise shares at {corner} in sweeps/noise_shares.txt")
        values = dict(re.findall(r"noise_share_(\w+)=(\S+?)(?:,|$)", line.group(1)))
        shares[corner] = []
        for group in GROUPS:
            if group not in values:
                raise SystemExit(f"plot_figures: noise_share_{group} missing at {corner}")
            shares[corner].append(float(values[group]))
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    width = 0.2
    for index, corner in enumerate(CORNERS):
        positions = [g + (index - 1.5) * width for g in range(len(GROUPS))]
        axes.bar(positions, shares[corner], width, label=corner)
    axes.set_xticks(range(len(GROUPS)))
    axes.set_xticklabels(GROUPS, fontsize=8)
    axes.set_ylabel("share of output noise, 10 MHz")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if_response(ROOT / "doc" / "if_response.png")
    noise_shares(ROOT / "doc" / "noise_shares.png")
