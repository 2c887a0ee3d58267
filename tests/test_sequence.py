"""Tests of the sequence bench figures."""

import os
import shutil

import numpy as np
import pytest

from measure import sequence, wrdata
from measure.wrdata import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
PERIOD = 20e-9
FIRST_EDGE = 10e-9
DELAY = 100e-12
EDGE = 100e-12
GOOD = (1, 1, 0, 1)


def states(passes=GOOD, code=0b1011, normal=1, steps=None, clocks=(1, 1, 1, 1)):
    """Return the sequencer's outputs in each clock cycle, the first one before the first edge."""
    idle = {"en": code, "cmp_clk": 0, "pass_out": 0, "done": 0}
    cycles = [idle] * (1 + normal)
    for branch in range(4):
        en = code & (1 << branch) if steps is None else steps[branch]
        cycles.append({**idle, "en": 0})
        cycles += [{**idle, "en": en}] * 2
        cycles.append({**idle, "en": en, "cmp_clk": clocks[branch]})
    cycles += [{**idle, "en": 0, "pass_out": value} for value in passes]
    cycles.append({**idle, "en": 0, "done": 1})
    return cycles


def run(cycles=None, stop=None, done_late=0.0, **options):
    """Return the saved columns at the corners of the waveforms, with 100 ps edges after each clock."""
    cycles = cycles or states(**options)
    edges = FIRST_EDGE + DELAY + PERIOD * np.arange(len(cycles) - 1)
    stop = stop or edges[-1] + 1e-9

    def waveform(values, late=0.0):
        times, levels = [0.0], [values[0]]
        for when, before, after in zip(edges + late, values[:-1], values[1:]):
            times += [when, when + EDGE]
            levels += [before, after]
        return np.array(times), VDD * np.array(levels, dtype=float)

    waves = {name: waveform([cycle[name] for cycle in cycles]) for name in ("cmp_clk", "pass_out")}
    waves["done"] = waveform([cycle["done"] for cycle in cycles], done_late)
    for index in range(4):
        waves[f"en{index}"] = waveform([cycle["en"] >> index & 1 for cycle in cycles])
    clock_times = np.sort(np.concatenate([edges, edges + EDGE, edges + PERIOD / 2, edges + PERIOD / 2 + EDGE]))
    clock = np.tile([0.0, VDD, VDD, 0.0], len(edges))
    waves["clk"] = np.concatenate(([0.0], clock_times)), np.concatenate(([0.0], clock))

    time = np.unique(np.concatenate([times for times, _ in waves.values()] + [[stop]]))
    time = time[time <= stop]
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for name, (times, levels) in waves.items():
        columns[f"v({name})"] = np.interp(time, times, levels)
    return columns


def write(path, columns):
    """Write the columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    table = np.column_stack([columns[name] for name in sequence.NAMES])
    header = "".join(f"{name:<17}" for name in sequence.NAMES)
    np.savetxt(path, table, fmt="%16.8e", header=header, comments="")


def test_known_run(capsys):
    assert sequence.figures(run())["vector_errors"] == 0
    assert "pass vector 1011 against code 1011" in capsys.readouterr().out


def test_run_stops_one_nanosecond_after_done():
    # the deck stops at 431 ns
    columns = run()
    assert columns["time"][-1] == pytest.approx(431.1e-9, abs=1e-12)


@pytest.mark.parametrize("passes, errors", [((1, 1, 1, 1), 1), ((0, 1, 0, 1), 1), ((1, 1, 0, 0), 1),
                                            ((1, 0, 1, 1), 2), ((0, 0, 1, 0), 4), ((0, 0, 0, 0), 3)])
def test_wrong_bits_counted(passes, errors):
    assert sequence.figures(run(passes=passes))["vector_errors"] == errors


def test_each_bit_read_in_its_own_cycle():
    # a vector read one cycle early or late would give at least 2 errors
    for passes in ((1, 0, 0, 0), (0, 0, 0, 1)):
        assert sequence.figures(run(passes=passes))["vector_errors"] == 2


def test_done_never_rising_fails():
    cycles = states()
    cycles[-1] = {**cycles[-1], "done": 0}
    with pytest.raises(MeasureError, match="done never rises"):
        sequence.figures(run(cycles))


def test_run_stopping_before_done_fails():
    with pytest.raises(MeasureError, match="done never rises"):
        sequence.figures(run(stop=425e-9))


def test_done_off_the_clock_edge_fails():
    with pytest.raises(MeasureError):
        sequence.figures(run(done_late=PERIOD / 2))


def test_mid_rail_pass_out_fails():
    columns = run()
    shift = (columns["time"] > 375e-9) & (columns["time"] < 385e-9)
    columns["v(pass_out)"][shift] = 0.5 * VDD
    with pytest.raises(MeasureError, match="pass_out"):
        sequence.figures(columns)


def test_branch_held_on_fails():
    with pytest.raises(MeasureError, match="decision 2"):
        sequence.figures(run(steps=(0b0001, 0b0010, 0b0100, 0b1000)))


def test_branches_out_of_order_fail():
    with pytest.raises(MeasureError):
        sequence.figures(run(steps=(0b0010, 0b0001, 0b0000, 0b1000)))


def test_missing_comparator_clock_fails():
    with pytest.raises(MeasureError, match="comparator clocks"):
        sequence.figures(run(clocks=(1, 0, 1, 1)))


def test_other_code_in_normal_mode_fails():
    cycles = states()
    cycles[0] = cycles[1] = {**cycles[0], "en": 0b1111}
    with pytest.raises(MeasureError, match="normal mode"):
        sequence.figures(run(cycles))


def test_missing_supply_level_fails():
    columns = run()
    columns["v(vdd)"][:] = 0.0
    with pytest.raises(MeasureError, match="vdd"):
        sequence.figures(columns)


def test_known_file(tmp_path, monkeypatch, capsys):
    shutil.copy(os.path.join(CASES, "sequence_known.txt"), tmp_path / "sequence.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sequence.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert printed == {"vector_errors": "1"}


def test_known_file_matches_its_waveforms():
    # the known file holds the run with branch 3 failing
    columns = wrdata.read(os.path.join(CASES, "sequence_known.txt"), sequence.NAMES)
    expected = run(passes=(1, 1, 0, 0))
    for name in sequence.NAMES:
        assert columns[name] == pytest.approx(expected[name], abs=1e-6 * VDD)


@pytest.mark.parametrize("name", ["sequence_garbled.txt", "sequence_no_done.txt"])
def test_bad_file_fails(name, tmp_path, monkeypatch):
    shutil.copy(os.path.join(CASES, name), tmp_path / "sequence.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        wrdata.main(sequence.main)
    assert stop.value.code == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        wrdata.main(sequence.main)
    assert stop.value.code == 1
