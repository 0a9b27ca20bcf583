"""Writes the DAC's full linearity (endpoint-fit INL and DNL of the 64 levels, in LSB) at each
corner from the run folder of `make dac-linearity`.

    python3 doc/gen/dac_linearity.py RUN_FOLDER CORNER[,CORNER...] OUT_PREFIX

RUN_FOLDER is a `signoff sim --out` folder of bench/crossings.toml with the benches trim and dac;
each run wrote trim_curve.txt (t(n), the input-referred trim as the trim pair applies it, code n
from 0 to 63) or dac_levels.txt (Vd(n) = V(OUTP) - V(OUTM) of the DAC alone) into its folder
spec/BENCH/CORNER/. Two readings a corner:

  trim   t(n) in the op-amp as a follower (bench/trim.sp), LSB in mV at the input
  dac    Vd(n) of wz_fars_dac with its up-shifters (bench/dac.sp), LSB in mV between OUTP and OUTM

Writes OUT_PREFIX.rst (the table, reStructuredText), OUT_PREFIX.csv (corner, reading, code, level,
INL, DNL) and prints the table. A corner named but without a readable file is listed as 'no run'
and the script ends with exit 1 after writing what it has; so does a transfer that falls with the
code or a step of DNL <= -1 (not monotonic): those are misses, written down, never skipped.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet_data as dd  # noqa: E402

READINGS = [
    ("trim", "trim_curve.txt", ["trim_v", "vd_v"], "trim_v", "input-referred trim t(n)"),
    ("dac", "dac_levels.txt", ["vd_v", "refb_v", "reft_v"], "vd_v", "DAC output Vd(n)"),
]


def levels_of(folder, bench, file, names, column):
    """The 64 levels of one run, in V; fails on a missing or garbled file or another count."""
    data = dd.read_named(Path(folder) / "spec" / bench / file, names)
    if len(data[column]) != 64:
        raise ValueError(f"{bench}: {len(data[column])} levels, expected 64")
    return data[column]


def analyse(folder, corners):
    """Rows (corner, reading, result) where result is a dict or an error string."""
    rows = []
    for corner in corners:
        for bench, file, names, column, _ in READINGS:
            try:
                levels = levels_of(folder, f"{bench}/{corner}", file, names, column)
                lsb, inl, dnl = dd.inl_dnl(levels)
            except (OSError, ValueError) as error:
                rows.append((corner, bench, f"no run: {error}"))
                continue
            rows.append((corner, bench, {
                "levels": levels, "lsb_mv": lsb * 1e3, "inl": inl, "dnl": dnl,
                "inl_max": float(max(abs(inl))), "dnl_min": float(min(dnl)),
                "dnl_max": float(max(dnl)), "rising": lsb > 0,
                "monotonic": bool(lsb > 0 and min(dnl) > -1),
            }))
    return rows


def table(rows):
    header = ["corner", "reading", "LSB (mV)", "max abs INL (LSB)", "DNL min (LSB)",
              "DNL max (LSB)", "monotonic"]
    body = []
    for corner, bench, result in rows:
        if isinstance(result, str):
            body.append([corner, bench, result, "", "", "", "MISSED"])
            continue
        body.append([corner, bench, f"{result['lsb_mv']:.4f}", f"{result['inl_max']:.5f}",
                     f"{result['dnl_min']:+.5f}", f"{result['dnl_max']:+.5f}",
                     "yes" if result["monotonic"] else "MISSED"])
    widths = [max(len(str(r[i])) for r in [header] + body) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(r, widths)).rstrip() for r in body]
    lines.append(rule)
    return "\n".join(lines)


def summary(rows):
    """Worst |INL|, least and greatest DNL of each reading over the corners, as text lines."""
    lines = []
    for bench in [reading[0] for reading in READINGS]:
        good = [(c, r) for c, b, r in rows if b == bench and not isinstance(r, str)]
        if not good:
            lines.append(f"{bench}: no run read")
            continue
        inl_where, inl = dd.worst((c, r["inl_max"]) for c, r in good)
        low_where, low = min(((c, r["dnl_min"]) for c, r in good), key=lambda p: p[1])
        high_where, high = max(((c, r["dnl_max"]) for c, r in good), key=lambda p: p[1])
        lines.append(f"{bench}: worst |INL| {inl:.5f} LSB at {inl_where}; DNL from "
                     f"{low:+.5f} LSB at {low_where} to {high:+.5f} LSB at {high_where}")
    return lines


def main(argv):
    if len(argv) != 3:
        print(__doc__)
        return 2
    folder, corners, prefix = argv[0], [c for c in argv[1].split(",") if c], argv[2]
    if not corners:
        print("no corner named")
        return 1
    rows = analyse(folder, corners)
    text = table(rows) + "\n\n" + "\n".join(summary(rows)) + "\n"
    Path(prefix + ".rst").write_text(text)
    with open(prefix + ".csv", "w") as out:
        out.write("corner,reading,code,level_v,inl_lsb,dnl_lsb\n")
        for corner, bench, result in rows:
            if isinstance(result, str):
                continue
            for n, level in enumerate(result["levels"]):
                dnl = f"{result['dnl'][n]:.6f}" if n < 63 else ""
                out.write(f"{corner},{bench},{n},{level:.9e},{result['inl'][n]:.6f},{dnl}\n")
    print(text, end="")
    missed = [r for r in rows if isinstance(r[2], str) or not r[2]["monotonic"]]
    if missed:
        print(f"{len(missed)} of {len(rows)} readings missed (no run, falling or not monotonic)")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
