# ============================================================================
# mismatch_table.py: whole-receiver mismatch samples beside the short bench
# ============================================================================
import math
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)$")
SAMPLE = re.compile(r"_sample_(\d+)$")
RUNS = re.compile(r"^Not a sign-off\. (.*); runs in (\S+)$")

LIMIT_DB = 30.0
RECEIVER = ("conversion", ["image_rejection_db", "gain_db", "gain_q_db",
                           "offset_i_mv", "offset_q_mv", "emission_flo_dbm"])
SHORT = ("mismatch", ["image_rejection_db", "gain_diff_db", "offset_i_mv", "offset_q_mv"])
# The same samples with the bypass held on (hold_bypass.py), so the offset
# servo has settled within the record; only their offsets are read.
HELD = ("conversion", ["offset_i_mv", "offset_q_mv"])


class MismatchError(Exception):
    pass


# ---- runs ---------------------------------------------------------------------

def read_log(path):
    """Netlists and run folder that a signoff sim log names."""
    text = Path(path).read_text()
    found = [match.groups() for match in map(RUNS.match, text.splitlines()) if match]
    if len(found) != 1:
        raise MismatchError(f"{path}: no single line naming the netlists and the runs")
    netlists, runs = found[0]
    return netlists, Path(runs)


def same_netlists(first, second):
    """signoff names the schematic cells in no fixed order."""
    def cells(text):
        head, _, names = text.partition(" of ")
        return head, frozenset(name.strip() for name in names.split(","))
    return cells(first) == cells(second)


def read_figures(path, names):
    if not path.is_file():
        raise MismatchError(f"{path}: no measurement, so the run gave no figures")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise MismatchError(f"{path}: line {number} is not a figure: {line.strip()}")
        figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise MismatchError(f"{path}: {', '.join(missing)} not printed")
    return figures


def read_samples(runs, bench, names):
    """Figures of every sample of a bench, by sample number."""
    folder = runs / bench
    samples = {}
    for run in sorted(folder.glob("*")) if folder.is_dir() else []:
        match = SAMPLE.search(run.name)
        if run.is_dir() and match:
            samples[int(match.group(1))] = read_figures(run / "post.log", names)
    if not samples:
        raise MismatchError(f"{folder}: no sample runs")
    expected = list(range(1, len(samples) + 1))
    if sorted(samples) != expected:
        raise MismatchError(f"{folder}: samples {sorted(samples)} are not 1 to {len(samples)}")
    return [samples[number] for number in expected]


# ---- statistics -----------------------------------------------------------------

def sigma_of(values):
    return statistics.stdev(values) if len(values) > 1 else math.nan


def spread(values):
    """Mean and sample sigma (nan for one sample)."""
    return statistics.fmean(values), sigma_of(values)


def summary(rejection, gain, offset_i, offset_q):
    return {
        "samples": len(rejection),
        "median": statistics.median(rejection),
        "worst": min(rejection),
        "met": sum(value >= LIMIT_DB for value in rejection),
        "gain_sigma": sigma_of(gain),
        "offset_i": spread(offset_i),
        "offset_q": spread(offset_q),
    }


def summary_lines(whole, short):
    def both(label, form):
        return f"# {label:<38}{form(whole):<18}{form(short)}"

    def offset(key):
        def form(stats):
            mean, sigma = stats[key]
            if math.isnan(sigma):
                return f"{mean:.1f}, one sample"
            return f"{mean - 3 * sigma:.1f} to {mean + 3 * sigma:.1f}"
        return form

    def sigma(stats):
        return "one sample" if math.isnan(stats["gain_sigma"]) else f"{stats['gain_sigma']:.3f}"

    def at_start(key):
        def form(stats):
            return offset(key)(stats) if key in stats else "-"
        return form

    return [
        f"# {'':<38}{'whole receiver':<18}short bench",
        both("samples", lambda stats: f"{stats['samples']}"),
        both("image rejection median (dB)", lambda stats: f"{stats['median']:.1f}"),
        both("image rejection worst (dB)", lambda stats: f"{stats['worst']:.1f}"),
        both("image rejection at least 30 dB", lambda stats:
             f"{stats['met']} of {stats['samples']} "
             f"({100 * stats['met'] / stats['samples']:.1f}%)"),
        both("I/Q gain difference sigma (dB)", sigma),
        both("offset I settled, 3 sigma (mV)", offset("offset_i")),
        both("offset Q settled, 3 sigma (mV)", offset("offset_q")),
        both("offset I at LO start, 3 sigma (mV)", at_start("start_i")),
        both("offset Q at LO start, 3 sigma (mV)", at_start("start_q")),
        both("f_lo emission median, worst (dBm)", lambda stats:
             "{:.1f}, {:.1f}".format(*stats["emission"]) if "emission" in stats else "-"),
    ]


# ---- table ------------------------------------------------------------------------

def format_table(receiver_log, short_log, held_log):
    netlists, receiver_runs = read_log(receiver_log)
    for other in (short_log, held_log):
        other_netlists, _ = read_log(other)
        if not same_netlists(netlists, other_netlists):
            raise MismatchError(f"the runs used different netlists: '{netlists}' "
                                f"and '{other_netlists}'")
    receiver = read_samples(receiver_runs, *RECEIVER)
    short = read_samples(read_log(short_log)[1], *SHORT)
    held = read_samples(read_log(held_log)[1], *HELD)
    if len(held) != len(receiver):
        raise MismatchError(f"{len(receiver)} whole-receiver samples but {len(held)} "
                            f"with the bypass held")

    lines = [f"# Generated by make mismatch: conversion bench at tt and 1 GHz LO, "
             f"{len(receiver)} whole-receiver mismatch samples, beside {len(short)} samples "
             f"of the mismatch bench; netlists: {netlists}",
             "# offset_*_mv: mean over the conversion record, 150 to 252 ns after the LO "
             "starts, before the offset servo acts;",
             "# settled_*_mv: the same samples with the bypass held on, so the servo has "
             "settled (make mismatch, hold_bypass.py)",
             "",
             f"{'sample':<8}{'image_rejection_db':<20}{'gain_q_db - gain_db':<21}"
             f"{'offset_i_mv':<13}{'offset_q_mv':<13}{'settled_i_mv':<14}{'settled_q_mv':<14}"
             f"emission_flo_dbm"]
    misses = []
    for number, (figures, settled) in enumerate(zip(receiver, held), 1):
        rejection = figures["image_rejection_db"]
        mark = "" if rejection >= LIMIT_DB else " MISSED"
        if mark:
            misses.append(f"sample {number}: image rejection {rejection:.2f} dB, "
                          f"below {LIMIT_DB:g} dB")
        lines.append(f"{number:<8}{f'{rejection:.2f}{mark}':<20}"
                     f"{figures['gain_q_db'] - figures['gain_db']:<21.3f}"
                     f"{figures['offset_i_mv']:<13.2f}{figures['offset_q_mv']:<13.2f}"
                     f"{settled['offset_i_mv']:<14.2f}{settled['offset_q_mv']:<14.2f}"
                     f"{figures['emission_flo_dbm']:.1f}")

    whole_stats = summary([f["image_rejection_db"] for f in receiver],
                          [f["gain_q_db"] - f["gain_db"] for f in receiver],
                          [f["offset_i_mv"] for f in held],
                          [f["offset_q_mv"] for f in held])
    emission = [f["emission_flo_dbm"] for f in receiver]
    whole_stats["emission"] = (statistics.median(emission), max(emission))
    whole_stats["start_i"] = spread([f["offset_i_mv"] for f in receiver])
    whole_stats["start_q"] = spread([f["offset_q_mv"] for f in receiver])
    short_stats = summary([f["image_rejection_db"] for f in short],
                          [f["gain_diff_db"] for f in short],
                          [f["offset_i_mv"] for f in short],
                          [f["offset_q_mv"] for f in short])
    lines += ["", "## Whole receiver against the short bench"]
    lines += summary_lines(whole_stats, short_stats)
    lines += ["", "## Misses"]
    lines += misses or ["none"]
    return "\n".join(lines) + "\n"


# ---- command line ---------------------------------------------------------------

def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: mismatch_table.py RECEIVER_LOG SHORT_LOG HELD_LOG")
    try:
        sys.stdout.write(format_table(*arguments))
    except (MismatchError, OSError) as error:
        raise SystemExit(f"mismatch_table: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
