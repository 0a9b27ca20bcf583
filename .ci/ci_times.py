"""Splits a signoff run's time by bench, from the run folders that it leaves.

    python3 .ci/ci_times.py build/signoff/weld_zero [build/signoff/wz_opamp_core ...]
    python3 .ci/ci_times.py --cpu FILE      (FILE: the output of bash's `times`)

signoff writes each simulation's deck (run.sp) just before it starts ngspice and the log
(run.log) as ngspice runs, so a run lasts from run.sp's modification time to run.log's. Runs are
grouped by their folder under the run's root: spec/BENCH/... for the sign-off's own benches and
the first folder below anything else (a fault's copy, say). For each group it prints the number of
runs, the core-minutes (the sum of the runs' lengths) and the wall-minutes (first start to last
end), then the totals. A root with no run, or a run folder with a deck and no log, is an error:
the split would leave something out.

Beside the split, outside its totals (D27), it prints what runs no ngspice of its own: each check's
seconds from the run's report.json (drc, lvs, pex, spec, faults, ...: DRC, LVS and extraction
among them), and each command bench folder that holds no ngspice run (the flow and the logic
bench), timed from its command.log.cmd (written at the start) to its command.log. A report.json
that can't be read, or a check without its seconds, is an error.
"""
import json
import os
import re
import sys
from pathlib import Path


def group_of(rel: Path) -> str:
    """spec/cal/tt.s3/run.log -> 'spec/cal'; faults/x/.../run.log -> 'faults/x'."""
    parts = rel.parts
    if len(parts) < 3:
        raise ValueError(f"run folder too shallow to group: {rel}")
    return f"{parts[0]}/{parts[1]}"


def collect(root: Path):
    """[(group, start, end)] for every run.sp under root."""
    runs = []
    for deck in sorted(root.rglob("run.sp")):
        log = deck.with_name("run.log")
        if not log.is_file():
            raise ValueError(f"{deck} has no run.log beside it")
        start, end = deck.stat().st_mtime, log.stat().st_mtime
        if end < start:
            raise ValueError(f"{log} is older than its deck")
        runs.append((group_of(deck.relative_to(root)), start, end))
    if not runs:
        raise ValueError(f"no run.sp under {root}")
    return runs


def split(runs):
    """{group: (count, core_s, wall_s)} and the totals (count, core_s, wall_s)."""
    groups = {}
    for g, s, e in runs:
        groups.setdefault(g, []).append((s, e))
    table = {}
    for g, spans in groups.items():
        core = sum(e - s for s, e in spans)
        wall = max(e for _, e in spans) - min(s for s, _ in spans)
        table[g] = (len(spans), core, wall)
    total = (len(runs), sum(e - s for _, s, e in runs),
             max(e for _, _, e in runs) - min(s for _, s, _ in runs))
    return table, total


def checks(root: Path):
    """[(check, status, seconds)] from root/report.json, in the report's order."""
    path = root / "report.json"
    try:
        report = json.loads(path.read_text())
        return [(name, c["status"], float(c["seconds"])) for name, c in report["checks"].items()]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as err:
        raise ValueError(f"{path} can't be read for the checks' seconds: {err!r}") from None


def commands(root: Path):
    """[(group, seconds)] for every command bench folder under root with no run.sp below it."""
    out = []
    for cmd in sorted(root.rglob("command.log.cmd")):
        folder = cmd.parent
        if any(folder.rglob("run.sp")):
            continue
        log = folder / "command.log"
        if not log.is_file():
            raise ValueError(f"{cmd} has no command.log beside it")
        start, end = cmd.stat().st_mtime, log.stat().st_mtime
        if end < start:
            raise ValueError(f"{log} is older than its command")
        out.append((str(folder.relative_to(root)), end - start))
    return out


def cpu_minutes(text: str) -> float:
    """User plus sys CPU minutes of a shell and all its children, from the two lines that bash's
    `times` prints ("0m0.010s 0m0.002s" for the shell, then the same for its children), D42."""
    lines = [ln.split() for ln in text.strip().splitlines()]
    if len(lines) != 2 or any(len(ln) != 2 for ln in lines):
        raise ValueError(f"not the output of bash's times: {text!r}")
    total = 0.0
    for field in (f for ln in lines for f in ln):
        m = re.fullmatch(r"(\d+)m(\d+(?:\.\d+)?)s", field)
        if not m:
            raise ValueError(f"not a time of bash's times: {field!r}")
        total += int(m.group(1)) * 60 + float(m.group(2))
    return total / 60


def main(argv):
    if len(argv) == 3 and argv[1] == "--cpu":
        minutes = cpu_minutes(Path(argv[2]).read_text())
        print(f"CI: CPU time, user plus sys of the whole run: {minutes:.1f} minutes")
        return 0
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    for arg in argv[1:]:
        root = Path(arg)
        table, total = split(collect(root))
        print(f"{root}:")
        print(f"  {'group':<28} {'runs':>5} {'core-min':>9} {'wall-min':>9}")
        for g in sorted(table, key=lambda k: -table[k][1]):
            n, core, wall = table[g]
            print(f"  {g:<28} {n:>5} {core / 60:>9.1f} {wall / 60:>9.1f}")
        n, core, wall = total
        print(f"  {'all':<28} {n:>5} {core / 60:>9.1f} {wall / 60:>9.1f}")
        print("  beside the split (no ngspice run of their own; not in the totals above):")
        for name, seconds in commands(root):
            print(f"    command {name:<30} {seconds / 60:>6.1f} min")
        for name, status, seconds in checks(root):
            print(f"    check {name:<10} {status:<5} {seconds / 60:>6.1f} min")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except ValueError as err:
        print(f"ci_times: {err}", file=sys.stderr)
        sys.exit(1)
