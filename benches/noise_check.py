"""Sampled channel noise in a transient: the LNA halves' drain noise from seeded sources, folded by
the write sampling, against the model's estimate."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import kutbeam_model as model  # noqa: E402
import model_bench  # noqa: E402
import sampled_noise  # noqa: E402
from core_caps import NetlistError  # noqa: E402
from measure import RecordError  # noqa: E402

SLOT = 40e-9
FIRST_EDGE = 1e-9
SETTLE = 24
STEP = 0.2e-9
TONE_AMPLITUDE = 1e-3
IMAGES = 400
SOURCES = "noise_sources.txt"
RECORD = "noise_check.txt"


class CheckError(Exception):
    pass


def parameter(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", "")
    if value == "":
        if default is None:
            raise CheckError(f"parameter {name} is not set (signoff sim ... --at {name}=VALUE)")
        return default
    try:
        return float(value)
    except ValueError:
        raise CheckError(f"parameter {name} = {value} is not a number") from None


def channel_top(root=ROOT):
    """The channel's analog top and its core, from circuits/kutbeam.spice and circuits/channel_core.spice,
    without the includes of their blocks."""
    parts = []
    for file, name in (("kutbeam.spice", "kutbeam_analog"), ("channel_core.spice", "channel_core")):
        text = (root / "circuits" / file).read_text()
        found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
        if not found:
            raise CheckError(f"circuits/{file} has no subcircuit {name}")
        parts.append(found[0])
    return "\n\n".join(parts)


def drain_densities(parameters):
    """Drain-current noise density of each LNA half, A^2/Hz: channel noise and load resistor."""
    celsius, = model.require(parameters, "temp")
    densities = []
    for side in ("signal", "replica"):
        half = model.lna_half(parameters, side)
        densities.append(model.drain_noise(half["gm"], half["slope"], half["id"], celsius)
                         + model.resistor_noise(half["rl"], celsius))
    return densities


def injected_fold(parameters, step, scale=1.0):
    """The model's folded in-band noise at IN for exactly the injected sources: drain noise of both
    halves, with the interpolated source's roll-off, summed over images to 10 GHz."""
    grid = model.band_grid()
    names = [f"{kind}_{side}" for kind in ("channel", "load") for side in ("signal", "replica")]

    def density(frequency):
        frequency = np.maximum(frequency, 1.0)
        parts = model.lna_noise_parts(parameters, frequency)
        return sum(parts[name] for name in names) * sampled_noise.pwl_loss(frequency, step)

    loss, = model.require(parameters, "read_loss_p")
    folded = model.aliased_density(density, grid, images=IMAGES) * loss ** 2 * scale ** 2
    return model.band_rms(grid, folded / model.channel_gain(parameters, grid) ** 2)


def select_line(name, cell, vdd, late):
    """Select of one cell at code 0: high for its slot, 1 ns after the edge, every 320 ns."""
    delay = FIRST_EDGE + 1e-9 + SLOT * (cell + late)
    return f"{name}{cell} {name.lower()[1:]}{cell} 0 pulse(0 {vdd} {delay * 1e9:.1f}n 0.2n 0.2n 39.8n 320n)"


def deck(header, netlist, vdd, stop):
    writes = [select_line("VWR_SEL", cell, vdd, 0) for cell in range(8)]
    reads = [select_line("VRD_SEL", cell, vdd, 1) for cell in range(8)]
    selects = " ".join(f"wr_sel{cell}" for cell in range(8)) + " " + " ".join(f"rd_sel{cell}" for cell in range(8))
    return f"""* kutbeam sampled noise: drain noise of the LNA halves from seeded sources, 6 MHz tone, code 0
.include {header}
.include {netlist}
.include {ROOT}/benches/transducer.spice
.include {ROOT}/circuits/sum_load.spice

{channel_top()}

* supplies and bias
VDD vdd 0 {vdd}
VREF reference_supply 0 {vdd}
IBIAS reference_supply ibias 10u

* controls: active, wake switch open, sequencer running
VPD pd 0 0
VWAKE wake_n 0 {vdd}
VRUN run 0 {vdd}
VCLK clk 0 pulse(0 {vdd} {FIRST_EDGE * 1e9:.1f}n 0.2n 0.2n 19.8n 40n)

* Sequencer pattern at code 0: slot m writes cell m mod 8 and reads cell m-1, nothing read in slot 0
{chr(10).join(writes)}
{chr(10).join(reads)}

* gain tone through the transducer
VSRC src 0 sin(0 {TONE_AMPLITUDE:g} {sampled_noise.TONE:g})
XSOURCE src in 0 transducer

XCHANNEL vdd 0 in ibias clk pd run wake_n {selects} ioutp ioutn outp outn busp busn kutbeam_analog
XLOAD ioutp ioutn 0 sum_load

* drain noise of each LNA half as a current into its output node
ANOISE %i([outp outn]) drain_noise
.model drain_noise filesource (file="{SOURCES}" amploffset=[0 0] amplscale=[1 1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)

.save v(clk) v(in) v(busp) v(busn)
.option reltol=1e-4

.control
set num_threads=1
tran {STEP * 1e9:g}n {stop * 1e9:.1f}n 0 {STEP * 1e9:g}n
let clk = v(clk)
let in = v(in)
let busp = v(busp)
let busn = v(busn)
set wr_vecnames
set wr_singlescale
wrdata {RECORD} clk in busp busn
.endc
.end
"""


def check(folder, header, netlist, vdd, celsius):
    seed = parameter("noise_seed")
    slots = parameter("slots")
    scale = parameter("noise_scale", 1.0)
    if seed != int(seed) or seed < 0 or slots != int(slots):
        raise CheckError(f"noise_seed {seed} and slots {slots} must be whole numbers")
    seed, slots = int(seed), int(slots)

    parameters, _ = model_bench.bench(folder, header, netlist, vdd, celsius)
    densities = [density * scale ** 2 for density in drain_densities(parameters)]
    stop = SLOT * (SETTLE + slots)
    sampled_noise.write_noise_sources(folder / SOURCES, seed, densities, STEP, stop + 2 * STEP)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    model_bench.run(folder, "noise_check", deck(header, netlist, vdd, stop))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    record = sampled_noise.read_noise_record(folder, RECORD)
    figures = sampled_noise.noise_figures(record, SETTLE, slots)
    figures.update({
        "noise_density_signal_pa": math.sqrt(densities[0]) * 1e12,
        "noise_density_replica_pa": math.sqrt(densities[1]) * 1e12,
        "model_injected_uvrms": injected_fold(parameters, STEP, scale) * 1e6,
        "model_gain_db": float(model.gain_db(parameters, model.CENTRE)),
        "cpu_s_per_us": cpu / (stop * 1e6),
    })
    (folder / "noise_check.json").write_text(json.dumps({"seed": seed, "scale": scale, "figures": figures}, indent=1))
    return figures


def main():
    try:
        folder, header, netlist, vdd, celsius = model_bench.signoff_environment()
    except KeyError as missing:
        print(f"noise_check.py: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    try:
        figures = check(folder, header, netlist, vdd, celsius)
    except (CheckError, model_bench.BenchError, NetlistError, RecordError, model.ParameterError, ValueError) as error:
        print(f"noise_check.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
