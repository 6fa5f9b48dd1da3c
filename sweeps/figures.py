#!/usr/bin/env python3
"""Tables of the figures that a signoff sim run printed, for the records in doc/."""

import csv
import math
import os
import re
import sys
import tomllib
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# the locked rows, the channel configuration's own and the group's
LIMITS = [os.path.join(ROOT, *path) for path in (("signoff", "kutbeam.limits.toml"), ("signoff", "kutbeam.toml"),
                                                  ("signoff", "kutbeam_group.toml"), ("sweeps", "group_corners.toml"))]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
RUN = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?(?:_stop_(?P<stop>.+))?$")


def printed(folder):
    """Every 'name = number' line of a run's deck log and measurement log."""
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        for line in open(path, errors="replace"):
            found = FIGURE.match(line.strip())
            if found:
                figures[found.group(1)] = float(found.group(2))
    return figures


def runs(out):
    """{bench: {corner: [figures of each run]}} under OUT/spec."""
    spec = os.path.join(out, "spec")
    if not os.path.isdir(spec):
        raise SystemExit(f"figures.py: {spec} is missing; run the sweep first")
    table = defaultdict(lambda: defaultdict(list))
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        for run in sorted(os.listdir(folder)):
            corner = RUN.match(run).group("corner")
            figures = printed(os.path.join(folder, run))
            if not figures:
                raise SystemExit(f"figures.py: {bench}/{run} printed no figure (a failed run)")
            table[bench][corner].append(figures)
    if not table:
        raise SystemExit(f"figures.py: no runs under {spec}")
    return table


def number(value):
    if math.isnan(value):
        return "nan"
    return f"{value:.4g}"


def grid(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def figure_tables(table):
    for bench, corners in table.items():
        names = sorted({name for runs_ in corners.values() for figures in runs_ for name in figures})
        rows = []
        for corner, figures in corners.items():
            if len(figures) == 1:
                rows.append([corner] + [number(figures[0].get(name, math.nan)) for name in names])
            else:
                spans = []
                for name in names:
                    values = [run[name] for run in figures if name in run]
                    spans.append(f"{number(min(values))}..{number(max(values))}" if values else "nan")
                rows.append([f"{corner} ({len(figures)} samples)"] + spans)
        print(f"{bench}\n\n" + grid(["corner"] + names, rows) + "\n")


def limits():
    return {row["name"]: row for path in LIMITS for row in tomllib.load(open(path, "rb")).get("spec", [])}


def bounds(limit):
    return " to ".join(str(limit[key]) for key in ("min", "max") if key in limit)


def row_values(out, rows):
    """(row, where, value, unit, margin to the limit) of each line of a run's values.csv."""
    path = os.path.join(out, "spec", "values.csv")
    if not os.path.isfile(path):
        return
    for entry in csv.DictReader(open(path)):
        limit = rows[entry["row"]]
        value = float(entry["value"])
        margin = min(limit[key] - value if key == "max" else value - limit[key] for key in ("min", "max") if key in limit)
        yield entry["row"], entry["where"], value, entry["unit"], margin


def margin_table(out, rows):
    table = [[row, where, number(value), bounds(rows[row]), number(margin), unit]
             for row, where, value, unit, margin in row_values(out, rows)]
    if table:
        print("rows\n\n" + grid(["row", "where", "value", "limit", "margin", "unit"], table) + "\n")


def row_matrix(outs, rows):
    """Each row's figure at each corner over all the folders, with the least margin to its limit.

    A row over samples prints two figures (mean less and plus 3 sigma); the one nearer its limit
    is kept. A later folder's figure replaces an earlier one's.
    """
    values = defaultdict(dict)
    for out in outs:
        taken = defaultdict(dict)
        for row, where, value, _, margin in row_values(out, rows):
            corner = where.split(",")[0]
            earlier = taken[row].get(corner)
            if earlier is None or margin < earlier[1]:
                taken[row][corner] = (value, margin)
        for row, corners in taken.items():
            values[row].update(corners)
    if not values:
        return
    names = [name for name in rows if name in values]
    corners = list(dict.fromkeys(corner for name in names for corner in values[name]))
    table = [[corner] + [number(values[name][corner][0]) if corner in values[name] else "" for name in names]
             for corner in corners]
    table.append(["limit"] + [bounds(rows[name]) for name in names])
    table.append(["least margin"] + [number(min(margin for _, margin in values[name].values())) for name in names])
    print("all rows\n\n" + grid(["corner"] + names, table) + "\n")


# The lone channel's gain with channels 1, 3, 7 and 9 muted against its gain with all nine read:
# beyond this the muted channels' cells are missing from the summing bus's load.
MUTED_SHIFT = 0.3


def muted_comparison(tables):
    """The lone channel's gain of beamform_muted less that of beamform, at each corner of either."""
    corners = defaultdict(dict)
    for table in tables:
        for bench in ("beamform", "beamform_muted"):
            for corner, figures in table.get(bench, {}).items():
                gains = [run["single_gain_db"] for run in figures if "single_gain_db" in run]
                if len(gains) != len(figures):
                    raise SystemExit(f"figures.py: {bench} at {corner} printed no single_gain_db")
                corners[corner][bench] = gains[-1]
    rows = []
    for corner, gains in corners.items():
        if len(gains) < 2:
            missing = "beamform" if "beamform" not in gains else "beamform_muted"
            rows.append([corner] + [number(gains[bench]) if bench in gains else "" for bench in ("beamform", "beamform_muted")]
                        + ["", f"no {missing} run"])
            continue
        shift = gains["beamform_muted"] - gains["beamform"]
        rows.append([corner, number(gains["beamform"]), number(gains["beamform_muted"]), number(shift),
                     "held" if abs(shift) <= MUTED_SHIFT else "missed"])
    return rows


def muted_table(tables):
    rows = muted_comparison(tables)
    if rows:
        header = ["corner", "lone gain, nine read", "lone gain, four muted", "difference", f"within {MUTED_SHIFT} dB"]
        print("lone channel's gain with channels 1, 3, 7 and 9 muted (dB)\n\n" + grid(header, rows) + "\n")


def main(outs):
    if not outs:
        print("usage: figures.py OUT [OUT ...] (folders of signoff sim --out)", file=sys.stderr)
        return 2
    rows = limits()
    tables = []
    for out in outs:
        print(f"== {out}\n")
        margin_table(out, rows)
        tables.append(runs(out))
        figure_tables(tables[-1])
    row_matrix(outs, rows)
    muted_table(tables)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
