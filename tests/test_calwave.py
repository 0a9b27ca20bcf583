"""Tests of doc/gen/calwave.py: the code decode and the wrdata reader."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "gen"))
import calwave  # noqa: E402


def lines_for(n, high=1.2):
    """S and K4..K0 as the SAR drives them for code n (S = b5, K_i = b_i XNOR b5)."""
    b = [(n >> i) & 1 for i in range(6)]
    s = b[5] * high
    k = [(1 - (b[i] ^ b[5])) * high for i in (4, 3, 2, 1, 0)]
    return s, k


@pytest.mark.parametrize("n", [0, 1, 31, 32, 33, 38, 63])
def test_decode_known_codes(n):
    s, k = lines_for(n)
    assert int(calwave.code_from_lines(s, k, 0.6)) == n


def test_decode_not_symmetric():
    # 38 and 25 are each other's mirror about the fold: a decode that ignored S or swapped the
    # XNOR would confuse them, in either order
    s, k = lines_for(38)
    assert int(calwave.code_from_lines(s, k, 0.6)) == 38
    s, k = lines_for(25)
    assert int(calwave.code_from_lines(s, k, 0.6)) == 25


def test_decode_arrays_and_threshold():
    s = np.array([1.2, 0.0])
    k = [np.array([1.2, 0.0])] + [np.array([0.0, 1.2])] * 4
    # first sample: S=1, K4=1, K3..0=0 -> b = 110000 = 48; second: S=0, K4=0 -> b4 = 1, K3..0=1 -> 0
    assert list(calwave.code_from_lines(s, k, 0.6)) == [48, 16]
    # at a lower VDDL the same threshold logic holds
    assert list(calwave.code_from_lines(s * 0.9, [x * 0.9 for x in k], 0.54)) == [48, 16]


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_read_wrdata_columns(tmp_path):
    names = ["a", "b"]
    path = write(tmp_path, " 0.0 1.5 -2.0\n 1e-6 1.25 3.0\n")
    wave = calwave.read_wrdata(path, names)
    assert list(wave["time"]) == [0.0, 1e-6]
    assert list(wave["a"]) == [1.5, 1.25]
    assert list(wave["b"]) == [-2.0, 3.0]


def test_read_wrdata_garbled(tmp_path):
    with pytest.raises(ValueError):
        calwave.read_wrdata(write(tmp_path, "0.0 1.5 nan?x\n"), ["a", "b"])
    with pytest.raises(ValueError):
        calwave.read_wrdata(write(tmp_path, "0.0 1.5\n"), ["a", "b"])
    with pytest.raises(ValueError):
        calwave.read_wrdata(write(tmp_path, "0.0 1.5 0.0 2.0\n"), ["a", "b"])
    with pytest.raises(ValueError):
        calwave.read_wrdata(write(tmp_path, "\n"), ["a", "b"])
