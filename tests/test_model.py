"""Tests of the model bench's comparison and characterisation."""

import importlib
import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from measure.wrdata import MeasureError
from model import characterise, compare, decks

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRAN = [-61.6, 3.93, 9.64, 12.51, 14.40, 15.61, 16.47, 17.03, 17.49, 17.80, 18.09, 18.28, 18.48, 18.61, 18.76, 18.85]


def case(name):
    """Return the text of one case file."""
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def model_with(offsets, code0=compare.ZERO_DBM):
    """Return the transistors' table moved by {code: dB}, with the model's code 0."""
    model = [code0] + TRAN[1:]
    for code, offset in offsets.items():
        model[code] += offset
    return model


# comparison

def test_amplitude_of_one_volt_is_ten_dbm():
    assert compare.amplitude_dbm(1.0) == pytest.approx(10.0)
    assert compare.amplitude_dbm(2.0) == pytest.approx(10.0 + 20 * math.log10(2))
    assert compare.amplitude_dbm(0.0) == compare.ZERO_DBM


@pytest.mark.parametrize("amplitude", [-0.1, math.nan, math.inf])
def test_amplitude_that_is_no_peak_fails(amplitude):
    with pytest.raises(MeasureError):
        compare.amplitude_dbm(amplitude)


def test_known_error():
    worst, at = compare.error_db(model_with({4: 0.3, 9: -0.2}), TRAN)
    assert worst == pytest.approx(0.3)
    assert at == 4


@pytest.mark.parametrize("offsets, code", [({1: 0.5, 15: -0.2}, 1), ({1: 0.2, 15: -0.5}, 15),
                                           ({1: -0.5, 15: 0.2}, 1), ({1: -0.2, 15: 0.5}, 15)])
def test_worst_found_either_way_and_either_end(offsets, code):
    worst, at = compare.error_db(model_with(offsets), TRAN)
    assert worst == pytest.approx(0.5)
    assert at == code


def test_code0_agrees_when_both_lie_under_the_floor():
    # the model's zero against the transistors' numerical floor
    worst, at = compare.error_db(model_with({7: 0.1}), TRAN)
    assert worst == pytest.approx(0.1)
    assert at == 7


def test_model_code0_over_the_floor_counts_in_full():
    # 30 dB under code 15 is short of the 35 dB floor
    model = model_with({}, code0=TRAN[15] - 30)
    worst, at = compare.error_db(model, TRAN)
    assert at == 0
    assert worst == pytest.approx(TRAN[15] - 30 - TRAN[0])


def test_transistor_code0_over_the_floor_counts_in_full():
    tran = list(TRAN)
    tran[0] = tran[15] - 20
    worst, at = compare.error_db(model_with({}), tran)
    assert at == 0
    assert worst == pytest.approx(tran[0] - compare.ZERO_DBM)


@pytest.mark.parametrize("model", [TRAN[:15], TRAN[:-1] + [math.nan]])
def test_short_or_unfinished_table_fails(model):
    with pytest.raises(MeasureError):
        compare.error_db(model, TRAN)


# Icarus output

def test_model_output_read():
    model = compare.read_model(case("model_known.txt"))
    assert model[0]["out_amplitude_v"] == 0.0
    assert model[15]["out_amplitude_v"] == pytest.approx(2.73832, rel=1e-5)
    assert compare.amplitude_dbm(model[15]["out_amplitude_v"]) == pytest.approx(18.7497, abs=1e-3)
    assert model[1]["vbias_current_a"] == pytest.approx(20e-6)


@pytest.mark.parametrize("name", ["model_no_code7.txt", "model_garbled.txt", "model_repeated.txt"])
def test_bad_model_output_fails(name):
    with pytest.raises(MeasureError):
        compare.read_model(case(name))


MODEL = os.path.join(ROOT, "rtl", "belpac_model.sv")
BENCH = os.path.join(ROOT, "benches", "belpac_model_bench.sv")


def tool(name):
    """Return the path of a tool, failing the test when it is not installed."""
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed (make deps installs it)")
    return path


def run_icarus_bench(folder, model=MODEL):
    """Run the model bench in Icarus with the default parameters and return the finished run."""
    os.makedirs(folder, exist_ok=True)
    program = os.path.join(folder, "model_bench.vvp")
    print(f"test: compiling {os.path.relpath(model, ROOT)} with the model bench in Icarus", flush=True)
    subprocess.run([tool("iverilog"), "-g2012", "-s", "belpac_model_bench", "-o", program, model, BENCH], check=True)
    return subprocess.run([tool("vvp"), "-n", program], capture_output=True, text=True)


def test_model_in_icarus_rises_from_zero():
    ran = run_icarus_bench(os.path.join(ROOT, "build", "model", "test"))
    assert ran.returncode == 0, ran.stdout + ran.stderr
    amplitudes = [each["out_amplitude_v"] for _, each in sorted(compare.read_model(ran.stdout).items())]
    assert amplitudes[0] == 0.0
    assert all(later > earlier for earlier, later in zip(amplitudes, amplitudes[1:]))
    assert compare.amplitude_dbm(amplitudes[15]) == pytest.approx(18.85, abs=0.7)


def test_code_held_from_time_zero_gives_full_code():
    ran = run_icarus_bench(os.path.join(ROOT, "build", "model", "test"))
    assert "FAIL" not in ran.stdout
    assert "model bench: done" in ran.stdout


def test_bench_fails_a_model_that_waits_for_an_event(tmp_path):
    # the same equations in an always @* block, which Icarus leaves unevaluated at time zero
    waiting = tmp_path / "belpac_model.sv"
    text = open(MODEL).read()
    text = text.replace("    real units;\n", "    real units;\n\n    always @* begin\n")
    text = text.replace("    assign vbias_current_a = BIAS_CURRENT_A;\n",
                        "    assign vbias_current_a = BIAS_CURRENT_A;\n    end\n")
    text = text.replace("    assign ", "        ")
    assert "always @* begin" in text and "    assign " not in text
    waiting.write_text(text)
    ran = run_icarus_bench(str(tmp_path), str(waiting))
    assert ran.returncode != 0
    assert "model bench: FAIL fixed code 15 at time zero" in ran.stdout
    assert "model bench: done" not in ran.stdout


def test_corner_parameters_reach_both_instances(tmp_path):
    # double the unit's saturation current, so that full code moves from the default
    bench = importlib.import_module("model.__main__")
    parameters = {"ISAT_UNIT_A": 2 * 22.55e-3, "VDRAIN_V": 1.71, "BIAS_CURRENT_A": 25e-6}
    model = bench.run_model(str(tmp_path), parameters)
    assert model[1]["vbias_current_a"] == pytest.approx(25e-6)
    assert model[15]["out_amplitude_v"] != pytest.approx(2.738191634, rel=1e-3)
    include = (tmp_path / "model_parameters.svh").read_text()
    assert "defparam fixed.ISAT_UNIT_A = 4.510000000e-02;" in include
    assert "defparam model.ISAT_UNIT_A = 4.510000000e-02;" in include


def test_model_in_verilator_gives_the_icarus_codes():
    folder = os.path.join(ROOT, "build", "model", "verilator")
    print("test: building the model bench in Verilator", flush=True)
    subprocess.run([tool("verilator"), "--binary", "--timing", "-Wno-fatal", "-Mdir", folder,
                    "--top-module", "belpac_model_bench", MODEL, BENCH], check=True, capture_output=True)
    ran = subprocess.run([os.path.join(folder, "Vbelpac_model_bench")], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert "FAIL" not in ran.stdout
    icarus = compare.read_model(run_icarus_bench(os.path.join(ROOT, "build", "model", "test")).stdout)
    assert compare.read_model(ran.stdout) == icarus


def test_model_lint_clean_in_verilator():
    linted = subprocess.run([tool("verilator"), "--lint-only", "-Wall", MODEL], capture_output=True, text=True)
    assert linted.returncode == 0, linted.stderr
    assert "%Warning" not in linted.stderr


# characterisation

def carrier_run(columns, periods=12, points=200):
    """Return a run on a fine time grid with each column a function of time."""
    time = np.linspace(0, periods * decks.PERIOD, periods * points + 1)
    return {"time": time} | {name: function(time) for name, function in columns.items()}


def test_unit_from_half_period_currents():
    # 10 mA at 0.1 V and 30 mA at the supply, each for half of every period, into the sources
    phase = lambda time: np.sin(2 * math.pi * decks.CARRIER * time)
    run = carrier_run({
        "i(vdrain_low)": lambda time: np.where(phase(time) > 0, -0.010, 0.0),
        "i(vdrain_high)": lambda time: np.where(phase(time) > 0, -0.030, 0.0),
        "v(gate_high)": lambda time: np.where(phase(time) > 0, 1.8, 0.0),
    })
    ron, isat = characterise.switch_unit(run, 2 * decks.PERIOD, 1.8)
    assert ron == pytest.approx(10.0, rel=0.02)
    assert isat == pytest.approx(0.030, rel=0.02)
    assert characterise.duty(run, 2 * decks.PERIOD, 1.8) == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("shape, ratio", [("half sine", math.pi / 4), ("flat", 2 / math.pi)])
def test_pulse_fundamental_per_isat(shape, ratio):
    # a 30 mA pulse for half of every period, flat or a half sine, into the source
    phase = lambda time: np.sin(2 * math.pi * decks.CARRIER * time)
    pulse = {"flat": lambda time: np.where(phase(time) > 0, -0.030, 0.0),
             "half sine": lambda time: np.where(phase(time) > 0, -0.030 * phase(time), 0.0)}[shape]
    run = carrier_run({"i(vdrain_high)": pulse})
    # the flat pulse reads 1.5 % high, as the resampling softens its edges
    assert characterise.pulse_fundamental(run, 2 * decks.PERIOD) == pytest.approx(ratio, rel=0.02)


def test_pulse_fundamental_without_current_fails():
    run = carrier_run({"i(vdrain_high)": lambda time: 0 * time})
    with pytest.raises(MeasureError):
        characterise.pulse_fundamental(run, 2 * decks.PERIOD)


def test_unit_with_current_out_of_its_drain_fails():
    run = carrier_run({"i(vdrain_low)": lambda time: 0.01 + 0 * time,
                       "i(vdrain_high)": lambda time: 0.03 + 0 * time})
    with pytest.raises(MeasureError):
        characterise.switch_unit(run, 2 * decks.PERIOD, 1.8)


def test_unit_weaker_at_its_supply_than_at_low_drain_fails():
    run = carrier_run({"i(vdrain_low)": lambda time: -0.03 + 0 * time,
                       "i(vdrain_high)": lambda time: -0.01 + 0 * time})
    with pytest.raises(MeasureError):
        characterise.switch_unit(run, 2 * decks.PERIOD, 1.8)


def test_driver_bias_swing_and_currents():
    # 1.0 V bias and 1.1 V swing; 4 mA with every branch off, 19 mA with all 15 on
    wave = lambda time: 1.0 + 1.1 * np.sin(2 * math.pi * decks.CARRIER * time)
    # the tapers take 0.3 mA each from the drain supply when on, a leak of 1 uA when off
    off = carrier_run({"v(xdut.rf_drive)": wave, "i(vdd)": lambda time: -0.004 + 0 * time,
                       "i(vchain)": lambda time: 1e-6 + 0 * time, "i(vb)": lambda time: -20e-6 + 0 * time})
    on = carrier_run({"v(xdut.rf_drive)": wave, "i(vdd)": lambda time: -0.019 + 0 * time,
                      "i(vchain)": lambda time: 0.0045 + 1e-6 + 0 * time, "i(vb)": lambda time: -20e-6 + 0 * time})
    bias, swing, current = characterise.drive(on, 2 * decks.PERIOD)
    assert (bias, swing, current) == pytest.approx((1.0, 1.1, 0.019), rel=1e-3)
    driver, gate, chain, stack = characterise.supply_currents(off, on, 2 * decks.PERIOD)
    assert (driver, gate, chain, stack) == pytest.approx((0.004, 0.001, 0.0003, 20e-6), rel=1e-3)


def test_taper_meter_reversed_fails():
    wave = lambda time: 1.0 + 1.1 * np.sin(2 * math.pi * decks.CARRIER * time)
    off = carrier_run({"v(xdut.rf_drive)": wave, "i(vdd)": lambda time: -0.004 + 0 * time,
                       "i(vchain)": lambda time: 0 * time, "i(vb)": lambda time: -20e-6 + 0 * time})
    on = carrier_run({"v(xdut.rf_drive)": wave, "i(vdd)": lambda time: -0.019 + 0 * time,
                      "i(vchain)": lambda time: -0.0045 + 0 * time, "i(vb)": lambda time: -20e-6 + 0 * time})
    with pytest.raises(MeasureError):
        characterise.supply_currents(off, on, 2 * decks.PERIOD)


def test_driver_window_past_the_run_fails():
    run = carrier_run({"v(xdut.rf_drive)": lambda time: 1.0 + np.sin(2 * math.pi * decks.CARRIER * time),
                       "i(vdd)": lambda time: -0.004 + 0 * time}, periods=5)
    with pytest.raises(MeasureError):
        characterise.drive(run, 2 * decks.PERIOD)


def test_drain_network_known_answer():
    # 20 + 10j ohm: admittance 0.04 - 0.02j, so 25 ohm of resistance; 30 V at the load
    columns = {"frequency": np.array([decks.CARRIER]), "drain_re": np.array([20.0]), "drain_im": np.array([10.0]),
               "out_re": np.array([0.0]), "out_im": np.array([-30.0])}
    impedance, resistance, transfer = characterise.drain_network(columns)
    assert impedance == pytest.approx(math.sqrt(500))
    assert resistance == pytest.approx(25.0)
    assert transfer == pytest.approx(30 / math.sqrt(500))


def test_drain_network_off_the_carrier_fails():
    columns = {"frequency": np.array([2e9]), "drain_re": np.array([20.0]), "drain_im": np.array([0.0]),
               "out_re": np.array([20.0]), "out_im": np.array([0.0])}
    with pytest.raises(MeasureError):
        characterise.drain_network(columns)


# decks

def test_transient_deck_takes_the_array_from_the_cells():
    text = decks.transient("/corner/header.spice", "/corner/cells.spice", "codes.txt")
    lines = text.splitlines()
    assert lines[1] == '.include "/corner/header.spice"'
    assert lines[2] == '.include "/corner/cells.spice"'
    assert "belpac_switch_array.spice" not in text
    assert "set num_threads=1" in text
    assert "wrdata codes.txt v(out) v(drain) i(vdd) i(vdr) i(vb)" in text


def test_transient_deck_from_an_unknown_control_deck_fails(tmp_path, monkeypatch):
    other = tmp_path / "control.sp"
    other.write_text("title\n.include ../spice/belpac.spice\n.control\ntran 1p 1n\n.endc\n.end\n")
    monkeypatch.setattr(decks, "CONTROL_DECK", str(other))
    with pytest.raises(decks.DeckError):
        decks.transient("header.spice", "cells.spice", "codes.txt")
