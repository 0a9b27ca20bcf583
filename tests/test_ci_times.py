""".ci/ci_times.py: known answers on run folders made here, both orders, and bad input."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / ".ci"))
import ci_times  # noqa: E402

T0 = 1_800_000_000.0


def make_run(root, rel, start, end):
    d = root / rel
    d.mkdir(parents=True)
    (d / "run.sp").write_text("* deck\n")
    (d / "run.log").write_text("log\n")
    os.utime(d / "run.sp", (start, start))
    os.utime(d / "run.log", (end, end))


def test_known_split(tmp_path):
    # cal: two runs of 300 s and 120 s, overlapping, from T0 to T0+300; trim: one of 60 s later
    make_run(tmp_path, "spec/cal/tt", T0, T0 + 300)
    make_run(tmp_path, "spec/cal/tt.s1", T0 + 60, T0 + 180)
    make_run(tmp_path, "spec/trim/ss_cold", T0 + 400, T0 + 460)
    table, total = ci_times.split(ci_times.collect(tmp_path))
    assert table["spec/cal"] == (2, 420.0, 300.0)
    assert table["spec/trim"] == (1, 60.0, 60.0)
    assert total == (3, 480.0, 460.0)


def test_order_does_not_matter(tmp_path):
    # the longer run made second, and in a folder that sorts first
    make_run(tmp_path, "spec/b/tt", T0, T0 + 30)
    make_run(tmp_path, "spec/a/tt", T0 + 10, T0 + 100)
    table, total = ci_times.split(ci_times.collect(tmp_path))
    assert table["spec/a"] == (1, 90.0, 90.0)
    assert table["spec/b"] == (1, 30.0, 30.0)
    assert total == (2, 120.0, 100.0)


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "spec/cal/tt", T0, T0 + 10)
    (tmp_path / "spec/cal/tt/run.log").unlink()
    with pytest.raises(ValueError):
        ci_times.collect(tmp_path)


def test_empty_root_fails_from_the_command_line(tmp_path):
    script = Path(__file__).resolve().parents[1] / ".ci" / "ci_times.py"
    r = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 1 and "no run.sp" in r.stderr


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path, "spec/cal/tt", T0 + 10, T0)
    with pytest.raises(ValueError):
        ci_times.collect(tmp_path)


def make_report(root, checks):
    (root / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": checks}))


def make_command(root, rel, start, end, with_run=False):
    d = root / rel
    d.mkdir(parents=True)
    (d / "command.log.cmd").write_text("bash flow/flow_bench.sh\n")
    (d / "command.log").write_text("log\n")
    os.utime(d / "command.log.cmd", (start, start))
    os.utime(d / "command.log", (end, end))
    if with_run:
        make_run(root, rel + "/runs/blocks", start, end)


def test_checks_known_and_in_order(tmp_path):
    # unequal seconds given in both orders: the report's order is kept, the values are not swapped
    make_report(tmp_path, {"drc": {"status": "pass", "seconds": 11.3},
                           "lvs": {"status": "fail", "seconds": 2.6}})
    assert ci_times.checks(tmp_path) == [("drc", "pass", 11.3), ("lvs", "fail", 2.6)]
    make_report(tmp_path, {"lvs": {"status": "pass", "seconds": 2.6},
                           "drc": {"status": "pass", "seconds": 11.3}})
    assert ci_times.checks(tmp_path) == [("lvs", "pass", 2.6), ("drc", "pass", 11.3)]


def test_checks_garbled_fail(tmp_path):
    with pytest.raises(ValueError):
        ci_times.checks(tmp_path)  # no report.json
    (tmp_path / "report.json").write_text("{not json")
    with pytest.raises(ValueError):
        ci_times.checks(tmp_path)
    make_report(tmp_path, {"drc": {"status": "pass"}})  # no seconds
    with pytest.raises(ValueError):
        ci_times.checks(tmp_path)


def test_commands_known(tmp_path):
    # the flow: 150 s with no ngspice run below it; the model: a command with ngspice runs of its
    # own, which the split counts and this list leaves out
    make_command(tmp_path, "spec/flow/tt", T0, T0 + 150)
    make_command(tmp_path, "spec/sar/tt", T0 + 10, T0 + 16)
    make_command(tmp_path, "spec/model/tt", T0, T0 + 600, with_run=True)
    assert ci_times.commands(tmp_path) == [("spec/flow/tt", 150.0), ("spec/sar/tt", 6.0)]


def test_commands_missing_log_fails(tmp_path):
    make_command(tmp_path, "spec/flow/tt", T0, T0 + 150)
    (tmp_path / "spec/flow/tt/command.log").unlink()
    with pytest.raises(ValueError):
        ci_times.commands(tmp_path)


def test_cpu_minutes_known_answer():
    # shell 0.6 s + 0.6 s, children 12 min 3.4 s + 1 min 2.4 s: 787.0 s = 13.1167 minutes
    text = "0m0.600s 0m0.600s\n12m3.400s 1m2.400s\n"
    assert ci_times.cpu_minutes(text) == pytest.approx(13.11667, abs=1e-4)


def test_cpu_minutes_both_orders():
    # user and sys swapped give the same sum; shell and children swapped too (unequal values)
    a = ci_times.cpu_minutes("0m1.000s 0m2.000s\n30m0.000s 5m0.000s\n")
    b = ci_times.cpu_minutes("0m2.000s 0m1.000s\n5m0.000s 30m0.000s\n")
    c = ci_times.cpu_minutes("30m0.000s 5m0.000s\n0m1.000s 0m2.000s\n")
    assert a == b == c == pytest.approx(35.05)


@pytest.mark.parametrize("bad", ["", "0m1.0s\n", "0m1.0s 0m2.0s\n1m x\n", "1:00 2:00\n3:00 4:00\n",
                                 "0m1.0s 0m2.0s\n0m1.0s 0m2.0s\n0m1.0s 0m2.0s\n"])
def test_cpu_minutes_garbled(bad):
    with pytest.raises(ValueError):
        ci_times.cpu_minutes(bad)


def test_cpu_cli(tmp_path):
    f = tmp_path / "times.txt"
    f.write_text("0m0.000s 0m0.000s\n100m0.000s 20m30.000s\n")
    out = subprocess.run([sys.executable, str(Path(__file__).resolve().parents[1] / ".ci" / "ci_times.py"), "--cpu", str(f)],
                         capture_output=True, text=True, check=True).stdout
    assert "120.5 minutes" in out
