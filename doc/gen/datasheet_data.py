"""Reading code for the datasheet and the DAC's linearity: the benches' wrdata files, the THD
spectrum of the thd bench's record, the endpoint-fit INL and DNL of 64 levels, and worst-of picks.

Every reader fails (ValueError or OSError) on a missing, empty or garbled file: a figure that
cannot be read is never a zero.
"""
import math
from pathlib import Path

import numpy as np


def read_named(path, names):
    """A wrdata file written with wr_singlescale and wr_vecnames, as a dict of arrays.

    The first line names the columns (the scale first); `names` are the vectors expected after
    the scale, in order. Fails on a missing file, a header that differs, a line with another
    number of columns, a word that is not a number, or no data.
    """
    path = Path(path)
    with open(path) as stream:
        lines = stream.read().splitlines()
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    header = lines[0].split()
    if header[1:] != list(names):
        raise ValueError(f"{path}: columns {header}, expected a scale and {list(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    result = {header[0]: data[:, 0]}
    for index, name in enumerate(names):
        result[name] = data[:, index + 1]
    return result


def spectrum(time, signal, f0, periods):
    """Amplitude spectrum of a coherent record: whole periods of f0, uniformly sampled.

    `time` and `signal` hold the record with its closing point (the first of the next period),
    which is dropped, as the thd bench's own DFT drops it. Rectangular window: the record holds
    exactly `periods` periods, so the fundamental and its harmonics fall on bins. Returns
    (frequencies in Hz, amplitudes in V), amplitude of a sine of amplitude A being A.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) != len(signal) or len(time) < 8 * periods:
        raise ValueError("record too short or columns of unequal length")
    time, signal = time[:-1], signal[:-1]
    count = len(signal)
    step = np.diff(time)
    dt = (time[-1] - time[0]) / (count - 1)
    if np.max(np.abs(step - dt)) > 1e-6 * dt:
        raise ValueError("record not uniformly sampled")
    length = count * dt
    if abs(length * f0 - periods) > 1e-6 * periods:
        raise ValueError(f"record of {length * f0:.6f} periods, expected {periods}")
    amplitude = np.abs(np.fft.rfft(signal)) * 2 / count
    amplitude[0] /= 2
    frequency = np.arange(len(amplitude)) / length
    return frequency, amplitude


def thd_db(frequency, amplitude, f0, harmonics=range(2, 10)):
    """THD in dB from a spectrum of spectrum(): harmonics (default 2..9, as the bench) over the
    fundamental, each read at its own bin."""
    bin_width = frequency[1] - frequency[0]

    def at(f):
        index = int(round(f / bin_width))
        if index >= len(amplitude) or abs(frequency[index] - f) > 1e-6 * f:
            raise ValueError(f"no bin at {f} Hz")
        return amplitude[index]

    fundamental = at(f0)
    if fundamental <= 0:
        raise ValueError("no fundamental")
    power = sum(at(k * f0) ** 2 for k in harmonics)
    return 10 * math.log10(power / fundamental ** 2)


def inl_dnl(levels):
    """Endpoint-fit INL and DNL, in LSB, of a DAC's levels (code 0 first).

    LSB = (level[last] - level[0]) / (count - 1), signed: a transfer that falls with the code has a
    negative LSB, and then INL and DNL are taken against that falling line (the sign is for the
    caller to judge; D2 wants a rising one). INL(n) = (level[n] - level[0]) / LSB - n;
    DNL(n) = (level[n + 1] - level[n]) / LSB - 1 for n = 0 .. count - 2. A flat transfer fails.
    Returns (lsb, inl array, dnl array).
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 3 or not np.all(np.isfinite(levels)):
        raise ValueError("levels: need at least 3 finite values")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb == 0:
        raise ValueError("levels: flat transfer, no LSB")
    codes = np.arange(len(levels))
    inl = (levels - levels[0]) / lsb - codes
    dnl = np.diff(levels) / lsb - 1
    return lsb, inl, dnl


def worst(pairs):
    """The (where, value) pair of largest |value| from (where, value) pairs; fails on none."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no values")
    for where, value in pairs:
        if not math.isfinite(value):
            raise ValueError(f"{where}: value {value} is not finite")
    return max(pairs, key=lambda pair: abs(pair[1]))


def least_greatest(values):
    """(least, greatest) of finite values; fails on none or a value that is not finite."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise ValueError(f"values {values}: none, or not finite")
    return min(values), max(values)
