"""Histograms of the model's post-trim offset over its 2000 draws (make model-hist, outside CI).

  python3 doc/gen/model_hist.py RUNS OUTDIR [--cal CAL_RUNS] [--doc PNG] [--label TEXT]

RUNS: the spec folder of a model_blocks run (signoff sim ... model_blocks), holding CORNER/ with
the bench's model_params.json and model_residues_mv.txt (written by model/model_bench.py).
Writes OUTDIR/offset_trim_CORNER.png for each corner found, and prints each corner's statistics.
--cal: the spec folder of a cal run with mismatch samples (signoff run, or signoff sim ... cal
--samples 8): its tt runs' vos_before_mv and vos_after_mv (the transistor samples) are drawn over
the model's draws in the --doc figure (offset before and after trim at tt), which names both;
--label: a line under the --doc figure's title that names the runs (for example the CI run's
commit). RUNS may also be the spec folder of the model bench, which writes the same files.
Fails when a corner's files are missing or garbled.
"""

import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "model"))
import weld_zero_model as wzm  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_residues(path):
    vals = []
    with open(path) as f:
        for ln in f:
            if ln.startswith("#") or not ln.strip():
                continue
            if not re.fullmatch(NUM, ln.strip()):
                raise ValueError(f"{path}: garbled line {ln.strip()!r}")
            vals.append(float(ln))
    if len(vals) < 2:
        raise ValueError(f"{path}: fewer than two draws")
    return np.array(vals)


def read_cal_samples(folder, corner="tt"):
    """vos_before_mv and vos_after_mv of each run under folder/cal/CORNER* (nominal and samples)."""
    before, after = [], []
    for log in sorted(glob.glob(os.path.join(folder, "cal", corner + "*", "run.log"))):
        got = {}
        with open(log) as f:
            for ln in f:
                m = re.match(r"^(vos_before_mv|vos_after_mv) = (\S+)\s*$", ln)
                if m:
                    if not re.fullmatch(NUM, m.group(2)):
                        raise ValueError(f"{log}: garbled {ln.strip()!r}")
                    got[m.group(1)] = float(m.group(2))
        if len(got) != 2:
            raise ValueError(f"{log}: missing vos_before_mv or vos_after_mv")
        before.append(got["vos_before_mv"])
        after.append(got["vos_after_mv"])
    if not after:
        raise ValueError(f"no cal runs under {folder}/cal/{corner}*")
    return np.array(before), np.array(after)


def main(argv):
    args = argv[1:]
    cal = doc = None
    label = ""
    if "--label" in args:
        i = args.index("--label")
        label = args[i + 1]
        del args[i:i + 2]
    if "--cal" in args:
        i = args.index("--cal")
        cal = args[i + 1]
        del args[i:i + 2]
    if "--doc" in args:
        i = args.index("--doc")
        doc = args[i + 1]
        del args[i:i + 2]
    if len(args) != 2:
        print(__doc__)
        return 2
    runs, outdir = args
    os.makedirs(outdir, exist_ok=True)
    found = {}
    for c in CORNERS:
        d = os.path.join(runs, c)
        if not os.path.isdir(d):
            continue
        p = wzm.load_params(os.path.join(d, "model_params.json"))
        r = read_residues(os.path.join(d, "model_residues_mv.txt"))
        found[c] = (p, r)
        fig, ax = plt.subplots(figsize=(5, 3.2))
        ax.hist(r, bins=60, color="tab:blue")
        ax.axvline(0.6, color="k", ls="--", lw=0.8)
        ax.axvline(-0.6, color="k", ls="--", lw=0.8)
        ax.set_xlabel("post-trim offset (mV)")
        ax.set_ylabel("draws")
        ax.set_title(f"model, {c}: {len(r)} draws, yield {wzm.yield_pct(r):.1f} %, "
                     f"|mean|+3sigma {wzm.offset_3sigma(r):.3f} mV", fontsize=8)
        fig.tight_layout()
        fig.savefig(os.path.join(outdir, f"offset_trim_{c}.png"), dpi=80)
        plt.close(fig)
        print(f"{c}: {len(r)} draws, mean {np.mean(r):+.4f} mV, sigma {np.std(r, ddof=1):.4f} mV, "
              f"|max| {np.max(np.abs(r)):.4f} mV, yield {wzm.yield_pct(r):.2f} %, "
              f"offset_3sigma {wzm.offset_3sigma(r):.4f} mV")
    if not found:
        raise ValueError(f"no corner folders with model files under {runs}")
    if doc:
        if "tt" not in found or cal is None:
            raise ValueError("--doc needs the tt corner and --cal")
        p, r = found["tt"]
        before_t, after_t = read_cal_samples(cal)
        rng = np.random.default_rng(2000)
        before_m = p["vos_mv"] + p["vos_sigma_mv"] * rng.standard_normal(len(r))
        fig, axs = plt.subplots(1, 2, figsize=(7, 2.8))
        axs[0].hist(before_m, bins=50, color="tab:gray", label=f"model, {len(r)} draws")
        axs[1].hist(r, bins=50, color="tab:blue", label=f"model, {len(r)} draws")
        for ax, t in ((axs[0], before_t), (axs[1], after_t)):
            for x in t:
                ax.axvline(x, color="tab:red", lw=0.8)
            ax.plot([], [], color="tab:red", label=f"transistors, {len(t)} runs")
            ax.legend(fontsize=6)
            ax.set_ylabel("draws")
        axs[0].set_xlabel("offset before trim (mV)")
        axs[1].set_xlabel("offset after trim (mV)")
        fig.suptitle("weld-zero at tt: model (block runs) and whole circuit (extracted core); "
                     "doc/gen/model_hist.py" + (f"\n{label}" if label else ""), fontsize=7)
        fig.tight_layout()
        fig.savefig(doc, dpi=70)
        plt.close(fig)
        print(f"wrote {doc}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ValueError, OSError, wzm.ModelError) as e:
        print(f"model_hist: {e}", file=sys.stderr)
        sys.exit(1)
