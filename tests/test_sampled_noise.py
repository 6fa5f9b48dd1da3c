import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "sweeps"))

import noise_table  # noqa: E402
import sampled_noise as noise  # noqa: E402
from measure import RecordError  # noqa: E402

RATE = noise.SAMPLE_RATE
WIDTH = noise.BAND[1] - noise.BAND[0]


def white(count, sigma, seed=11):
    return sigma * np.random.default_rng(seed).standard_normal(count)


# estimator

def test_white_sequence_gives_its_density():
    sigma = 200e-6
    power = noise.in_band_power(white(20000, sigma))
    expected = sigma ** 2 * 2 * WIDTH / RATE
    assert power == pytest.approx(expected, rel=0.05)
    assert 2 * power != pytest.approx(expected, rel=0.05)


def test_doubled_variance_reads_3_db_more():
    once = noise.in_band_power(white(20000, 1.0))
    twice = noise.in_band_power(white(20000, math.sqrt(2)))
    assert 10 * math.log10(twice / once) == pytest.approx(3.01, abs=0.01)


def test_sinusoid_lands_in_its_bin():
    t = np.arange(2000) / RATE
    for frequency in (5.5e6, 7.0e6):
        frequency_axis, density = noise.welch_density(np.sin(2 * math.pi * frequency * t))
        assert frequency_axis[np.argmax(density)] == pytest.approx(frequency)
    power = noise.in_band_power(3e-3 * np.cos(2 * math.pi * 5.5e6 * t))
    assert power == pytest.approx((3e-3) ** 2 / 2, rel=0.01)


def test_sinusoid_out_of_band_stays_out():
    t = np.arange(2000) / RATE
    power = noise.in_band_power(np.cos(2 * math.pi * 10e6 * t) + np.cos(2 * math.pi * 2e6 * t))
    assert power < 1e-4


def test_band_off_the_bins_fails():
    frequency, density = noise.welch_density(white(500, 1.0))
    with pytest.raises(RecordError):
        noise.band_power(frequency, density, (4.6e6, 7.5e6))


def test_short_or_broken_sequence_fails():
    with pytest.raises(RecordError):
        noise.welch_density(white(60, 1.0))
    broken = white(500, 1.0)
    broken[7] = np.nan
    with pytest.raises(RecordError):
        noise.welch_density(broken)


# cell pattern and tone

def test_pattern_and_tone_removed_and_counted():
    count = 700
    t = np.arange(count) / RATE
    pedestals = 1e-3 * np.array([1, -2, 3, 0.5, -1, 2, -3, 4])
    sigma = 300e-6
    tone = 4e-3 * np.cos(2 * math.pi * 6e6 * t + 0.7)
    estimates = []
    for seed in range(30):
        sequence = white(count, sigma, seed) + pedestals[np.arange(count) % 8] + tone
        residual, amplitude = noise.remove_pattern(t, sequence)
        assert abs(amplitude) == pytest.approx(4e-3, rel=0.02)
        estimates.append(noise.in_band_power(residual, noise.removed_dof()))
    assert noise.removed_dof() == 4
    assert np.mean(estimates) == pytest.approx(sigma ** 2 * 2 * WIDTH / RATE, rel=0.05)


# seeded sources

def test_sources_are_seeded_independent_and_sized(tmp_path):
    step, density = 0.2e-9, 1.2e-23
    path = tmp_path / "sources.txt"
    count = noise.write_noise_sources(path, 3, [density, 4 * density], step, 20e-6)
    table = np.loadtxt(path)
    assert table.shape == (count, 3)
    assert np.all(table[0] == 0)
    assert np.allclose(np.diff(table[:, 0]), step)
    sigma = math.sqrt(density / (2 * step))
    assert np.std(table[1:, 1]) == pytest.approx(sigma, rel=0.02)
    assert np.std(table[1:, 2]) == pytest.approx(2 * sigma, rel=0.02)
    assert abs(np.corrcoef(table[1:, 1], table[1:, 2])[0, 1]) < 0.02
    noise.write_noise_sources(tmp_path / "again.txt", 3, [density, 4 * density], step, 20e-6)
    assert np.array_equal(np.loadtxt(tmp_path / "again.txt"), table)
    noise.write_noise_sources(tmp_path / "other.txt", 4, [density, 4 * density], step, 20e-6)
    assert not np.array_equal(np.loadtxt(tmp_path / "other.txt"), table)


def test_interpolated_source_has_the_sized_density(tmp_path):
    step, density, factor = 0.2e-9, 1e-23, 4
    path = tmp_path / "sources.txt"
    noise.write_noise_sources(path, 5, [density], step, 40e-6)
    table = np.loadtxt(path)
    fine = np.arange(0, table[-1, 0], step / factor)
    current = np.interp(fine, table[:, 0], table[:, 1])
    frequency, spectrum = noise.welch_density(current, rate=factor / step, segment=2000)
    power = noise.band_power(frequency, spectrum, (10e6, 100e6))
    assert power / 90e6 == pytest.approx(density, rel=0.05)


def test_negative_density_fails(tmp_path):
    with pytest.raises(ValueError):
        noise.write_noise_sources(tmp_path / "sources.txt", 1, [-1e-23], 0.2e-9, 1e-6)


# whole record

def channel_record(path, slots, gain, sigma, seed=2):
    """Clock with 0.2 ns edges at 1 ns + 40 ns m, IN carrying the tone, and a bus that takes the
    tone times gain plus white noise half a slot after each edge."""
    edges = 1.1e-9 + 40e-9 * np.arange(slots)
    t = np.unique(np.concatenate([np.arange(0, edges[-1] + 40e-9, 1e-9), edges - 0.1e-9, edges + 0.1e-9,
                                  edges + 19.9e-9, edges + 20.1e-9, edges - 0.3e-9]))
    clock = np.where((t - 1.1e-9) % 40e-9 < 20e-9, 1.8, 0.0)
    clock[t < 1.0e-9] = 0.0
    at_in = 0.5e-3 * np.sin(2 * math.pi * 6e6 * t)
    changes = edges[:-1] + 20e-9
    level = np.concatenate([[0.0], gain * 0.5e-3 * np.sin(2 * math.pi * 6e6 * changes) + white(len(changes), sigma, seed)])
    held = level[np.searchsorted(changes, t)]
    table = np.column_stack([t, clock, at_in, 0.6 + held / 2, 0.6 - held / 2])
    np.savetxt(path, table, header="time clk in busp busn", comments="", fmt="%.9e")


def test_record_gives_gain_and_referred_noise(tmp_path):
    channel_record(tmp_path / "noise_check.txt", 750, 10.0, 300e-6)
    figures = noise.noise_figures(noise.read_noise_record(tmp_path), 24, 700)
    assert figures["samples"] == 700
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.05)
    expected = 300e-6 * math.sqrt(2 * WIDTH / RATE)
    assert figures["bus_noise_uvrms"] == pytest.approx(expected * 1e6, rel=0.15)
    assert figures["noise_uvrms"] == pytest.approx(expected * 1e5, rel=0.15)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        noise.read_noise_record(tmp_path)


def test_garbled_record_fails(tmp_path):
    channel_record(tmp_path / "noise_check.txt", 200, 10.0, 300e-6)
    lines = (tmp_path / "noise_check.txt").read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    (tmp_path / "noise_check.txt").write_text("\n".join(lines))
    with pytest.raises(RecordError):
        noise.read_noise_record(tmp_path)


def test_record_without_a_vector_fails(tmp_path):
    channel_record(tmp_path / "full.txt", 200, 10.0, 300e-6)
    table = np.loadtxt(tmp_path / "full.txt", skiprows=1)
    np.savetxt(tmp_path / "noise_check.txt", table[:, :4], header="time clk in busp", comments="")
    with pytest.raises(RecordError):
        noise.read_noise_record(tmp_path)


def test_short_record_fails(tmp_path):
    channel_record(tmp_path / "noise_check.txt", 300, 10.0, 300e-6)
    record = noise.read_noise_record(tmp_path)
    with pytest.raises(RecordError):
        noise.noise_figures(record, 24, 700)


# pooling and the table

def test_pooled_in_either_order():
    runs = [{"samples": 700, "noise_uvrms": 15.0}, {"samples": 350, "noise_uvrms": 18.0}]
    forward, error = noise.pooled(runs)
    backward, _ = noise.pooled(runs[::-1])
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(math.sqrt((2 * 15.0 ** 2 + 18.0 ** 2) / 3))
    assert error > 0
    with pytest.raises(RecordError):
        noise.pooled([])


def write_run(out, seed, noise_uvrms, scale=1.0):
    folder = out / "spec" / "noise_check" / f"tt_noise_seed_{seed}.0_slots_700.0"
    folder.mkdir(parents=True)
    figures = {"samples": 700, "gain_db": 20.2, "bus_noise_uvrms": noise_uvrms * 10.2, "noise_uvrms": noise_uvrms,
               "model_injected_uvrms": 15.3, "cpu_s_per_us": 50.0}
    (folder / "noise_check.json").write_text(json.dumps({"seed": seed, "scale": scale, "figures": figures}))


def write_model(out, lna=15.5):
    folder = out / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    figures = {"channel_noise_lna_uvrms": lna, "channel_noise_switches_uvrms": 22.0, "gain_db": 20.23}
    (folder / "model.json").write_text(json.dumps({"parameters": {}, "figures": figures}))


def test_table_compares_with_the_model(tmp_path, capsys):
    write_run(tmp_path / "noise", 2, 16.0)
    write_run(tmp_path / "noise", 1, 15.0)
    write_model(tmp_path / "model", lna=15.5)
    assert noise_table.main(["noise_table.py", str(tmp_path / "noise"), str(tmp_path / "model")]) == 0
    text = capsys.readouterr().out
    pooled = math.sqrt((15.0 ** 2 + 16.0 ** 2) / 2)
    assert f"{pooled:.2f} uVrms" in text
    assert f"{20 * math.log10(pooled / 15.5):+.2f} dB" in text
    assert text.index("| 1 |") < text.index("| 2 |")


def test_table_without_runs_or_model_fails(tmp_path, capsys):
    write_model(tmp_path / "model")
    assert noise_table.main(["noise_table.py", str(tmp_path / "noise"), str(tmp_path / "model")]) == 1
    write_run(tmp_path / "noise", 1, 15.0)
    assert noise_table.main(["noise_table.py", str(tmp_path / "noise"), str(tmp_path / "none")]) == 1
    (tmp_path / "model" / "spec" / "model" / "tt" / "model.json").write_text("{garbled")
    assert noise_table.main(["noise_table.py", str(tmp_path / "noise"), str(tmp_path / "model")]) == 1
