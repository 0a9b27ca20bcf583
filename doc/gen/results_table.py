"""Writes the README's table of results from a signoff run's spec/values.csv.

    python3 doc/gen/results_table.py build/signoff/weld_zero/spec/values.csv > build/results.md

For each row of the configuration (locked and own, in their order) it gives the limit and, at
each corner, the worst value over that corner's runs (mismatch samples and conditions
included): the largest for a row with a max, the smallest for a row with a min, the range for a
row with both or neither. A row that the run did not measure reads 'not measured'.
"""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")


def load_rows(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order.

    Paths are the project root's, as signoff reads them: run from the root.
    """
    data = tomllib.loads(Path(config).read_text())
    rows = []
    include = data.get("include")
    if include:
        rows += load_rows(include)
    return rows + data.get("spec", [])


def read_values(path):
    """{(row, corner): [(value, netlist), ...]} from values.csv. Fails on a garbled file."""
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values.csv (columns {reader.fieldnames})")
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: value {line['value']!r} is not a number") from None
            corner = line["where"].split()[0] if line["where"] else ""
            values.setdefault((line["row"], corner), []).append((value, line["netlist"]))
    return values


def worst(row, found):
    """The figure to print for one row at one corner."""
    numbers = [value for value, _ in found]
    if "max" in row and "min" not in row:
        return f"{max(numbers):.4g}"
    if "min" in row and "max" not in row:
        return f"{min(numbers):.4g}"
    low, high = min(numbers), max(numbers)
    return f"{low:.4g}" if low == high else f"{low:.4g} .. {high:.4g}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']}")
    if "max" in row:
        parts.append(f"<= {row['max']}")
    text = " and ".join(parts) or "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def table(rows, values):
    lines = ["| row | limit | unit | " + " | ".join(CORNERS) + " | from |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        cells, sources = [], set()
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            if found:
                cells.append(worst(row, found))
                sources.update(netlist for _, netlist in found)
            elif corner in row.get("corners", CORNERS):
                cells.append("not measured")
            else:
                cells.append("-")
        source = ", ".join(sorted(sources)) or "-"
        lines.append(f"| {row['name']} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    config = argv[1] if len(argv) == 2 else "signoff/weld_zero.toml"
    sys.stdout.write(table(load_rows(config), read_values(argv[0])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
