# ============================================================================
# plot_figures.py: datasheet plots from sign-off and sweep runs
# ============================================================================
import csv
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
from devmfrx_meas.errors import MeasureError  # noqa: E402

RUN = ROOT / "build" / "signoff" / "devmfrx" / "spec"
NF_SWEEP = ROOT / "build" / "nf_sweep" / "spec" / "nf_sweep"
SHARES = ROOT / "sweeps" / "noise_shares.txt"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
GROUPS = ["source", "switch", "m1", "sink", "mirror", "aux", "rg", "m5_rcm"]
NF_LIMIT_DB = 6.5


# ---- inputs -----------------------------------------------------------------

def need(path, made_by):
    if not path.is_file():
        shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        raise SystemExit(f"plot_figures: {shown} is missing; run {made_by} first")
    return path


def table(path, made_by):
    try:
        return read_table(need(path, made_by))
    except MeasureError as error:
        raise SystemExit(f"plot_figures: {error}") from None


def sign_off_values(rows):
    """Values of the named rows from the last sign-off run, by row and place."""
    path = need(RUN / "values.csv", "make check")
    values = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] in rows:
                try:
                    values[(record["row"], record["where"])] = float(record["value"])
                except ValueError:
                    raise SystemExit(f"plot_figures: {path.name}: row {record['row']} at "
                                     f"{record['where']} holds '{record['value']}'") from None
    return values


def finish(figure, axes, target, grid_axis="both"):
    axes.grid(True, axis=grid_axis, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


# ---- plots ------------------------------------------------------------------

def if_response(target):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        folder = RUN / "bandwidth" / f"{corner}_f_lo_1000000000.0"
        try:
            frequency, gain = gain_curve(table(folder / "bandwidth.dat", "make check"))
        except MeasureError as error:
            raise SystemExit(f"plot_figures: {error}") from None
        axes.plot(frequency / 1e6, gain, marker=".", label=corner)
    axes.axhline(26, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("IF (MHz), LO 1 GHz")
    axes.set_ylabel("RF pin to I output (dB)")
    axes.set_xlim(0, 200)
    finish(figure, axes, target)


def noise_shares(target):
    record = need(SHARES, "make noise-shares").read_text()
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
    finish(figure, axes, target, "y")


def nf_vs_if(target):
    curves = {}
    for corner in CORNERS:
        record = table(NF_SWEEP / corner / "nf_sweep.dat", "make nf-sweep")
        try:
            curves[corner] = [record.column(name) for name in ("frequency", "nf_on_db", "nf_off_db")]
        except MeasureError as error:
            raise SystemExit(f"plot_figures: {error}") from None
    figure, axes = plt.subplots(figsize=(7.2, 3.6), dpi=100)
    for index, corner in enumerate(CORNERS):
        frequency, nf_on, nf_off = curves[corner]
        colour = f"C{index}"
        axes.semilogx(frequency / 1e6, nf_on, color=colour, label=f"{corner}, NC on")
        axes.semilogx(frequency / 1e6, nf_off, color=colour, linestyle="--",
                      label=f"{corner}, NC off")
    axes.axhline(NF_LIMIT_DB, color="grey", linestyle=":", linewidth=0.8, label="6.5 dB limit")
    axes.set_xlabel("IF (MHz)")
    axes.set_ylabel("estimated DSB NF (dB)")
    axes.set_xlim(1, 100)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.tight_layout()
    figure.savefig(target)


def model_agreement(target):
    values = sign_off_values({"gain", "model_gain"})
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    positions = []
    labels = []
    for index, corner in enumerate(CORNERS):
        for offset, f_lo in enumerate(("500000000.0", "1000000000.0")):
            where = f"{corner} f_lo={f_lo}"
            for row in ("gain", "model_gain"):
                if (row, where) not in values:
                    raise SystemExit(f"plot_figures: values.csv has no {row} at {where}")
            position = 2.5 * index + offset
            axes.bar(position - 0.2, values[("gain", where)], 0.4,
                     color="tab:blue", label="transistors" if position == 0 else None)
            axes.bar(position + 0.2, values[("model_gain", where)], 0.4,
                     color="tab:orange", label="model" if position == 0 else None)
            positions.append(position)
            labels.append(f"{corner}\n{float(f_lo) / 1e9:g} GHz")
    axes.axhline(26, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(24, 36)
    axes.set_xticks(positions)
    axes.set_xticklabels(labels, fontsize=7)
    axes.set_ylabel("gain, RF pin to I output, 10 MHz IF (dB)")
    finish(figure, axes, target, "y")


if __name__ == "__main__":
    if_response(ROOT / "doc" / "if_response.png")
    noise_shares(ROOT / "doc" / "noise_shares.png")
    nf_vs_if(ROOT / "doc" / "nf_vs_if.png")
    model_agreement(ROOT / "doc" / "model_agreement.png")
