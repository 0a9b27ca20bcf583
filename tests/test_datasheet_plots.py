"""Tests of doc/gen/datasheet_plots.py's reading: the thd bench's record as wrdata writes it, and
run folders with a file missing or garbled."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "gen"))
import datasheet_plots as dp  # noqa: E402


def thd_run(folder, corner, second=1e-5, third=0.0, garble=False, start=2e-3, points=8000):
    """A thd run folder: `points` points of 0.5 us from `start` with the closing point (the bench
    up to 3b3d12b: 4 periods of 1 kHz from 2 ms; after it 2 periods from 1 ms)."""
    path = folder / "spec" / "thd" / corner
    path.mkdir(parents=True)
    t = start + np.arange(points + 1) * 0.5e-6
    w = 2 * np.pi * 1e3
    out = 1.4 - 1.0 * np.sin(w * t) + second * np.sin(2 * w * t) + third * np.cos(3 * w * t)
    sig = 1.4 + 0.5 * np.sin(w * t)
    lines = [" time              v(out)            v(vsig)          "]
    lines += [f" {a:.10e} {b:.10e} {c:.10e}" for a, b, c in zip(t, out, sig)]
    if garble:
        lines[500] = lines[500].replace("e", "x", 1)
    (path / "thd_wave.txt").write_text("\n".join(lines) + "\n")


def test_thd_of_known_answer(tmp_path):
    thd_run(tmp_path, "tt_vdd_3.0", second=1e-5, third=1e-6)
    f, rel, thd, periods, points = dp.thd_of(tmp_path, "tt_vdd_3.0")
    assert (periods, points) == (4, 8000)
    assert thd == pytest.approx(10 * math.log10(1e-10 + 1e-12), abs=0.01)
    assert rel[4] == pytest.approx(0.0, abs=1e-9)          # 1 kHz is the reference
    assert rel[8] == pytest.approx(-100.0, abs=0.01)       # 2 kHz
    assert rel[12] == pytest.approx(-120.0, abs=0.01)      # 3 kHz


def test_thd_of_two_periods(tmp_path):
    """The bench's record after 3b3d12b: 2 periods from 1 ms; harmonics in the other order."""
    thd_run(tmp_path, "tt_vdd_3.0", second=1e-6, third=1e-5, start=1e-3, points=4000)
    f, rel, thd, periods, points = dp.thd_of(tmp_path, "tt_vdd_3.0")
    assert (periods, points) == (2, 4000)
    assert f[2] == pytest.approx(1e3)
    assert thd == pytest.approx(10 * math.log10(1e-12 + 1e-10), abs=0.01)
    assert rel[2] == pytest.approx(0.0, abs=1e-9)          # 1 kHz
    assert rel[4] == pytest.approx(-120.0, abs=0.01)       # 2 kHz
    assert rel[6] == pytest.approx(-100.0, abs=0.01)       # 3 kHz


def test_thd_of_part_period_fails(tmp_path):
    """A record that is not whole periods (2.5) is not coherent: it must fail, not plot."""
    thd_run(tmp_path, "tt_vdd_3.0", start=1e-3, points=5000)
    with pytest.raises(ValueError):
        dp.thd_of(tmp_path, "tt_vdd_3.0")


def test_thd_of_garbled_and_missing(tmp_path):
    thd_run(tmp_path, "tt_vdd_3.0", garble=True)
    with pytest.raises(ValueError):
        dp.thd_of(tmp_path, "tt_vdd_3.0")
    with pytest.raises(FileNotFoundError):
        dp.thd_of(tmp_path, "ss_cold_vdd_3.0")


def test_plot_ac_fails_on_a_missing_corner(tmp_path):
    for corner in ("tt", "ss_cold"):
        path = tmp_path / "spec" / "ac" / corner
        path.mkdir(parents=True)
        (path / "ac_curve.txt").write_text(" frequency tdb tph\n 1 100 -1\n 10 99 -5\n")
    with pytest.raises(FileNotFoundError):
        dp.plot_ac(tmp_path, "test", tmp_path)
    assert not (tmp_path / "ac_openloop.png").exists()
