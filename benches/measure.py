#!/usr/bin/env python3
"""Figures of the kutbeam benches, read from the records that the decks write with wrdata."""

import math
import os
import sys

import numpy as np

trapezoid = getattr(np, "trapezoid", None) or np.trapz

SLOT = 40e-9
FREQUENCY = 6e6
BAND = (4.5e6, 7.5e6)


class RecordError(Exception):
    pass


# records

def read_record(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such record")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise RecordError(f"{path}: record has {len(lines)} lines, too short")
    header = lines[0]
    width = len(header)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise RecordError(f"{path}:{number}: {len(fields)} fields, header has {width}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: record holds nan or inf")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise RecordError(f"{path}: missing vectors {', '.join(missing)} (has {', '.join(header)})")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise RecordError(f"{path}: first column is not monotonic")
    columns["scale"] = scale
    return columns


# waveform helpers

def crossings(t, v, level, rising=True):
    """Times at which v crosses level, by linear interpolation."""
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clock_edges(record, name="clk"):
    clock = record[name]
    level = 0.5 * (clock.max() + clock.min())
    if clock.max() - clock.min() < 0.5:
        raise RecordError(f"clock {name} does not toggle")
    edges = crossings(record["scale"], clock, level)
    if len(edges) < 4:
        raise RecordError(f"clock {name} has only {len(edges)} rising edges")
    return edges


def sample_bus(record, edges, early=0.2e-9, signal=None):
    """Bus just before each rising edge, stamped with the edge time: differential, or the given signal."""
    t = record["scale"]
    times = edges - early
    times = times[(times > t[0]) & (times < t[-1])]
    bus = np.interp(times, t, record["busp"] - record["busn"] if signal is None else signal)
    return times + early, bus


# fits

def tone_fit(t, y, frequency, harmonics=1):
    """Least-squares DC plus harmonics; returns the DC and the complex amplitude of each harmonic.

    y = dc + sum(|a_h| cos(2 pi h f t + angle(a_h))).
    """
    columns = [np.ones_like(t)]
    for h in range(1, harmonics + 1):
        phase = 2 * math.pi * h * frequency * t
        columns += [np.cos(phase), np.sin(phase)]
    matrix = np.column_stack(columns)
    if len(t) < matrix.shape[1] + 2:
        raise RecordError(f"{len(t)} points are too few for a fit of {harmonics} harmonics")
    solution = np.linalg.lstsq(matrix, y, rcond=None)[0]
    amplitudes = [complex(solution[2 * h - 1], -solution[2 * h]) for h in range(1, harmonics + 1)]
    return solution[0], amplitudes


def centroid(t, y):
    weight = y * y
    total = trapezoid(weight, t) if len(t) > 1 else 0.0
    if total <= 0:
        raise RecordError("no signal in the window")
    return trapezoid(weight * t, t) / total


def align(t_ref, ref, t_out, out, frequency=FREQUENCY, inverted=False):
    """Delay and gain of a sampled output against a continuous reference.

    The coarse delay is the shift of the burst's energy centroid, which settles which carrier
    period the fine delay lies in; the fine delay maximises the correlation of out[k] with
    ref(t_k - delay) within half a carrier period of it. With inverted set, the output is
    taken as the reference's negative, as from the LNA's gate to the bus.
    """
    ref = ref - np.median(ref)
    out = out - np.median(out)
    coarse = centroid(t_out, out) - centroid(t_ref, ref)
    period = 1.0 / frequency
    step = period / 400
    trial = coarse + np.arange(-period / 2, period / 2 + step, step)

    def correlation(delays):
        shifted = np.array([np.interp(t_out - d, t_ref, ref, left=0.0, right=0.0) for d in delays])
        products = shifted @ out
        energy = np.einsum("ij,ij->i", shifted, shifted)
        return products, energy

    products, energy = correlation(trial)
    score = (-1 if inverted else 1) * products / np.sqrt(np.maximum(energy, 1e-300))
    best = int(np.argmax(score))
    if 0 < best < len(trial) - 1:
        left, middle, right = score[best - 1 : best + 2]
        denominator = left - 2 * middle + right
        offset = 0.5 * (left - right) / denominator if denominator != 0 else 0.0
    else:
        offset = 0.0
    delay = trial[best] + offset * step
    product, power = correlation([delay])
    return delay, product[0] / power[0]


def bursts(t, stimulus, gap=100e-9, fraction=0.05):
    """Start and stop times of the bursts in a stimulus, split where it rests longer than gap."""
    active = np.abs(stimulus - np.median(stimulus)) > fraction * np.max(np.abs(stimulus - np.median(stimulus)))
    times = t[active]
    if len(times) == 0:
        raise RecordError("stimulus holds no burst")
    breaks = np.nonzero(np.diff(times) > gap)[0]
    starts = np.concatenate([[times[0]], times[breaks + 1]])
    stops = np.concatenate([times[breaks], [times[-1]]])
    return list(zip(starts, stops))


def one_burst(t, stimulus):
    found = bursts(t, stimulus)
    if len(found) != 1:
        raise RecordError(f"stimulus holds {len(found)} bursts, want one")
    return found


def window(t, values, start, stop):
    keep = (t >= start) & (t <= stop)
    return t[keep], values[keep]


# bench figures

def channel_figures(record):
    t = record["scale"]
    edges = clock_edges(record)
    t_bus, bus = sample_bus(record, edges)
    (start, stop), = one_burst(t, record["src"])
    end = stop + 12 * SLOT
    line_in = record["outp"] - record["outn"]
    delay, _ = align(*window(t, line_in, start, end), *window(t_bus, bus, start, end))
    in_delay, gain = align(*window(t, record["in"], start, end), *window(t_bus, bus, start, end), inverted=True)
    figures = {"delay_ns": delay * 1e9, "gain_db": 20 * math.log10(abs(gain))}
    figures.update(output_figures(record, edges, t_bus, bus, start, end, in_delay, gain))
    return figures


def slot_charges(record, edges):
    """Charge of IOUTP - IOUTN into the load over each slot, stamped with the edge that ends it."""
    t = record["scale"]
    current = record["i_outp"] - record["i_outn"]
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))])
    edges = edges[(edges >= t[0]) & (edges <= t[-1])]
    if len(edges) < 3:
        raise RecordError("too few slots for a charge record")
    at_edges = np.interp(edges, t, charge)
    return edges[1:], np.diff(at_edges)


def output_figures(record, edges, t_bus, bus, start, end, delay, gain):
    """Slot charge against IN at the bus's delay and one slot earlier, and the converter's Gm.

    The charge of each slot is fitted to IN sampled at the delay of the gain fit (this slot's
    sample) and one slot earlier (the previous sample). Gm is the slope of the differential
    current against the differential bus, both taken where the bus is sampled. A PMOS pair's
    current rises as its gate falls, so the slope is printed with its sign turned.
    """
    t = record["scale"]
    stamps, charges = window(*slot_charges(record, edges), start, end)
    if len(stamps) < 8:
        raise RecordError("too few slots in the burst for a charge fit")
    line = record["in"] - np.median(record["in"])
    matrix = np.column_stack([np.interp(stamps - delay, t, line, left=0.0, right=0.0),
                              np.interp(stamps - delay - SLOT, t, line, left=0.0, right=0.0),
                              np.ones_like(stamps)])
    this, previous, _ = np.linalg.lstsq(matrix, charges, rcond=None)[0]
    if this == 0:
        raise RecordError("no output charge follows IN")

    _, current = sample_bus(record, edges, signal=record["i_outp"] - record["i_outn"])
    held = (t_bus >= start) & (t_bus <= end)
    if np.ptp(bus[held]) == 0:
        raise RecordError("the bus does not move in the burst")
    gm = -np.polyfit(bus[held], current[held], 1)[0]
    return {
        "charge_fc_per_mv": this * 1e12,
        "charge_gm_us": this / SLOT * 1e6,
        "leakage_pct": 100 * previous / this,
        "vi_gm_us": gm * 1e6,
        "charge_ratio": this / (-gain * gm * SLOT),
    }


def step_errors(delays):
    """Largest |delay(code) - delay(0) - 40 ns x code| and the error of every code."""
    if sorted(delays) != list(range(8)):
        raise RecordError(f"codes measured: {sorted(delays)}, want 0 to 7")
    errors = {code: delays[code] - delays[0] - SLOT * code for code in range(1, 8)}
    return max(abs(error) for error in errors.values()), errors


def code_at(record, time):
    bits = [record[name][np.searchsorted(record["scale"], time)] for name in ("d2", "d1", "d0")]
    high = 0.5 * max(record["d2"].max(), record["d1"].max(), record["d0"].max(), 1e-3)
    return sum(1 << (2 - index) for index, bit in enumerate(bits) if bit > high)


def old_sample_echo(t, line_in, t_bus, bus, start, stop, delay):
    """Residue of each cell's previous sample, which comes out eight slots after the main output.

    The bus is fitted to the line input at the measured delay and at that delay plus eight
    slots together, so the main output's tail does not count as echo.
    """
    times, values = window(t_bus, bus, start, stop)
    if len(times) < 16 or times[-1] < stop - SLOT:
        raise RecordError("record ends before the old-sample echo of the last burst")
    reference = line_in - np.median(line_in)
    main = np.interp(times - delay, t, reference, left=0.0, right=0.0)
    late = np.interp(times - delay - 8 * SLOT, t, reference, left=0.0, right=0.0)
    matrix = np.column_stack([main, late, np.ones_like(times)])
    solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
    return solution[1] / solution[0]


def read_rises(record):
    """Times at which each cell's read gate rises through half the gates' swing, keyed by cell."""
    t = record["scale"]
    names = [f"rd{cell}" for cell in range(8)]
    high = 0.5 * max(record[name].max() for name in names)
    if high < 0.2:
        raise RecordError("no read gate opens")
    return {cell: crossings(t, record[name], high) for cell, name in enumerate(names)}


def slot_reads(record, edges):
    """{slot: (cell, time its read gate opened)} for each slot in which a read gate opens.

    A held read gate stays open into the next slot, so a read belongs to the slot in which its
    gate rises."""
    rises = read_rises(record)
    found = {}
    for slot, (begin, end) in enumerate(zip(edges[:-1], edges[1:])):
        opened = {cell: times[(times > begin) & (times < end)] for cell, times in rises.items()}
        opened = {cell: times[0] for cell, times in opened.items() if len(times)}
        if len(opened) > 1:
            raise RecordError(f"cells {sorted(opened)} read in one slot at {begin * 1e9:.1f} ns")
        if opened:
            found[slot] = next(iter(opened.items()))
    return found


def equalize_residue(record, edges):
    """Share of the previous held bus sample still on the bus when the next read opens."""
    t = record["scale"]
    bus = record["busp"] - record["busn"]
    reads = slot_reads(record, edges)
    slots = [slot for slot in reads if edges[slot] - 0.2e-9 > t[0]]
    if len(slots) < 8:
        raise RecordError(f"{len(slots)} reads in the record, too few for the equalize residue")
    held = np.interp([edges[slot] - 0.2e-9 for slot in slots], t, bus)
    before = np.interp([reads[slot][1] for slot in slots], t, bus)
    if np.ptp(held) < 1e-4:
        raise RecordError("the held bus does not move, so no residue can be fitted")
    return float(np.polyfit(held, before, 1)[0])


def codes_figures(record):
    t = record["scale"]
    edges = clock_edges(record)
    t_bus, bus = sample_bus(record, edges)
    line_in = record["outp"] - record["outn"]
    found = bursts(t, record["src"])
    delays, gains = {}, {}
    for index, (start, stop) in enumerate(found):
        code = code_at(record, start)
        if code in delays:
            raise RecordError(f"code {code} has two bursts")
        end = stop + SLOT * (code + 3)
        if index + 1 < len(found):
            end = min(end, found[index + 1][0])
        delays[code], gains[code] = align(*window(t, line_in, start, end), *window(t_bus, bus, start, end))
        if index == len(found) - 1:
            echo = old_sample_echo(t, line_in, t_bus, bus, start, end + 8 * SLOT, delays[code])
    worst, _ = step_errors(delays)
    figures = {"step_error_ns": worst * 1e9}
    figures.update({f"delay_code{code}_ns": delays[code] * 1e9 for code in range(8)})
    figures["echo_pct"] = 100 * abs(echo)
    # The read keeps the bus's share of the charge, one minus the line's gain, of what EQ left.
    residue = equalize_residue(record, edges)
    passed = 1 - np.mean([abs(gain) for gain in gains.values()])
    figures["equalize_residue_pct"] = 100 * residue
    figures["echo_one_slot_pct"] = 100 * abs(residue * passed)
    return figures


def pedestals(record):
    """Differential bus value of the last read of each cell, at zero input."""
    edges = clock_edges(record)
    t = record["scale"]
    bus = record["busp"] - record["busn"]
    found = {cell: float(np.interp(edges[slot + 1] - 0.2e-9, t, bus))
             for slot, (cell, _) in slot_reads(record, edges).items()}
    if sorted(found) != list(range(8)):
        raise RecordError(f"cells read: {sorted(found)}, want all eight")
    return [found[cell] for cell in range(8)]


def spread(values):
    mean = sum(values) / len(values)
    return max(abs(value - mean) for value in values)


def pedestal_figures(record):
    values = pedestals(record)
    figures = {"spread_mv": spread(values) * 1e3}
    figures.update({f"pedestal{cell}_mv": value * 1e3 for cell, value in enumerate(values)})
    return figures


def drift(times, values, span=1e-6):
    """Change of a sampled level over the last span of its record, from a straight-line fit."""
    keep = times >= times[-1] - span
    if np.count_nonzero(keep) < 8:
        raise RecordError(f"{np.count_nonzero(keep)} samples in the last {span * 1e6:g} us, too few for a drift")
    return float(np.polyfit(times[keep] - times[-1], values[keep], 1)[0] * span)


def wake_samples(record):
    """PD release, and the sampled differential and single-ended bus after every clock edge."""
    t = record["scale"]
    falls = crossings(t, record["pd"], 0.5 * record["pd"].max(), rising=False)
    if len(falls) != 1:
        raise RecordError(f"PD falls {len(falls)} times, want one release")
    edges = clock_edges(record)
    times, bus = sample_bus(record, edges)
    sides = {side: sample_bus(record, edges, signal=record[side])[1] for side in ("busp", "busn")}
    return falls[0], times, bus, sides


def wake_figures(record, settle_after=5e-6, settled_samples=16):
    release, times, bus, sides = wake_samples(record)
    late = times >= release + settle_after
    if np.count_nonzero(late) < settled_samples + 8:
        raise RecordError("record ends too soon after the 5 us mark")
    settled = np.mean(bus[-settled_samples:])
    figures = {"error_mv": float(np.max(np.abs(bus[late] - settled))) * 1e3,
               "drift_mv": drift(times, bus) * 1e3}
    for side, level in sides.items():
        final = np.mean(level[-settled_samples:])
        figures[f"{side}_error_mv"] = float(np.max(np.abs(level[late] - final))) * 1e3
        figures[f"{side}_drift_mv"] = drift(times, level) * 1e3
        figures[f"{side}_v"] = float(final)
    return figures


# The wake row's record ends this long after release (benches/wake.spice stops at 6.8 us).
WAKE_RECORD = 6.6e-6


def wake_long_figures(record, row_record=WAKE_RECORD, settled_samples=16):
    """Settled value as the row takes it, against the end of a record five gate time constants long.

    The row averages the last settled_samples samples of its own record. Here the same average is
    taken at the row's record end and at the end of the long record, differential and per side.
    """
    release, times, bus, sides = wake_samples(record)
    row = times <= release + row_record
    if times[-1] < release + 2 * row_record or np.count_nonzero(row) < settled_samples:
        raise RecordError("record is not long enough to compare the row's settled value with a later one")
    figures = wake_figures(record)
    levels = {"": bus, **{f"{side}_": level for side, level in sides.items()}}
    for prefix, level in levels.items():
        at_row = np.mean(level[row][-settled_samples:])
        final = np.mean(level[-settled_samples:])
        figures[f"{prefix}settled_shift_mv"] = float(at_row - final) * 1e3
    figures["record_us"] = float(times[-1] - release) * 1e6
    return figures


def power_figures(record, active_span=1e-6, rest=2e-6):
    """Active power and power-down current of VDD, and the same of the bias reference's own supply.

    The rows take VDD alone. The reference current flows from the bench's reference supply into
    IBIAS, active and asleep, and is printed beside them.
    """
    t = record["scale"]
    pd = record["pd"]
    level = 0.5 * pd.max()
    falls = crossings(t, pd, level, rising=False)
    rises = crossings(t, pd, level, rising=True)
    if len(falls) != 1 or len(rises) != 1 or rises[0] < falls[0]:
        raise RecordError("want PD released once and asserted once after it")

    def mean(current, volts, start, stop):
        keep = (t >= start) & (t <= stop)
        if stop - start <= 0 or np.count_nonzero(keep) < 2:
            raise RecordError(f"empty window {start * 1e6:.2f} to {stop * 1e6:.2f} us")
        span = t[keep][-1] - t[keep][0]
        return trapezoid(current[keep] * volts[keep], t[keep]) / span, trapezoid(current[keep], t[keep]) / span

    figures = {}
    for prefix, current, volts in (("", -record["i_vdd"], record["vdd"]), ("ref_", -record["i_ref"], record["vref"])):
        active_power, _ = mean(current, volts, rises[0] - active_span, rises[0])
        _, sleep_current = mean(current, volts, rises[0] + rest, t[-1])
        figures[f"{prefix}active_uw"] = active_power * 1e6
        figures[f"{prefix}pd_ua"] = sleep_current * 1e6
    return figures


def in_band_noise(frequency, onoise, frequency_gain, gain, band=BAND):
    """Input-referred noise in Vrms: output noise over the squared gain from the IN pin."""
    grid = np.linspace(band[0], band[1], 3001)
    if frequency[0] > band[0] or frequency[-1] < band[1] or frequency_gain[0] > band[0] or frequency_gain[-1] < band[1]:
        raise RecordError("noise or gain record does not span the band")
    density = np.interp(grid, frequency, onoise) ** 2 / np.interp(grid, frequency_gain, gain) ** 2
    return math.sqrt(trapezoid(density, grid))


def noise_figures(noise, ac):
    value = in_band_noise(noise["scale"], noise["onoise_spectrum"], ac["scale"], ac["gain_in"])
    at_source = in_band_noise(noise["scale"], noise["onoise_spectrum"], ac["scale"], ac["gain_src"])
    return {"noise_uvrms": value * 1e6, "noise_at_source_uvrms": at_source * 1e6}


def supply_figures(ac, supply, frequency=FREQUENCY, band=BAND):
    """Supply rejection referred to the IN pin: the gain from IN to OUTP - OUTN over the gain from
    VDD to OUTP - OUTN, in dB, at 6 MHz and at its worst in band."""
    for record in (ac, supply):
        if record["scale"][0] > band[0] or record["scale"][-1] < band[1]:
            raise RecordError("gain or supply record does not span the band")
    grid = np.concatenate([np.linspace(band[0], band[1], 601), [frequency]])
    from_input = np.interp(grid, ac["scale"], ac["gain_in"])
    from_supply = np.interp(grid, supply["scale"], supply["supply_gain"])
    common = np.interp(frequency, supply["scale"], supply["supply_cm_gain"])
    if np.any(from_input <= 0) or np.any(from_supply <= 0) or common <= 0:
        raise RecordError("gain or supply record holds a zero or negative magnitude")
    rejection = 20 * np.log10(from_input / from_supply)
    return {
        "psrr_db": rejection[-1],
        "psrr_band_min_db": rejection[:-1].min(),
        # VDD ripple at 6 MHz that reads as 1 uVrms at IN
        "ripple_uvrms": 10 ** (rejection[-1] / 20),
        "supply_gain_db": 20 * math.log10(from_supply[-1]),
        "supply_cm_gain_db": 20 * math.log10(common),
    }


def lna_noise_figures(folder):
    ac = read_record(os.path.join(folder, "ac.txt"), ["gain_in", "gain_src"])
    figures = noise_figures(read_record(os.path.join(folder, "noise.txt"), ["onoise_spectrum"]), ac)
    supply = read_record(os.path.join(folder, "supply.txt"), ["supply_gain", "supply_cm_gain"])
    figures.update(supply_figures(ac, supply))
    return figures


def sampled_tone(record, start, stop, harmonics):
    edges = clock_edges(record)
    times, bus = window(*sample_bus(record, edges), start, stop)
    return tone_fit(times, bus, FREQUENCY, harmonics)[1]


def hd2_figures(record):
    """HD2 of the 2 mV tone and the gain compression of the 5 mV tone that follows it."""
    t = record["scale"]
    found = bursts(t, record["src"])
    if len(found) != 2:
        raise RecordError(f"stimulus holds {len(found)} tones, want 2 mV then 5 mV")
    figures, fundamentals = {}, {}
    for name, (start, stop) in zip(("2mv", "5mv"), found):
        # Skip the ramp and five of the transducer's ring-up time constants (about 0.1 us each),
        # then a slot past the line's 160 ns at code 3 on the bus.
        begin, end = start + 0.8e-6, stop - 0.1e-6
        tones = sampled_tone(record, begin + 0.2e-6, end, 3)
        at_input = tone_fit(*window(t, record["in"], begin, end), FREQUENCY, 1)[1][0]
        fundamentals[name] = abs(tones[0]) / abs(at_input)
        figures[f"in_peak_{name}"] = abs(at_input) * 1e3
        figures[f"hd2_{name}_dbc"] = 20 * math.log10(abs(tones[1]) / abs(tones[0]))
    figures["hd2_dbc"] = figures.pop("hd2_2mv_dbc")
    figures["compression_db"] = 20 * math.log10(fundamentals["5mv"] / fundamentals["2mv"])
    return figures


def first_crossing(t, values, level, start, stop, rising, what):
    """First crossing of level between start and stop, or an error naming what was looked for."""
    found = crossings(t, values, level, rising)
    found = found[(found > start) & (found < stop)]
    if len(found) == 0:
        raise RecordError(f"no {what} between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(found[0])


def overlap(t, first, second, level, start, stop, step=1e-12):
    """Time in [start, stop] during which both gates are above level, on a 1 ps grid."""
    grid = np.arange(start, stop, step)
    both = (np.interp(grid, t, first) > level) & (np.interp(grid, t, second) > level)
    return float(np.count_nonzero(both) * step)


# The phase testbench reads cells 4, 5, 6 and 7 in slots 0 to 3. Slot 1 has on-time selects, the
# read select of slot 2 comes 0.5 ns after its edge and that of slot 3 0.5 ns before it. The select
# of slot 4 comes after the latch has closed, so that slot reads cell 7 again. Slots 5 and 6 read
# cells 0 and 1, and RUN falls in slot 7. The deck runs at 50% clock duty and again at 25% and 75%.

# clock skew across a group and setup margin, taken off the latch windows for the select budgets
SKEW = 0.5e-9
SETUP = 0.2e-9
# Both gates above a fifth of VDD counts as overlap, which is below the read switch's threshold.
OVERLAP_FRACTION = 0.2
# The sequencers' SDCs take the select latches to close 2.7 to 5.8 ns after the rising edge, so the
# selects that stand over that span are the ones a slot asks for.
LATCH_WINDOW = (2.7e-9, 5.8e-9)
DUTIES = (50, 25, 75)


def peak(t, values, start, stop):
    """Highest level in [start, stop], the ends interpolated."""
    inside = values[(t > start) & (t < stop)]
    return float(max(np.interp([start, stop], t, values).max(), inside.max(initial=-np.inf)))


def run_fall(record):
    t = record["scale"]
    falls = crossings(t, record["run"], 0.5 * record["run"].max(), rising=False)
    if len(falls) != 1 or falls[0] > t[-1] - 20e-9:
        raise RecordError("want RUN to fall once, at least 20 ns before the record ends")
    return float(falls[0])


def asked(record, name, edge, slot):
    """Whether the select name stands high over the latch window of the slot starting at edge."""
    t = record["scale"]
    start, stop = edge + LATCH_WINDOW[0], edge + LATCH_WINDOW[1]
    values = record[name]
    levels = np.concatenate([np.interp([start, stop], t, values), values[(t > start) & (t < stop)]])
    high = levels > 0.5 * record["clk"].max()
    if high.min() != high.max():
        raise RecordError(f"{name} moves inside the latch window of slot {slot}")
    return bool(high[0])


def asked_cells(record, kind, edge, slot):
    return {cell for cell in range(8) if asked(record, f"{kind}_sel{cell}", edge, slot)}


def full_slots(record):
    """Rising edges of the slots that end while RUN is still high, and the edge after the last."""
    edges = clock_edges(record)
    edges = edges[edges < run_fall(record)]
    if len(edges) < 3:
        raise RecordError(f"{len(edges)} rising edges before RUN falls, want two whole slots")
    return edges


def read_phase(record, edge, after, slot):
    t = record["scale"]
    half = 0.5 * record["clk"].max()
    start = first_crossing(t, record["read"], half, edge, after, True, f"read phase of slot {slot}")
    stop = first_crossing(t, record["read"], half, start, after, False, f"end of the read phase of slot {slot}")
    return start, stop


def wrong_slots(record):
    """Slots in which the cells written after the read phase, or read in it, are not those asked for."""
    t = record["scale"]
    half = 0.5 * record["clk"].max()
    edges = full_slots(record)
    count = 0
    for slot, (edge, after) in enumerate(zip(edges[:-1], edges[1:])):
        start, stop = read_phase(record, edge, after, slot)
        written = {cell for cell in range(8) if peak(t, record[f"wr{cell}"], stop, after) > half}
        read = {cell for cell in range(8) if peak(t, record[f"rd{cell}"], start, stop) > half}
        if written != asked_cells(record, "wr", edge, slot) or read != asked_cells(record, "rd", edge, slot):
            count += 1
    return count


def duty_figures(record, duty):
    """Wrong slots and the select window's closing in a record taken at duty percent high."""
    t = record["scale"]
    edges = clock_edges(record)
    half = 0.5 * record["clk"].max()
    falls = crossings(t, record["clk"], half, rising=False)
    highs = np.array([falls[falls > edge][0] - edge for edge in edges[:-1] if np.any(falls > edge)])
    fraction = highs.mean() / np.diff(edges).mean()
    if abs(fraction - duty / 100) > 0.02:
        raise RecordError(f"clock is high {100 * fraction:.1f}% of the period, want {duty}%")
    edge, after = edges[1], edges[2]
    opening = first_crossing(t, record["rdlatch"], half, edge, after, True, "select window opening")
    closing = first_crossing(t, record["rdlatch"], half, opening, after, False, "select window closing")
    return {f"duty_{duty}_wrong_slots": wrong_slots(record), f"duty_{duty}_latch_close_ns": (closing - edge) * 1e9}


def phase_figures(record):
    """Phase windows of slot 1 after its rising edge, the read select checks and the select budgets."""
    t = record["scale"]
    edges = clock_edges(record)
    if len(edges) < 8:
        raise RecordError(f"{len(edges)} rising edges, want eight slots")
    high = record["clk"].max()
    half = 0.5 * high

    def cross(name, start, stop, rising, what=None):
        return first_crossing(t, record[name], half, start, stop, rising, what or f"{name} {'rise' if rising else 'fall'}")

    edge, after = edges[1], edges[2]
    figures = {}
    eq_start = cross("equalize", edge, after, True)
    figures["eq_start_ns"] = eq_start - edge
    figures["eq_end_ns"] = cross("equalize", eq_start, after, False) - edge
    figures["hold_end_ns"] = cross("hold", edge - 1e-9, after, False, "held read window closing") - edge
    latch_open = cross("rdlatch", edge, after, True, "read select window opening")
    figures["rd_latch_open_ns"] = latch_open - edge
    figures["rd_latch_close_ns"] = cross("rdlatch", latch_open, after, False, "read select window closing") - edge
    read_open = cross("read", edge, after, True)
    figures["read_open_ns"] = read_open - edge
    rd_open = cross("rd5", edge, after, True)
    figures["rd_open_ns"] = rd_open - edge
    figures["held_read_end_ns"] = cross("rd5", after, edges[3], False) - after

    # Both select latches take the same window, and cell 1's write latch must follow its select
    # inside it.
    figures["wr_latch_close_ns"] = figures["rd_latch_close_ns"]
    figures["wr_latch_take_ns"] = cross("write_latch", edge, after, True, "cell 1's write latch taking its select") - edge
    figures["wr_open_ns"] = cross("wr1", edge, after, True) - edge
    figures["wr_fall_ns"] = cross("wr1", after - 5e-9, edges[3], False) - after
    figures = {name: value * 1e9 for name, value in figures.items()}
    figures["rd_select_budget_ns"] = figures["rd_latch_close_ns"] - (SKEW + SETUP) * 1e9
    figures["wr_select_budget_ns"] = figures["wr_latch_close_ns"] - (SKEW + SETUP) * 1e9

    # The new cell's gate must stay low until its slot's read phase, or it shares charge with the
    # bus that still holds the old cell's sample.
    level = OVERLAP_FRACTION * high
    for name, slot, old, new in (("late", 2, "rd5", "rd6"), ("early", 3, "rd6", "rd7")):
        start, stop = edges[slot] - 5e-9, edges[slot + 1] - 5e-9
        figures[f"{name}_read_ns"] = (cross(new, start, stop, True, f"read of the new cell in slot {slot}") - edges[slot]) * 1e9
        figures[f"{name}_overlap_ns"] = overlap(t, record[old], record[new], level, start, stop) * 1e9
        before = (t > start) & (t < cross("read", edges[slot], edges[slot + 1], True))
        figures[f"{name}_glitch_mv"] = 1e3 * float(record[new][before].max())

    opened = []
    for cell in range(8):
        rises = crossings(t, record[f"rd{cell}"], half)
        if np.any((rises > edges[4]) & (rises < edges[5])):
            opened.append(cell)
    if len(opened) != 1:
        raise RecordError(f"cells {opened} open in slot 4, want exactly one")
    figures["stale_read_cell"] = opened[0]

    run_fall(record)
    asleep = t > t[-1] - 10e-9
    figures["pd_read_mv"] = 1e3 * max(float(record[f"rd{cell}"][asleep].max()) for cell in range(8))
    return figures


def phase_bench(folder):
    """Figures of the 50% record, then the wrong slots and select window at each duty."""
    records = {duty: read_record(os.path.join(folder, "phase.txt" if duty == 50 else f"phase_duty_{duty}.txt"), PHASE)
               for duty in DUTIES}
    figures = phase_figures(records[50])
    for duty, record in records.items():
        figures.update(duty_figures(record, duty))
    return figures


# nine-channel group

GROUP_CHANNELS = 9
ALIGNED_DELAY = 320e-9
SINGLE_DELAY = 40e-9


def pulse_fit(t_ref, ref, t_out, out, delay, inverted=False, frequency=FREQUENCY):
    """Delay and gain of one sampled pulse against its continuous reference.

    out = gain * ref(t - delay) + offset by least squares, with the delay searched within half a
    carrier period of the expected one. The offset is fitted because a short window's median is
    no baseline for a pulse: on 17 samples of one it sat 0.6 mV off a 1.6 mV peak.
    """
    if len(t_out) < 8:
        raise RecordError(f"{len(t_out)} samples are too few for a pulse")
    period = 1.0 / frequency
    step = period / 400
    trial = delay + np.arange(-period / 2, period / 2 + step, step)
    base = np.median(ref)
    centred = out - out.mean()

    def shifted(lag):
        values = np.interp(t_out - lag, t_ref, ref, left=base, right=base)
        return values - values.mean()

    score = np.array([(shifted(lag) @ centred) / math.sqrt(max(shifted(lag) @ shifted(lag), 1e-300)) for lag in trial])
    score = -score if inverted else score
    best = int(np.argmax(score))
    if best in (0, len(trial) - 1):
        raise RecordError(f"the pulse lies over half a period from {delay * 1e9:.1f} ns")
    left, middle, right = score[best - 1 : best + 2]
    denominator = left - 2 * middle + right
    lag = trial[best] + (0.5 * (left - right) / denominator if denominator != 0 else 0.0) * step
    values = shifted(lag)
    return lag, float(values @ centred / (values @ values))


def burst_fit(t, reference, t_bus, bus, burst, delay, inverted=False):
    """pulse_fit of one burst of the reference against the bus over the same span, delay later."""
    start, stop = burst
    t_ref, ref = window(t, reference, start, stop)
    t_out, out = window(t_bus, bus, start + delay, stop + delay)
    return pulse_fit(t_ref, ref, t_out, out, delay, inverted)


def sampled_ratio(t_bus, bus, span, shift):
    """Gain of the bus's pulse shift later (earlier where negative) over its pulse within span,
    sample by sample, each about its own mean. shift must be whole slots, so that both pulses are
    sampled at the same phase."""
    slots = shift / SLOT
    if abs(slots - round(slots)) > 0.01:
        raise RecordError(f"the pulses lie {shift * 1e9:.1f} ns apart, not whole slots")
    index = np.nonzero((t_bus >= span[0]) & (t_bus <= span[1]))[0]
    later = index + int(round(slots))
    if len(index) < 8 or later[0] < 0 or later[-1] >= len(bus):
        raise RecordError(f"the bus holds {len(index)} samples of the first pulse and not all of the second")
    first, second = bus[index], bus[later]
    first = first - first.mean()
    second = second - second.mean()
    return float(second @ first / (first @ first))


def burst_energy(t_bus, bus, start, stop):
    """Energy of the samples within start and stop about their mean, which a whole pulse leaves
    at its baseline."""
    _, values = window(t_bus, bus, start, stop)
    if len(values) < 8:
        raise RecordError(f"{len(values)} samples from {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    values = values - values.mean()
    return float(values @ values)


def beamform_figures(record):
    """Aligned gain and delay, one channel's share and the coherent gain, and the active power.

    Element 1's echo marks the aligned set and the record's `single` marks element 8's lone echo
    ahead of it. Element 1 sits at code 7 and element 8 at code 0, and the aligned output comes
    whole slots after the lone one, so the two are compared sample by sample.
    """
    t = record["scale"]
    edges = clock_edges(record)
    t_bus, bus = sample_bus(record, edges)
    aligned, = one_burst(t, record["src1"])
    single, = one_burst(t, record["single"])
    if sum(single) >= sum(aligned):
        raise RecordError("want the lone echo ahead of the aligned set")

    line = record["outp1"] - record["outn1"]
    delay, _ = burst_fit(t, line, t_bus, bus, aligned, ALIGNED_DELAY)
    _, aligned_gain = burst_fit(t, record["in1"], t_bus, bus, aligned, ALIGNED_DELAY, inverted=True)
    _, single_gain = burst_fit(t, record["in8"], t_bus, bus, single, SINGLE_DELAY, inverted=True)
    shift = 0.5 * (aligned[0] + aligned[1]) + ALIGNED_DELAY - 0.5 * (single[0] + single[1]) - SINGLE_DELAY
    ratio = sampled_ratio(t_bus, bus, (single[0] + SINGLE_DELAY, single[1] + SINGLE_DELAY), shift)

    run = record["run"]
    starts = crossings(t, run, 0.5 * run.max())
    if len(starts) != 1:
        raise RecordError(f"RUN rises {len(starts)} times, want once")
    keep = t >= starts[0] + 5 * SLOT
    if np.count_nonzero(keep) < 2 or t[-1] - starts[0] < 10 * SLOT:
        raise RecordError("the record ends before the slots have run")
    power = -trapezoid(record["i_vdd"][keep] * record["vdd"][keep], t[keep]) / (t[keep][-1] - t[keep][0])

    return {
        "aligned_gain_db": 20 * math.log10(abs(aligned_gain)),
        "aligned_delay_ns": delay * 1e9,
        "aligned_delay_error_ns": abs(delay - ALIGNED_DELAY) * 1e9,
        "single_gain_db": 20 * math.log10(abs(single_gain)),
        "coherent_gain_db": 20 * math.log10(abs(ratio)),
        "active_uw_per_channel": power * 1e6 / GROUP_CHANNELS,
    }


def misaligned_figures(record):
    """Gain of the misaligned sum from element 1's IN, by the energy of the sampled bus over that of
    the sampled IN. Element 1's echo comes first and element 8's last, each read one slot later."""
    t = record["scale"]
    edges = clock_edges(record)
    t_bus, bus = sample_bus(record, edges)
    _, line_in = sample_bus(record, edges, signal=record["in1"])
    first, = one_burst(t, record["src1"])
    last, = one_burst(t, record["src8"])
    if last[1] <= first[1]:
        raise RecordError("want element 8's echo after element 1's")
    energy = burst_energy(t_bus, bus, first[0] + SINGLE_DELAY, last[1] + SINGLE_DELAY)
    reference = burst_energy(t_bus, line_in, first[0], first[1])
    return {"misaligned_gain_db": 10 * math.log10(energy / reference)}


def group_power_figures(record, span=0.48e-6):
    """Power-down current of the group's VDD and of its bias references, over the record's last span."""
    t = record["scale"]
    if record["pd"].min() < 0.5 * record["pd"].max() or record["pd"].max() < 0.5:
        raise RecordError("want PD asserted throughout the record")
    if record["run"].max() > 0.5 * record["pd"].max():
        raise RecordError("RUN rose in power-down")
    keep = t >= t[-1] - span
    if t[-1] - t[0] < 1.5 * span or np.count_nonzero(keep) < 2:
        raise RecordError(f"record of {(t[-1] - t[0]) * 1e6:.2f} us is too short for a {span * 1e6:.1f} us average")
    figures = {}
    for prefix, current in (("", -record["i_vdd"]), ("ref_", -record["i_ref"])):
        mean = trapezoid(current[keep], t[keep]) / (t[keep][-1] - t[keep][0])
        figures[f"{prefix}pd_ua"] = mean * 1e6
        figures[f"{prefix}pd_ua_per_channel"] = mean * 1e6 / GROUP_CHANNELS
    return figures


# command line

CHANNEL = ["clk", "src", "in", "outp", "outn", "busp", "busn"]
OUTPUT = CHANNEL + ["i_outp", "i_outn"]
CODES = CHANNEL + ["d2", "d1", "d0"] + [f"rd{cell}" for cell in range(8)]
WAKE = ["clk", "pd", "busp", "busn"]
POWER = ["pd", "vdd", "i_vdd", "vref", "i_ref"]
BEAMFORM = ["clk", "src1", "single", "vdd", "i_vdd", "in1", "in8", "outp1", "outn1", "busp", "busn", "run"]
MISALIGNED = ["clk", "src1", "src8", "in1", "busp", "busn"]
GROUP_POWER = ["pd", "vdd", "i_vdd", "vref", "i_ref", "run"]
PHASE = (["clk", "run", "equalize", "read", "hold", "rdlatch", "write_latch"]
         + [f"{kind}{cell}" for kind in ("wr", "rd", "wr_sel", "rd_sel") for cell in range(8)])
BENCHES = {
    "channel": lambda folder: channel_figures(read_record(os.path.join(folder, "channel.txt"), OUTPUT)),
    "codes": lambda folder: codes_figures(read_record(os.path.join(folder, "codes.txt"), CODES)),
    "pedestal": lambda folder: pedestal_figures(
        read_record(os.path.join(folder, "pedestal.txt"), ["clk", "busp", "busn"] + [f"rd{cell}" for cell in range(8)])),
    "wake": lambda folder: wake_figures(read_record(os.path.join(folder, "wake.txt"), WAKE)),
    "wake_long": lambda folder: wake_long_figures(read_record(os.path.join(folder, "wake.txt"), WAKE)),
    "power": lambda folder: power_figures(read_record(os.path.join(folder, "power.txt"), POWER)),
    "lna_noise": lna_noise_figures,
    "hd2": lambda folder: hd2_figures(read_record(os.path.join(folder, "hd2.txt"), CHANNEL)),
    "phase": phase_bench,
    "group_power": lambda folder: group_power_figures(read_record(os.path.join(folder, "group_power.txt"), GROUP_POWER)),
    "beamform": lambda folder: beamform_figures(read_record(os.path.join(folder, "beamform.txt"), BEAMFORM)),
    "beamform_muted": lambda folder: beamform_figures(read_record(os.path.join(folder, "beamform_muted.txt"), BEAMFORM)),
    "misaligned": lambda folder: misaligned_figures(read_record(os.path.join(folder, "misaligned.txt"), MISALIGNED)),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} (reads the records in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except RecordError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
