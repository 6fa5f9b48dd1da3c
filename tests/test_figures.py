import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sweeps"))

import figures  # noqa: E402


def sweep(folder, gains):
    """A signoff sim folder with the lone channel's gain of each bench at each corner."""
    for (bench, corner), gain in gains.items():
        run = folder / "spec" / bench / corner
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"single_gain_db = {gain}\ncoherent_gain_db = 19.0\n")
    return str(folder)


def test_muted_difference_at_each_corner(tmp_path):
    out = sweep(tmp_path, {("beamform", "tt"): -20.0, ("beamform_muted", "tt"): -19.9,
                           ("beamform", "ss_cold"): -18.5, ("beamform_muted", "ss_cold"): -18.9})
    rows = {row[0]: row for row in figures.muted_comparison([figures.runs(out)])}
    assert float(rows["tt"][3]) == pytest.approx(0.1) and rows["tt"][4] == "held"
    assert float(rows["ss_cold"][3]) == pytest.approx(-0.4) and rows["ss_cold"][4] == "missed"


def test_muted_difference_across_two_folders(tmp_path):
    first = sweep(tmp_path / "a", {("beamform", "ff_hot"): -21.0})
    second = sweep(tmp_path / "b", {("beamform_muted", "ff_hot"): -20.5})
    rows = figures.muted_comparison([figures.runs(first), figures.runs(second)])
    assert rows == [["ff_hot", "-21", "-20.5", "0.5", "missed"]]


def test_muted_run_without_its_all_read_run_is_named(tmp_path):
    out = sweep(tmp_path, {("beamform_muted", "tt"): -19.9})
    rows = figures.muted_comparison([figures.runs(out)])
    assert rows == [["tt", "", "-19.9", "", "no beamform run"]]


def test_muted_run_without_the_lone_gain_fails(tmp_path):
    run = tmp_path / "spec" / "beamform_muted" / "tt"
    run.mkdir(parents=True)
    (run / "post.log").write_text("coherent_gain_db = 14.0\n")
    with pytest.raises(SystemExit, match="single_gain_db"):
        figures.muted_comparison([figures.runs(str(tmp_path))])


def test_no_group_benches_print_no_comparison(tmp_path):
    run = tmp_path / "spec" / "channel" / "tt"
    run.mkdir(parents=True)
    (run / "post.log").write_text("delay_ns = 160\n")
    assert figures.muted_comparison([figures.runs(str(tmp_path))]) == []
