#!/usr/bin/env python3
"""Draws the datasheet's curves into doc/ from signoff sim runs of the benches."""

import argparse
import importlib
import inspect
import json
import os
import resource
import subprocess
import sys
import time
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

CONFIG = "signoff/kutbeam.toml"
LIMITS = os.path.join(ROOT, "signoff", "kutbeam.limits.toml")
CORNERS = ("tt", "ss_cold", "ff_hot")
PEDESTAL_CORNER = "ss_cold"
PEDESTAL_SAMPLES = 30
COLOURS = {"tt": "#222222", "ss_cold": "#1f5fbf", "ff_hot": "#c8372d"}
BAND_COLOUR = "#e8e2c8"
GAIN_FREQUENCY = np.linspace(1e6, 12e6, 221)

# the wake row's mark and settled value, as measure.wake_figures takes them
WAKE_DEFAULTS = inspect.signature(measure.wake_figures).parameters
SETTLE_AFTER = WAKE_DEFAULTS["settle_after"].default
SETTLED_SAMPLES = WAKE_DEFAULTS["settled_samples"].default


class PlotError(Exception):
    pass


# runs

def run_sets(jobs):
    """Folder name and signoff sim arguments of each set of runs."""
    corners = ",".join(CORNERS)
    return {
        "runs": ["codes", "lna_noise", "wake", "channel", "--corner", corners, "-j", str(jobs)],
        "pedestal": ["pedestal", "--corner", PEDESTAL_CORNER, "--samples", str(PEDESTAL_SAMPLES), "-j", str(jobs)],
        "model": ["model", "--corner", corners, "-j", str(jobs)],
    }


def simulate(out, names, jobs):
    sets = run_sets(jobs)
    for name in names:
        folder = os.path.join(out, name)
        command = ["signoff", "sim", CONFIG] + sets[name] + ["--out", folder]
        print("plots.py:", " ".join(command), flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        status = subprocess.run(command, cwd=ROOT).returncode
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        print(f"plots.py: {name} took {time.monotonic() - start:.0f} s, {cpu / 60:.1f} CPU-minutes", flush=True)
        if status != 0:
            raise PlotError(f"signoff sim for {name} exited with {status}")


# reading

def run_folder(out, bench, corner):
    folder = os.path.join(out, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no such run folder")
    return folder


def sample_folders(out, bench, corner, count):
    """Folders of samples 1 to count at one corner, and no others."""
    parent = os.path.join(out, "spec", bench)
    if not os.path.isdir(parent):
        raise PlotError(f"{parent}: no such run folder")
    prefix = f"{corner}_sample_"
    found = sorted(int(name[len(prefix):]) for name in os.listdir(parent)
                   if name.startswith(prefix) and name[len(prefix):].isdigit())
    if found != list(range(1, count + 1)):
        raise PlotError(f"{parent}: samples {found or 'none'} of {corner}, want 1 to {count}")
    return [os.path.join(parent, f"{prefix}{sample}") for sample in found]


def read_model(path):
    """Parameters and figures of one model.json."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise PlotError(f"{path}: want an object with parameters and figures")
    for key in ("parameters", "figures"):
        if not isinstance(data.get(key), dict) or not data[key]:
            raise PlotError(f"{path}: '{key}' is missing or empty")
    return data["parameters"], data["figures"]


def limits():
    with open(LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return {"gain": (rows["gain_6mhz"]["min"], rows["gain_6mhz"]["max"]),
            "pedestal": rows["pedestal"]["max"],
            "wake": rows["wake"]["max"]}


# data of each plot

def delay_data(out):
    folders = {corner: run_folder(out, "codes", corner) for corner in CORNERS}
    return {corner: [measure.BENCHES["codes"](folder)[f"delay_code{code}_ns"] for code in range(8)]
            for corner, folder in folders.items()}


def noise_data(out):
    curves = {}
    for corner in CORNERS:
        folder = run_folder(out, "lna_noise", corner)
        noise = measure.read_record(os.path.join(folder, "noise.txt"), ["onoise_spectrum"])
        ac = measure.read_record(os.path.join(folder, "ac.txt"), ["gain_in", "gain_src"])
        frequency = noise["scale"]
        if frequency[0] < ac["scale"][0] or frequency[-1] > ac["scale"][-1]:
            raise PlotError(f"{folder}: noise record reaches past the ac record")
        density = noise["onoise_spectrum"] / np.interp(frequency, ac["scale"], ac["gain_in"])
        total = measure.noise_figures(noise, ac)["noise_uvrms"]
        curves[corner] = (frequency, density, total)
    return curves


def wake_data(out):
    curves = {}
    for corner in CORNERS:
        folder = run_folder(out, "wake", corner)
        record = measure.read_record(os.path.join(folder, "wake.txt"), measure.WAKE)
        release, times, bus, _ = measure.wake_samples(record)
        keep = times >= release
        settled = float(np.mean(bus[-SETTLED_SAMPLES:]))
        error = measure.wake_figures(record)["error_mv"]
        curves[corner] = (times[keep] - release, bus[keep], settled, error)
    return curves


def pedestal_data(out):
    deviations = []
    spreads = []
    for folder in sample_folders(out, "pedestal", PEDESTAL_CORNER, PEDESTAL_SAMPLES):
        figures = measure.BENCHES["pedestal"](folder)
        cells = np.array([figures[f"pedestal{cell}_mv"] for cell in range(8)])
        deviations.append(cells - cells.mean())
        spreads.append(figures["spread_mv"])
    return np.array(deviations), np.array(spreads)


def gain_data(out, model_out, frequency):
    sys.path.insert(0, os.path.join(ROOT, "model"))
    try:
        model = importlib.import_module("kutbeam_model")
    except ImportError as error:
        raise PlotError(f"model/kutbeam_model.py: {error}") from None
    curves = {}
    for corner in CORNERS:
        parameters, _ = read_model(os.path.join(run_folder(model_out, "model", corner), "model.json"))
        gain = np.asarray(model.gain_db(parameters, frequency), dtype=float)
        if gain.shape != frequency.shape or not np.all(np.isfinite(gain)):
            raise PlotError(f"model gain at {corner}: want {len(frequency)} finite values")
        transistors = measure.BENCHES["channel"](run_folder(out, "channel", corner))["gain_db"]
        curves[corner] = (gain, transistors)
    return curves


# drawing

def new_figure(rows=1, height=4.2, ratios=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 11, "axes.grid": True, "grid.color": "#dddddd",
                            "axes.spines.top": False, "axes.spines.right": False})
    figure, axes = pyplot.subplots(rows, 1, figsize=(8, height), dpi=100, sharex=rows > 1,
                                   gridspec_kw={"height_ratios": ratios} if ratios else None)
    return figure, axes


def save(figure, path, sources):
    figure.tight_layout()
    comment = f"Generated by doc/plots.py from {', '.join(sources)}"
    figure.savefig(path, metadata={"Comment": comment, "Software": None})
    print(f"plots.py: wrote {os.path.relpath(path, ROOT)}")


def draw_delay(delays, out, doc):
    codes = np.arange(8)
    ideal = 40.0 * (codes + 1)
    figure, (top, bottom) = new_figure(2, 5.2, [2, 1])
    top.plot(codes, ideal, color="#999999", linewidth=1, label="ideal, 40(code + 1) ns")
    for number, (corner, values) in enumerate(delays.items()):
        top.plot(codes, values, "o", color=COLOURS[corner], markersize=5, label=corner)
        bottom.plot(codes + (number - 1) * 0.08, np.array(values) - ideal, "o-", color=COLOURS[corner],
                    markersize=5, linewidth=1)
    top.set_ylabel("delay (ns)")
    top.set_ylim(0, 340)
    top.legend(loc="upper left", frameon=False)
    bottom.axhline(0, color="#999999", linewidth=1)
    bottom.set_ylabel("against ideal (ns)")
    bottom.set_xlabel("code (D2..D0)")
    bottom.set_xticks(codes)
    save(figure, os.path.join(doc, "delay_vs_code.png"), [out])


def draw_noise(curves, out, doc):
    figure, axes = new_figure()
    axes.axvspan(*(edge / 1e6 for edge in measure.BAND), color=BAND_COLOUR, linewidth=0)
    for corner, (frequency, density, total) in curves.items():
        axes.plot(frequency / 1e6, density * 1e9, color=COLOURS[corner],
                  label=f"{corner}, {total:.2f} \u00b5Vrms")
    axes.set_xscale("log")
    axes.set_xticks([1, 2, 5, 10, 20], ["1", "2", "5", "10", "20"])
    axes.set_xlim(1, 20)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("input-referred noise (nV/\u221aHz)")
    low, high = (edge / 1e6 for edge in measure.BAND)
    axes.legend(loc="lower left", title=f"integrated over {low:g} to {high:g} MHz", frameon=False)
    save(figure, os.path.join(doc, "lna_noise_density.png"), [out])


def draw_wake(curves, out, doc, limit):
    figure, (top, bottom) = new_figure(2, 5.6, [1, 1])
    for corner, (times, bus, settled, error) in curves.items():
        top.plot(times * 1e6, bus * 1e3, color=COLOURS[corner], linewidth=1.2, label=corner)
        bottom.plot(times * 1e6, (bus - settled) * 1e3, color=COLOURS[corner], linewidth=1.2,
                    label=f"{corner}, {error:.3f} mV")
    for axes in (top, bottom):
        axes.axvline(SETTLE_AFTER * 1e6, color="#777777", linestyle="--", linewidth=1)
    top.text(SETTLE_AFTER * 1e6, 1, f" {SETTLE_AFTER * 1e6:g} \u00b5s", transform=top.get_xaxis_transform(),
             va="top", color="#555555")
    bottom.axhspan(-limit, limit, color=BAND_COLOUR, linewidth=0)
    bottom.text(0.1, limit, f"\u00b1{limit:g} mV", va="bottom", color="#777777")
    bottom.set_ylim(-5 * limit, 5 * limit)
    top.set_ylabel("busp - busn (mV)")
    top.legend(loc="lower right", frameon=False)
    bottom.set_ylabel("from settled value (mV)")
    bottom.set_xlabel("time from PD release (\u00b5s)")
    bottom.set_xlim(0, max(times[-1] for times, _, _, _ in curves.values()) * 1e6)
    bottom.legend(loc="lower right", title=f"largest after {SETTLE_AFTER * 1e6:g} \u00b5s", frameon=False,
                  fontsize=10, title_fontsize=10)
    save(figure, os.path.join(doc, "wake.png"), [out])


def draw_pedestal(deviations, spreads, pedestal_out, doc, limit):
    values = deviations.ravel()
    figure, axes = new_figure()
    reach = max(limit * 1.15, np.max(np.abs(values)))
    axes.hist(values, bins=np.arange(-reach, reach + 0.05, 0.05), color="#1f5fbf")
    axes.set_axisbelow(True)
    for sign in (-1, 1):
        axes.axvline(sign * limit, color="#c8372d", linestyle="--", linewidth=1.2)
    axes.text(limit, 1, f" {limit:g} mV", transform=axes.get_xaxis_transform(), va="top", color="#c8372d")
    axes.set_xlim(-reach, reach)
    axes.set_xlabel("cell pedestal from the eight-cell mean (mV)")
    axes.set_ylabel("cells")
    summary = (f"{PEDESTAL_CORNER}, {len(spreads)} samples of 8 cells\n"
               f"\u03c3 of the cells: {np.std(values, ddof=1):.3f} mV\n"
               f"largest in a sample, mean + 3\u03c3:\n"
               f"{np.mean(spreads):.3f} + 3 \u00d7 {np.std(spreads, ddof=1):.3f} = {row_statistic(spreads):.3f} mV")
    axes.text(0.58, 0.96, summary, transform=axes.transAxes, va="top", fontsize=10, linespacing=1.4)
    save(figure, os.path.join(doc, "pedestal_histogram.png"), [pedestal_out])


def row_statistic(spreads):
    """The pedestal row's 3 sigma, taken above the mean of the samples."""
    return float(np.mean(spreads) + 3 * np.std(spreads, ddof=1))


def draw_gain(frequency, curves, out, model_out, doc, limit):
    figure, axes = new_figure()
    axes.axvspan(*(edge / 1e6 for edge in measure.BAND), color=BAND_COLOUR, linewidth=0)
    for bound in limit:
        axes.axhline(bound, color="#c8372d", linestyle="--", linewidth=1.2)
        axes.text(1.1, bound, f"{bound:g} dB", color="#c8372d", va="bottom")
    for corner, (gain, transistors) in curves.items():
        axes.plot(frequency / 1e6, gain, color=COLOURS[corner], label=f"{corner}, model")
        axes.plot(measure.FREQUENCY / 1e6, transistors, "o", color=COLOURS[corner], markersize=7,
                  markerfacecolor="white", markeredgewidth=1.5)
    axes.plot([], [], "o", color="#555555", markerfacecolor="white", markeredgewidth=1.5,
              label="channel testbench,\n6 MHz, transistors")
    axes.set_xlim(1, 12)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain, IN to sampled output (dB)")
    axes.set_ylim(min(limit[0] - 1.5, axes.get_ylim()[0]), max(limit[1] + 1, axes.get_ylim()[1]))
    axes.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)
    save(figure, os.path.join(doc, "gain_vs_frequency.png"), [out, model_out])


# command line

PLOTS = ("delay", "noise", "wake", "pedestal", "gain")
NEEDS = {"delay": ["runs"], "noise": ["runs"], "wake": ["runs"], "pedestal": ["pedestal"], "gain": ["runs", "model"]}


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--out", default="build/datasheet", help="run folders (default: build/datasheet)")
    parser.add_argument("--doc", default="doc", help="folder for the PNGs (default: doc)")
    parser.add_argument("--no-run", action="store_true", help="draw from the existing run folders")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="cores for signoff sim (default: 3)")
    arguments = parser.parse_args(argv)
    chosen = arguments.plots or list(PLOTS)
    unknown = sorted(set(chosen) - set(PLOTS))
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")
    out = os.path.relpath(os.path.join(ROOT, arguments.out), ROOT)
    doc = os.path.join(ROOT, arguments.doc)
    folders = {name: os.path.join(out, name) for name in ("runs", "pedestal", "model")}

    try:
        if not arguments.no_run:
            needed = [name for name in folders if any(name in NEEDS[plot] for plot in chosen)]
            simulate(out, needed, arguments.jobs)
        os.chdir(ROOT)
        bounds = limits()
        runs, pedestal, model = folders["runs"], folders["pedestal"], folders["model"]

        # every record is read before the first PNG is written
        data = {}
        if "delay" in chosen:
            data["delay"] = delay_data(runs)
        if "noise" in chosen:
            data["noise"] = noise_data(runs)
        if "wake" in chosen:
            data["wake"] = wake_data(runs)
        if "pedestal" in chosen:
            data["pedestal"] = pedestal_data(pedestal)
        if "gain" in chosen:
            data["gain"] = gain_data(runs, model, GAIN_FREQUENCY)

        if "delay" in data:
            draw_delay(data["delay"], runs, doc)
            for corner, values in data["delay"].items():
                print(f"  delay {corner}: " + " ".join(f"{value:.2f}" for value in values) + " ns")
        if "noise" in data:
            draw_noise(data["noise"], runs, doc)
            for corner, (frequency, density, total) in data["noise"].items():
                at_centre = np.interp(measure.FREQUENCY, frequency, density)
                print(f"  noise {corner}: {total:.2f} uVrms in band, {at_centre * 1e9:.2f} nV/rtHz at 6 MHz")
        if "wake" in data:
            draw_wake(data["wake"], runs, doc, bounds["wake"])
            for corner, (_, _, settled, error) in data["wake"].items():
                print(f"  wake {corner}: settled {settled * 1e3:.3f} mV, {error:.4f} mV after the mark")
        if "pedestal" in data:
            deviations, spreads = data["pedestal"]
            draw_pedestal(deviations, spreads, pedestal, doc, bounds["pedestal"])
            print(f"  pedestal: cell sigma {np.std(deviations, ddof=1):.3f} mV, largest of a sample "
                  f"{np.mean(spreads):.3f} mV mean, {row_statistic(spreads):.3f} mV mean + 3 sigma")
        if "gain" in data:
            draw_gain(GAIN_FREQUENCY, data["gain"], runs, model, doc, bounds["gain"])
            for corner, (gain, transistors) in data["gain"].items():
                at_centre = np.interp(measure.FREQUENCY, GAIN_FREQUENCY, gain)
                print(f"  gain {corner}: model {at_centre:.2f} dB, testbench {transistors:.2f} dB at 6 MHz")
    except (PlotError, measure.RecordError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
