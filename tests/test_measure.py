import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def run_bench(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = measure.main(["measure.py", bench])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures_of(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


# delay and gain

def test_code3_tone_reads_160_ns():
    record = measure.read_record(case("channel_code3.txt"), measure.CHANNEL)
    figures = measure.channel_figures(record)
    assert figures["delay_ns"] == pytest.approx(160.0, abs=0.3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(12 * 0.85), abs=0.05)


def test_code2_tone_reads_120_ns():
    record = measure.read_record(case("channel_code2.txt"), measure.CHANNEL)
    assert measure.channel_figures(record)["delay_ns"] == pytest.approx(120.0, abs=0.3)


def test_output_charge_leakage_and_gm():
    figures = measure.channel_figures(measure.read_record(case("channel_code3.txt"), measure.OUTPUT))
    # 35 uS on a bus 10.2 times IN, which carries a slot's read for 33.5 ns and the previous one for 1.5 ns
    charge = 35e-6 * 12 * 0.85 * 33.5e-9
    assert figures["charge_fc_per_mv"] == pytest.approx(charge * 1e12, rel=0.005)
    assert figures["charge_gm_us"] == pytest.approx(charge / 40e-9 * 1e6, rel=0.005)
    assert figures["leakage_pct"] == pytest.approx(100 * 1.5 / 33.5, abs=0.05)
    assert figures["vi_gm_us"] == pytest.approx(35.0, rel=1e-3)
    assert figures["charge_ratio"] == pytest.approx(33.5 / 40, abs=0.002)


def test_output_sides_swapped_read_negative():
    record = measure.read_record(case("channel_code3.txt"), measure.OUTPUT)
    record["i_outp"], record["i_outn"] = record["i_outn"], record["i_outp"]
    figures = measure.channel_figures(record)
    assert figures["charge_fc_per_mv"] < 0
    assert figures["vi_gm_us"] == pytest.approx(-35.0, rel=1e-3)
    assert figures["leakage_pct"] == pytest.approx(100 * 1.5 / 33.5, abs=0.05)


def test_channel_needs_its_output_currents(tmp_path, monkeypatch, capsys):
    lines = [line.split() for line in open(case("channel_code3.txt")) if not line.startswith("#")]
    (tmp_path / "channel.txt").write_text("\n".join(" ".join(fields[:-2]) for fields in lines) + "\n")
    status, out, err = run_bench("channel", tmp_path, monkeypatch, capsys)
    assert status != 0 and out == ""
    assert "i_outp" in err


def test_flat_bus_has_no_gm():
    record = measure.read_record(case("channel_code3.txt"), measure.OUTPUT)
    record["busp"] = np.full_like(record["busp"], 0.65)
    record["busn"] = np.full_like(record["busn"], 0.65)
    with pytest.raises(measure.RecordError):
        measure.channel_figures(record)


def test_codes_step_error_and_echo():
    record = measure.read_record(case("codes_read_first.txt"), measure.CODES)
    figures = measure.codes_figures(record)
    for code in range(8):
        assert figures[f"delay_code{code}_ns"] == pytest.approx(40.0 * (code + 1), abs=0.5)
    assert figures["step_error_ns"] < 0.5
    assert figures["echo_pct"] == pytest.approx(100 * 0.01 / 0.99, abs=0.1)


def test_equalize_residue_and_one_slot_echo():
    figures = measure.codes_figures(measure.read_record(case("codes_equalize.txt"), measure.CODES))
    assert figures["equalize_residue_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["echo_one_slot_pct"] == pytest.approx(2.0 * 0.15, abs=0.01)
    clean = measure.codes_figures(measure.read_record(case("codes_read_first.txt"), measure.CODES))
    assert abs(clean["equalize_residue_pct"]) < 0.01
    assert clean["echo_one_slot_pct"] < 0.01


def test_codes_need_their_read_gates():
    with pytest.raises(measure.RecordError, match="missing vectors"):
        measure.read_record(case("hd2.txt"), measure.CODES)
    record = measure.read_record(case("codes_equalize.txt"), measure.CODES)
    for cell in range(8):
        record[f"rd{cell}"] = np.zeros_like(record["scale"])
    with pytest.raises(measure.RecordError, match="no read gate"):
        measure.codes_figures(record)


def test_swapped_phases_fail_at_code7():
    record = measure.read_record(case("codes_swapped.txt"), measure.CODES)
    figures = measure.codes_figures(record)
    assert figures["step_error_ns"] > 100
    assert figures["delay_code7_ns"] < 100


def test_step_error_worst_in_either_order():
    base = {code: 40e-9 * (code + 1) for code in range(8)}
    first = {**base, 2: base[2] + 1.5e-9, 6: base[6] - 0.7e-9}
    second = {**base, 2: base[2] - 0.7e-9, 6: base[6] + 1.5e-9}
    assert measure.step_errors(first)[0] == pytest.approx(1.5e-9)
    assert measure.step_errors(second)[0] == pytest.approx(1.5e-9)
    negative = {**base, 5: base[5] - 1.8e-9}
    assert measure.step_errors(negative)[0] == pytest.approx(1.8e-9)


# pedestal and wake

def test_pedestal_spread_either_order():
    names = ["clk", "busp", "busn"] + [f"rd{cell}" for cell in range(8)]
    values = [0.3, -0.2, 0.5, 1.9, -0.1, 0.0, -1.2, 0.2]
    expected = 1.9 - sum(values) / 8
    for name in ("pedestal_order_a.txt", "pedestal_order_b.txt"):
        figures = measure.pedestal_figures(measure.read_record(case(name), names))
        assert figures["spread_mv"] == pytest.approx(expected, abs=1e-3)
    first = measure.pedestal_figures(measure.read_record(case("pedestal_order_a.txt"), names))
    assert first["pedestal3_mv"] == pytest.approx(1.9, abs=1e-3)
    assert first["pedestal6_mv"] == pytest.approx(-1.2, abs=1e-3)


def test_pedestal_two_cells_read_at_once_fails():
    names = ["clk", "busp", "busn"] + [f"rd{cell}" for cell in range(8)]
    record = measure.read_record(case("pedestal_order_a.txt"), names)
    record["rd5"] = record["rd4"].copy()
    with pytest.raises(measure.RecordError, match="read in one slot"):
        measure.pedestal_figures(record)


def test_wake_error_either_order():
    for name in ("wake_order_a.txt", "wake_order_b.txt"):
        record = measure.read_record(case(name), ["clk", "pd", "busp", "busn"])
        figures = measure.wake_figures(record)
        assert figures["error_mv"] == pytest.approx(0.9, abs=0.02)
        assert figures["busp_error_mv"] == pytest.approx(0.45, abs=0.01)
        assert figures["busp_v"] == pytest.approx(0.65 + 0.125e-3, abs=1e-5)


def test_wake_drift_is_flat_once_settled():
    for name in ("wake_order_a.txt", "wake_order_b.txt"):
        figures = measure.wake_figures(measure.read_record(case(name), measure.WAKE))
        assert abs(figures["drift_mv"]) < 1e-3
        assert abs(figures["busp_drift_mv"]) < 1e-3


def wake_long_expected(times, row_end, final_end, settled=0.25e-3, step=50e-3, tau=1.5e-6, release=0.2e-6):
    """Mean of the last 16 samples before each end, from the case's own exponential."""
    value = lambda stamps: settled + step * np.exp(-(stamps - release) / tau)
    return value(times[times <= row_end][-16:]).mean(), value(times[times <= final_end][-16:]).mean()


def test_wake_long_settled_shift_and_drift():
    record = measure.read_record(case("wake_long.txt"), measure.WAKE)
    figures = measure.wake_long_figures(record, row_record=3e-6)
    stamps = 20e-9 + 40e-9 * np.arange(200)
    at_row, final = wake_long_expected(stamps, 0.2e-6 + 3e-6, 8e-6 - 20e-9)
    assert figures["settled_shift_mv"] == pytest.approx((at_row - final) * 1e3, rel=1e-3)
    assert figures["settled_shift_mv"] == pytest.approx(8.1, abs=0.05)
    # the common-mode decay moves both sides alike, the differential one half each, in opposite senses
    at_row, final = wake_long_expected(stamps - 0.2e-9, 0.2e-6 + 3e-6, 8e-6 - 20e-9, settled=0, step=10e-3, tau=0.8e-6)
    common = at_row - final
    assert figures["busp_settled_shift_mv"] == pytest.approx(figures["settled_shift_mv"] / 2 + common * 1e3, rel=1e-3)
    assert figures["busn_settled_shift_mv"] == pytest.approx(-figures["settled_shift_mv"] / 2 + common * 1e3, rel=1e-3)
    # the differential falls by 0.265 mV over the last microsecond
    assert figures["drift_mv"] == pytest.approx(-0.265, rel=0.02)
    assert figures["record_us"] == pytest.approx(7.78, abs=0.01)


def test_wake_long_needs_a_long_record():
    record = measure.read_record(case("wake_long.txt"), measure.WAKE)
    with pytest.raises(measure.RecordError, match="not long enough"):
        measure.wake_long_figures(record)


# power, noise, distortion

def test_power_windows():
    figures = measure.power_figures(measure.read_record(case("power.txt"), measure.POWER))
    assert figures["active_uw"] == pytest.approx(270.0, rel=0.01)
    assert figures["pd_ua"] == pytest.approx(0.3, rel=0.01)
    assert figures["ref_active_uw"] == pytest.approx(12 * 1.8, rel=0.01)
    assert figures["ref_pd_ua"] == pytest.approx(10.0, rel=0.01)


def test_noise_referred_to_in_pin():
    noise = measure.read_record(case("noise_flat.txt"), ["onoise_spectrum"])
    ac = measure.read_record(case("ac_flat.txt"), ["gain_in", "gain_src"])
    figures = measure.noise_figures(noise, ac)
    assert figures["noise_uvrms"] == pytest.approx(1e-7 / 10 * math.sqrt(3e6) * 1e6, rel=1e-3)
    assert figures["noise_at_source_uvrms"] == pytest.approx(2 * figures["noise_uvrms"], rel=1e-3)


def test_supply_rejection_referred_to_in_pin():
    ac = measure.read_record(case("ac_flat.txt"), ["gain_in", "gain_src"])
    supply = measure.read_record(case("supply_flat.txt"), ["supply_gain", "supply_cm_gain"])
    figures = measure.supply_figures(ac, supply)
    assert figures["psrr_db"] == pytest.approx(40.0, abs=1e-3)
    assert figures["psrr_band_min_db"] == pytest.approx(40.0, abs=1e-3)
    assert figures["ripple_uvrms"] == pytest.approx(100.0, rel=1e-4)
    assert figures["supply_gain_db"] == pytest.approx(-20.0, abs=1e-3)
    assert figures["supply_cm_gain_db"] == pytest.approx(20 * math.log10(8.0), abs=1e-3)


def test_supply_rejection_worst_in_either_order():
    ac = measure.read_record(case("ac_flat.txt"), ["gain_in", "gain_src"])
    for name in ("supply_rising.txt", "supply_falling.txt"):
        supply = measure.read_record(case(name), ["supply_gain", "supply_cm_gain"])
        figures = measure.supply_figures(ac, supply)
        assert figures["psrr_db"] == pytest.approx(40.0, abs=0.01)
        assert figures["psrr_band_min_db"] == pytest.approx(20 * math.log10(10 / 0.15), abs=0.05)


def test_supply_record_with_zero_gain_fails(tmp_path):
    ac = measure.read_record(case("ac_flat.txt"), ["gain_in", "gain_src"])
    supply = measure.read_record(case("supply_flat.txt"), ["supply_gain", "supply_cm_gain"])
    supply["supply_gain"] = np.zeros_like(supply["supply_gain"])
    with pytest.raises(measure.RecordError, match="zero or negative"):
        measure.supply_figures(ac, supply)


def lna_noise_folder(folder, supply="supply_flat.txt"):
    shutil.copy(case("noise_flat.txt"), folder / "noise.txt")
    shutil.copy(case("ac_flat.txt"), folder / "ac.txt")
    if supply:
        shutil.copy(case(supply), folder / "supply.txt")


def test_lna_noise_command_prints_both(tmp_path, monkeypatch, capsys):
    lna_noise_folder(tmp_path)
    status, out, _ = run_bench("lna_noise", tmp_path, monkeypatch, capsys)
    assert status == 0
    figures = figures_of(out)
    assert figures["noise_uvrms"] == pytest.approx(1e-7 / 10 * math.sqrt(3e6) * 1e6, rel=1e-3)
    assert figures["psrr_db"] == pytest.approx(40.0, abs=1e-3)


def test_lna_noise_without_supply_record_fails(tmp_path, monkeypatch, capsys):
    lna_noise_folder(tmp_path, supply=None)
    status, out, err = run_bench("lna_noise", tmp_path, monkeypatch, capsys)
    assert status != 0 and out == ""
    assert "supply.txt: no such record" in err


def test_lna_noise_with_garbled_supply_record_fails(tmp_path, monkeypatch, capsys):
    lna_noise_folder(tmp_path)
    lines = open(case("supply_flat.txt")).read().splitlines()
    lines[100] = lines[100].replace(" ", " x", 1)
    (tmp_path / "supply.txt").write_text("\n".join(lines) + "\n")
    status, out, err = run_bench("lna_noise", tmp_path, monkeypatch, capsys)
    assert status != 0 and out == ""
    assert "not a number" in err


def test_hd2_and_compression():
    figures = measure.hd2_figures(measure.read_record(case("hd2.txt"), measure.CHANNEL))
    assert figures["hd2_dbc"] == pytest.approx(-40.0, abs=0.2)
    assert figures["in_peak_2mv"] == pytest.approx(2.0, rel=0.01)
    assert figures["compression_db"] == pytest.approx(20 * math.log10(0.95), abs=0.05)


# broken records

def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    status, out, err = run_bench("channel", tmp_path, monkeypatch, capsys)
    assert status != 0 and out == ""
    assert "no such record" in err


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    lines = open(case("pedestal_order_a.txt")).read().splitlines()
    lines[40] = lines[40].replace(" ", " x", 1)
    (tmp_path / "pedestal.txt").write_text("\n".join(lines) + "\n")
    status, out, err = run_bench("pedestal", tmp_path, monkeypatch, capsys)
    assert status != 0 and out == ""
    assert "not a number" in err


def test_cut_record_fails(tmp_path, monkeypatch, capsys):
    lines = open(case("pedestal_order_a.txt")).read().splitlines()
    lines[60] = " ".join(lines[60].split()[:5])
    (tmp_path / "pedestal.txt").write_text("\n".join(lines) + "\n")
    status, out, err = run_bench("pedestal", tmp_path, monkeypatch, capsys)
    assert status != 0 and "fields" in err


def test_missing_vector_fails(tmp_path):
    with pytest.raises(measure.RecordError, match="missing vectors"):
        measure.read_record(case("power.txt"), measure.POWER + ["clk"])


def test_short_wake_record_fails(tmp_path):
    lines = open(case("wake_order_a.txt")).read().splitlines()
    (tmp_path / "wake.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(measure.RecordError, match="too soon"):
        measure.wake_figures(measure.read_record(str(tmp_path / "wake.txt"), ["clk", "pd", "busp", "busn"]))


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    shutil.copy(case("channel_code3.txt"), tmp_path / "channel.txt")
    status, out, _ = run_bench("channel", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures_of(out)["delay_ns"] == pytest.approx(160.0, abs=0.3)


# phase windows

def phase_record(name="phase_windows.txt"):
    return measure.read_record(case(name), measure.PHASE)


def test_phase_windows_and_budgets():
    figures = measure.phase_figures(phase_record())
    expected = {"eq_start_ns": 0.75, "eq_end_ns": 2.7, "hold_end_ns": 0.35, "rd_latch_open_ns": 0.6, "rd_latch_close_ns": 4.0,
                "read_open_ns": 4.1, "rd_open_ns": 4.5, "held_read_end_ns": 0.65, "wr_latch_close_ns": 4.0,
                "wr_latch_take_ns": 0.8, "wr_open_ns": 11.0, "wr_fall_ns": 0.3, "rd_select_budget_ns": 3.3,
                "wr_select_budget_ns": 3.3, "late_read_ns": 4.5, "early_read_ns": 4.5}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.002), name
    assert figures["late_overlap_ns"] == 0 and figures["early_overlap_ns"] == 0
    assert figures["late_glitch_mv"] == 0 and figures["early_glitch_mv"] == 0
    assert figures["stale_read_cell"] == 7
    assert figures["pd_read_mv"] == pytest.approx(0.0, abs=1e-6)


def test_new_cell_opened_before_the_edge_overlaps_the_held_read():
    figures = measure.phase_figures(phase_record("phase_early_open.txt"))
    assert figures["early_read_ns"] == pytest.approx(-0.3, abs=0.002)
    # both above a fifth of VDD from 0.03 ns after the new cell's 50% point less its ramp
    assert figures["early_overlap_ns"] == pytest.approx(0.65 + 0.3 + 2 * 0.03, abs=0.003)
    assert figures["late_overlap_ns"] == 0
    assert figures["early_glitch_mv"] == pytest.approx(1800.0)
    assert figures["late_glitch_mv"] == 0


def test_read_gate_left_closed_in_power_down():
    record = phase_record()
    record["rd1"] = np.where(record["scale"] > 320e-9, 1.8, record["rd1"])
    assert measure.phase_figures(record)["pd_read_mv"] == pytest.approx(1800.0)


def test_two_cells_read_in_the_stale_slot_fail():
    record = phase_record()
    t = record["scale"]
    record["rd3"] = np.where((t > 176e-9) & (t < 180e-9), 1.8, record["rd3"])
    with pytest.raises(measure.RecordError, match=r"cells \[3, 7\] open in slot 4"):
        measure.phase_figures(record)


def test_phase_without_latch_window_fails():
    record = phase_record()
    record["rdlatch"] = np.zeros_like(record["rdlatch"])
    with pytest.raises(measure.RecordError, match="read select window opening"):
        measure.phase_figures(record)


# duty cycle

@pytest.mark.parametrize("name, duty", [("phase_windows.txt", 50), ("phase_duty_25.txt", 25), ("phase_duty_75.txt", 75)])
def test_right_cells_count_no_wrong_slot(name, duty):
    figures = measure.duty_figures(phase_record(name), duty)
    assert figures[f"duty_{duty}_wrong_slots"] == 0
    assert figures[f"duty_{duty}_latch_close_ns"] == pytest.approx(4.0, abs=0.002)


def test_every_cell_written_a_slot_early_counts_every_slot():
    # seven slots end while RUN is high
    assert measure.duty_figures(phase_record("phase_write_early.txt"), 25)["duty_25_wrong_slots"] == 7


def test_one_slot_writing_the_wrong_cell_counts_one():
    assert measure.duty_figures(phase_record("phase_wrong_write.txt"), 75)["duty_75_wrong_slots"] == 1


def test_extra_or_missing_read_counts_one():
    record = phase_record("phase_duty_25.txt")
    t = record["scale"]
    record["rd2"] = np.where((t > 95e-9) & (t < 97e-9), 1.8, record["rd2"])
    assert measure.wrong_slots(record) == 1
    record = phase_record("phase_duty_25.txt")
    record["rd5"] = np.where((t > 54e-9) & (t < 60e-9), 0.0, record["rd5"])
    assert measure.wrong_slots(record) == 1


def test_record_at_the_wrong_duty_fails():
    with pytest.raises(measure.RecordError, match=r"high 25.0% of the period, want 75%"):
        measure.duty_figures(phase_record("phase_duty_25.txt"), 75)


def test_select_moving_inside_the_latch_window_fails():
    record = phase_record("phase_duty_75.txt")
    t = record["scale"]
    record["wr_sel2"] = np.where((t > 94e-9) & (t < 120e-9), 0.0, record["wr_sel2"])
    with pytest.raises(measure.RecordError, match="wr_sel2 moves inside the latch window of slot 2"):
        measure.wrong_slots(record)


def test_duty_record_without_selects_fails(tmp_path):
    lines = open(case("phase_duty_25.txt")).read().splitlines()
    rows = [line.split() for line in lines[1:]]
    keep = [index for index, name in enumerate(rows[0]) if name != "rd_sel5"]
    (tmp_path / "cut.txt").write_text("\n".join(" ".join(row[index] for index in keep) for row in rows) + "\n")
    with pytest.raises(measure.RecordError, match="missing vectors rd_sel5"):
        measure.read_record(tmp_path / "cut.txt", measure.PHASE)


def copy_phase_records(folder):
    for name, target in (("phase_windows.txt", "phase.txt"), ("phase_duty_25.txt", "phase_duty_25.txt"),
                         ("phase_duty_75.txt", "phase_duty_75.txt")):
        shutil.copy(case(name), folder / target)


def test_phase_record_missing_or_garbled_fails(tmp_path, monkeypatch, capsys):
    status, out, err = run_bench("phase", tmp_path, monkeypatch, capsys)
    assert status != 0 and out == "" and "no such record" in err
    copy_phase_records(tmp_path)
    (tmp_path / "phase_duty_75.txt").unlink()
    status, out, err = run_bench("phase", tmp_path, monkeypatch, capsys)
    assert status != 0 and out == "" and "phase_duty_75.txt: no such record" in err
    copy_phase_records(tmp_path)
    lines = open(case("phase_duty_25.txt")).read().splitlines()
    lines[200] = lines[200].replace(" ", " x", 1)
    (tmp_path / "phase_duty_25.txt").write_text("\n".join(lines) + "\n")
    status, out, err = run_bench("phase", tmp_path, monkeypatch, capsys)
    assert status != 0 and out == "" and "not a number" in err
    with pytest.raises(measure.RecordError, match="missing vectors"):
        measure.read_record(case("pedestal_order_a.txt"), measure.PHASE)


def test_phase_command_prints_figures(tmp_path, monkeypatch, capsys):
    copy_phase_records(tmp_path)
    status, out, _ = run_bench("phase", tmp_path, monkeypatch, capsys)
    assert status == 0
    figures = figures_of(out)
    assert figures["rd_select_budget_ns"] == pytest.approx(3.3, abs=0.002)
    assert [figures[f"duty_{duty}_wrong_slots"] for duty in (25, 50, 75)] == [0, 0, 0]


# nine-channel group

SIGMA = 125e-9
OFFSETS = np.array([0, 1, 2, 3, 4, 5, 6, 7, 4]) * 40e-9


def echo(t, centre):
    x = t - centre
    return np.exp(-x * x / (2 * SIGMA ** 2)) * np.sin(2 * math.pi * 6e6 * x)


def group_record(share=0.1, aligned_extra=0.0, current=-1e-3, muted=(), muted_weight=0.0):
    """The beamforming bench's record for an ideal group: every channel inverts and scales its
    element's IN by share onto the bus, delayed by 40 ns times (code + 1). Muted channels (1 to 9)
    add muted_weight times their share."""
    t = np.arange(0, 3.76e-6, 0.5e-9)
    clock = np.where((t - 20e-9) % 40e-9 < 20e-9, 1.8, 0.0) * (t > 0.1e-9)
    codes = 7 - np.round(OFFSETS / 40e-9)
    inputs = [0.002 * echo(t, 3100e-9 + offset) for offset in OFFSETS]
    lone = 0.002 * echo(t, 2620e-9)

    def delayed(values, delay):
        return np.interp(t - delay, t, values, left=0.0, right=0.0)

    bus = -share * delayed(lone, 40e-9)
    for channel, values in enumerate(inputs):
        weight = muted_weight if channel + 1 in muted else 1.0
        bus -= weight * share * delayed(values, 40e-9 * (codes[channel] + 1) + aligned_extra)
    line = -10 * inputs[0]
    return {
        "scale": t, "clk": clock, "src1": inputs[0], "single": lone, "vdd": np.full_like(t, 1.8),
        "i_vdd": np.full_like(t, current), "in1": inputs[0], "in8": inputs[7] + lone,
        "outp1": 0.9 + line / 2, "outn1": 0.9 - line / 2, "busp": 0.6 + bus / 2, "busn": 0.6 - bus / 2,
        "run": np.where(t > 1.62e-6, 1.8, 0.0),
    }


def write_record(path, record):
    names = ["time"] + [name for name in record if name != "scale"]
    columns = np.column_stack([record["scale"]] + [record[name] for name in names[1:]])
    np.savetxt(path, columns, fmt="%.10e", header=" ".join(names), comments="")


def misaligned_record(share=0.1):
    t = np.arange(0, 1.18e-6, 0.5e-9)
    clock = np.where((t - 20e-9) % 40e-9 < 20e-9, 1.8, 0.0) * (t > 0.1e-9)
    inputs = [0.6 + 0.002 * echo(t, 540e-9 + offset) for offset in OFFSETS]
    bus = sum(-share * np.interp(t - 40e-9, t, values - 0.6, left=0.0, right=0.0) for values in inputs)
    return {"scale": t, "clk": clock, "src1": inputs[0] - 0.6, "src8": inputs[7] - 0.6, "in1": inputs[0],
            "busp": 0.6 + bus / 2, "busn": 0.6 - bus / 2}


def test_ideal_group_sums_nine_times_one_share():
    figures = measure.beamform_figures(group_record(share=0.1))
    assert figures["single_gain_db"] == pytest.approx(-20.0, abs=0.05)
    assert figures["aligned_gain_db"] == pytest.approx(20 * math.log10(0.9), abs=0.05)
    assert figures["coherent_gain_db"] == pytest.approx(20 * math.log10(9), abs=0.05)
    assert figures["aligned_delay_ns"] == pytest.approx(320.0, abs=0.3)
    assert figures["active_uw_per_channel"] == pytest.approx(200.0, rel=1e-3)


def test_late_aligned_sum_reads_its_delay_and_a_smaller_gain():
    figures = measure.beamform_figures(group_record(share=0.05, aligned_extra=3e-9))
    assert figures["aligned_delay_ns"] == pytest.approx(323.0, abs=0.3)
    assert figures["aligned_delay_error_ns"] == pytest.approx(3.0, abs=0.3)
    assert figures["single_gain_db"] == pytest.approx(-26.02, abs=0.05)


def test_group_record_without_the_lone_echo_fails():
    record = group_record()
    record["single"] = np.zeros_like(record["scale"])
    with pytest.raises(measure.RecordError):
        measure.beamform_figures(record)


def test_group_record_with_the_lone_echo_last_fails():
    record = group_record()
    record["single"] = np.roll(record["single"], int(1.0e-6 / 0.5e-9))
    with pytest.raises(measure.RecordError):
        measure.beamform_figures(record)


def test_four_muted_channels_leave_five_shares_aligned():
    figures = measure.beamform_figures(group_record(share=0.1, muted=(1, 3, 7, 9)))
    assert figures["single_gain_db"] == pytest.approx(-20.0, abs=0.05)
    assert figures["aligned_gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.05)
    assert figures["coherent_gain_db"] == pytest.approx(20 * math.log10(5), abs=0.05)


def test_muted_channels_that_leak_a_third_read_high():
    figures = measure.beamform_figures(group_record(share=0.1, muted=(1, 3, 7, 9), muted_weight=1 / 3))
    assert figures["coherent_gain_db"] == pytest.approx(20 * math.log10(5 + 4 / 3), abs=0.05)
    assert figures["single_gain_db"] == pytest.approx(-20.0, abs=0.05)


def test_beamform_muted_reads_its_own_record(tmp_path, monkeypatch, capsys):
    status, out, err = run_bench("beamform_muted", tmp_path, monkeypatch, capsys)
    assert status != 0 and out == "" and "beamform_muted.txt: no such record" in err
    write_record(tmp_path / "beamform.txt", group_record(share=0.1))
    status, out, err = run_bench("beamform_muted", tmp_path, monkeypatch, capsys)
    assert status != 0 and out == ""
    write_record(tmp_path / "beamform_muted.txt", group_record(share=0.1, muted=(1, 3, 7, 9)))
    status, out, _ = run_bench("beamform_muted", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures_of(out)["coherent_gain_db"] == pytest.approx(20 * math.log10(5), abs=0.05)


def test_beamform_muted_garbled_record_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "beamform_muted.txt", group_record(share=0.1, muted=(1, 3, 7, 9)))
    lines = (tmp_path / "beamform_muted.txt").read_text().splitlines()
    lines[500] = lines[500].replace(" ", " x", 1)
    (tmp_path / "beamform_muted.txt").write_text("\n".join(lines) + "\n")
    status, out, err = run_bench("beamform_muted", tmp_path, monkeypatch, capsys)
    assert status != 0 and out == "" and "not a number" in err


def test_misaligned_sum_reads_17_7_db_under_the_aligned_gain():
    figures = measure.misaligned_figures(misaligned_record(share=0.1))
    assert figures["misaligned_gain_db"] == pytest.approx(20 * math.log10(0.9) - 17.70, abs=0.1)
    figures = measure.misaligned_figures(misaligned_record(share=0.2))
    assert figures["misaligned_gain_db"] == pytest.approx(20 * math.log10(1.8) - 17.70, abs=0.1)


def test_misaligned_record_with_one_element_silent_fails():
    record = misaligned_record()
    record["src8"] = np.zeros_like(record["scale"])
    with pytest.raises(measure.RecordError):
        measure.misaligned_figures(record)


def group_power_record(current=-9e-7, reference=-9e-5):
    t = np.arange(0, 0.7205e-6, 1e-9)
    return {"scale": t, "pd": np.full_like(t, 1.8), "vdd": np.full_like(t, 1.8),
            "i_vdd": np.where(t > 0.24e-6, current, 10 * current), "vref": np.full_like(t, 1.8),
            "i_ref": np.full_like(t, reference), "run": np.zeros_like(t)}


def test_group_power_down_current_over_the_last_half_microsecond():
    figures = measure.group_power_figures(group_power_record())
    assert figures["pd_ua"] == pytest.approx(0.9, rel=1e-3)
    assert figures["pd_ua_per_channel"] == pytest.approx(0.1, rel=1e-3)
    assert figures["ref_pd_ua"] == pytest.approx(90.0, rel=1e-3)


def test_group_power_down_with_run_rising_fails():
    record = group_power_record()
    record["run"] = np.where(record["scale"] > 0.5e-6, 1.8, 0.0)
    with pytest.raises(measure.RecordError):
        measure.group_power_figures(record)


def test_group_figures_ignore_a_bus_offset():
    record = group_record(share=0.1)
    plain = measure.beamform_figures(record)
    record["busp"] = record["busp"] + 0.0005
    shifted = measure.beamform_figures(record)
    for name in ("aligned_gain_db", "single_gain_db", "coherent_gain_db"):
        assert shifted[name] == pytest.approx(plain[name], abs=0.01)


def test_sampled_ratio_needs_whole_slots():
    t_bus = np.arange(0, 2e-6, 40e-9)
    bus = np.sin(t_bus * 1e7)
    with pytest.raises(measure.RecordError):
        measure.sampled_ratio(t_bus, bus, (0.2e-6, 0.8e-6), 750e-9)
    assert measure.sampled_ratio(t_bus, np.where(t_bus < 0.9e-6, bus, 3 * np.roll(bus, 19)), (0.2e-6, 0.8e-6),
                                 760e-9) == pytest.approx(3.0, rel=1e-6)
