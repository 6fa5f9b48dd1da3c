#!/usr/bin/env python3
"""Writes the records that tests/test_measure.py reads (run from the project root)."""

import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
SLOT = 40e-9
FIRST_EDGE = 20e-9
FREQUENCY = 6e6
CM = 0.65
VDD = 1.8


def edges_until(stop):
    return FIRST_EDGE + SLOT * np.arange(int((stop - FIRST_EDGE) / SLOT) + 1)


def grid(stop, step, edges):
    """A plain grid plus points around every clock edge and bus phase, as ngspice's own steps fall."""
    extra = [edges + offset for offset in (-0.2e-9, -0.1e-9, 0.1e-9, 0.5e-9, 2.5e-9, 3.5e-9, 9.5e-9)]
    times = np.concatenate([np.arange(0, stop, step)] + extra)
    return np.unique(np.round(times[(times >= 0) & (times < stop)], 13))


def clock(t, edges):
    """0.2 ns edges centred on each rising edge, 20 ns high."""
    level = np.zeros_like(t)
    for edge in edges:
        level += np.clip((t - edge) / 0.2e-9 + 0.5, 0, 1) - np.clip((t - edge - 20e-9) / 0.2e-9 + 0.5, 0, 1)
    return VDD * level


def burst(t, start, length, amplitude=1.0):
    inside = (t >= start) & (t <= start + length)
    envelope = np.where(inside, 0.5 - 0.5 * np.cos(2 * math.pi * (t - start) / length), 0.0)
    return amplitude * envelope * np.sin(2 * math.pi * FREQUENCY * (t - start))


def delay_line(edges, line_input, codes, read_first=True, residue=0.0, write_close=29e-9):
    """Slot-by-slot behaviour of the eight cells: the value read in each slot.

    In slot m cell m mod 8 is written and cell (m - code - 1) mod 8 is read. With read_first
    the read comes before the write and the write closes at the next rising edge; otherwise the
    write comes first and closes write_close into the slot, which is the swapped-phase fault.
    """
    cells = [0.0] * 8
    reads = []
    for slot in range(len(edges) - 1):
        code = codes[slot]
        written, read = slot % 8, (slot - code - 1) % 8
        instant = edges[slot + 1] if read_first else edges[slot] + write_close
        if read_first:
            reads.append(cells[read] if slot >= code + 1 else 0.0)
        cells[written] = (1 - residue) * line_input(instant) + residue * cells[written]
        if not read_first:
            reads.append(cells[read] if slot >= code + 1 else 0.0)
    return reads


def bus(t, edges, reads, gain=1.0, residue=0.0):
    """Differential bus: equalised at 0.5 to 2.5 ns, charge shared 3.5 to 9.5 ns, held until the next EQ.

    EQ leaves residue times the previous held value until the read.
    """
    value = np.zeros_like(t)
    for slot, read in enumerate(reads):
        edge = edges[slot]
        previous = reads[slot - 1] * gain if slot else 0.0
        ramp = np.clip((t - edge - 3.5e-9) / 6e-9, 0, 1)
        inside = (t >= edge) & (t < edge + SLOT)
        shared = (1 - ramp) * residue * previous + ramp * read * gain
        level = np.where(t < edge + 0.5e-9, previous, np.where(t < edge + 3.5e-9, residue * previous, shared))
        value = np.where(inside, level, value)
    return value


def output_current(t, edges, reads, gain, gm):
    """Differential output current of a converter of transconductance gm on the bus of bus().

    It follows the previous read until 0.5 ns, falls to zero by 2.5 ns, rises from 3.5 to 9.5 ns
    and then holds, all on grid points, so that each slot carries gm gain (1.5 ns x previous read
    + 33.5 ns x read) and the PMOS pair's current rises as the bus falls.
    """
    level = np.zeros_like(t)
    for slot, read in enumerate(reads):
        edge = edges[slot]
        previous = reads[slot - 1] * gain if slot else 0.0
        fall = np.clip((t - edge - 0.5e-9) / 2e-9, 0, 1)
        rise = np.clip((t - edge - 3.5e-9) / 6e-9, 0, 1)
        inside = (t >= edge) & (t < edge + SLOT)
        level = np.where(inside, (1 - fall) * previous + rise * read * gain, level)
    return -gm * level


def write(name, columns):
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write(f"# written by tests/cases/make_cases.py\n")
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.7g}" for value in row) + "\n")


def channel_columns(t, edges, source, reads, line_gain, lna_gain, residue=0.0):
    line_input = source
    differential = bus(t, edges, reads, line_gain, residue)
    return {
        "time": t,
        "clk": clock(t, edges),
        "src": source,
        "in": 1.2 - source / lna_gain,
        "outp": CM + line_input / 2,
        "outn": CM - line_input / 2,
        "busp": CM + differential / 2,
        "busn": CM - differential / 2,
    }


def channel_case(name, code, read_first=True, gm=35e-6, idle=10e-6):
    stop = 2.4e-6
    edges = edges_until(stop)
    t = grid(stop, 2.5e-9, edges)
    start, length = 0.3e-6, 1.2e-6
    amplitude = 0.02
    reads = delay_line(edges, lambda time: float(burst(np.array([time]), start, length, amplitude)[0]),
                       [code] * len(edges), read_first)
    columns = channel_columns(t, edges, burst(t, start, length, amplitude), reads, 0.85, 12.0)
    current = output_current(t, edges, reads, 0.85, gm)
    columns["i_outp"] = idle + current / 2
    columns["i_outn"] = idle - current / 2
    write(name, columns)


def codes_case(name, read_first=True, residue=0.01, equalize=0.0):
    segment = 16 * SLOT
    stop = FIRST_EDGE + 8 * segment + 1.2e-6
    edges = edges_until(stop)
    t = grid(stop, 5e-9, edges)
    slot_codes = [min(slot // 16, 7) for slot in range(len(edges))]
    starts = [FIRST_EDGE + code * segment + 60e-9 for code in range(8)]
    amplitude = 0.02

    def source(times):
        return sum(burst(times, start, 300e-9, amplitude) for start in starts)

    reads = delay_line(edges, lambda time: float(source(np.array([time]))[0]), slot_codes, read_first, residue)
    # the read passes on the bus's share (1 - gain) of what EQ left
    reads = [read + equalize * 0.15 * reads[slot - 1] if slot else read for slot, read in enumerate(reads)]
    columns = channel_columns(t, edges, source(t), reads, 0.85, 12.0, equalize)
    # held read gates, but at code 7, whose cell is rewritten in the slot that reads it
    gates = np.zeros((8, len(t)))
    for slot in range(len(edges) - 1):
        cell = (slot - slot_codes[slot] - 1) % 8
        close = edges[slot] + 9.5e-9 if slot_codes[slot] == 7 else edges[slot + 1] + 0.4e-9
        gates[cell] += VDD * ((t > edges[slot] + 3e-9) & (t < close))
    for cell in range(8):
        columns[f"rd{cell}"] = gates[cell]
    # D2..D0 change a slot before the wrap that loads them
    code_level = np.zeros_like(t, dtype=int)
    for code in range(8):
        code_level[t >= FIRST_EDGE + code * segment - SLOT] = code
    for bit, label in ((2, "d2"), (1, "d1"), (0, "d0")):
        columns[label] = VDD * ((code_level >> bit) & 1)
    write(name, columns)


def pedestal_case(name, values):
    stop = 17 * SLOT
    edges = edges_until(stop)
    t = grid(stop, 1e-9, edges)
    reads, columns = [], {"time": t, "clk": clock(t, edges)}
    gates = np.zeros((8, len(t)))
    for slot in range(len(edges) - 1):
        cell = (slot - 1) % 8
        if slot >= 1:
            # held read: the gate stays open into the next slot's first 0.4 ns
            gates[cell] += VDD * ((t > edges[slot] + 3.5e-9) & (t < edges[slot + 1] + 0.4e-9))
            reads.append(values[cell])
        else:
            reads.append(0.0)
    differential = bus(t, edges, reads)
    columns["busp"] = CM + differential / 2
    columns["busn"] = CM - differential / 2
    for cell in range(8):
        columns[f"rd{cell}"] = gates[cell]
    write(name, columns)


def wake_case(name, blips):
    stop = 7e-6
    edges = edges_until(stop)
    t = grid(stop, 5e-9, edges)
    release = 0.2e-6
    settled = 0.25e-3
    reads = []
    for slot in range(len(edges) - 1):
        end = edges[slot + 1]
        value = settled + 20e-3 * math.exp(-(end - release) / 0.4e-6) if end > release else 0.0
        for when, size in blips:
            if abs(end - when) < SLOT / 2:
                value += size
        reads.append(value)
    differential = bus(t, edges, reads)
    write(name, {
        "time": t,
        "clk": clock(t, edges),
        "pd": np.where(t < release, VDD, 0.0),
        "busp": CM + differential / 2,
        "busn": CM - differential / 2,
    })


def wake_long_case(name, stop=8e-6, release=0.2e-6, settled=0.25e-3, step=50e-3, tau=1.5e-6, common=10e-3, tau_common=0.8e-6):
    """Differential bus decaying to a known asymptote, with a common-mode decay on both sides."""
    edges = edges_until(stop)
    t = grid(stop, 5e-9, edges)
    reads = []
    for slot in range(len(edges) - 1):
        end = edges[slot + 1]
        reads.append(settled + step * math.exp(-(end - release) / tau) if end > release else 0.0)
    differential = bus(t, edges, reads)
    shift = common * np.exp(-np.clip(t - release, 0, None) / tau_common)
    write(name, {
        "time": t,
        "clk": clock(t, edges),
        "pd": np.where(t < release, VDD, 0.0),
        "busp": CM + shift + differential / 2,
        "busn": CM + shift - differential / 2,
    })


def power_case(name):
    t = np.arange(0, 7e-6, 2e-9)
    pd = np.where((t < 0.2e-6) | (t >= 4e-6), VDD, 0.0)
    phase = (t * 25e6) % 1.0
    ripple = 50e-6 * (1 - 4 * np.abs(phase - 0.5))
    current = np.where(pd > 0, 0.3e-6, 150e-6 + ripple)
    reference = np.where(pd > 0, 10e-6, 12e-6)
    write(name, {"time": t, "pd": pd, "vdd": np.full_like(t, VDD), "i_vdd": -current,
                 "vref": np.full_like(t, VDD), "i_ref": -reference})


def noise_cases():
    frequency = np.logspace(6, np.log10(20e6), 400)
    write("noise_flat.txt", {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 1e-7)})
    write("ac_flat.txt", {"frequency": frequency, "gain_in": np.full_like(frequency, 10.0),
                          "gain_src": np.full_like(frequency, 5.0)})


def supply_cases():
    """Gain from VDD on the noise cases' grid: flat, then tilted each way across the band."""
    frequency = np.logspace(6, np.log10(20e6), 400)
    write("supply_flat.txt", {"frequency": frequency, "supply_gain": np.full_like(frequency, 0.1),
                              "supply_cm_gain": np.full_like(frequency, 8.0)})
    tilt = np.clip((frequency - 6e6) / 1.5e6, -1, 1)
    for name, sign in (("supply_rising.txt", 1), ("supply_falling.txt", -1)):
        write(name, {"frequency": frequency, "supply_gain": 0.1 * (1 + sign * 0.5 * tilt),
                     "supply_cm_gain": np.full_like(frequency, 8.0)})


def hd2_case(name, tones):
    """Two tones one after the other, each given as (input peak, gain, second-harmonic ratio)."""
    length, rest, start = 2.5e-6, 0.2e-6, 0.3e-6
    stop = start + len(tones) * (length + rest) + 0.3e-6
    edges = edges_until(stop)
    t = grid(stop, 5e-9, edges)
    source, at_input = np.zeros_like(t), np.zeros_like(t)
    reads = [0.0] * (len(edges) - 1)
    for index, (peak, gain, second) in enumerate(tones):
        begin = start + index * (length + rest)
        ramp = np.clip((t - begin) / 0.3e-6, 0, 1) * (t >= begin) * (t <= begin + length)
        tone = ramp * np.sin(2 * math.pi * FREQUENCY * t)
        source += 2 * peak * tone
        at_input += peak * tone
        for slot in range(len(edges) - 1):
            instant = edges[slot + 1]
            if begin + 0.3e-6 + 4 * SLOT <= instant <= begin + length:
                phase = 2 * math.pi * FREQUENCY * (instant - 4 * SLOT)
                reads[slot] = gain * peak * (math.sin(phase) + second * math.cos(2 * phase))
    columns = channel_columns(t, edges, source, reads, 1.0, 12.0)
    columns["in"] = 1.2 - at_input
    write(name, columns)


def core_caps_case(name):
    """A delay_core netlist with round capacitances: the hold node of cell 5, side N, is 3 fF low."""
    lines = ["* delay_core wiring with known capacitance, written by tests/cases/make_cases.py",
             ".subckt delay_core INP INN BUSP BUSN WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 EQ VSS",
             "X0 xc0_capp VSS sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76",
             "C1 BUSP VSS 20f", "C2 BUSN VSS 21e-15", "C3 BUSP BUSN 2f", "C4 BUSP RD3 0.5f",
             "C5 INP VSS 18f", "C6 INN VSS 18.5f", "C7 INN INP 1f"]
    for cell in range(8):
        for half, value in (("p", 30.0), ("n", 29.5)):
            value = 27.0 if (cell, half) == (5, "n") else value
            lines.append(f"C{len(lines)} xc{cell}_cap{half} VSS {value}f")
    lines += [f"C{len(lines)} xc2_capn xc3_capp 0.5f", ".ends delay_core", ""]
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write("\n".join(lines))


def ramps(t, transitions, width=0.1e-9):
    """Gate level from (time, rising) transitions, each a linear ramp of width centred on its time."""
    level = np.zeros_like(t)
    for time, rising in transitions:
        step = np.clip((t - time) / width + 0.5, 0, 1)
        level += step if rising else -step
    return VDD * level


def pulses(windows):
    return [edge for start, stop in windows for edge in ((start, True), (stop, False))]


def phase_case(name, high=20e-9, early_open=None, write_shift=0, wrong_write=None):
    """Phase driver gates and selects with known windows after each rising edge, at 10 ns + 40 ns x slot.

    The clock is high for high. Slot m writes cell m, and the slots read cells 4, 5, 6, 7, 7 (a
    select that came after the latch closed), 0, 1 and 2. Each slot's selects move 1 ns after the
    falling edge ahead of it, but for the read selects of slots 2, 3 and 4, and RUN falls at
    310 ns. The select window closes 4.0 ns after each edge. With early_open, cell 7 opens that long after the edge of slot 3 (negative: before it) while cell 6
    is still held. With write_shift, each slot writes that many cells further on, and wrong_write
    (slot, cell) makes one slot write another cell.
    """
    stop = 340e-9
    edges = 10e-9 + SLOT * np.arange(9)
    moves = [3e-9] + [edge + high + 1e-9 for edge in edges[:7]] + [311e-9]
    columns = {
        "clk": pulses([(edge, edge + high) for edge in edges]),
        "run": pulses([(2e-9, 310e-9)]),
        "equalize": pulses([(edge + 0.75e-9, edge + 2.7e-9) for edge in edges[:8]]),
        "read": pulses([(edge + 4.1e-9, edge + 8.1e-9) for edge in edges[:8]]),
        "hold": pulses([(-1e-9, edges[0] + 0.35e-9)] + [(edge + 4.05e-9, edge + SLOT + 0.35e-9) for edge in edges[:7]]
                       + [(edges[7] + 4.05e-9, 2 * stop)]),
        # open while RUN is low and from the edge to the read phase
        "rdlatch": pulses([(-1e-9, 2.2e-9)] + [(edge + 0.6e-9, edge + 4.0e-9) for edge in edges[:8]]
                          + [(310.3e-9, 2 * stop)]),
        "write_latch": pulses([(edges[1] + 0.8e-9, edges[2] + 0.8e-9)]),
    }
    for cell in range(8):
        columns[f"wr_sel{cell}"] = pulses([(moves[cell], moves[cell + 1])])
    read_moves = [3e-9, moves[1], 90.5e-9, 129.5e-9, 176.1e-9, moves[6], moves[7], 311e-9]
    for cell, (start, end) in zip([4, 5, 6, 7, 0, 1, 2], zip(read_moves[:-1], read_moves[1:])):
        columns[f"rd_sel{cell}"] = pulses([(start, end)])
    columns["rd_sel3"] = []

    writes = {cell: [] for cell in range(8)}
    for slot, edge in enumerate(edges[:8]):
        cell = (slot + write_shift) % 8
        if wrong_write is not None and wrong_write[0] == slot:
            cell = wrong_write[1]
        writes[cell].append((edge + 11e-9, edges[slot + 1] + 0.3e-9 if slot < 7 else 311.7e-9))
    columns.update({f"wr{cell}": pulses(windows) for cell, windows in writes.items()})

    reads = {cell: [] for cell in range(8)}
    for slot, cell in enumerate([4, 5, 6, 7, 7, 0, 1, 2]):
        end = edges[slot + 1] + 0.65e-9 if slot < 7 else 311.5e-9
        reads[cell].append((edges[slot] + 4.5e-9, end))
    if early_open is not None:
        reads[7][0] = (edges[3] + early_open, reads[7][0][1])
    columns.update({f"rd{cell}": pulses(windows) for cell, windows in reads.items()})

    events = np.array([time for transitions in columns.values() for time, _ in transitions])
    t = np.unique(np.round(np.concatenate([np.arange(0, stop, 1e-9), events - 0.05e-9, events + 0.05e-9]), 15))
    t = t[(t >= 0) & (t < stop)]
    record = {"time": t}
    record.update({label: ramps(t, transitions) for label, transitions in columns.items()})
    write(name, record)


def main():
    channel_case("channel_code3.txt", 3)
    channel_case("channel_code2.txt", 2)
    codes_case("codes_read_first.txt")
    codes_case("codes_swapped.txt", read_first=False)
    codes_case("codes_equalize.txt", residue=0.0, equalize=0.02)
    pedestal_case("pedestal_order_a.txt", [0.3e-3, -0.2e-3, 0.5e-3, 1.9e-3, -0.1e-3, 0.0, -1.2e-3, 0.2e-3])
    pedestal_case("pedestal_order_b.txt", [0.2e-3, -1.2e-3, 0.0, -0.1e-3, 1.9e-3, 0.5e-3, -0.2e-3, 0.3e-3])
    wake_case("wake_order_a.txt", [(5.3e-6, 0.6e-3), (5.9e-6, -0.9e-3)])
    wake_case("wake_order_b.txt", [(5.3e-6, -0.9e-3), (5.9e-6, 0.6e-3)])
    wake_long_case("wake_long.txt")
    power_case("power.txt")
    noise_cases()
    supply_cases()
    hd2_case("hd2.txt", [(2e-3, 10.0, 0.01), (5e-3, 9.5, 0.01)])
    core_caps_case("core_caps.spice")
    phase_case("phase_windows.txt")
    phase_case("phase_early_open.txt", early_open=-0.3e-9)
    phase_case("phase_duty_25.txt", high=10e-9)
    phase_case("phase_duty_75.txt", high=30e-9)
    phase_case("phase_write_early.txt", high=10e-9, write_shift=1)
    phase_case("phase_wrong_write.txt", high=30e-9, wrong_write=(3, 5))


if __name__ == "__main__":
    main()
