#!/usr/bin/env python3
"""The sampled channel noise of each seed of the noise check, pooled, against the model at tt."""

import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import RecordError  # noqa: E402
from sampled_noise import pooled  # noqa: E402

RUN_FIGURES = ("samples", "gain_db", "bus_noise_uvrms", "noise_uvrms", "model_injected_uvrms", "cpu_s_per_us")
MODEL_FIGURES = ("channel_noise_lna_uvrms", "channel_noise_switches_uvrms", "gain_db")


def load(path, names):
    try:
        data = json.loads(path.read_text())
        figures = data["figures"]
        values = {name: float(figures[name]) for name in names}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: unreadable ({error})") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise RecordError(f"{path}: holds nan or inf")
    return data, values


def seeds(out, corner="tt"):
    runs = []
    for path in sorted(Path(out).glob(f"spec/noise_check/{corner}_*/noise_check.json")):
        data, values = load(path, RUN_FIGURES)
        if data.get("scale", 1.0) != 1.0:
            print(f"noise_table.py: {path} left out, its sources run at scale {data['scale']}", file=sys.stderr)
            continue
        runs.append({"seed": int(data["seed"]), **values})
    if not runs:
        raise RecordError(f"no noise_check.json at {corner} with the sources at scale 1 under {out}/spec/noise_check; "
                          "run the noise check first")
    return sorted(runs, key=lambda run: run["seed"])


def model_figures(out, corner="tt"):
    return load(Path(out) / "spec" / "model" / corner / "model.json", MODEL_FIGURES)[1]


def difference_db(measured, modelled):
    return 20 * math.log10(measured / modelled)


def report(runs, model):
    lines = ["| seed | samples | gain, dB | bus, uVrms | at IN, uVrms | CPU-s per us |", "|---|---|---|---|---|---|"]
    for run in runs:
        lines.append(f"| {run['seed']} | {run['samples']:.0f} | {run['gain_db']:.2f} | {run['bus_noise_uvrms']:.1f} "
                     f"| {run['noise_uvrms']:.2f} | {run['cpu_s_per_us']:.0f} |")
    noise, error = pooled(runs)
    injected = sum(run["model_injected_uvrms"] for run in runs) / len(runs)
    spread = "n/a with one seed" if math.isnan(error) else f"{error:.2f} dB"
    lines += [
        "",
        f"pooled LNA folded noise at IN: {noise:.2f} uVrms over {sum(run['samples'] for run in runs):.0f} samples "
        f"(standard error {spread})",
        f"model channel_noise_lna_uvrms: {model['channel_noise_lna_uvrms']:.2f} uVrms, "
        f"difference {difference_db(noise, model['channel_noise_lna_uvrms']):+.2f} dB",
        f"model fold of the injected sources alone: {injected:.2f} uVrms, difference {difference_db(noise, injected):+.2f} dB",
        f"model channel_noise_switches_uvrms: {model['channel_noise_switches_uvrms']:.2f} uVrms, not simulated",
        f"gain at 6 MHz from the tone: {sum(run['gain_db'] for run in runs) / len(runs):.2f} dB, "
        f"model {model['gain_db']:.2f} dB",
    ]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: noise_table.py NOISE_OUT MODEL_OUT (the --out folders of the noise check and the model at tt)",
              file=sys.stderr)
        return 2
    try:
        print(report(seeds(argv[1]), model_figures(argv[2])))
    except RecordError as error:
        print(f"noise_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
