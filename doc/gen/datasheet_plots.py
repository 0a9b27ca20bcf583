"""Makes the datasheet's plots (doc/img/*.png, committed; this script is their generator) from the
run folders that it is given. Run by `make datasheet-plots`:

    python3 doc/gen/datasheet_plots.py --curves RUN [--curves-label TEXT]
        --linearity RUN [--linearity-label TEXT] --cal RUN [--cal-label TEXT] [--out doc/img]

  --curves     a `signoff sim --out` folder of signoff/weld_zero.toml with the benches ac, noise
               and thd at tt, ss_cold and ff_hot (thd at VDD 3.0 V: folders CORNER_vdd_3.0)
  --linearity  the folder of `make dac-linearity` (benches trim and dac, the three corners and
               the four crossings of bench/crossings.toml)
  --cal        a folder whose spec/cal/tt/cal_wave.txt is the cal bench's record at tt
               (a `signoff run` or `signoff sim` of signoff/weld_zero.toml)

Every bench in these runs simulates the op-amp core from its drawing's extraction (capacitance
only) and every other block as schematic transistors: the titles say "core extracted". Each title
names the bench, the corners and the run (the label, default the folder). Missing or garbled data
stops the script with an error; no plot is made from part of its data.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calwave  # noqa: E402
import datasheet_data as dd  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CROSSINGS = ["ss_3v6_cold", "ff_3v0_hot", "ss_cold_rbcs", "ff_hot_rwcs"]
SOURCE = "core extracted"
# the thd bench's record (bench/thd.sp): 1 kHz, 0.5 us a point, whole periods (4 from 2 ms up to
# commit 3b3d12b, 2 from 1 ms after it); the count is read off the record's span
THD_F0 = 1e3


def run_file(folder, bench, corner, name):
    path = Path(folder) / "spec" / bench / corner / name
    if not path.is_file():
        raise FileNotFoundError(f"{path}: missing")
    return path


def figure(rows=1, height=3.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(rows, 1, sharex=True, figsize=(6.4, height))
    return plt, fig, axes


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=72)
    plt.close(fig)
    size = Path(path).stat().st_size
    print(f"{path}: {size // 1024} kB")
    if size > 100_000:
        raise ValueError(f"{path}: {size} bytes, over 100 kB")


def plot_ac(folder, label, out):
    plt, fig, (gain, phase) = figure(2, 4.6)
    for corner in CORNERS:
        data = dd.read_named(run_file(folder, "ac", corner, "ac_curve.txt"), ["tdb", "tph"])
        f = data["frequency"]
        gain.semilogx(f, data["tdb"], lw=1, label=corner)
        phase.semilogx(f, data["tph"], lw=1, label=corner)
    gain.axhline(0, color="grey", lw=0.5)
    phase.axhline(-180 + 55, color="grey", lw=0.5, ls="--")
    phase.text(1.5, -180 + 58, "-125 deg: 55 deg margin", fontsize=7, color="grey")
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7)
    gain.grid(True, which="major", lw=0.3)
    phase.grid(True, which="major", lw=0.3)
    gain.set_title(f"open-loop gain and phase, ac bench, {SOURCE}; run {label}", fontsize=8)
    save(plt, fig, out / "ac_openloop.png")


def plot_noise(folder, label, out):
    plt, fig, axis = figure(1, 3.0)
    for corner in CORNERS:
        data = dd.read_named(run_file(folder, "noise", corner, "noise_curve.txt"),
                             ["inoise_spectrum", "onoise_spectrum"])
        axis.loglog(data["frequency"], data["inoise_spectrum"] * 1e9, lw=1, label=corner)
    axis.axvline(1e4, color="grey", lw=0.5, ls="--")
    axis.axhline(25, color="grey", lw=0.5, ls="--")
    axis.text(1.1e4, 27, "25 nV/rtHz at 10 kHz (row noise)", fontsize=7, color="grey")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.legend(fontsize=7)
    axis.grid(True, which="major", lw=0.3)
    axis.set_title(f"input-referred noise density (.noise), noise bench, {SOURCE}; run {label}",
                   fontsize=8)
    save(plt, fig, out / "noise_density.png")


def thd_of(folder, corner):
    """(frequencies, dB relative to the fundamental, THD dB, periods, points) of one thd run."""
    data = dd.read_named(run_file(folder, "thd", corner, "thd_wave.txt"), ["v(out)", "v(vsig)"])
    time = np.asarray(data["time"], dtype=float)
    periods = int(round((time[-1] - time[0]) * THD_F0))
    f, a = dd.spectrum(time, data["v(out)"], THD_F0, periods)
    thd = dd.thd_db(f, a, THD_F0)
    fundamental = a[int(round(THD_F0 / (f[1] - f[0])))]
    with np.errstate(divide="ignore"):
        rel = 20 * np.log10(np.maximum(a, 1e-300) / fundamental)
    return f, rel, thd, periods, len(time) - 1


def plot_thd(folder, label, out):
    plt, fig, axis = figure(1, 3.2)
    for corner in CORNERS:
        f, rel, thd, periods, points = thd_of(folder, corner + "_vdd_3.0")
        keep = (f > 0) & (f <= 20e3)
        axis.plot(f[keep] / 1e3, np.maximum(rel[keep], -180), lw=0.8, marker=".", ms=2,
                  label=f"{corner}, 3.0 V: THD {thd:.1f} dB")
    axis.axhline(-80, color="grey", lw=0.5, ls="--")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("OUT relative to 1 kHz (dB)")
    axis.set_ylim(-180, 10)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(True, lw=0.3)
    axis.set_title(f"THD spectrum, thd bench (gain -2, 2 Vpp, 1 kHz): {periods} periods, {points} "
                   f"points, rectangular window;\n{SOURCE}; run {label}", fontsize=8)
    save(plt, fig, out / "thd_spectrum.png")


def plot_trim(folder, label, out):
    plt, fig, (transfer, inl) = figure(2, 5.0)
    for corner in CORNERS + CROSSINGS:
        data = dd.read_named(run_file(folder, "trim", corner, "trim_curve.txt"),
                             ["trim_v", "vd_v"])
        levels = data["trim_v"]
        if len(levels) != 64:
            raise ValueError(f"trim {corner}: {len(levels)} levels, expected 64")
        _, inl_lsb, _ = dd.inl_dnl(levels)
        style = "-" if corner in CORNERS else "--"
        transfer.plot(data["code"], levels * 1e3, style, lw=1, label=corner)
        inl.plot(data["code"], inl_lsb, style, lw=1, marker=".", ms=2, label=corner)
    transfer.set_ylabel("input-referred trim (mV)")
    transfer.legend(fontsize=6, ncol=2)
    transfer.grid(True, lw=0.3)
    inl.set_ylabel("INL, endpoint fit (LSB)")
    inl.set_xlabel("code")
    inl.grid(True, lw=0.3)
    transfer.set_title(f"trim transfer over 64 codes, trim bench (follower, CAL = 0), {SOURCE};\n"
                       f"corners and crossings; run {label}", fontsize=8)
    save(plt, fig, out / "trim_transfer.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--curves", required=True)
    parser.add_argument("--curves-label")
    parser.add_argument("--linearity", required=True)
    parser.add_argument("--linearity-label")
    parser.add_argument("--cal", required=True)
    parser.add_argument("--cal-label")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_ac(args.curves, args.curves_label or args.curves, out)
    plot_noise(args.curves, args.curves_label or args.curves, out)
    plot_thd(args.curves, args.curves_label or args.curves, out)
    plot_trim(args.linearity, args.linearity_label or args.linearity, out)
    wave = run_file(args.cal, "cal", "tt", "cal_wave.txt")
    calwave.main([str(wave), str(out / "cal_tt.png"), "--title",
                  "power-up calibration, cal bench, tt, 3.3 V, 27 C, blocks schematic, "
                  f"{SOURCE};\nrun {args.cal_label or args.cal}"])
    size = (out / "cal_tt.png").stat().st_size
    if size > 100_000:
        raise ValueError(f"cal_tt.png: {size} bytes, over 100 kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
