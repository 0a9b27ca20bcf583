"""Writes the process-corner power-up record (D26, D32) as a reStructuredText table from the run
folders of `make powerup-corners` (tests/powerup_corners.sh) and, when given, of the reruns at a
20 ns maximum step (tests/powerup_rerun.sh).

    python3 doc/gen/powerup_table.py build/signoff/powerup [build/signoff/powerup_20n]

Each folder holds one `signoff sim --out` folder a condition (or condition_sN for the reruns);
each run is spec/powerup/RUN/run.log, RUN being COND (nominal) or COND_sample_N. A figure is the
last line 'NAME = number' of the log, as signoff reads it. A run passes when ngspice went through
(no 'Timestep too small', no error line), |vos_after_mv| <= 0.6 mV and done_us <= 100 us. The
minutes are the wall time from the log's creation to its last write (other runs shared the
machine). A run without its figures is a failure, with the reason, never a blank pass; the script
exits 1 when it finds no run at all.
"""
import re
import subprocess
import sys
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
STOP = re.compile(r"Timestep too small; time = ([0-9.eE+-]+).*trouble with node \"([^\"]+)\"")
FIGURES = ["code_final", "vos_before_mv", "vos_after_mv", "done_us"]


def read_run(folder):
    """Figures, verdict and minutes of one run folder."""
    log = folder / "run.log"
    text = log.read_text(errors="replace")
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1]] = float(match[2])
    # the log's birth (statx, through stat(1)) is the run's start: signoff writes every deck of a
    # condition first and runs them one after another
    born = int(subprocess.run(["stat", "-c", "%W", str(log)], capture_output=True, text=True, check=True).stdout)
    minutes = (log.stat().st_mtime - born) / 60 if born > 0 else float("nan")
    stop = STOP.search(text)
    if stop:
        return values, f"stopped at {float(stop[1]) * 1e6:.2f} us, node {stop[2]}", minutes
    missing = [name for name in FIGURES if name not in values]
    if missing:
        return values, "no " + ", ".join(missing), minutes
    if abs(values["vos_after_mv"]) > 0.6 or values["done_us"] > 100:
        return values, "FAIL", minutes
    return values, "pass", minutes


def rows(top, step):
    """One row a run under a record folder."""
    found = []
    for log in sorted(Path(top).glob("*/spec/powerup/*/run.log")):
        run = log.parent
        name = run.name
        cond, _, sample = name.partition("_sample_")
        cond = re.sub(r"_tmax_.*", "", cond)
        values, verdict, minutes = read_run(run)
        found.append((cond, sample or "nominal", step, values, verdict, minutes))
    return found


def fmt(values, name, spec):
    return format(values[name], spec) if name in values else "-"


def main(folders):
    table = []
    for index, top in enumerate(folders):
        table += rows(top, "100 ns" if index == 0 else "20 ns")
    if not table:
        print(f"powerup_table: no run log under {', '.join(folders)}", file=sys.stderr)
        return 1
    order = {"cold_3v6": 0, "cold_3v0": 1, "hot_3v0": 2, "hot_3v6": 3}
    table.sort(key=lambda row: (order.get(row[0][3:], 9), row[0], row[2], row[1]))
    head = ["condition", "run", "max step", "code", "vos_before mV", "vos_after mV", "done us",
            "result", "minutes"]
    body = [[cond, sample, step, fmt(v, "code_final", ".0f"), fmt(v, "vos_before_mv", ".3f"),
             fmt(v, "vos_after_mv", ".3f"), fmt(v, "done_us", ".2f"), verdict, f"{minutes:.1f}"]
            for cond, sample, step, v, verdict, minutes in table]
    widths = [max(len(str(row[i])) for row in [head] + body) for i in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(str(cell).ljust(width) for cell, width in zip(head, widths)).rstrip())
    print(rule)
    for row in body:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    print(rule)
    passed = sum(row[7] == "pass" for row in body)
    print(f"\n{passed} of {len(body)} runs passed")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1:]))
