#!/usr/bin/env python3
# =============================================================================
# cpu_table.py: run-minutes by configuration and bench from signoff's folders
# =============================================================================
"""Sum the time of every tool run that a signoff run folder records.

signoff writes X.log.cmd when it starts a tool and X.log while the tool runs,
so the time from the first file's mtime to the second's is that run's wall
time. Each ngspice, Magic, netgen or post run is single-threaded, so on a
machine that is not oversubscribed its wall time is close to its CPU time.
A planted fault's own run.log wraps a whole nested sign-off, whose runs are
counted one by one under it instead.

    cpu_table.py build/signoff/devmfrx build/signoff/devmfrx_tia

prints one row for each configuration and bench (spec/BENCH), fault
(faults/NAME) or check (cells, drc, lvs, ...), in minutes, as an RST table.
"""

import sys
from collections import defaultdict
from pathlib import Path


class CpuTableError(Exception):
    pass


def group_of(relative):
    """spec/BENCH and faults/NAME keep two levels; a check keeps one."""
    parts = relative.parts
    if parts[0] in ("spec", "faults"):
        if len(parts) < 3:
            raise CpuTableError(f"{relative}: a run outside any bench or fault folder")
        return "/".join(parts[:2])
    return parts[0]


def runs_of(folder):
    """Yield (group, seconds) for each tool run under one signoff folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CpuTableError(f"{folder}: no such run folder")
    found = 0
    for command in sorted(folder.rglob("*.log.cmd")):
        log = command.with_suffix("")
        relative = command.relative_to(folder)
        # A fault's run.log spans its nested sign-off under run/.
        if log.name == "run.log" and (command.parent / "run").is_dir():
            continue
        if not log.is_file():
            raise CpuTableError(f"{relative}: started, but its log is missing")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise CpuTableError(f"{relative}: its log is older than its command")
        found += 1
        yield group_of(relative), seconds
    if not found:
        raise CpuTableError(f"{folder}: no tool run recorded")


def tabulate(folders):
    """{(configuration, group): (runs, minutes)} over the given folders."""
    table = defaultdict(lambda: [0, 0.0])
    for folder in folders:
        name = Path(folder).name
        for group, seconds in runs_of(folder):
            entry = table[(name, group)]
            entry[0] += 1
            entry[1] += seconds / 60
    return {key: tuple(value) for key, value in table.items()}


def format_table(table):
    rows = sorted(table.items(), key=lambda item: (item[0][0], -item[1][1], item[0][1]))
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Configuration", "     - Bench, fault or check", "     - Runs",
             "     - Run-minutes"]
    for (name, group), (runs, minutes) in rows:
        lines += [f"   * - {name}", f"     - {group}", f"     - {runs}",
                  f"     - {minutes:.1f}"]
    total = sum(minutes for _, minutes in table.values())
    lines += ["   * - all", "     - every tool run",
              f"     - {sum(runs for runs, _ in table.values())}", f"     - {total:.1f}"]
    return "\n".join(lines) + "\n"


def main(arguments):
    if not arguments:
        print("usage: cpu_table.py SIGNOFF_RUN_FOLDER...", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(format_table(tabulate(arguments)))
    except CpuTableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
