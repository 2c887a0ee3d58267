"""Tests of the driver stability figure."""

import os

import numpy as np
import pytest

from measure import stability, wrdata
from measure.wrdata import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def least(name):
    """Return the least mu and its frequency for one case file."""
    columns = wrdata.read(os.path.join(CASES, name), stability.NAMES)
    return stability.least_mu(columns)


def test_unilateral_two_port():
    # S11 0.6, S22 0.2, S12 0: mu = 0.64 / |0.2 - 0.12 * 0.6| = 5
    value, _ = least("stability_unilateral.txt")
    assert value == pytest.approx(5.0, rel=1e-6)


def test_ports_swapped():
    # same two-port from the other side: mu = 0.96 / |0.6 - 0.12 * 0.2| = 1.6667
    value, _ = least("stability_swapped.txt")
    assert value == pytest.approx(0.96 / 0.576, rel=1e-6)


def test_conjugate_of_s11():
    # S11 0.5j, S21 1, S12 0.1, S22 0.3: 0.75 / (|0.225 - 0.05j| + 0.1) = 2.2694
    s11, s12, s21, s22 = np.array([0.5j]), np.array([0.1]), np.array([1.0]), np.array([0.3])
    expected = 0.75 / (abs(0.225 - 0.05j) + 0.1)
    assert stability.mu(s11, s12, s21, s22)[0] == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(2.2694, abs=1e-4)


@pytest.mark.parametrize(
    "name, frequency",
    [("stability_worst_last.txt", 10e9), ("stability_worst_first.txt", 0.1e9)],
)
def test_least_found_wherever_it_sits(name, frequency):
    # feedback point: S11 = S22 = 0.9, S21 2, S12 0.2 gives 0.19 / 0.931
    value, at = least(name)
    assert value == pytest.approx(0.19 / 0.931, rel=1e-6)
    assert at == pytest.approx(frequency)


def test_columns_read_by_name():
    value, _ = least("stability_reordered.txt")
    assert value == pytest.approx(5.0, rel=1e-6)


def test_sweep_short_of_the_band_fails():
    with pytest.raises(MeasureError):
        least("stability_short_sweep.txt")


@pytest.mark.parametrize("name", ["stability_garbled.txt", "stability_truncated.txt", "no_such_file.txt"])
def test_bad_file_fails(name):
    with pytest.raises(MeasureError):
        least(name)


def test_lossless_reflection_fails():
    # |S11| = 1 with S22 = D conj(S11) and S12 S21 = 0 leaves 0 / 0
    columns = {
        "frequency": np.array([0.1e9, 10e9]),
        "s11_re": np.array([1.0, 1.0]),
        "s11_im": np.zeros(2),
        "s21_re": np.zeros(2),
        "s21_im": np.zeros(2),
        "s12_re": np.zeros(2),
        "s12_im": np.zeros(2),
        "s22_re": np.zeros(2),
        "s22_im": np.zeros(2),
    }
    with pytest.raises(MeasureError):
        stability.least_mu(columns)


def held_run(monkeypatch, tmp_path):
    """Set up a run folder whose log holds the loop's state as the bench held it."""
    (tmp_path / "run.log").write_text("trim_hold_v = 1.79277\nrun_hold_v = 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def write_state(tmp_path, name, source, s22):
    """Copy a unilateral case into the run folder with S22 set, so that mu = 1 / S22."""
    columns = wrdata.read(os.path.join(CASES, source), stability.NAMES)
    columns["s22_re"] = np.full(len(columns["frequency"]), s22)
    rows = [" ".join(stability.NAMES)]
    rows += [" ".join(f"{columns[key][index]:.9e}" for key in stability.NAMES)
             for index in range(len(columns["frequency"]))]
    (tmp_path / name).write_text("\n".join(rows) + "\n")


def run_states(monkeypatch, tmp_path, held, off):
    """Write both states' coarse and fine sweeps, S22 given as (coarse, fine) per state."""
    held_run(monkeypatch, tmp_path)
    for tag, (coarse, fine) in (("", held), ("_off", off)):
        write_state(tmp_path, f"stability{tag}.txt", "stability_unilateral.txt", coarse)
        write_state(tmp_path, f"stability{tag}_fine.txt", "stability_fine_unilateral.txt", fine)


@pytest.mark.parametrize(
    "held, off, state",
    [
        # carrier state S22 0.2 and 0.25 (mu 5 and 4), throttle off 0.5 and 0.4 (mu 2 and 2.5)
        ((0.2, 0.25), (0.5, 0.4), "throttle off"),
        # the same values swapped, so the carrier state is the worse
        ((0.5, 0.4), (0.2, 0.25), "carrier state"),
    ],
)
def test_main_takes_the_worse_state_in_either_order(monkeypatch, tmp_path, capsys, held, off, state):
    run_states(monkeypatch, tmp_path, held, off)
    stability.main()
    out = capsys.readouterr().out
    assert "mu_min = 2\n" in out
    assert "mu_fine_min = 2.5\n" in out
    assert f"least mu_min in the {state}" in out
    assert f"least mu_fine_min in the {state}" in out


def test_main_without_fine_sweep_fails(monkeypatch, tmp_path):
    run_states(monkeypatch, tmp_path, (0.2, 0.25), (0.5, 0.4))
    (tmp_path / "stability_fine.txt").unlink()
    with pytest.raises(MeasureError):
        stability.main()


@pytest.mark.parametrize("name", ["stability_off.txt", "stability_off_fine.txt"])
def test_main_without_the_throttle_off_fails(monkeypatch, tmp_path, name):
    run_states(monkeypatch, tmp_path, (0.2, 0.25), (0.5, 0.4))
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        stability.main()


def test_worst_state_of_none_fails():
    with pytest.raises(MeasureError):
        stability.worst_state([])


def fine_columns(frequency, s22=0.2):
    """Return a unilateral two-port (S11 0.6) on the given frequencies."""
    size = len(frequency)
    return {
        "frequency": np.asarray(frequency, dtype=float),
        "s11_re": np.full(size, 0.6),
        "s11_im": np.zeros(size),
        "s21_re": np.ones(size),
        "s21_im": np.zeros(size),
        "s12_re": np.zeros(size),
        "s12_im": np.zeros(size),
        "s22_re": np.full(size, s22) if np.isscalar(s22) else np.asarray(s22, dtype=float),
        "s22_im": np.zeros(size),
    }


def test_fine_sweep_known_answer():
    # 401 points of 5 MHz, S22 0.2 (mu 5) at every point but 0.5 (mu 2) near the top
    frequency = np.linspace(1.5e9, 3.5e9, 401)
    s22 = np.full(401, 0.2)
    s22[380] = 0.5
    value, at = stability.least_mu_fine(fine_columns(frequency, s22))
    assert value == pytest.approx(2.0, rel=1e-6)
    assert at == pytest.approx(frequency[380])


def test_fine_sweep_worst_found_at_either_end():
    frequency = np.linspace(1.5e9, 3.5e9, 401)
    for index in (0, 400):
        s22 = np.full(401, 0.2)
        s22[index] = 0.5
        _, at = stability.least_mu_fine(fine_columns(frequency, s22))
        assert at == pytest.approx(frequency[index])


@pytest.mark.parametrize(
    "frequency",
    [np.linspace(1.5e9, 3.5e9, 201), np.linspace(1.6e9, 3.5e9, 381), np.linspace(1.5e9, 3.4e9, 381),
     np.linspace(3.5e9, 1.5e9, 401), np.array([2.2e9])],
)
def test_fine_sweep_too_coarse_or_short_fails(frequency):
    # 10 MHz steps, a band that misses either end, a reversed sweep and a single point
    with pytest.raises(MeasureError):
        stability.least_mu_fine(fine_columns(frequency))


LOG = "trim_hold = 1.79\ntrim_hold_v = 1.79277\nrun_hold_v = 1.8\n"


def test_held_state_read_from_the_log():
    held = stability.held_state(LOG, 1.8)
    assert held == {"trim_hold_v": pytest.approx(1.79277), "run_hold_v": pytest.approx(1.8)}


@pytest.mark.parametrize("log", [LOG.replace("run_hold_v = 1.8\n", ""),
                                 LOG.replace("trim_hold_v = 1.79277", "trim_hold_v = "),
                                 LOG.replace("run_hold_v = 1.8", "run_hold_v = 1.8x")])
def test_missing_or_garbled_hold_fails(log):
    with pytest.raises(MeasureError):
        stability.held_state(log, 1.8)


def test_run_low_under_the_carrier_fails():
    with pytest.raises(MeasureError):
        stability.held_state(LOG.replace("run_hold_v = 1.8", "run_hold_v = 0.05"), 1.8)


def test_main_without_run_log_fails(monkeypatch, tmp_path):
    run_states(monkeypatch, tmp_path, (0.2, 0.25), (0.5, 0.4))
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasureError):
        stability.main()
