"""doc/gen/crossings_table.py: known answers on run logs made here, limits on both sides, bad input."""
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "gen" / "crossings_table.py"


def write_log(root, bench, corner, text):
    d = root / "spec" / bench / corner
    d.mkdir(parents=True)
    (d / "run.log").write_text(text)


def run(*folders):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, folders)],
                          capture_output=True, text=True)


def row(out, name):
    return next(line for line in out.splitlines() if line.startswith(name + " "))


def test_known_values_and_last_value_wins(tmp_path):
    # the last 'range_mv =' line is the one signoff reads: 12.5, not 3
    write_log(tmp_path, "trim", "ss_3v6_cold", "range_mv = 3\nrange_mv = 12.5\nmonotonic = 1\nlogic_ok = 1\n")
    write_log(tmp_path, "trim", "ff_3v0_hot", "range_mv = 25\nmonotonic = 1\nlogic_ok = 1\n")
    r = run(tmp_path)
    assert r.returncode == 0
    line = row(r.stdout, "trim.range_mv")
    assert ">= 10 (trim_range)" in line
    # corners in the record's order: ss_3v6_cold before ff_3v0_hot
    assert line.index("12.5") < line.index("25")
    assert "MISSED" not in r.stdout and "miss:" not in r.stdout


def test_a_miss_below_a_min_and_above_a_max(tmp_path):
    write_log(tmp_path, "trim", "ss_3v6_cold", "range_mv = 9.5\nmonotonic = 1\n")
    write_log(tmp_path, "startup", "ss_3v6_cold", "i_ratio = 2.5\nsettle_us = 4\n")
    r = run(tmp_path)
    assert "9.5 MISSED" in row(r.stdout, "trim.range_mv")
    assert "2.5 MISSED" in row(r.stdout, "startup.i_ratio")
    assert "MISSED" not in row(r.stdout, "startup.settle_us")
    assert "miss: trim.range_mv at ss_3v6_cold" in r.stdout
    assert "miss: startup.i_ratio at ss_3v6_cold" in r.stdout


def test_missing_or_garbled_figure_is_a_miss(tmp_path):
    # a garbled number is no value, never a pass
    write_log(tmp_path, "dac", "ff_hot_rwcs", "monotonic = one\nsettle_ns = 50\n")
    r = run(tmp_path)
    assert "no value" in row(r.stdout, "dac.monotonic")
    assert "miss: dac.monotonic at ff_hot_rwcs: no value" in r.stdout


def test_no_run_fails(tmp_path):
    r = run(tmp_path)
    assert r.returncode != 0 and "no run.log" in r.stderr
