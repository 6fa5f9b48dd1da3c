#!/usr/bin/env python3
"""The datasheet's table of every row at every corner, from the values.csv of signoff runs."""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOCKED = ("tt", "ss_cold", "ff_hot")

# what each row's figure is computed on
SOURCE = {"model_noise": "model and transistors", "channel_noise": "model", "gate_noise": "model",
          "seq_bench_failures": "RTL", "seq_reset_unknowns": "RTL", "seq_violations": "routed layout",
          "seq_setup_slack": "routed layout", "seq_hold_slack": "routed layout",
          "held_spread": "extracted core", "read_bus": "extracted core", "supply_rejection": "schematic LNA, extracted core as load",
          "read_latch_window": "schematic phase driver, extracted core as load",
          "write_latch_window": "schematic phase driver, extracted core as load",
          "late_select_overlap": "schematic phase driver, extracted core as load",
          "early_select_overlap": "schematic phase driver, extracted core as load",
          "duty_25_wrong_slots": "schematic phase driver, extracted core as load",
          "duty_50_wrong_slots": "schematic phase driver, extracted core as load",
          "duty_75_wrong_slots": "schematic phase driver, extracted core as load",
          "muted_one_shift": "schematic LNA and bias, extracted core",
          "muted_four_shift": "schematic LNA and bias, extracted core",
          "group_muted_ratio": "nine channel cores, extracted core",
          "group_seq_failures": "RTL", "group_seq_unknowns": "RTL", "group_violations": "routed layout",
          "group_setup_slack": "routed layout", "group_hold_slack": "routed layout",
          "group_aligned_gain": "nine channel cores, extracted core", "group_sum_delay": "nine channel cores, extracted core",
          "group_coherent_gain": "nine channel cores, extracted core", "group_active_power": "nine channel cores, extracted core",
          "group_misaligned_gain": "nine channel cores, extracted core", "group_pd_current": "nine channel cores, extracted core",
          "gain_spread": "schematic LNA and bias, extracted core"}


def rows():
    found = {}
    paths = [ROOT / "signoff" / name for name in ("kutbeam.limits.toml", "kutbeam.toml", "delay_core.toml",
                                                  "kutbeam_group.toml")]
    for path in paths + [ROOT / "sweeps" / "group_corners.toml"]:
        for row in tomllib.load(open(path, "rb")).get("spec", []):
            found[row["name"]] = row
    return found


def values(runs):
    """{row: {corner: (value, run)}} from (run label, values.csv) pairs; where a row has two figures
    at a corner (mean less and plus 3 sigma of a mismatch run), the one nearer its limit is kept."""
    table = defaultdict(dict)
    limits = rows()
    for label, path in runs:
        if not Path(path).is_file():
            raise SystemExit(f"datasheet_table.py: {path} is missing")
        for entry in csv.DictReader(open(path)):
            row, corner, value = entry["row"], entry["where"].split(",")[0], float(entry["value"])
            limit = limits[row]
            earlier = table[row].get(corner)
            if earlier is None or margin(limit, value) < margin(limit, earlier[0]):
                table[row][corner] = (value, label)
    return table


def margin(limit, value):
    return min(limit[key] - value if key == "max" else value - limit[key] for key in ("min", "max") if key in limit)


def bounds(limit):
    if "min" in limit and "max" in limit:
        return f"{limit['min']:g} to {limit['max']:g}"
    return f"at most {limit['max']:g}" if "max" in limit else f"at least {limit['min']:g}"


def number(value):
    return f"{value:.4g}"


def main(argv):
    runs = [argument.split("=", 1) for argument in argv[1:]]
    if not runs or any(len(run) != 2 for run in runs):
        print("usage: datasheet_table.py LABEL=VALUES.csv [LABEL=VALUES.csv ...] (spec/values.csv of signoff runs, "
              "each named by the run that made it)", file=sys.stderr)
        return 2
    limits = rows()
    table = values(runs)
    locked = {name: {corner: entry for corner, entry in corners.items() if corner in LOCKED}
              for name, corners in table.items()}
    crossed = {name: {corner: entry for corner, entry in corners.items() if corner not in LOCKED}
               for name, corners in table.items()}
    print(".. list-table::\n   :header-rows: 1\n")
    header = ["row", "limit", "unit", *LOCKED, "crossed corners, least margin", "from", "run"]
    print("\n".join(["   * - " + header[0], *(f"     - {cell}" for cell in header[1:])]))
    for name, limit in limits.items():
        if name not in locked:
            continue
        cells = [name + (" (stretch)" if limit.get("stretch") else ""), bounds(limit), limit.get("unit", "")]
        cells += [number(locked[name][corner][0]) if corner in locked[name] else "" for corner in LOCKED]
        labels = sorted({label for _, label in locked[name].values()})
        if crossed.get(name):
            corner = min(crossed[name], key=lambda where: margin(limit, crossed[name][where][0]))
            cells.append(f"{number(crossed[name][corner][0])} at {corner}")
            labels += sorted({label for _, label in crossed[name].values()} - set(labels))
        else:
            cells.append("not run")
        cells.append(SOURCE.get(name, "extracted core and schematic blocks"))
        cells.append(", ".join(labels))
        print("\n".join(["   * - " + cells[0], *(f"     - {cell}".rstrip() for cell in cells[1:])]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
