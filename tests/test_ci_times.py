"""scripts/ci_times.py: known answers on run folders made here, both orders, and bad input."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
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
    script = Path(__file__).resolve().parents[1] / "scripts" / "ci_times.py"
    r = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 1 and "no run.sp" in r.stderr


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path, "spec/cal/tt", T0 + 10, T0)
    with pytest.raises(ValueError):
        ci_times.collect(tmp_path)
