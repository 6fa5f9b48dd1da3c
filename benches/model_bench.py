"""Block benches of the channel at one corner, and the model's figures from their parameters."""

import functools
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import kutbeam_model as model  # noqa: E402
from core_caps import NetlistError, spice_number  # noqa: E402
from measure import RecordError, in_band_noise, read_record  # noqa: E402

CORE_CLOCKS = [*(f"wr{cell}" for cell in range(8)), *(f"rd{cell}" for cell in range(8)), "eq"]
LEVEL_STEP = 0.05
FLICKER_FREQUENCIES = (1e3, 1e4)
CAP_FREQUENCY = 6e6


class BenchError(Exception):
    pass


# netlist reading

def joined(text):
    return re.sub(r"\r?\n\+", " ", text)


def subcircuit(text, name):
    body = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?$(.*?)^\.ends", joined(text))
    if not body:
        raise BenchError(f"netlist has no subcircuit {name}")
    return [line.split() for line in body[1].splitlines() if line.strip() and not line.startswith("*")]


def subcircuit_ports(text, name):
    header = re.search(rf"(?im)^\.subckt\s+{name}\b(.*)$", joined(text))
    if not header:
        raise BenchError(f"netlist has no subcircuit {name}")
    return [port.upper() for port in header[1].split()]


def geometry(words):
    found = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
    for key in ("w", "l"):
        if key not in found:
            raise BenchError(f"device line without {key}: {' '.join(words)}")
    return " ".join(f"{key}={value}" for key, value in found.items())


def signal_device(text):
    """Model and geometry of the LNA's signal transistor (drain OUTP, gate IN)."""
    for words in subcircuit(text, "lna"):
        if words[0].upper().startswith("X") and [node.upper() for node in words[1:3]] == ["OUTP", "IN"]:
            return words[5], geometry(words[6:])
    raise BenchError("no LNA transistor with drain OUTP and gate IN")


def write_switch(text):
    """Model and geometry of cell 0's P write switch (gate WR0, one side on the hold node)."""
    for words in subcircuit(text, "delay_core"):
        nodes = [node.lower() for node in words[1:5]]
        if words[0].upper().startswith("X") and nodes[1] == "wr0" and "xc0_capp" in (nodes[0], nodes[2]):
            return words[5], geometry(words[6:])
    raise BenchError("no write switch on WR0 and the hold node xc0_capp")


@functools.cache
def top_wires(root=ROOT):
    """The channel's estimated route loads, by net: the core's and the route from core to V/I."""
    text = "".join((root / "circuits" / name).read_text() for name in ("channel_core.spice", "kutbeam.spice"))
    found = {net.lower(): spice_number(value) for net, value in re.findall(r"(?m)^CWIRE_(\w+)\s+\S+\s+\S+\s+(\S+)", text)}
    if not found:
        raise BenchError("the channel top holds no CWIRE_ route estimate")
    return found


@functools.cache
def summing_bus(root=ROOT):
    """Channel count and route capacitance a side of the group's summing bus. The bus is every net
    that the channel cores' BUSP or BUSN reach through the route's resistors, and each of its
    capacitors must go to VSS."""
    circuits = root / "circuits"
    top = subcircuit((circuits / "kutbeam_group.spice").read_text(), "kutbeam_group")
    core_ports = subcircuit_ports((circuits / "channel_core.spice").read_text(), "channel_core")
    converter_ports = subcircuit_ports((circuits / "vi_converter.spice").read_text(), "vi_converter")
    instances = [words for words in top if words[0].upper().startswith("X")]

    # taps of the channel cores
    sides = {"p": set(), "n": set()}
    cores = [words for words in instances if words[-1].lower() == "channel_core"]
    for words in cores:
        if len(words) != len(core_ports) + 2:
            raise BenchError(f"{words[0]} does not have channel_core's {len(core_ports)} ports")
        for side in sides:
            sides[side].add(words[1 + core_ports.index(f"BUS{side.upper()}")].upper())
    if not cores:
        raise BenchError("the group top holds no channel_core")

    # route nets reached through resistors
    resistors = [[node.upper() for node in words[1:3]] for words in top if words[0].upper().startswith("R")]
    for nets in sides.values():
        grown = True
        while grown:
            grown = False
            for ends in resistors:
                if (ends[0] in nets) != (ends[1] in nets):
                    nets.update(ends)
                    grown = True
    if sides["p"] & sides["n"]:
        raise BenchError("the summing bus's two sides share a net")

    converters = [words for words in instances if words[-1].lower() == "vi_converter"]
    if len(converters) != 1:
        raise BenchError(f"the group top holds {len(converters)} V/I converters, not one")
    for side, port in (("p", "INP"), ("n", "INN")):
        if converters[0][1 + converter_ports.index(port)].upper() not in sides[side]:
            raise BenchError(f"the V/I converter's {port} is not on the summing bus")

    route = {side: 0.0 for side in sides}
    for words in top:
        if not words[0].upper().startswith("C"):
            continue
        nodes = [node.upper() for node in words[1:3]]
        for side, nets in sides.items():
            on_bus = [node in nets for node in nodes]
            if any(on_bus):
                if on_bus != [True, False] and on_bus != [False, True] or not {*nodes} - nets <= {"VSS", "0"}:
                    raise BenchError(f"{words[0]} on the summing bus goes from {nodes[0]} to {nodes[1]}, not to VSS")
                route[side] += spice_number(words[3])
    return {"group_channels": float(len(cores)), "c_route_summing_bus": route["p"],
            "c_route_summing_bus_n": route["n"]}


def transducer(root=ROOT):
    """Element values of the bench's transducer model."""
    text = (root / "benches" / "transducer.spice").read_text()
    values = {}
    for element in ("Rs", "Ls", "Cs", "Cp"):
        match = re.search(rf"(?m)^{element}\s+\S+\s+\S+\s+(\S+)", text)
        if not match:
            raise BenchError(f"transducer model has no {element}")
        values[f"transducer_{element.lower()}"] = spice_number(match[1])
    return values


# running

def run(folder, name, deck):
    path = folder / f"{name}.spice"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", output):
        raise BenchError(f"ngspice failed on {path} (see {name}.log)")
    return output


def printed(output, names, source):
    """Values that a deck echoed as 'name = value'; each must be there and be a finite number."""
    values = {}
    for name in names:
        match = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", output)
        if not match:
            raise BenchError(f"{source} printed no {name}")
        try:
            value = float(match[-1])
        except ValueError:
            raise BenchError(f"{source}: {name} = {match[-1]} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} is {value}")
        values[name] = value
    return values


def echo(names):
    return "\n".join(f'echo "{name} = $&{name}"' for name in names)


def wires(nodes):
    """The channel top's route estimates, keyed by the top's net, on this deck's nets."""
    estimates = top_wires()
    missing = [top for top in nodes.values() if top not in estimates]
    if missing:
        raise BenchError(f"the channel top has no route estimate on {', '.join(missing)}")
    return "\n".join(f"CWIRE_{net.upper()} {net} 0 {estimates[top]:g}" for net, top in nodes.items())


def core_line(clocks, inputs=("inp", "inn")):
    ports = [*inputs, "busp", "busn", *(clocks.get(name, "0") for name in CORE_CLOCKS), "0"]
    return "XCORE " + " ".join(ports) + " delay_core"


# LNA: operating point, bias resistors, gate capacitance of the replica, transistor noise

LNA_VALUES = ["gm_signal", "gmbs_signal", "id_signal", "cgg_signal", "cgd_signal", "gm_replica", "gmbs_replica",
              "id_replica", "cgd_replica", "v_in", "v_source", "v_outp", "v_outn", "rb_signal", "rb_replica", "r_out_signal",
              "r_out_replica", "c_out_signal", "c_out_replica", "c_gate_replica"]


def lna_deck(header, netlist, vdd):
    devices = []
    for side, name in (("signal", "xm1"), ("replica", "xm2")):
        device = f"@m.xlna.{name}.msky130_fd_pr__pfet_01v8"
        devices += [f"let gm_{side} = {device}[gm]", f"let gmbs_{side} = {device}[gmbs]",
                    f"let id_{side} = abs({device}[id])", f"let cgd_{side} = {device}[cgdo]"]
    devices.append("let cgg_signal = @m.xlna.xm1.msky130_fd_pr__pfet_01v8[cgg]")
    tests = []
    for side, gate, drain in (("signal", "in", "outp"), ("replica", "gate_rep", "outn")):
        tests.append(f"""dc itest_{gate} -2n 2n 2n
let drop = v({gate}) - v(bias)
let rb_{side} = (drop[2] - drop[0]) / 4n
{echo([f"rb_{side}"])}
dc itest_{drain} -0.5u 0.5u 0.5u
let r_out_{side} = (v({drain})[2] - v({drain})[0]) / 1u
{echo([f"r_out_{side}"])}""")
    outputs = []
    for side, gate, drain in (("signal", "in", "outp"), ("replica", "gate_rep", "outn")):
        outputs.append(f"""alter chold_{gate} = 1
alter itest_{drain} acmag = 1
ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}
let c_out_{side} = imag(1 / v({drain})) / (2 * pi * {CAP_FREQUENCY:g})
{echo([f"c_out_{side}"])}
alter itest_{drain} acmag = 0
alter chold_{gate} = 1f""")
    return f"""* kutbeam model: LNA operating point, bias resistors and noise
.include {header}
.include {netlist}
.include {ROOT}/benches/transducer.spice
.include {ROOT}/circuits/sum_load.spice

* supplies, bias reference and controls in operation
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IREF vref ibias 10u
VPD pd 0 0
VWAKE wake_n 0 {vdd}

* transducer with noiseless Rs
VSRC src 0 dc 0 ac 1
XTX src in 0 transducer noisy=0

* front end
XBIAS vdd 0 ibias pd bias ivi bias_mirror
XLNA vdd 0 in outp outn gate_rep bias lna
XWAKE in gate_rep bias wake_n vdd 0 wake_switch
XVI vdd 0 busp busn ivi pd ioutp ioutn vi_converter
XLOAD ioutp ioutn 0 sum_load

* write bus with cell 0 tracking
VWR0 wr0 0 {vdd}
{core_line({"wr0": "wr0"}, ("outp", "outn"))}
{wires({net: net for net in ("in", "bias", "outp", "outn", "busp", "busn")})}

* test currents into the gates and drains, stepped both ways about the operating point
ITEST_IN 0 in dc 0
ITEST_GATE_REP 0 gate_rep dc 0 ac 0
ITEST_OUTP 0 outp dc 0 ac 0
ITEST_OUTN 0 outn dc 0 ac 0

* AC shorts, 1 fF until altered to 1 F, to hold a gate or a drain while the other node is measured
CHOLD_IN in 0 1f
CHOLD_GATE_REP gate_rep 0 1f
CHOLD_OUTP outp 0 1f
CHOLD_OUTN outn 0 1f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

op
{chr(10).join(devices)}
let v_in = v(in)
let v_source = v(in) + abs(@m.xlna.xm1.msky130_fd_pr__pfet_01v8[vgs])
let v_outp = v(outp)
let v_outn = v(outn)
{echo(["gm_signal", "gmbs_signal", "id_signal", "cgg_signal", "cgd_signal", "gm_replica", "gmbs_replica",
       "id_replica", "cgd_replica", "v_in", "v_source", "v_outp", "v_outn"])}

{chr(10).join(tests)}

ac dec 200 1meg 20meg
let gain_in = mag((v(outp) - v(outn)) / v(in))
wrdata ac.txt gain_in

* The spectrum is the plot before the integrated noise.
noise v(outp, outn) vsrc dec 200 1meg 20meg
setplot previous
wrdata noise.txt onoise_spectrum

alter vsrc acmag = 0
{chr(10).join(outputs)}
alter chold_outn = 1
alter itest_gate_rep acmag = 1
ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}
let c_gate_replica = imag(1 / v(gate_rep)) / (2 * pi * {CAP_FREQUENCY:g})
{echo(["c_gate_replica"])}
.endc
.end
"""


# single devices: the signal transistor's flicker noise and the write switch's overlap

def device_deck(header, netlist, lna, signal, switch):
    signal_model, signal_geometry = signal
    switch_model, switch_geometry = switch
    low, high = FLICKER_FREQUENCIES
    return f"""* kutbeam model: flicker noise of the LNA transistor and overlap of the write switch
.include {header}
.include {netlist}

* Signal transistor at the LNA's operating point. Its source sits on the LNA's filtered
* supply, below VDD, so the deck takes the source level from the LNA deck.
VDD vdd 0 {lna["v_source"]:.6f}
VG g 0 dc {lna["v_in"]:.6f} ac 1
VD d 0 {lna["v_outp"]:.6f}
XM d g vdd vdd {signal_model} {signal_geometry}
HSENSE sense 0 VD 1

* write switch off, holding the output common mode
VHOLD hold 0 {lna["v_outp"]:.6f}
XSW hold 0 hold 0 {switch_model} {switch_geometry}

.control
set num_threads=1
op
let c_overlap_write = @m.xsw.m{switch_model}[cgso]
{echo(["c_overlap_write"])}
noise v(sense) vg lin 2 {low:g} {high:g}
setplot previous
let gate_noise = inoise_spectrum^2
let flicker_alpha = ln(gate_noise[0] / gate_noise[1]) / ln({high:g} / {low:g})
let flicker_k = gate_noise[0] * {low:g}^flicker_alpha
{echo(["flicker_alpha", "flicker_k"])}
.endc
.end
"""


# core capacitances: write node with cell 0 tracking, read bus with the V/I converter, hold capacitor

def caps_deck(header, netlist, vdd, vcm):
    return f"""* kutbeam model: write node, read bus and hold capacitance
.include {header}
.include {netlist}
.include {ROOT}/circuits/sum_load.spice
VDD vdd 0 {vdd}
VPD pd 0 0
IVI ivi 0 10u

VINP inp 0 dc {vcm:.4f} ac 1
VINN inn 0 dc {vcm:.4f}
VWR0 wr0 0 {vdd}
VRD0 rd0 0 0
VEQ eq 0 0
VBUSP busp 0 dc {0.4 * vdd:.4f} ac 0
VBUSN busn 0 dc {0.4 * vdd:.4f} ac 0 180
{core_line({"wr0": "wr0", "rd0": "rd0", "eq": "eq"})}
XVI vdd 0 busp busn ivi pd ioutp ioutn vi_converter
XLOAD ioutp ioutn 0 sum_load
{wires({"inp": "outp", "busp": "busp", "busn": "busn"})}

* a second converter on its own, for its input capacitance
IVI2 ivi2 0 10u
VVIP vip 0 dc {0.4 * vdd:.4f} ac 0
VVIN vin 0 dc {0.4 * vdd:.4f} ac 0 180
XVI2 vdd 0 vip vin ivi2 pd iout2p iout2n vi_converter
XLOAD2 iout2p iout2n 0 sum_load

.control
set num_threads=1
ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}
let c_write_tracking = abs(imag(i(vinp))) / (2 * pi * {CAP_FREQUENCY:g})
{echo(["c_write_tracking"])}

alter vinp acmag = 0
alter vbusp acmag = 1
alter vbusn acmag = 1
alter vvip acmag = 1
alter vvin acmag = 1
alter vwr0 dc = 0
ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}
let c_bus_off = abs(imag(i(vbusp))) / (2 * pi * {CAP_FREQUENCY:g})
let c_vi_input = abs(imag(i(vvip))) / (2 * pi * {CAP_FREQUENCY:g})
{echo(["c_bus_off", "c_vi_input"])}

alter vrd0 dc = {vdd}
ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}
let c_bus_on = abs(imag(i(vbusp))) / (2 * pi * {CAP_FREQUENCY:g})
{echo(["c_bus_on"])}
.endc
.end
"""


# one cell written and read with the phase driver's own edges, at two input levels

CELL_TIMES = {"input": 40e-9, "held": 70e-9, "after": 120.5e-9}


def cell_deck(header, netlist, vdd, vcm, source_resistance):
    low, high = vcm - LEVEL_STEP, vcm + LEVEL_STEP
    selects = [f"VWS{cell} wr_sel{cell} 0 0" for cell in range(1, 8)] + [f"VRS{cell} rd_sel{cell} 0 0" for cell in range(1, 8)]
    ports = " ".join(["vdd 0 clk run", *(f"wr_sel{cell}" for cell in range(8)), *(f"rd_sel{cell}" for cell in range(8)),
                      *(f"wr{cell}" for cell in range(8)), *(f"rd{cell}" for cell in range(8)), "eq"])
    clocks = {name: name for name in CORE_CLOCKS}
    runs = []
    for index in (1, 2):
        runs.append(f"""tran 0.1n 122n
meas tran t_read_{index} when v(rd0)={vdd / 2:.4f} rise=1
let t_before = t_read_{index} - 0.1n
{chr(10).join(f'''meas tran input_{side}_{index} find v(in{side}) at={CELL_TIMES["input"]:g}
meas tran held_{side}_{index} find v(xcore.xc0_cap{side}) at={CELL_TIMES["held"]:g}
meas tran before_{side}_{index} find v(bus{side}) at=$&t_before
meas tran hold_{side}_{index} find v(xcore.xc0_cap{side}) at=$&t_before
meas tran after_{side}_{index} find v(bus{side}) at={CELL_TIMES["after"]:g}''' for side in "pn")}
{echo([f"{quantity}_{side}_{index}" for quantity in ("input", "held", "before", "hold", "after") for side in "pn"])}""")
        if index == 1:
            runs.append(f"""meas tran read_end find v(rd0) at={CELL_TIMES["after"]:g}
{echo(["read_end"])}
alterparam level = {high:.5f}
reset""")
    runs.append(f"""alterparam same_slot = 1
reset
tran 0.1n 122n
meas tran read_end_same_slot find v(rd0) at={CELL_TIMES["after"]:g}
{echo(["read_end_same_slot"])}""")
    return f"""* kutbeam model: one delay cell written and read through the phase driver
.include {header}
.include {netlist}
.include {ROOT}/circuits/sum_load.spice
.param level = {low:.5f} same_slot = 0

* supplies and bias
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IREF vref ibias 10u
VPD pd 0 0
VRUN run 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 1n 0.2n 0.2n 19.8n 40n)

* Cell 0 written in slot 0, held in slot 1 and read in slot 2; selects move 1 ns after each edge.
* The last run writes it again in slot 2, as at code 7, to see whether its read is still held.
VWS0 wr_sel0 0 pwl(0 0 2n 0 2.2n {vdd} 42n {vdd} 42.2n 0 82n 0 82.2n {{same_slot * {vdd}}})
VRS0 rd_sel0 0 pwl(0 0 82n 0 82.2n {vdd} 122n {vdd})
{chr(10).join(selects)}

* LNA outputs as sources through its output resistance, both halves at one level
VLP lnap 0 {{level}}
VLN lnan 0 {{level}}
RSP lnap inp {source_resistance:.1f}
RSN lnan inn {source_resistance:.1f}

XBIAS vdd 0 ibias pd bias ivi bias_mirror
XPHASE {ports} phase_driver
{core_line(clocks)}
XVI vdd 0 busp busn ivi pd ioutp ioutn vi_converter
XLOAD ioutp ioutn 0 sum_load
{wires({"inp": "outp", "inn": "outn", **{net: net for net in ("busp", "busn", "eq", "wr0", "rd0")}})}

* In the channel the bus sits at the cells' level when a read opens, where earlier reads left it.
* Read from the level its leakage leaves, near 0 V, the cell's charge crosses the converter's
* input capacitance over its whole range, and the read loss moved by 8% with 50 mV of that start.
* So the bus starts at the middle of the two levels for the first half nanosecond.
BPREP busp 0 I = (time < 0.5n ? 1m : 0) * (v(busp) - {vcm:.5f})
BPREN busn 0 I = (time < 0.5n ? 1m : 0) * (v(busn) - {vcm:.5f})

.options reltol=1e-4
.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""


def cell_parameters(values):
    """Write offset and slope of each half, and read loss and kick of each bus side."""
    parameters = {}
    for side in "pn":
        inputs = [values[f"input_{side}_{index}"] for index in (1, 2)]
        offsets = [values[f"held_{side}_{index}"] - inputs[index - 1] for index in (1, 2)]
        if abs(inputs[1] - inputs[0]) < LEVEL_STEP:
            raise BenchError(f"input levels of side {side} did not move: {inputs}")
        slope = (offsets[1] - offsets[0]) / (inputs[1] - inputs[0])
        hold = [values[f"hold_{side}_{index}"] for index in (1, 2)]
        before = [values[f"before_{side}_{index}"] for index in (1, 2)]
        after = [values[f"after_{side}_{index}"] for index in (1, 2)]
        loss = ((after[1] - after[0]) - (before[1] - before[0])) / ((hold[1] - hold[0]) - (before[1] - before[0]))
        kicks = [after[index] - loss * hold[index] - (1 - loss) * before[index] for index in (0, 1)]
        parameters[f"write_offset_{side}"] = sum(offsets) / 2
        parameters[f"write_slope_{side}"] = slope
        parameters[f"read_loss_{side}"] = loss
        parameters[f"read_kick_{side}"] = sum(kicks) / 2
        parameters[f"input_level_{side}"] = sum(inputs) / 2
        parameters[f"bus_level_{side}"] = sum(before) / 2
        parameters[f"bus_output_{side}"] = sum(after) / 2
    parameters["bus_pedestal"] = parameters["bus_output_p"] - parameters["bus_output_n"]
    return parameters


def transistor_noise(folder):
    noise = read_record(folder / "noise.txt", ["onoise_spectrum"])
    ac = read_record(folder / "ac.txt", ["gain_in"])
    return in_band_noise(noise["scale"], noise["onoise_spectrum"], ac["scale"], ac["gain_in"])


def bench(folder, header, netlist, vdd, celsius):
    text = Path(netlist).read_text()
    parameters = {"temp": celsius, "vdd": vdd, **transducer()}

    output = run(folder, "lna", lna_deck(header, netlist, vdd))
    lna = printed(output, LNA_VALUES, "LNA deck")
    for side, drain in (("signal", "v_outp"), ("replica", "v_outn")):
        parameters[f"rl_{side}"] = lna[drain] / lna[f"id_{side}"]
        parameters[f"slope_{side}"] = 1 + lna[f"gmbs_{side}"] / lna[f"gm_{side}"]
        for name in ("gm", "r_out", "id", "cgd", "c_out", "rb"):
            parameters[f"{name}_{side}"] = lna[f"{name}_{side}"]
    parameters["c_gate_signal"] = lna["cgg_signal"] + top_wires()["in"]
    parameters["c_gate_replica"] = lna["c_gate_replica"] - lna["cgd_replica"]
    parameters["v_out_cm"] = (lna["v_outp"] + lna["v_outn"]) / 2

    output = run(folder, "device", device_deck(header, netlist, lna, signal_device(text), write_switch(text)))
    parameters.update(printed(output, ["c_overlap_write", "flicker_alpha", "flicker_k"], "device deck"))

    output = run(folder, "caps", caps_deck(header, netlist, vdd, parameters["v_out_cm"]))
    caps = printed(output, ["c_write_tracking", "c_bus_off", "c_bus_on", "c_vi_input"], "capacitance deck")
    parameters.update(caps)
    parameters["c_hold"] = caps["c_bus_on"] - caps["c_bus_off"]
    parameters["c_write_node"] = caps["c_write_tracking"] - parameters["c_hold"]

    source_resistance = parameters["r_out_signal"]
    output = run(folder, "cell", cell_deck(header, netlist, vdd, parameters["v_out_cm"], source_resistance))
    names = [f"{quantity}_{side}_{index}" for quantity in ("input", "held", "before", "hold", "after")
             for side in "pn" for index in (1, 2)]
    parameters.update(cell_parameters(printed(output, names, "cell deck")))
    ends = printed(output, ["read_end", "read_end_same_slot"], "cell deck")
    parameters["read_held"] = float(ends["read_end"] > vdd / 2)
    parameters["read_held_same_slot"] = float(ends["read_end_same_slot"] > vdd / 2)

    # summing bus of the group
    parameters["c_route_bus"] = top_wires()["busp"]
    parameters.update(summing_bus())

    return parameters, transistor_noise(folder)


def signoff_environment():
    """Run folder, corner header, netlist, supply and temperature that signoff gives a command bench."""
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))


def main():
    try:
        folder, header, netlist, vdd, celsius = signoff_environment()
    except KeyError as missing:
        print(f"model_bench.py: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    try:
        parameters, noise = bench(folder, header, netlist, vdd, celsius)
        figures = model.figures(parameters, noise)
    except (BenchError, NetlistError, RecordError, model.ParameterError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    (folder / "model.json").write_text(json.dumps({"parameters": parameters, "figures": figures}, indent=1))
    print("# parameters")
    for name, value in parameters.items():
        print(f"# {name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
