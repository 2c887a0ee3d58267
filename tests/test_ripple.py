"""Tests of the ripple bench's figures."""

import math

import numpy as np
import pytest

from measure import ripple


def columns(gate_delay=2e-12, out_delay=3e-12):
    """Return ripple-bench columns whose nodes carry known delay modulation."""
    time = np.linspace(0, 74.2e-9, 260000)
    modulation = np.sin(2 * math.pi * ripple.RIPPLE * time)

    def carrier(delay):
        return np.sin(2 * math.pi * ripple.CARRIER * (time - delay * modulation))

    data = {"time": time}
    for name, vector in ripple.NODES.items():
        data[vector] = carrier(out_delay if name == "out" else 1e-12)
    # a switch gate swinging from 0 to 1.8 V, delayed like the rest
    data[ripple.NODES["gate"]] = 0.9 * (1 + np.clip(3 * carrier(gate_delay), -1, 1))
    return data


def test_delay_per_millivolt():
    result = ripple.figures(columns(), 1.8)
    # 2 ps of delay for the 25 mV peak of the ripple
    assert result["gate_ps_per_mv"] == pytest.approx(2 / 25, rel=0.03)
    assert result["out_ps_per_mv"] == pytest.approx(3 / 25, rel=0.03)
    assert result["nor_ps_per_mv"] == pytest.approx(1 / 25, rel=0.03)
    assert abs(result["gate_deg"]) < 3


def test_nodes_are_not_swapped():
    result = ripple.figures(columns(gate_delay=3e-12, out_delay=2e-12), 1.8)
    assert result["gate_ps_per_mv"] == pytest.approx(3 / 25, rel=0.03)
    assert result["out_ps_per_mv"] == pytest.approx(2 / 25, rel=0.03)


def test_pm_sideband_follows_the_output_delay():
    result = ripple.figures(columns(out_delay=3e-12), 1.8)
    index = 2 * math.pi * ripple.CARRIER * 3e-12
    assert result["pm_sideband_dbc"] == pytest.approx(20 * math.log10(index / 2), abs=0.3)
    assert result["sideband_dbc"] == pytest.approx(result["pm_sideband_dbc"], abs=0.5)


def test_gate_duty_and_edges():
    result = ripple.figures(columns(), 1.8)
    assert result["gate_duty_pct"] == pytest.approx(50, abs=1)
    assert 0 < result["gate_rise_ps"] < 441 / 4


def test_missing_node_fails():
    data = columns()
    del data[ripple.NODES["taper"]]
    with pytest.raises(KeyError):
        ripple.figures(data, 1.8)
