"""Tests of the datasheet's table of characteristics."""

import importlib.util
import os

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "doc", "datasheet_figures.py")
spec = importlib.util.spec_from_file_location("datasheet_figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def write_run(root, bench, folder, lines):
    """Write one run folder's post.log."""
    path = root / bench / folder
    path.mkdir(parents=True)
    (path / "post.log").write_text("\n".join(lines) + "\n")


def whole_run(root, bench, name, values):
    """Write one figure at every corner, a list of values giving mismatch samples."""
    for corner, value in zip(figures.CORNERS, values):
        if isinstance(value, list):
            for sample, each in enumerate(value, start=1):
                write_run(root, bench, f"{corner}_sample_{sample}", [f"{name} = {each}"])
        else:
            write_run(root, bench, corner, ["power: reading power.txt", f"{name} = {value}"])


def test_known_corners(tmp_path):
    whole_run(tmp_path, "power", "pout_dbm", [18.85, 17.37, 17.46, 19.94, 19.12])
    values = figures.corner_values(str(tmp_path), "power", "pout_dbm")
    assert values == {"tt": 18.85, "ss_hot": 17.37, "ss_cold": 17.46, "ff_cold": 19.94, "ff_hot": 19.12}


@pytest.mark.parametrize("samples", [[55.9, 60.0, 70.0], [70.0, 60.0, 55.9]])
def test_least_margin_over_samples_in_either_order(tmp_path, samples):
    whole_run(tmp_path, "selftest", "margin_mv", [samples, [61.0], [62.0], [63.0], [64.0]])
    assert figures.corner_values(str(tmp_path), "selftest", "margin_mv")["tt"] == 55.9


@pytest.mark.parametrize("samples", [[0.062, 0.081, 0.097], [0.097, 0.081, 0.062]])
def test_least_step_over_samples_in_either_order(tmp_path, samples):
    whole_run(tmp_path, "control", "min_step_db", [samples, [0.11], [0.12], [0.13], [0.14]])
    assert figures.corner_values(str(tmp_path), "control", "min_step_db")["tt"] == 0.062


@pytest.mark.parametrize("samples", [[0.0, 2.0, 1.0], [2.0, 1.0, 0.0]])
def test_greatest_of_other_figures_over_samples(tmp_path, samples):
    whole_run(tmp_path, "selftest", "misreads", [[0.0], samples, [0.0], [0.0], [0.0]])
    assert figures.corner_values(str(tmp_path), "selftest", "misreads")["ss_hot"] == 2.0


def test_missing_corner_fails(tmp_path):
    whole_run(tmp_path, "power", "pout_dbm", [18.85, 17.37, 17.46, 19.94])
    with pytest.raises(SystemExit):
        figures.corner_values(str(tmp_path), "power", "pout_dbm")


def test_missing_figure_fails(tmp_path):
    whole_run(tmp_path, "power", "pae_pct", [36.5] * 5)
    with pytest.raises(SystemExit):
        figures.corner_values(str(tmp_path), "power", "pout_dbm")


def test_garbled_figure_fails(tmp_path):
    whole_run(tmp_path, "power", "pout_dbm", [18.85, "nineteen", 17.46, 19.94, 19.12])
    with pytest.raises(ValueError):
        figures.corner_values(str(tmp_path), "power", "pout_dbm")
