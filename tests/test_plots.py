import importlib.util
import math
import os
import shutil

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# doc/ is no package, so we load the script by its path; it needs matplotlib only to draw
spec = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "doc", "plots.py"))
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)
measure = plots.measure


def case(name):
    return os.path.join(CASES, name)


def place(out, bench, run, files):
    folder = out / "spec" / bench / run
    folder.mkdir(parents=True)
    for target, source in files.items():
        shutil.copy(case(source), folder / target)
    return folder


# model records

def test_model_json_reads():
    parameters, figures = plots.read_model(case("model_tt.json"))
    assert parameters == {"lna_gain": 12.0, "line_loss": 0.85}
    assert figures["noise_error_db"] == 0.2


def test_garbled_model_json_fails():
    with pytest.raises(plots.PlotError, match="not JSON"):
        plots.read_model(case("model_garbled.json"))


def test_model_json_without_parameters_fails():
    with pytest.raises(plots.PlotError, match="parameters"):
        plots.read_model(case("model_no_parameters.json"))


def test_missing_model_json_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_model(str(tmp_path / "model.json"))


# run folders

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such run folder"):
        plots.run_folder(str(tmp_path), "wake", "tt")


def test_noise_density_is_output_over_gain(tmp_path):
    for corner in plots.CORNERS:
        place(tmp_path, "lna_noise", corner, {"noise.txt": "noise_flat.txt", "ac.txt": "ac_flat.txt"})
    curves = plots.noise_data(str(tmp_path))
    assert list(curves) == list(plots.CORNERS)
    frequency, density, total = curves["tt"]
    assert np.allclose(density, 1e-8)
    assert total == pytest.approx(1e-8 * math.sqrt(3e6) * 1e6, rel=1e-3)


def test_garbled_noise_record_fails(tmp_path):
    for corner in plots.CORNERS:
        noise = "noise_garbled.txt" if corner == "ss_cold" else "noise_flat.txt"
        place(tmp_path, "lna_noise", corner, {"noise.txt": noise, "ac.txt": "ac_flat.txt"})
    with pytest.raises(measure.RecordError, match="fields"):
        plots.noise_data(str(tmp_path))


def test_noise_without_ac_record_fails(tmp_path):
    for corner in plots.CORNERS:
        place(tmp_path, "lna_noise", corner, {"noise.txt": "noise_flat.txt"})
    with pytest.raises(measure.RecordError, match="no such record"):
        plots.noise_data(str(tmp_path))


# pedestal samples

def test_pedestal_samples_read(tmp_path):
    for sample in range(1, plots.PEDESTAL_SAMPLES + 1):
        place(tmp_path, "pedestal", f"{plots.PEDESTAL_CORNER}_sample_{sample}",
              {"pedestal.txt": "pedestal_order_a.txt"})
    deviations, spreads = plots.pedestal_data(str(tmp_path))
    assert deviations.shape == (plots.PEDESTAL_SAMPLES, 8)
    assert np.allclose(deviations.mean(axis=1), 0, atol=1e-9)
    assert np.allclose(np.abs(deviations).max(axis=1), spreads)


def test_missing_pedestal_sample_fails(tmp_path):
    for sample in range(1, plots.PEDESTAL_SAMPLES + 1):
        if sample != 17:
            place(tmp_path, "pedestal", f"{plots.PEDESTAL_CORNER}_sample_{sample}",
                  {"pedestal.txt": "pedestal_order_a.txt"})
    with pytest.raises(plots.PlotError, match="want 1 to 30"):
        plots.pedestal_data(str(tmp_path))


def test_sample_without_record_fails(tmp_path):
    for sample in range(1, plots.PEDESTAL_SAMPLES + 1):
        files = {} if sample == 5 else {"pedestal.txt": "pedestal_order_a.txt"}
        place(tmp_path, "pedestal", f"{plots.PEDESTAL_CORNER}_sample_{sample}", files)
    with pytest.raises(measure.RecordError, match="no such record"):
        plots.pedestal_data(str(tmp_path))
