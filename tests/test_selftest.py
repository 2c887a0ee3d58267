"""Tests of the self-test bench figures."""

import os
import shutil

import numpy as np
import pytest

from measure import selftest, wrdata
from measure.wrdata import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
CODES = (0b0001, 0b0010, 0b0100, 0b1000, 0b0000)
GOOD = (0.12, 0.3, 0.25, 0.2, -0.07)


def run(differences=GOOD, outputs=(1, 1, 1, 1, 0), codes=CODES, middle=(1.2,) * 5,
        kick=0.0, steps=5):
    """Return a run of 20 ns steps: en set at 2 ns, clock high from 12 to 18 ns."""
    time = np.arange(0, 20e-9 * steps + 2e-9, 10e-12)
    local = np.mod(time, 20e-9)
    step = np.minimum((time // 20e-9).astype(int), steps - 1)
    difference = np.array(differences)[step]

    # reset levels until 5 ns, a kick after the decision that must not be read
    held = local >= 5e-9
    difference = np.where(held, difference, 0.0) + np.where(local > 12.5e-9, kick, 0.0)
    centre = np.where(held, np.array(middle)[step], 0.5)
    clock = np.where((local >= 12e-9) & (local < 18e-9), VDD, 0.0)
    clock[time >= 20e-9 * steps] = 0.0
    output = np.where(local >= 12.3e-9, np.array(outputs, dtype=float)[step] * VDD, np.nan)
    previous = np.concatenate(([0.0], np.array(outputs, dtype=float)[:-1] * VDD))[step]
    output = np.where(np.isnan(output), previous, output)
    enabled = np.where(local >= 2e-9, np.array(codes)[step], 0)

    columns = {
        "time": time,
        "v(xdut.det_out)": centre + difference / 2,
        "v(xdut.ref_out)": centre - difference / 2,
        "v(cmp_clk)": clock,
        "v(cmp_out)": output,
        "v(det_ref)": np.full_like(time, 2.0),
        "v(vref)": np.full_like(time, 2.1),
        "v(vdd)": np.full_like(time, VDD),
    }
    for bit in range(4):
        columns[f"v(en{bit})"] = np.where(enabled & (1 << bit), VDD, 0.0)
    return columns


def test_known_run():
    result = selftest.figures(run())
    assert result["misreads"] == 0
    assert result["margin_mv"] == pytest.approx(70, abs=0.01)
    assert result["threshold_mv"] == pytest.approx(100, abs=0.01)
    assert result["cm_v"] == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize(
    "differences, worst",
    [((0.05, 0.3, 0.25, 0.2, -0.09), 50), ((0.12, 0.3, 0.25, 0.2, -0.045), 45),
     ((0.3, 0.25, 0.2, 0.06, -0.08), 60), ((0.3, 0.061, 0.2, 0.25, -0.08), 61)],
)
def test_least_margin_wherever_it_sits(differences, worst):
    assert selftest.figures(run(differences))["margin_mv"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("differences, held_off", [((0.05, 0.3, 0.25, 0.2, -0.09), 90),
                                                  ((0.3, 0.25, 0.2, 0.06, -0.045), 45)])
def test_held_off_margin_is_the_last_step_alone(differences, held_off):
    result = selftest.figures(run(differences))
    assert result["held_off_margin_mv"] == pytest.approx(held_off, abs=0.01)


def test_wrong_side_gives_negative_margin():
    result = selftest.figures(run((0.12, 0.3, 0.25, 0.2, 0.03), outputs=(1, 1, 1, 1, 1)))
    assert result["margin_mv"] == pytest.approx(-30, abs=0.01)
    assert result["misreads"] == 1


def test_input_taken_at_the_rising_edge():
    # a 200 mV kick after the decision, still inside the high clock phase
    result = selftest.figures(run(kick=-0.2))
    assert result["margin_mv"] == pytest.approx(70, abs=0.01)


@pytest.mark.parametrize("outputs, wrong", [((0, 1, 1, 1, 0), 1), ((1, 1, 1, 1, 1), 1),
                                            ((0, 0, 0, 0, 1), 5), ((1, 1, 0, 1, 0), 1)])
def test_misreads_counted(outputs, wrong):
    assert selftest.figures(run(outputs=outputs))["misreads"] == wrong


def test_mid_rail_output_is_a_misread():
    columns = run()
    late = columns["time"] > 93e-9
    columns["v(cmp_out)"][late] = 0.5 * VDD
    assert selftest.figures(columns)["misreads"] == 1


@pytest.mark.parametrize("middle, least", [((0.85, 1.2, 1.2, 1.2, 1.2), 0.85),
                                           ((1.2, 1.2, 1.2, 1.2, 0.9), 0.9)])
def test_least_common_mode(middle, least):
    assert selftest.figures(run(middle=middle))["cm_v"] == pytest.approx(least, abs=1e-6)


def test_steps_out_of_order_fail():
    with pytest.raises(MeasureError):
        selftest.figures(run(codes=(0b0010, 0b0001, 0b0100, 0b1000, 0b0000)))


def test_held_off_step_with_en_set_fails():
    with pytest.raises(MeasureError):
        selftest.figures(run(codes=(0b0001, 0b0010, 0b0100, 0b1000, 0b0100)))


def test_missing_decision_fails():
    with pytest.raises(MeasureError):
        selftest.figures(run(differences=GOOD[:4], outputs=(1, 1, 1, 1), codes=CODES[:4],
                             middle=(1.2,) * 4, steps=4))


def test_clock_never_falling_fails():
    columns = run()
    columns["v(cmp_clk)"][columns["time"] > 92e-9] = VDD
    with pytest.raises(MeasureError):
        selftest.figures(columns)


def test_known_file(tmp_path, monkeypatch, capsys):
    shutil.copy(os.path.join(CASES, "selftest_known.txt"), tmp_path / "selftest.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    selftest.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert int(printed["misreads"]) == 0
    assert float(printed["margin_mv"]) == pytest.approx(70, abs=0.01)
    assert float(printed["threshold_mv"]) == pytest.approx(100, abs=0.01)
    assert float(printed["cm_v"]) == pytest.approx(1.05, abs=1e-4)


@pytest.mark.parametrize("name", ["selftest_garbled.txt", "selftest_no_clock.txt"])
def test_bad_file_fails(name, tmp_path, monkeypatch):
    shutil.copy(os.path.join(CASES, name), tmp_path / "selftest.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        wrdata.main(selftest.main)
    assert stop.value.code == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        wrdata.main(selftest.main)
    assert stop.value.code == 1
