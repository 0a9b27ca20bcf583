"""Reads the cal bench's waveforms (ngspice wrdata) and plots the power-up calibration.

    python3 doc/gen/calwave.py RUN_FOLDER/cal_wave.txt doc/img/cal_tt.png [--vddl 1.2]

The file holds one time column and then one column a vector, in the order that bench/cal.sp
writes them (wrdata with wr_singlescale). The trim code is decoded from the SAR's lines as the FARS-DAC sees
them: S = b5, K_i = b_i XNOR b5, so b_i = 1 exactly when K_i equals S.
"""
import argparse
import sys

import numpy as np

COLUMNS = ["out", "vcm", "done", "rst_n", "cmp", "cal", "s", "k4", "k3", "k2", "k1", "k0"]


def read_wrdata(path, names=COLUMNS):
    """The vectors of a wrdata file as a dict of arrays, with 'time'. Fails on a garbled file."""
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
            if len(values) != 1 + len(names):
                raise ValueError(f"{path}:{number}: {len(values)} columns, expected {1 + len(names)}")
            rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    result = {"time": data[:, 0]}
    for index, name in enumerate(names):
        result[name] = data[:, index + 1]
    return result


def code_from_lines(s, k, threshold):
    """The code n = b[5:0] from the lines S and K[4:0] (k[0] is K4 ... k[4] is K0).

    s and each k are arrays of voltages (or numbers); a line is 1 above threshold.
    """
    b5 = np.asarray(s) > threshold
    code = 32 * b5.astype(int)
    for weight, line in zip((16, 8, 4, 2, 1), k):
        code = code + weight * ((np.asarray(line) > threshold) == b5).astype(int)
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("wave")
    parser.add_argument("png")
    parser.add_argument("--vddl", type=float, default=1.2)
    parser.add_argument("--title", default="power-up calibration, tt, 3.3 V, 27 C (blocks schematic, op-amp core extracted)")
    args = parser.parse_args(argv)
    wave = read_wrdata(args.wave)
    half = args.vddl / 2
    code = code_from_lines(wave["s"], [wave[name] for name in ("k4", "k3", "k2", "k1", "k0")], half)
    t = wave["time"] * 1e6

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 6.5))
    axes[0].plot(t, (wave["out"] - wave["vcm"]) * 1e3, lw=0.8)
    axes[0].set_ylabel("OUT - VCM (mV)")
    axes[0].set_ylim(-300, 300)
    axes[1].step(t, code, where="post", lw=0.8)
    axes[1].set_ylabel("code")
    axes[1].set_ylim(-2, 65)
    axes[2].plot(t, wave["cmp"], lw=0.6, label="CMP")
    axes[2].plot(t, wave["cal"] + 1.5 * args.vddl, lw=0.8, label="CAL (offset)")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper right", fontsize=7)
    axes[3].plot(t, wave["rst_n"], lw=0.8, label="RST_N")
    axes[3].plot(t, wave["done"] + 1.5 * args.vddl, lw=0.8, label="DONE (offset)")
    axes[3].set_ylabel("V")
    axes[3].set_xlabel("time (us)")
    axes[3].legend(loc="upper left", fontsize=7)
    axes[0].set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    final = int(code[-1])
    print(f"final code {final}; plot written to {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
