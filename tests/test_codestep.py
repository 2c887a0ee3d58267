"""Tests of the code-step bench figures."""

import math
import os

import numpy as np
import pytest

from measure import codestep, power
from measure.wrdata import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
EARLY = 3.5e-9
LATE = 24.5e-9


def columns(stressed=None, drain_peak=5.0):
    """Return a run through the code sequence with known peaks.

    stressed maps a unit to (time, level): its middle node sits at level for
    0.2 ns around that time, above the 1.2 V that every unit reaches each cycle.
    """
    time = np.linspace(0, codestep.RUN, int(codestep.RUN * power.CARRIER * 200))
    phase = 2 * math.pi * power.CARRIER * time
    index = np.searchsorted(codestep.code_starts(), time, side="right") - 1
    code = np.asarray(codestep.SEQUENCE)[index]
    data = {
        "time": time,
        "v(xdut.arr_drain)": 1.8 + (drain_peak - 1.8) * np.sin(phase),
        "v(xdut.arr_vss)": np.zeros_like(time),
    }
    for bit, name in enumerate(codestep.ENABLES):
        data[name] = VDD * ((code >> bit) & 1)
    for unit, name in enumerate(power.unit_nodes(), start=1):
        data[name] = 0.6 * (1 + np.sin(phase))
    for unit, (moment, level) in (stressed or {}).items():
        name = power.unit_nodes()[unit - 1]
        data[name] = np.where(np.abs(time - moment) < 0.1e-9, level, data[name])
    return data


def test_sequence_is_read_from_the_enable_pins():
    assert codestep.applied_codes(columns()) == codestep.SEQUENCE


def test_known_figures():
    result = codestep.figures(columns({5: (10.5e-9, 1.85)}, drain_peak=5.0))
    assert result["vds_switch_v"] == pytest.approx(1.85, abs=0.002)
    # drain and middle node peak together, so the cascode sees 1.8 + 3.2 - 1.2
    assert result["vds_cascode_v"] == pytest.approx(3.8, abs=0.002)
    assert result["drain_v"] == pytest.approx(5.0, abs=0.002)


def test_switch_stress_is_taken_from_the_source_return():
    data = columns({9: (15.5e-9, 1.85)})
    data["v(xdut.arr_vss)"] = np.where(np.abs(data["time"] - 15.5e-9) < 0.1e-9, 0.1, 0.0)
    assert codestep.figures(data)["vds_switch_v"] == pytest.approx(1.75, abs=0.002)


@pytest.mark.parametrize(
    "worst, other",
    [
        ((2, EARLY), (14, LATE)),
        ((14, LATE), (2, EARLY)),
        ((2, LATE), (14, EARLY)),
        ((14, EARLY), (2, LATE)),
    ],
)
def test_worst_unit_found_in_either_order(worst, other):
    data = columns({worst[0]: (worst[1], 1.85), other[0]: (other[1], 1.75)})
    assert codestep.figures(data)["vds_switch_v"] == pytest.approx(1.85, abs=0.002)
    step = "code 0 to 15" if worst[1] == EARLY else "code 7 to 8"
    switch, _ = power.unit_stress(data, np.ones(len(data["time"]), dtype=bool))
    unit, moment, close = codestep.worst_unit(data["time"], switch)
    assert (unit, close) == (worst[0], 1)
    assert moment == pytest.approx(worst[1], abs=0.1e-9)
    assert step in codestep.locations(data)[0]


def test_units_that_tie_are_counted():
    data = columns({3: (10.5e-9, 1.85), 11: (16.5e-9, 1.845)})
    assert "(2 of 15 units within 10 mV)" in codestep.locations(data)[0]


@pytest.mark.parametrize("unit", [1, 15])
def test_cascode_worst_unit_is_the_lowest_middle_node(unit):
    data = columns()
    data[power.unit_nodes()[unit - 1]] = np.zeros_like(data["time"])
    assert codestep.figures(data)["vds_cascode_v"] == pytest.approx(5.0, abs=0.002)
    assert f"in xu{unit} " in codestep.locations(data)[1]


def test_drain_peak_and_its_step():
    data = columns()
    data["v(xdut.arr_drain)"] = np.where(np.abs(data["time"] - 6.5e-9) < 0.1e-9, 6.1, data["v(xdut.arr_drain)"])
    assert codestep.figures(data)["drain_v"] == pytest.approx(6.1)
    assert codestep.locations(data)[2].endswith("code 15 to 1")


def test_peak_before_the_first_step_is_named():
    assert codestep.step_at(1e-9) == "code 0 before the first step"
    assert codestep.step_at(codestep.RUN) == "code 7 to 8"


def test_short_run_fails():
    data = columns()
    keep = data["time"] < codestep.RUN - codestep.HOLD
    with pytest.raises(MeasureError):
        codestep.figures({name: values[keep] for name, values in data.items()})


def test_coarse_run_fails():
    data = columns()
    with pytest.raises(MeasureError):
        codestep.figures({name: values[::20] for name, values in data.items()})


def test_wrong_sequence_fails():
    data = columns()
    data["v(en3)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        codestep.figures(data)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        codestep.wrdata.main(codestep.main)
    assert exit_info.value.code == 1


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        codestep.load(os.path.join(CASES, "codestep_garbled.txt"))


def test_file_without_a_unit_fails():
    with pytest.raises(MeasureError):
        codestep.load(os.path.join(CASES, "codestep_no_unit15.txt"))
