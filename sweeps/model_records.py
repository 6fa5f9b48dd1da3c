#!/usr/bin/env python3
"""Model records too long for CI: gain over the band and the cell's output error against input level."""

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import kutbeam_model as model  # noqa: E402

FREQUENCIES = np.arange(4.5e6, 7.51e6, 0.5e6)
SWING = np.linspace(-0.065, 0.065, 5)
COMMON = np.linspace(-0.1, 0.1, 5)


def parameters(out):
    found = {}
    for path in sorted((Path(out) / "spec" / "model").glob("*/model.json")):
        found[path.parent.name] = json.loads(path.read_text())["parameters"]
    if not found:
        raise SystemExit(f"model_records.py: no model.json under {out}/spec/model; run the model bench first")
    order = [corner for corner in ("tt", "ss_cold", "ff_hot") if corner in found]
    return {corner: found[corner] for corner in order + sorted(set(found) - set(order))}


def output_error(values, signal, common):
    """Differential output error of one cell, written and read, against the sampled input: the P
    side at common + signal, the N side at common. Levels are offsets from the LNA's output."""
    error = 0.0
    for side, offset in (("p", common + signal), ("n", common)):
        loss = values[f"read_loss_{side}"]
        level = values[f"input_level_{side}"] + offset
        held = level + values[f"write_offset_{side}"] + values[f"write_slope_{side}"] * offset
        bus = loss * held + (1 - loss) * values[f"bus_level_{side}"] + values[f"read_kick_{side}"]
        error += bus if side == "p" else -bus
    return error - values["read_loss_p"] * signal


def table(title, heading, labels, cells, corners):
    print(f"{title}\n| {heading} | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for label, row in zip(labels, cells):
        print(f"| {label} | " + " | ".join(row) + " |")
    print()


def main(argv):
    if len(argv) != 2:
        print("usage: model_records.py OUT (the --out folder of a signoff sim run of the model bench)")
        return 2
    corners = parameters(argv[1])

    table("Channel gain over the band, dB (the model holds no hold-time term, so it is the same at every code)",
          "MHz", [f"{frequency / 1e6:.1f}" for frequency in FREQUENCIES],
          [[f"{float(model.gain_db(values, frequency)):.2f}" for values in corners.values()] for frequency in FREQUENCIES],
          corners)
    table("Cell output error against the signal on OUTP, mV (after the read loss is taken out)",
          "signal mV", [f"{signal * 1e3:+.0f}" for signal in SWING],
          [[f"{output_error(values, signal, 0.0) * 1e3:.3f}" for values in corners.values()] for signal in SWING],
          corners)
    table("Pedestal against the LNA's output common level, mV",
          "common mV", [f"{common * 1e3:+.0f}" for common in COMMON],
          [[f"{output_error(values, 0.0, common) * 1e3:.3f}" for values in corners.values()] for common in COMMON],
          corners)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
