"""In-band noise of the sampled bus in a transient, and the seeded noise sources that drive it."""

import math
import os

import numpy as np

from measure import RecordError, clock_edges, read_record, tone_fit

SAMPLE_RATE = 25e6
BAND = (4.5e6, 7.5e6)
EARLY = 0.2e-9
PATTERN = 8
TONE = 6e6
SEGMENT = 50
RECORD = ["clk", "in", "busp", "busn"]

trapezoid = getattr(np, "trapezoid", None) or np.trapz


# seeded sources

def noise_values(seed, count, sources):
    """Independent unit normal sequences, one a row, from numpy's generator with this seed."""
    return np.random.default_rng(seed).standard_normal((sources, count))


def write_noise_sources(path, seed, densities, step, stop):
    """Time and one current column per source for ngspice's filesource model.

    Linear interpolation between points spaced step apart gives the one-sided density
    2 sigma^2 step sinc^4(f step), so each column gets sigma = sqrt(density / (2 step)).
    The first point is zero, so the operating point carries no noise.
    """
    densities = [float(density) for density in densities]
    if step <= 0 or stop <= step or any(not math.isfinite(value) or value < 0 for value in densities):
        raise ValueError(f"bad noise source: step {step}, stop {stop}, densities {densities}")
    count = int(math.ceil(stop / step)) + 1
    values = noise_values(seed, count, len(densities))
    values *= np.sqrt(np.array(densities) / (2 * step))[:, None]
    values[:, 0] = 0.0
    times = step * np.arange(count)
    np.savetxt(path, np.column_stack([times, values.T]), fmt="%.7e")
    return count


def pwl_loss(frequency, step):
    """Density of the interpolated source against the white density it was sized for."""
    return np.sinc(np.asarray(frequency, dtype=float) * step) ** 4


# sampling

def sample_slots(record, settle, slots, early=EARLY):
    """Differential bus just before rising edges settle .. settle + slots - 1, with their times."""
    if settle < 0 or slots < 2 * SEGMENT:
        raise RecordError(f"want at least {2 * SEGMENT} slots after settling, got {slots}")
    edges = clock_edges(record)
    if len(edges) < settle + slots:
        raise RecordError(f"record has {len(edges)} rising edges, want {settle + slots}")
    times = edges[settle:settle + slots] - early
    t = record["scale"]
    if times[0] <= t[0]:
        raise RecordError("first sample falls before the record starts")
    bus = np.interp(times, t, record["busp"] - record["busn"])
    return times, bus


def remove_pattern(times, values, tone=TONE, pattern=PATTERN):
    """Residual after a least-squares fit of one mean per cell and a tone, and the tone's amplitude.

    At code 0 every cell returns once in eight slots, so each cell's pedestal is a line at a
    multiple of 25 / 8 MHz (6.25 MHz lies in band). The fit takes these lines and the gain tone
    out, and removed_dof() counts what that costs the in-band estimate.
    """
    count = len(values)
    if count < 4 * pattern:
        raise RecordError(f"{count} samples are too few for the cell and tone fit")
    phase = np.arange(count) % pattern
    columns = [(phase == cell).astype(float) for cell in range(pattern)]
    if tone:
        angle = 2 * math.pi * tone * times
        columns += [np.cos(angle), np.sin(angle)]
    matrix = np.column_stack(columns)
    solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
    residual = values - matrix @ solution
    amplitude = complex(solution[pattern], -solution[pattern + 1]) if tone else 0j
    return residual, amplitude


def removed_dof(rate=SAMPLE_RATE, band=BAND, tone=TONE, pattern=PATTERN):
    """Real degrees of freedom that remove_pattern() takes out of the band."""
    lines = [rate * k / pattern for k in range(pattern // 2 + 1)] + ([tone] if tone else [])
    removed = 0
    for frequency in lines:
        if band[0] <= frequency <= band[1]:
            removed += 1 if frequency in (0.0, rate / 2) else 2
    return removed


# estimator

def welch_density(values, rate=SAMPLE_RATE, segment=SEGMENT):
    """One-sided density of a sampled sequence, in units^2/Hz.

    Welch's estimate with periodic Hann segments of 50 samples (2 us, 0.5 MHz bins, so the
    band's edges fall on bins), half overlapped, each segment's mean and slope removed.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 * segment:
        raise RecordError(f"{values.size} samples are too few for {segment}-sample segments")
    if not np.all(np.isfinite(values)):
        raise RecordError("sampled sequence holds nan or inf")
    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(segment) / segment)
    ramp = np.arange(segment) - (segment - 1) / 2
    starts = range(0, len(values) - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = values[start:start + segment]
        piece = piece - piece.mean() - ramp * (ramp @ piece) / (ramp @ ramp)
        power += np.abs(np.fft.rfft(piece * window)) ** 2
    density = power / (len(starts) * rate * np.sum(window ** 2))
    density[1:segment // 2] *= 2
    return np.fft.rfftfreq(segment, 1 / rate), density


def band_power(frequency, density, band=BAND):
    """Trapezoid integral of the density over the band, whose edges must be bins."""
    spacing = frequency[1] - frequency[0]
    inside = (frequency >= band[0] - 1e-6 * spacing) & (frequency <= band[1] + 1e-6 * spacing)
    chosen = frequency[inside]
    if len(chosen) < 3 or abs(chosen[0] - band[0]) > 1e-6 * spacing or abs(chosen[-1] - band[1]) > 1e-6 * spacing:
        raise RecordError(f"band {band[0]:g} to {band[1]:g} Hz does not fall on the estimate's bins")
    return trapezoid(density[inside], chosen)


def in_band_power(values, removed=0, rate=SAMPLE_RATE, band=BAND):
    """In-band power of a sequence, scaled up for the in-band degrees of freedom a fit removed."""
    frequency, density = welch_density(values, rate)
    available = 2 * len(values) * (band[1] - band[0]) / rate
    if removed >= available / 2:
        raise RecordError(f"{len(values)} samples are too few: the fit takes {removed} of {available:.0f} in-band degrees of freedom")
    return band_power(frequency, density, band) * available / (available - removed)


# figures

def noise_figures(record, settle, slots, tone=TONE):
    """In-band noise of the bus, the gain of the tone from IN, and the noise referred to IN."""
    times, bus = sample_slots(record, settle, slots)
    residual, at_bus = remove_pattern(times, bus, tone)
    power = in_band_power(residual, removed_dof(tone=tone))
    t = record["scale"]
    keep = (t >= times[0]) & (t <= times[-1])
    at_in = tone_fit(t[keep], record["in"][keep], tone)[1][0]
    if abs(at_in) == 0 or abs(at_bus) == 0:
        raise RecordError("the gain tone is missing at IN or on the bus")
    gain = abs(at_bus) / abs(at_in)
    return {
        "samples": len(bus),
        "bus_noise_uvrms": math.sqrt(power) * 1e6,
        "gain_db": 20 * math.log10(gain),
        "tone_in_uv": abs(at_in) * 1e6,
        "noise_uvrms": math.sqrt(power) / gain * 1e6,
    }


def read_noise_record(folder, name="noise_check.txt"):
    return read_record(os.path.join(folder, name), RECORD)


def pooled(runs):
    """Pooled in-band noise (uVrms) of several runs, weighted by their samples, and its standard
    error in dB from the spread between runs."""
    if len(runs) < 1:
        raise RecordError("no runs to pool")
    samples = np.array([run["samples"] for run in runs], dtype=float)
    powers = np.array([run["noise_uvrms"] ** 2 for run in runs])
    if np.any(samples <= 0) or not np.all(np.isfinite(powers)):
        raise RecordError("a run has no samples or no figure")
    mean = float(samples @ powers / samples.sum())
    if len(runs) > 1:
        spread = float(np.sqrt(samples @ (powers - mean) ** 2 / samples.sum() / (len(runs) - 1)))
        error_db = 10 * math.log10(1 + spread / mean)
    else:
        error_db = math.nan
    return math.sqrt(mean), error_db
