"""Tests of doc/gen/dac_linearity.py on run folders made here (the files the trim and dac benches
write with wrdata)."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "gen"))
import dac_linearity  # noqa: E402


def put(folder, corner, trim_levels=None, dac_levels=None):
    if trim_levels is not None:
        path = folder / "spec" / "trim" / corner
        path.mkdir(parents=True)
        lines = [" code            trim_v          vd_v           "]
        for n, t in enumerate(trim_levels):
            lines.append(f" {n:.8e} {t:.8e} {(2 * n - 63) * 5e-3:.8e}")
        (path / "trim_curve.txt").write_text("\n".join(lines) + "\n")
    if dac_levels is not None:
        path = folder / "spec" / "dac" / corner
        path.mkdir(parents=True)
        lines = [" code            vd_v            refb_v          reft_v         "]
        for n, v in enumerate(dac_levels):
            lines.append(f" {n:.8e} {v:.8e} {1.2425:.8e} {1.5575:.8e}")
        (path / "dac_levels.txt").write_text("\n".join(lines) + "\n")


def line(lsb, offset=0.0):
    return offset + lsb * np.arange(64)


def run(tmp_path, corners):
    prefix = tmp_path / "lin"
    code = dac_linearity.main([str(tmp_path), ",".join(corners), str(prefix)])
    return code, (tmp_path / "lin.rst").read_text(), (tmp_path / "lin.csv").read_text()


def test_known_levels(tmp_path):
    trim = line(0.45e-3, -14e-3)
    trim[40] += 0.25 * 0.45e-3
    put(tmp_path, "tt", trim, line(10e-3, -0.315))
    code, table, csv = run(tmp_path, ["tt"])
    assert code == 0
    row = [r for r in table.splitlines() if r.startswith("tt") and " trim " in r][0].split()
    assert row[2] == "0.4500"                 # LSB in mV, not 0.9 or 0.225
    assert row[3] == "0.25000"                 # max |INL|
    assert row[4] == "-0.25000" and row[5] == "+0.25000"   # DNL out of and into code 40
    assert "tt,trim,40," in csv and "0.250000" in csv.split("tt,trim,40,")[1].split("\n")[0]


def test_worst_corner_both_orders(tmp_path):
    small = line(0.45e-3)
    small[10] += 0.1 * 0.45e-3
    large = line(0.45e-3)
    large[10] -= 0.3 * 0.45e-3
    put(tmp_path / "a", "tt", small, line(1e-2))
    put(tmp_path / "a", "ff_hot", large, line(1e-2))
    put(tmp_path / "b", "tt", large, line(1e-2))
    put(tmp_path / "b", "ff_hot", small, line(1e-2))
    _, table_a, _ = run(tmp_path / "a", ["tt", "ff_hot"])
    _, table_b, _ = run(tmp_path / "b", ["tt", "ff_hot"])
    assert "trim: worst |INL| 0.30000 LSB at ff_hot" in table_a
    assert "trim: worst |INL| 0.30000 LSB at tt" in table_b
    assert "DNL from -0.30000 LSB at ff_hot to +0.30000 LSB at ff_hot" in table_a
    assert "DNL from -0.30000 LSB at tt to +0.30000 LSB at tt" in table_b


def test_missing_corner_is_a_miss(tmp_path):
    put(tmp_path, "tt", line(0.45e-3), line(1e-2))
    code, table, _ = run(tmp_path, ["tt", "ss_cold"])
    assert code == 1
    assert "no run" in table and "MISSED" in table


def test_garbled_file_is_a_miss(tmp_path):
    put(tmp_path, "tt", line(0.45e-3), line(1e-2))
    path = tmp_path / "spec" / "dac" / "tt" / "dac_levels.txt"
    path.write_text(path.read_text().replace("1.2425", "1.24x5", 1))
    code, table, _ = run(tmp_path, ["tt"])
    assert code == 1 and "no run" in table


def test_short_file_is_a_miss(tmp_path):
    put(tmp_path, "tt", line(0.45e-3)[:63], line(1e-2))
    code, table, _ = run(tmp_path, ["tt"])
    assert code == 1 and "63 levels" in table


def test_falling_or_non_monotonic_is_a_miss(tmp_path):
    put(tmp_path / "fall", "tt", -line(0.45e-3), line(1e-2))
    code, table, _ = run(tmp_path / "fall", ["tt"])
    assert code == 1 and "MISSED" in table
    bumpy = line(0.45e-3)
    bumpy[30] -= 1.2 * 0.45e-3
    put(tmp_path / "bump", "tt", line(0.45e-3), bumpy)
    code, table, _ = run(tmp_path / "bump", ["tt"])
    assert code == 1 and "MISSED" in table


def test_no_corner_fails(tmp_path):
    assert dac_linearity.main([str(tmp_path), "", str(tmp_path / "lin")]) == 1
