"""Tests of doc/gen/datasheet_data.py: the wrdata reader, the THD spectrum, INL/DNL and worst-of."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "gen"))
import datasheet_data as dd  # noqa: E402


def write(tmp_path, text, name="curve.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ---- wrdata with wr_singlescale and wr_vecnames ----

def test_read_named_columns(tmp_path):
    path = write(tmp_path, " code  trim_v  vd_v \n 0 -1.5e-3 -0.3\n 1 2.5e-3 0.3\n")
    data = dd.read_named(path, ["trim_v", "vd_v"])
    assert list(data["code"]) == [0, 1]
    assert list(data["trim_v"]) == [-1.5e-3, 2.5e-3]
    assert list(data["vd_v"]) == [-0.3, 0.3]


def test_read_named_columns_in_other_order_fail(tmp_path):
    path = write(tmp_path, " code  vd_v  trim_v \n 0 -0.3 -1.5e-3\n")
    with pytest.raises(ValueError):
        dd.read_named(path, ["trim_v", "vd_v"])


@pytest.mark.parametrize("text", [
    "",                                          # empty
    " code trim_v\n",                            # header only
    " code trim_v\n 0 1e-3\n 1 nan?\n",          # garbled word
    " code trim_v\n 0 1e-3 5\n",                 # a column too many
    " code trim_v\n 0\n",                        # a column short
    " code trim_v\n 0 nan\n",                    # not finite
    " 0 1e-3\n 1 2e-3\n",                        # no header line
])
def test_read_named_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        dd.read_named(write(tmp_path, text), ["trim_v"])


def test_read_named_missing(tmp_path):
    with pytest.raises(OSError):
        dd.read_named(tmp_path / "nothing.txt", ["trim_v"])


# ---- spectrum and THD ----

def record(f0=1e3, periods=4, per_period=2000, harmonics=None, amplitude=1.0, offset=1.4,
           phase=0.3):
    """A coherent record with its closing point, as the thd bench writes it."""
    count = periods * per_period
    t = 2e-3 + np.arange(count + 1) / (f0 * per_period)
    v = offset + amplitude * np.sin(2 * np.pi * f0 * t + phase)
    for k, a in (harmonics or {}).items():
        v += a * np.sin(2 * np.pi * k * f0 * t + 0.7 * k)
    return t, v


def test_spectrum_amplitudes():
    t, v = record(amplitude=0.9, harmonics={2: 1e-5, 3: 2e-6})
    f, a = dd.spectrum(t, v, 1e3, 4)
    assert f[1] == pytest.approx(250.0)
    assert a[0] == pytest.approx(1.4, rel=1e-9)          # mean
    assert a[4] == pytest.approx(0.9, rel=1e-9)          # 1 kHz, the sine's amplitude
    assert a[8] == pytest.approx(1e-5, rel=1e-6)         # 2 kHz
    assert a[12] == pytest.approx(2e-6, rel=1e-6)        # 3 kHz, not swapped with 2 kHz


def test_thd_known_answer():
    # -100 dB second and -110 dB third: 10 log10(1e-10 + 1e-11) = -99.586 dB
    t, v = record(harmonics={2: 1e-5, 3: 10 ** (-110 / 20)})
    f, a = dd.spectrum(t, v, 1e3, 4)
    assert dd.thd_db(f, a, 1e3) == pytest.approx(10 * math.log10(1.1e-10), abs=0.01)


def test_thd_scales_with_harmonic():
    # twice the harmonic is 6.02 dB more
    t1, v1 = record(harmonics={5: 1e-5})
    t2, v2 = record(harmonics={5: 2e-5})
    thd1 = dd.thd_db(*dd.spectrum(t1, v1, 1e3, 4), 1e3)
    thd2 = dd.thd_db(*dd.spectrum(t2, v2, 1e3, 4), 1e3)
    assert thd1 == pytest.approx(-100.0, abs=0.01)
    assert thd2 - thd1 == pytest.approx(20 * math.log10(2), abs=0.01)


def test_thd_leaves_out_tenth_harmonic():
    t, v = record(harmonics={2: 1e-6, 10: 1e-3})
    assert dd.thd_db(*dd.spectrum(t, v, 1e3, 4), 1e3) == pytest.approx(-120.0, abs=0.01)


def test_spectrum_not_coherent_fails():
    t, v = record()
    with pytest.raises(ValueError):
        dd.spectrum(t[:-700], v[:-700], 1e3, 4)


def test_spectrum_uneven_steps_fail():
    t, v = record()
    t = t.copy()
    t[100] += 1e-7
    with pytest.raises(ValueError):
        dd.spectrum(t, v, 1e3, 4)


def test_spectrum_unequal_columns_fail():
    t, v = record()
    with pytest.raises(ValueError):
        dd.spectrum(t, v[:-1], 1e3, 4)


# ---- INL and DNL, endpoint fit ----

def test_inl_dnl_straight_line():
    levels = -14e-3 + 0.45e-3 * np.arange(64)
    lsb, inl, dnl = dd.inl_dnl(levels)
    assert lsb == pytest.approx(0.45e-3)
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9
    assert len(inl) == 64 and len(dnl) == 63


def test_inl_dnl_one_level_high():
    levels = 0.45e-3 * np.arange(64) + 3e-3
    levels[10] += 0.5 * 0.45e-3
    lsb, inl, dnl = dd.inl_dnl(levels)
    assert inl[10] == pytest.approx(0.5)     # sign: a level above the line is positive INL
    assert inl[9] == pytest.approx(0.0, abs=1e-9)
    assert dnl[9] == pytest.approx(0.5)      # the step into code 10 is 1.5 LSB
    assert dnl[10] == pytest.approx(-0.5)    # the step out of it 0.5 LSB


def test_inl_dnl_endpoint_fit_ignores_gain_and_offset():
    # a bow of half an LSB (LSB 2 mV) on an offset line: the endpoints fix the line, so the
    # middle carries the INL, +0.5 LSB at the top of the bow
    n = np.arange(64)
    bow = 1e-3 * n * (63 - n) / 31.5 ** 2
    lsb, inl, _ = dd.inl_dnl(5 + 2e-3 * n + bow)
    assert lsb == pytest.approx(2e-3)
    assert inl[0] == pytest.approx(0.0, abs=1e-9) and inl[63] == pytest.approx(0.0, abs=1e-9)
    assert inl[31] == pytest.approx(0.5 * 31 * 32 / 31.5 ** 2, rel=1e-6)


def test_inl_dnl_falling_transfer_has_negative_lsb():
    levels = -(0.45e-3 * np.arange(64))
    lsb, _, dnl = dd.inl_dnl(levels)
    assert lsb < 0
    assert np.max(np.abs(dnl)) < 1e-9


def test_inl_dnl_missing_code_shows():
    levels = 0.45e-3 * np.arange(64.0)
    levels[20:] += 0.45e-3          # step 19 -> 20 is two LSB of the ideal; the fit shrinks it
    _, _, dnl = dd.inl_dnl(levels)
    assert dnl[19] == pytest.approx(2 * 63 / 64 - 1, rel=1e-9)


@pytest.mark.parametrize("levels", [[1.0, 1.0, 1.0], [1.0, 2.0], [0.0, float("nan"), 1.0]])
def test_inl_dnl_bad_input(levels):
    with pytest.raises(ValueError):
        dd.inl_dnl(levels)


# ---- worst-of ----

def test_worst_both_orders():
    assert dd.worst([("tt", 0.3), ("ss_cold", -0.5)]) == ("ss_cold", -0.5)
    assert dd.worst([("ss_cold", -0.5), ("tt", 0.3)]) == ("ss_cold", -0.5)
    assert dd.worst([("tt", 0.7), ("ss_cold", -0.5)]) == ("tt", 0.7)
    assert dd.worst([("ss_cold", -0.5), ("tt", 0.7)]) == ("tt", 0.7)


def test_least_greatest_both_orders():
    assert dd.least_greatest([3.0, -1.0, 2.0]) == (-1.0, 3.0)
    assert dd.least_greatest([2.0, 3.0, -1.0]) == (-1.0, 3.0)


@pytest.mark.parametrize("pairs", [[], [("tt", float("nan"))]])
def test_worst_bad_input(pairs):
    with pytest.raises(ValueError):
        dd.worst(pairs)


def test_least_greatest_bad_input():
    with pytest.raises(ValueError):
        dd.least_greatest([])
    with pytest.raises(ValueError):
        dd.least_greatest([1.0, float("inf")])
