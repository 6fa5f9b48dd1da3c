"""Model of the kutbeam channel's errors and noise, from parameters that the block benches measure."""

import math

import numpy as np

trapezoid = getattr(np, "trapezoid", None) or np.trapz

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

SAMPLE_RATE = 25e6
BAND = (4.5e6, 7.5e6)
CENTRE = 6e6


class ParameterError(Exception):
    pass


def kelvin(celsius):
    return celsius + 273.15


def thermal_voltage(celsius):
    return BOLTZMANN * kelvin(celsius) / ELECTRON


def require(parameters, *names):
    """The named parameters as floats; a missing or non-finite one is an error."""
    values = []
    for name in names:
        if name not in parameters:
            raise ParameterError(f"parameter {name} is missing")
        value = float(parameters[name])
        if not math.isfinite(value):
            raise ParameterError(f"parameter {name} is {value}")
        values.append(value)
    return values


# MOSFET channel noise

def source_charge(gm_over_id, slope, celsius):
    """Normalised inversion charge at the source, q_s, from gm/Id = 1 / (n U_T (1 + q_s))."""
    efficiency = slope * thermal_voltage(celsius) * gm_over_id
    return max(1 / efficiency - 1, 0.0)


def inversion_coefficient(charge):
    return charge * charge + charge


def excess_noise_factor(charge):
    """Charge-sheet channel noise in saturation, referred to the source transconductance:
    1/2 in weak inversion, 2/3 in strong inversion."""
    return (0.5 + 2 * charge / 3) / (1 + charge)


def noise_factors(parameters, side):
    """gm/Id, source charge, inversion coefficient and n gamma of one LNA half, for the printout."""
    half = lna_half(parameters, side)
    celsius, = require(parameters, "temp")
    efficiency = half["gm"] / half["id"]
    charge = source_charge(efficiency, half["slope"], celsius)
    return {"gm_over_id": efficiency, "source_charge": charge, "inversion_coefficient": inversion_coefficient(charge),
            "n_gamma": half["slope"] * excess_noise_factor(charge)}


def drain_noise(gm, slope, drain_current, celsius):
    """Channel noise current density 4kT n gamma gm, in A^2/Hz."""
    charge = source_charge(gm / drain_current, slope, celsius)
    return 4 * BOLTZMANN * kelvin(celsius) * slope * excess_noise_factor(charge) * gm


def flicker_gate_noise(coefficient, exponent, frequency):
    """Gate-referred flicker noise K / f^alpha, in V^2/Hz."""
    return coefficient / np.power(frequency, exponent)


def resistor_noise(resistance, celsius):
    """Thermal noise current density of a resistor, in A^2/Hz."""
    return 4 * BOLTZMANN * kelvin(celsius) / resistance


# networks

def omega(frequency):
    return 2j * np.pi * frequency


def transducer_impedance(frequency, rs, ls, cs, cp):
    """Butterworth-Van Dyke transducer seen from its electrode, source side grounded."""
    motional = rs + omega(frequency) * ls + 1 / (omega(frequency) * cs)
    return 1 / (1 / motional + omega(frequency) * cp)


# LNA

def lna_half(parameters, side):
    keys = ("gm", "slope", "id", "rl", "r_out", "c_out", "cgd", "c_gate", "rb")
    return dict(zip(keys, require(parameters, *(f"{key}_{side}" for key in keys))))


def load_admittance(half, frequency):
    """Drain node to ground with the gate held, the gate-drain overlap included."""
    return 1 / half["r_out"] + omega(frequency) * half["c_out"]


def forward(half, frequency):
    return half["gm"] - omega(frequency) * half["cgd"]


def gate_admittance(parameters, side, frequency):
    """Gate node to ground, the gate-drain overlap left out. The signal gate also sees the
    transducer; the replica sees its capacitor."""
    half = lna_half(parameters, side)
    admittance = 1 / half["rb"] + omega(frequency) * half["c_gate"]
    if side == "signal":
        rs, ls, cs, cp = require(parameters, "transducer_rs", "transducer_ls", "transducer_cs", "transducer_cp")
        admittance = admittance + 1 / transducer_impedance(frequency, rs, ls, cs, cp)
    return admittance


def half_gain(half, frequency):
    """Gate to drain with the gate driven, inverting."""
    return -forward(half, frequency) / load_admittance(half, frequency)


def lna_gain(parameters, frequency):
    """Gain from the IN pin to OUTP - OUTN. The replica half carries no signal."""
    return -half_gain(lna_half(parameters, "signal"), frequency)


def drain_transfer(parameters, side, frequency):
    """Drain voltage per unit noise current at the drain. The overlap feeds the drain back to a
    gate that sits on a finite impedance, which lowers this below the plain load."""
    half = lna_half(parameters, side)
    overlap = omega(frequency) * half["cgd"]
    feedback = forward(half, frequency) * overlap / (gate_admittance(parameters, side, frequency) + overlap)
    return 1 / (load_admittance(half, frequency) + feedback)


def gate_transfer(parameters, side, frequency):
    """Drain voltage per unit noise current into the gate node (the gate bias resistor's)."""
    half = lna_half(parameters, side)
    gain = half_gain(half, frequency)
    gate = gate_admittance(parameters, side, frequency) + omega(frequency) * half["cgd"] * (1 - gain)
    return gain / gate


def lna_noise_parts(parameters, frequency):
    """Output noise density of OUTP - OUTN in V^2/Hz, by source."""
    celsius, = require(parameters, "temp")
    coefficient, exponent = require(parameters, "flicker_k", "flicker_alpha")
    parts = {}
    for side in ("signal", "replica"):
        half = lna_half(parameters, side)
        drain = np.abs(drain_transfer(parameters, side, frequency)) ** 2
        parts[f"channel_{side}"] = drain_noise(half["gm"], half["slope"], half["id"], celsius) * drain
        parts[f"load_{side}"] = resistor_noise(half["rl"], celsius) * drain
        parts[f"flicker_{side}"] = half["gm"] ** 2 * flicker_gate_noise(coefficient, exponent, frequency) * drain
        parts[f"rb_{side}"] = resistor_noise(half["rb"], celsius) * np.abs(gate_transfer(parameters, side, frequency)) ** 2
    return parts


def lna_input_noise(parameters, frequency):
    """Input-referred noise density at the IN pin, V^2/Hz, by source."""
    gain = np.abs(lna_gain(parameters, frequency)) ** 2
    return {name: density / gain for name, density in lna_noise_parts(parameters, frequency).items()}


def band_rms(frequency, density, band=BAND):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise ParameterError("band has fewer than three frequency points")
    return math.sqrt(trapezoid(density[inside], frequency[inside]))


def band_grid(band=BAND, points=601):
    return np.linspace(band[0], band[1], points)


GATE_NETWORK = ("rb_signal", "rb_replica", "flicker_signal", "flicker_replica")


def lna_band_noise(parameters, band=BAND):
    """In-band input-referred LNA noise in Vrms, and each source's in-band power in V^2."""
    grid = band_grid(band)
    parts = lna_input_noise(parameters, grid)
    powers = {name: trapezoid(density, grid) for name, density in parts.items()}
    return band_rms(grid, sum(parts.values()), band), powers


def error_db(model_vrms, transistor_vrms):
    return abs(20 * math.log10(model_vrms / transistor_vrms))


# sampling

def ktc_variance(capacitance, celsius):
    return BOLTZMANN * kelvin(celsius) / capacitance


def fold_fraction(sample_rate, bandwidth):
    """Share of a white sampled sequence's power that lands in a band of this width."""
    return min(2 * bandwidth / sample_rate, 1.0)


def aliased_density(density, frequency, sample_rate=SAMPLE_RATE, images=40):
    """Density of a sampled sequence at each frequency: the continuous density summed over its
    images k fs +- f, one-sided."""
    total = np.array(density(frequency), dtype=float)
    for k in range(1, images + 1):
        total += density(k * sample_rate - frequency) + density(k * sample_rate + frequency)
    return total


def write_switch_variance(hold, write_node, celsius):
    """Noise of the write switch itself on the hold capacitor when it opens. The LNA's load and
    channel noise are counted in the LNA's output density."""
    return ktc_variance(hold, celsius) * write_node / (write_node + hold)


def read_variance(hold, bus, celsius, held=False):
    """Noise that the equalise and read switches leave on one bus side: the equalised bus's kT/C
    shared into the read, and, where the read switch opens before the slot ends, the bus's own
    kT C / (Cbus (C + Cbus)) that it samples then. A held read keeps the hold capacitor on the bus
    to the end of the slot, so its switch leaves only wideband noise that the slot averages out."""
    loss = hold / (hold + bus)
    opened = 0.0 if held else loss
    return ((1 - loss) ** 2 + opened) * ktc_variance(bus, celsius)


def bus_capacitance(hold, read_loss):
    return hold * (1 / read_loss - 1)


# delay line errors

def feedthrough(overlap, hold, swing):
    """Clock feedthrough of a switch's falling gate onto its hold capacitor, V."""
    return swing * overlap / (overlap + hold)


def delay_line_errors(parameters):
    """Pedestal and gain error of one cell, written then read, from the cell bench's records. The
    write edge leaves an offset on each hold capacitor (feedthrough by the overlap, the rest
    channel charge), the read shares it onto the bus with a loss and a kick of its own, and a
    difference in read loss between the sides turns the common level into a pedestal too."""
    vdd, overlap, hold = require(parameters, "vdd", "c_overlap_write", "c_hold")
    figures = {}
    for side in ("p", "n"):
        offset, slope, loss, kick, level, bus = require(
            parameters, f"write_offset_{side}", f"write_slope_{side}", f"read_loss_{side}", f"read_kick_{side}",
            f"input_level_{side}", f"bus_level_{side}")
        figures[f"feedthrough_{side}"] = -feedthrough(overlap, hold, vdd)
        figures[f"injection_{side}"] = offset - figures[f"feedthrough_{side}"]
        figures[f"output_offset_{side}"] = loss * offset + kick
        figures[f"read_level_{side}"] = loss * (level - bus)
        figures[f"gain_{side}"] = loss * (1 + slope)
    figures["residual_injection"] = figures["injection_p"] - figures["injection_n"]
    figures["residual_feedthrough"] = figures["feedthrough_p"] - figures["feedthrough_n"]
    figures["read_mismatch"] = figures["read_level_p"] - figures["read_level_n"]
    figures["pedestal"] = figures["output_offset_p"] - figures["output_offset_n"] + figures["read_mismatch"]
    figures["gain_error"] = parameters["write_slope_p"]
    return figures


# channel

def channel_gain(parameters, frequency):
    """Gain from the IN pin to the sampled bus, differential."""
    loss, slope = require(parameters, "read_loss_p", "write_slope_p")
    return np.abs(lna_gain(parameters, frequency)) * loss * (1 + slope)


def gain_db(parameters, frequency):
    return 20 * np.log10(channel_gain(parameters, np.asarray(frequency, dtype=float)))


def folded_lna_output(parameters, frequency, sample_rate=SAMPLE_RATE):
    """Density of OUTP - OUTN as the write sampling leaves it on a cell, every image folded in."""
    def density(at):
        return sum(lna_noise_parts(parameters, np.maximum(at, 1.0)).values())

    return aliased_density(density, frequency, sample_rate)


def sampled_density(variance, grid, band=BAND, sample_rate=SAMPLE_RATE):
    """A sampled variance as white density over the Nyquist band, on the band's grid."""
    width = band[1] - band[0]
    return np.full_like(grid, variance * fold_fraction(sample_rate, width) / width)


def channel_noise(parameters, held=False, band=BAND, sample_rate=SAMPLE_RATE):
    """Input-referred channel noise in band, Vrms, and its parts. ngspice has no periodic noise
    analysis, so this is an estimate: the LNA's output noise aliased by the write sampling, the
    write switch's kT/C and the bus's equalise and read noise, each white over the Nyquist band
    where it is a sampled variance. held says whether the read switch stays closed to the end of
    the slot."""
    celsius, hold, write_node = require(parameters, "temp", "c_hold", "c_write_node")
    loss, = require(parameters, "read_loss_p")
    bus = bus_capacitance(hold, loss)
    grid = band_grid(band)
    gain = channel_gain(parameters, grid) ** 2

    lna = folded_lna_output(parameters, grid, sample_rate) * loss ** 2
    write = sampled_density(2 * loss ** 2 * write_switch_variance(hold, write_node, celsius), grid, band, sample_rate)
    read = sampled_density(2 * read_variance(hold, bus, celsius, held), grid, band, sample_rate)
    parts = {"lna_aliased": band_rms(grid, lna / gain, band), "switches": band_rms(grid, (write + read) / gain, band),
             "write": band_rms(grid, write / gain, band), "bus": band_rms(grid, read / gain, band)}
    total = math.sqrt(parts["lna_aliased"] ** 2 + parts["switches"] ** 2)
    return total, parts, bus


# nine-channel group

def group_bus_capacitance(parameters):
    """Summing bus a side: every core's read bus, one converter's input and the group's route. A
    core's bus is the channel's measured bus less the channel's route to its converter and that
    converter. The bus that the channel's read loss implies is no measure of it: at ss_cold it
    came out below the route and the converter together."""
    channel_bus, channel_route, converter, group_route, channels = require(
        parameters, "c_bus_off", "c_route_bus", "c_vi_input", "c_route_summing_bus", "group_channels")
    if channels < 1 or channels != int(channels):
        raise ParameterError(f"group_channels is {channels}")
    core = channel_bus - channel_route - converter
    if core <= 0 or converter < 0 or group_route < 0:
        raise ParameterError(f"summing bus parts are not positive: core {core:g}, converter {converter:g}, "
                             f"route {group_route:g}")
    return channels * core + converter + group_route


def group_read(parameters):
    """Read loss of an echo aligned on every channel, N C/(N C + Cbus), and one channel's share,
    C/(N C + Cbus)."""
    hold, channels = require(parameters, "c_hold", "group_channels")
    total = channels * hold + group_bus_capacitance(parameters)
    return channels * hold / total, hold / total


def group_gain(parameters, frequency):
    """Gain from one element's IN to the summing bus, differential, for an echo that the codes
    align on every channel."""
    slope, = require(parameters, "write_slope_p")
    aligned, _ = group_read(parameters)
    return np.abs(lna_gain(parameters, frequency)) * aligned * (1 + slope)


def summing_bus_kept(hold, bus, channels, celsius):
    """Variance that the summing bus keeps a side when every read opens, kT (1/Cbus - 1/(N C + Cbus))."""
    return ktc_variance(bus, celsius) - ktc_variance(channels * hold + bus, celsius)


def group_noise(parameters, held=False, band=BAND, sample_rate=SAMPLE_RATE):
    """Group noise in band for an aligned echo, referred to one element's IN, Vrms, and its parts.
    Each channel's folded LNA noise and write kT/C reach the bus through its share and add in
    power, so against the aligned signal they are 1/N of the channel's in power. The summing bus is one
    term for the whole group: the equalised bus shared into the read and, where the reads open
    before the slot ends, what the bus keeps then. held is the read kind of every channel."""
    celsius, hold, write_node = require(parameters, "temp", "c_hold", "c_write_node")
    channels, = require(parameters, "group_channels")
    bus = group_bus_capacitance(parameters)
    _, share = group_read(parameters)
    grid = band_grid(band)
    gain = group_gain(parameters, grid) ** 2

    lna = folded_lna_output(parameters, grid, sample_rate) * channels * share ** 2
    write = sampled_density(2 * channels * share ** 2 * write_switch_variance(hold, write_node, celsius), grid, band,
                            sample_rate)
    summing = sampled_density(2 * read_variance(channels * hold, bus, celsius, held), grid, band, sample_rate)
    parts = {"lna": band_rms(grid, lna / gain, band), "write": band_rms(grid, write / gain, band),
             "bus": band_rms(grid, summing / gain, band)}
    total = math.sqrt(sum(part ** 2 for part in parts.values()))
    return total, parts, bus


def worst(*estimates):
    """The (total, parts) estimate with the largest total."""
    return max(estimates, key=lambda estimate: estimate[0])


def figures(parameters, transistor_noise_vrms):
    """Every figure the model prints, in the units the bench prints them."""
    noise, powers = lna_band_noise(parameters)
    held, held_same_slot = require(parameters, "read_held", "read_held_same_slot")
    # Codes 0 to 6 read a cell that is not written in the same slot; code 7 rewrites it.
    held_total, held_parts, bus = channel_noise(parameters, held > 0.5)
    code7_total, code7_parts, _ = channel_noise(parameters, held_same_slot > 0.5)
    total, parts = worst((held_total, held_parts), (code7_total, code7_parts))
    errors = delay_line_errors(parameters)

    # group, at the same read kinds
    celsius, hold, channels = require(parameters, "temp", "c_hold", "group_channels")
    group_held, group_held_parts, group_bus = group_noise(parameters, held > 0.5)
    group_code7, group_code7_parts, _ = group_noise(parameters, held_same_slot > 0.5)
    group_total, group_parts = worst((group_held, group_held_parts), (group_code7, group_code7_parts))
    aligned, share = group_read(parameters)

    result = {
        "lna_noise_model_uvrms": noise * 1e6,
        "lna_noise_transistor_uvrms": transistor_noise_vrms * 1e6,
        "gate_noise_uv2": sum(powers[name] for name in GATE_NETWORK) * 1e12,
        "noise_error_db": error_db(noise, transistor_noise_vrms),
        "channel_noise_uvrms": total * 1e6,
        "channel_noise_lna_uvrms": parts["lna_aliased"] * 1e6,
        "channel_noise_switches_uvrms": parts["switches"] * 1e6,
        "channel_noise_write_uvrms": parts["write"] * 1e6,
        "channel_noise_bus_uvrms": parts["bus"] * 1e6,
        "channel_noise_codes_0_6_uvrms": held_total * 1e6,
        "channel_noise_switches_codes_0_6_uvrms": held_parts["switches"] * 1e6,
        "channel_noise_code_7_uvrms": code7_total * 1e6,
        "read_held": held,
        "read_held_code_7": held_same_slot,
        "c_bus_ff": bus * 1e15,
        "group_noise_uvrms": group_total * 1e6,
        "group_noise_lna_uvrms": group_parts["lna"] * 1e6,
        "group_noise_write_uvrms": group_parts["write"] * 1e6,
        "group_noise_bus_uvrms": group_parts["bus"] * 1e6,
        "group_noise_codes_0_6_uvrms": group_held * 1e6,
        "group_noise_bus_codes_0_6_uvrms": group_held_parts["bus"] * 1e6,
        "group_noise_code_7_uvrms": group_code7 * 1e6,
        "group_noise_bus_code_7_uvrms": group_code7_parts["bus"] * 1e6,
        "group_bus_ff": group_bus * 1e15,
        "group_bus_kept_uv": math.sqrt(summing_bus_kept(hold, group_bus, channels, celsius)) * 1e6,
        "group_gain_db": float(20 * math.log10(group_gain(parameters, CENTRE))),
        "group_share_db": 20 * math.log10(share),
        "group_coherent_db": 20 * math.log10(aligned / share),
        "gain_db": float(gain_db(parameters, CENTRE)),
        "lna_gain_db": float(20 * math.log10(abs(lna_gain(parameters, CENTRE)))),
        "pedestal_mv": errors["pedestal"] * 1e3,
        "cell_pedestal_mv": parameters["bus_pedestal"] * 1e3,
        "read_mismatch_mv": errors["read_mismatch"] * 1e3,
        "residual_injection_mv": errors["residual_injection"] * 1e3,
        "residual_feedthrough_mv": errors["residual_feedthrough"] * 1e3,
        "feedthrough_mv": errors["feedthrough_p"] * 1e3,
        "injection_mv": errors["injection_p"] * 1e3,
        "gain_error_pct": errors["gain_error"] * 100,
    }
    for name, power in powers.items():
        result[f"noise_{name}_uv2"] = power * 1e12
    for side in ("signal", "replica"):
        for name, value in noise_factors(parameters, side).items():
            result[f"{name}_{side}"] = value
    return result
