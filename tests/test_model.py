import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import kutbeam_model as model  # noqa: E402
import model_bench as bench  # noqa: E402
import seq_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
ROOM = 300 - 273.15


# known answers

def test_ktc_of_250_femtofarad_at_300_kelvin():
    assert math.sqrt(model.ktc_variance(250e-15, ROOM)) == pytest.approx(128.7e-6, rel=1e-3)


def test_fold_fraction_of_a_3_mhz_band_at_25_mhz():
    assert model.fold_fraction(25e6, 3e6) == pytest.approx(0.24)


def test_white_noise_to_twice_the_sample_rate_folds_four_images_into_band():
    grid = model.band_grid()
    aliased = model.aliased_density(lambda frequency: np.where(frequency < 50e6, 1.0, 0.0), grid)
    assert np.allclose(aliased, 4.0)


def test_resistor_through_a_gain_in_band():
    resistance, gain = 10e3, 10.0
    grid = model.band_grid()
    density = np.full_like(grid, 4 * model.BOLTZMANN * 300 * resistance * gain ** 2)
    expected = math.sqrt(4 * model.BOLTZMANN * 300 * resistance * 3e6) * gain
    assert model.band_rms(grid, density) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(223.0e-6, rel=2e-3)


def test_excess_noise_factor_runs_from_one_half_to_two_thirds():
    assert model.excess_noise_factor(0.0) == pytest.approx(0.5)
    assert model.excess_noise_factor(1e6) == pytest.approx(2 / 3, rel=1e-5)


def test_source_charge_from_gm_over_id():
    slope, celsius = 1.3, 27.0
    weak = 1 / (slope * model.thermal_voltage(celsius))
    assert model.source_charge(weak, slope, celsius) == pytest.approx(0.0, abs=1e-12)
    assert model.source_charge(weak / 3, slope, celsius) == pytest.approx(2.0)
    assert model.inversion_coefficient(2.0) == pytest.approx(6.0)


def test_error_db_is_symmetric():
    assert model.error_db(10.0, 10.0 * 10 ** (1 / 20)) == pytest.approx(1.0)
    assert model.error_db(10.0 * 10 ** (1 / 20), 10.0) == pytest.approx(1.0)


def test_read_noise_of_a_bus_without_hold_capacitance_is_its_ktc():
    assert model.read_variance(1e-21, 40e-15, ROOM) == pytest.approx(model.ktc_variance(40e-15, ROOM), rel=1e-3)


def test_held_read_leaves_only_the_equalised_share():
    hold, bus = 250e-15, 50e-15
    loss = hold / (hold + bus)
    held = model.read_variance(hold, bus, ROOM, held=True)
    opened = model.read_variance(hold, bus, ROOM)
    assert held == pytest.approx((1 - loss) ** 2 * model.ktc_variance(bus, ROOM), rel=1e-9)
    assert opened - held == pytest.approx(model.ktc_variance(bus, ROOM) * hold / (hold + bus), rel=1e-9)


def test_worst_code_in_either_order():
    quiet, loud = (14.0, {"switches": 4.0}), (26.0, {"switches": 22.0})
    assert model.worst(quiet, loud) == loud
    assert model.worst(loud, quiet) == loud


# LNA

def simple_lna():
    half = {"gm": 1e-3, "slope": 1.3, "id": 50e-6, "rl": 12e3, "r_out": 12e3, "c_out": 0.0, "cgd": 0.0,
            "c_gate": 1e-12, "rb": 500e3}
    parameters = {"temp": ROOM, "flicker_k": 0.0, "flicker_alpha": 1.0, "transducer_rs": 3.95e3,
                  "transducer_ls": 210e-6, "transducer_cs": 3.35e-12, "transducer_cp": 8.2e-12}
    for side in ("signal", "replica"):
        parameters.update({f"{key}_{side}": value for key, value in half.items()})
    return parameters


def test_lna_gain_is_gm_times_output_resistance():
    assert abs(model.lna_gain(simple_lna(), 6e6)) == pytest.approx(12.0)


def test_channel_noise_referred_to_the_input_is_drain_noise_over_gm_squared():
    parameters = simple_lna()
    parts = model.lna_input_noise(parameters, np.array([6e6]))
    expected = model.drain_noise(1e-3, 1.3, 50e-6, ROOM) / 1e-6
    assert parts["channel_signal"][0] == pytest.approx(expected, rel=1e-9)
    assert parts["load_signal"][0] == pytest.approx(4 * model.BOLTZMANN * 300 / 12e3 / 1e-6, rel=1e-9)


def test_missing_parameter_fails():
    parameters = simple_lna()
    del parameters["r_out_replica"]
    with pytest.raises(model.ParameterError):
        model.lna_band_noise(parameters)


def test_non_finite_parameter_fails():
    parameters = simple_lna()
    parameters["gm_signal"] = float("nan")
    with pytest.raises(model.ParameterError):
        model.lna_band_noise(parameters)


# delay line

def cell(offset_p, offset_n, loss_p=0.9, loss_n=0.9):
    return {"vdd": 1.8, "c_overlap_write": 1e-15, "c_hold": 250e-15,
            "write_offset_p": offset_p, "write_offset_n": offset_n, "write_slope_p": 0.01, "write_slope_n": 0.01,
            "read_loss_p": loss_p, "read_loss_n": loss_n, "read_kick_p": 0.0, "read_kick_n": 0.0,
            "input_level_p": 0.7, "input_level_n": 0.7, "bus_level_p": 0.6, "bus_level_n": 0.6}


def test_pedestal_takes_the_sign_of_the_p_side():
    assert model.delay_line_errors(cell(-4e-3, -5e-3))["pedestal"] == pytest.approx(0.9e-3)
    assert model.delay_line_errors(cell(-5e-3, -4e-3))["pedestal"] == pytest.approx(-0.9e-3)


def test_read_loss_mismatch_turns_the_common_level_into_pedestal():
    errors = model.delay_line_errors(cell(0.0, 0.0, loss_p=0.9, loss_n=0.8))
    assert errors["pedestal"] == pytest.approx(0.1 * 0.1)


def test_feedthrough_of_one_femtofarad_onto_250():
    assert model.feedthrough(1e-15, 250e-15, 1.8) == pytest.approx(1.8 / 251)


# block-bench records

def test_printed_values_are_read():
    values = bench.printed("gm_signal = 8.5e-04\nr_out = 14016\n", ["gm_signal", "r_out"], "deck")
    assert values == {"gm_signal": 8.5e-4, "r_out": 14016.0}


@pytest.mark.parametrize("output", ["gm_signal = \n", "gm_signal = nan\n", "gm_signal = 1e-3x\n", "other = 1\n"])
def test_missing_or_garbled_record_fails(output):
    with pytest.raises(bench.BenchError):
        bench.printed(output, ["gm_signal"], "deck")


def cell_record(loss, slope, step=0.1):
    values = {}
    for index, level in ((1, 0.65), (2, 0.65 + step)):
        for side in "pn":
            held = level + (-4e-3 + slope * (level - 0.65))
            before = 0.6
            values.update({f"input_{side}_{index}": level, f"held_{side}_{index}": held,
                           f"hold_{side}_{index}": held, f"before_{side}_{index}": before,
                           f"after_{side}_{index}": loss * held + (1 - loss) * before - 1e-3})
    return values


def test_cell_parameters_recover_loss_slope_and_kick():
    parameters = bench.cell_parameters(cell_record(0.85, 0.02))
    assert parameters["read_loss_p"] == pytest.approx(0.85)
    assert parameters["write_slope_n"] == pytest.approx(0.02)
    assert parameters["read_kick_p"] == pytest.approx(-1e-3)


def test_cell_levels_that_did_not_move_fail():
    with pytest.raises(bench.BenchError):
        bench.cell_parameters(cell_record(0.85, 0.02, step=0.0))


def test_devices_are_found_in_the_netlist():
    text = (CASES / "model_netlist.spice").read_text()
    assert bench.signal_device(text) == ("sky130_fd_pr__pfet_01v8", "w=600 l=1 nf=30")
    assert bench.write_switch(text) == ("sky130_fd_pr__nfet_01v8_lvt", "w=3 l=0.15")


def test_netlist_without_the_lna_fails():
    with pytest.raises(bench.BenchError):
        bench.signal_device(".subckt other A B\n.ends\n")


def test_transducer_without_cp_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "transducer.spice").write_text("Rs a b 3.95k\nLs b c 210u\nCs c d 3.35p\n")
    with pytest.raises(bench.BenchError):
        bench.transducer(tmp_path)


def test_transducer_values():
    assert bench.transducer()["transducer_rs"] == pytest.approx(3.95e3)


# sequencer testbench

def test_sequencer_counts():
    assert seq_bench.counts("x\nfailures = 3\nunknown_outputs = 0\n") == {"failures": 3, "unknown_outputs": 0}


@pytest.mark.parametrize("output", ["failures = 0\n", "failures = 0\nfailures = 0\nunknown_outputs = 0\n",
                                    "failures = -1\nunknown_outputs = 0\n", "failures = x\nunknown_outputs = 0\n"])
def test_sequencer_counts_missing_or_garbled_fail(output):
    with pytest.raises(seq_bench.BenchError):
        seq_bench.counts(output)


def test_noise_factors_of_a_half_in_weak_inversion():
    parameters = simple_lna()
    parameters["gm_signal"] = 50e-6 / (1.3 * model.thermal_voltage(ROOM))
    factors = model.noise_factors(parameters, "signal")
    assert factors["source_charge"] == pytest.approx(0.0, abs=1e-9)
    assert factors["n_gamma"] == pytest.approx(1.3 * 0.5)


# nine-channel group

def group(channels=9, hold=250e-15, bus=40e-15):
    parameters = {**simple_lna(), "c_hold": hold, "read_loss_p": hold / (hold + bus), "c_bus_off": bus,
                  "write_slope_p": 0.01,
                  "c_write_node": 70e-15, "c_route_bus": 10e-15, "c_vi_input": 3e-15,
                  "c_route_summing_bus": 240e-15, "group_channels": channels}
    return parameters


def test_summing_bus_adds_nine_cores_one_converter_and_the_route():
    assert model.group_bus_capacitance(group()) == pytest.approx(9 * 27e-15 + 3e-15 + 240e-15)


def test_aligned_read_is_nine_shares():
    aligned, share = model.group_read(group())
    assert share == pytest.approx(250 / (2250 + 486))
    assert aligned == pytest.approx(9 * share)
    assert 20 * math.log10(aligned / share) == pytest.approx(19.085, abs=1e-3)


def test_summing_bus_keeps_the_corrected_ktc():
    kept = model.summing_bus_kept(250e-15, 530e-15, 9, ROOM)
    assert math.sqrt(kept) == pytest.approx(79.53e-6, rel=1e-3)
    assert kept > 4 * model.ktc_variance(2780e-15, ROOM)


def test_summing_bus_kept_against_the_aligned_signal():
    hold, bus = 250e-15, 530e-15
    aligned = 9 * hold / (9 * hold + bus)
    relative = model.summing_bus_kept(hold, bus, 9, ROOM) / aligned ** 2
    assert relative == pytest.approx(model.ktc_variance(9 * hold, ROOM) + model.ktc_variance(bus, ROOM), rel=1e-9)


def test_summing_bus_limits():
    hold = 250e-15
    assert model.summing_bus_kept(hold, 1e-18, 9, ROOM) == pytest.approx(model.ktc_variance(1e-18, ROOM), rel=1e-3)
    large = 1e-9
    aligned = 9 * hold / (9 * hold + large)
    assert model.summing_bus_kept(hold, large, 9, ROOM) / aligned ** 2 == pytest.approx(
        model.ktc_variance(9 * hold, ROOM), rel=1e-2)


def test_open_group_read_adds_what_the_summing_bus_keeps():
    hold, bus = 250e-15, 486e-15
    opened = model.read_variance(9 * hold, bus, ROOM)
    held = model.read_variance(9 * hold, bus, ROOM, held=True)
    assert opened - held == pytest.approx(model.summing_bus_kept(hold, bus, 9, ROOM), rel=1e-9)


def test_group_of_one_on_the_channel_route_is_the_channel():
    parameters = group(channels=1)
    parameters["c_route_summing_bus"] = parameters["c_route_bus"]
    for held in (False, True):
        total, parts, bus = model.group_noise(parameters, held)
        channel, channel_parts, channel_bus = model.channel_noise(parameters, held)
        assert total == pytest.approx(channel, rel=1e-9)
        assert bus == pytest.approx(channel_bus, rel=1e-9)
        assert parts["lna"] == pytest.approx(channel_parts["lna_aliased"], rel=1e-9)
        assert parts["write"] == pytest.approx(channel_parts["write"], rel=1e-9)
        assert parts["bus"] == pytest.approx(channel_parts["bus"], rel=1e-9)
    assert model.group_gain(parameters, 6e6) == pytest.approx(model.channel_gain(parameters, 6e6), rel=1e-9)


def test_nine_lnas_and_write_switches_average_to_a_third():
    parameters = group()
    _, parts, _ = model.group_noise(parameters, held=True)
    _, channel_parts, _ = model.channel_noise(parameters, held=True)
    assert parts["lna"] == pytest.approx(channel_parts["lna_aliased"] / 3, rel=1e-9)
    assert parts["write"] == pytest.approx(channel_parts["write"] / 3, rel=1e-9)


@pytest.mark.parametrize("held", [False, True])
def test_summing_bus_term_at_the_input(held):
    parameters = group()
    hold, bus = 250e-15, 486e-15
    aligned = 9 * hold / (9 * hold + bus)
    variance = (1 - aligned) ** 2 * model.ktc_variance(bus, ROOM)
    if not held:
        variance += model.summing_bus_kept(hold, bus, 9, ROOM)
    expected = math.sqrt(2 * variance * 0.24) / (12.0 * aligned * 1.01)
    _, parts, _ = model.group_noise(parameters, held)
    assert parts["bus"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("name", ["c_hold", "c_bus_off", "c_route_bus", "c_vi_input", "c_route_summing_bus",
                                  "group_channels", "c_write_node", "write_slope_p"])
def test_group_without_a_parameter_fails(name):
    parameters = group()
    del parameters[name]
    with pytest.raises(model.ParameterError):
        model.group_noise(parameters)


@pytest.mark.parametrize("change", [{"group_channels": 0}, {"group_channels": 8.5}, {"c_route_bus": 40e-15},
                                    {"c_route_summing_bus": -1e-15}, {"c_vi_input": float("nan")}])
def test_group_with_an_impossible_parameter_fails(change):
    parameters = {**group(), **change}
    with pytest.raises(model.ParameterError):
        model.group_noise(parameters)


def every_parameter(held, held_same_slot):
    parameters = {**cell(-4e-3, -4e-3), **group(), "read_held": held, "read_held_same_slot": held_same_slot,
                  "bus_pedestal": 0.0}
    parameters["read_loss_p"] = parameters["c_hold"] / (parameters["c_hold"] + 40e-15)
    return parameters


def test_group_headline_is_the_open_read_in_either_order():
    first = model.figures(every_parameter(1.0, 0.0), 10e-6)
    second = model.figures(every_parameter(0.0, 1.0), 10e-6)
    assert first["group_noise_code_7_uvrms"] > first["group_noise_codes_0_6_uvrms"] + 0.5
    assert first["group_noise_uvrms"] == pytest.approx(first["group_noise_code_7_uvrms"])
    assert second["group_noise_uvrms"] == pytest.approx(second["group_noise_codes_0_6_uvrms"])
    assert first["group_noise_uvrms"] == pytest.approx(second["group_noise_uvrms"])
    assert first["group_noise_bus_uvrms"] == pytest.approx(first["group_noise_bus_code_7_uvrms"])
    assert first["group_coherent_db"] == pytest.approx(19.085, abs=1e-3)


# summing bus in the group top

def group_top(root, body):
    circuits = root / "circuits"
    circuits.mkdir()
    (circuits / "channel_core.spice").write_text(".subckt channel_core VDD VSS IN\n+ BUSP BUSN\n.ends channel_core\n")
    (circuits / "vi_converter.spice").write_text(".subckt vi_converter VDD VSS INP INN IOUTP IOUTN\n.ends vi_converter\n")
    (circuits / "kutbeam_group.spice").write_text(
        ".subckt kutbeam_group VDD VSS IN1 IN2 IOUTP IOUTN\n" + body + ".ends kutbeam_group\n")
    return root


TWO_CORES = """XCH1 VDD VSS IN1
+ SP1 SN1 channel_core
XCH2 VDD VSS IN2 SP2 SN2 channel_core
XVI VDD VSS SP1 SN1 IOUTP IOUTN vi_converter
RP1 SP1 MIDP 30
RP2 MIDP SP2 30
RN1 SN1 SN2 30
CP1 SP1 VSS 15f
CPM MIDP VSS 40f
CP2 SP2 VSS 15f
CN1 SN1 VSS 20f
CN2 SN2 VSS 20f
CIN IN1 VSS 5f
"""


def test_summing_bus_route_follows_the_resistors(tmp_path):
    found = bench.summing_bus(group_top(tmp_path, TWO_CORES))
    assert found["group_channels"] == 2
    assert found["c_route_summing_bus"] == pytest.approx(70e-15)
    assert found["c_route_summing_bus_n"] == pytest.approx(40e-15)


def test_summing_bus_of_the_group_top():
    found = bench.summing_bus()
    assert found["group_channels"] == 9
    assert found["c_route_summing_bus"] == pytest.approx(240e-15)
    assert found["c_route_summing_bus_n"] == pytest.approx(240e-15)


@pytest.mark.parametrize("body", [TWO_CORES + "CX SP1 SN2 1f\n", TWO_CORES + "CX SP1 SP2 1f\n",
                                  TWO_CORES.replace("XVI VDD VSS SP1 SN1", "XVI VDD VSS IN1 SN1"),
                                  TWO_CORES.replace("RN1 SN1 SN2", "RN1 SN1 SP2"),
                                  "".join(line + "\n" for line in TWO_CORES.splitlines()[3:])])
def test_summing_bus_that_cannot_be_read_fails(tmp_path, body):
    with pytest.raises(bench.BenchError):
        bench.summing_bus(group_top(tmp_path, body))
