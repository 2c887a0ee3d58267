"""Tests of the power bench figures."""

import math

import numpy as np
import pytest

from measure import power
from measure.wrdata import MeasureError

PERIOD = 1 / power.CARRIER


def columns(amplitude=2.0, peak_unit=3, peak=1.6, drain_peak=5.0, drive_mean=1.0, drive_swing=1.1,
            second=0.2, third=0.02):
    """Return bench columns with known figures, the harmonics given as fractions of the carrier."""
    time = np.linspace(0, 40e-9, 40000)
    phase = 2 * math.pi * power.CARRIER * time
    data = {
        "time": time,
        "v(out)": amplitude * (np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.cos(3 * phase)),
        "v(xdut.arr_drain)": 1.8 + (drain_peak - 1.8) * np.sin(phase),
        "v(xdut.arr_vss)": np.zeros_like(time),
        "v(xdut.arr_vcas)": 2.5 + 0.02 * np.sin(phase),
        "v(xdut.rf_drive)": drive_mean + drive_swing * np.sin(phase),
        "i(vdd)": np.full_like(time, -0.010),
        "i(vdr)": np.full_like(time, -0.100),
        "i(vb)": np.full_like(time, -20e-6),
        "i(vchain)": np.full_like(time, 0.020),
    }
    for unit in range(1, power.UNITS + 1):
        top = peak if unit == peak_unit else 1.2
        data[f"v(xdut.xarr.mid{unit})"] = top / 2 * (1 + np.sin(phase))
    return data


SUPPLIES = {"vdd": 1.8, "vdr": 1.8, "vb": 3.3}


def test_known_figures():
    result = power.figures(columns(), SUPPLIES)
    assert result["pout_dbm"] == pytest.approx(16.0206, abs=0.01)
    assert result["pdc_mw"] == pytest.approx(18 + 180 + 0.066, rel=1e-3)
    assert result["pae_pct"] == pytest.approx(100 * (40 - 1) / 198.066, rel=2e-3)
    assert result["vds_switch_v"] == pytest.approx(1.6, abs=0.01)
    assert result["vcas_ripple_mv"] == pytest.approx(40, abs=1)
    assert result["vcas_v"] == pytest.approx(2.5, abs=1e-3)


def test_drain_efficiency_leaves_out_the_enable_chains():
    result = power.figures(columns(), SUPPLIES)
    # 180 mW from the drain supply, of which the chains take 36 mW
    assert result["chain_mw"] == pytest.approx(36, rel=1e-3)
    assert result["drain_eff_pct"] == pytest.approx(100 * 40 / 144, rel=2e-3)


def test_chains_drawing_more_than_the_drain_supply_fail():
    data = columns()
    data["i(vchain)"] = np.full_like(data["time"], 0.150)
    with pytest.raises(MeasureError):
        power.figures(data, SUPPLIES)


def test_chain_meter_reversed_fails():
    data = columns()
    data["i(vchain)"] = -data["i(vchain)"]
    with pytest.raises(MeasureError):
        power.figures(data, SUPPLIES)


def test_missing_chain_meter_fails():
    data = columns()
    del data["i(vchain)"]
    with pytest.raises(KeyError):
        power.figures(data, SUPPLIES)


@pytest.mark.parametrize("unit", [1, 15])
def test_worst_unit_found_wherever_it_sits(unit):
    result = power.figures(columns(peak_unit=unit, peak=1.9), SUPPLIES)
    assert result["vds_switch_v"] == pytest.approx(1.9, abs=0.01)


def test_switch_stress_is_taken_from_the_source_return():
    data = columns(peak_unit=4, peak=1.9)
    phase = 2 * math.pi * power.CARRIER * data["time"]
    data["v(xdut.arr_vss)"] = 0.05 * (1 + np.sin(phase))
    result = power.figures(data, SUPPLIES)
    # the source rises with the middle node, so the switch sees 0.1 V less than the peak
    assert result["vds_switch_v"] == pytest.approx(1.8, abs=0.01)


def test_cascode_stress_is_drain_less_middle():
    result = power.figures(columns(drain_peak=5.0), SUPPLIES)
    # drain and middle node peak together here, so the cascode sees less than the drain
    assert 3.0 < result["vds_cascode_v"] < 5.0


def test_rf_drive_peaks():
    result = power.figures(columns(drive_mean=1.0, drive_swing=0.8), SUPPLIES)
    assert result["rf_drive_top_v"] == pytest.approx(1.8, abs=0.01)
    assert result["rf_drive_low_v"] == pytest.approx(0.2, abs=0.01)
    assert result["vg_nor_v"] == pytest.approx(1.8, abs=0.01)
    result = power.figures(columns(drive_mean=0.8, drive_swing=0.9), SUPPLIES)
    # the low peak at -0.1 V puts 1.9 V across the pull-up's gate
    assert result["vg_nor_v"] == pytest.approx(1.9, abs=0.01)


def test_harmonics_in_dbc():
    result = power.figures(columns(second=0.1, third=0.01), SUPPLIES)
    assert result["h2_dbc"] == pytest.approx(-20.0, abs=0.05)
    assert result["h3_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_harmonics_are_not_swapped():
    result = power.figures(columns(second=0.01, third=0.1), SUPPLIES)
    assert result["h2_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert result["h3_dbc"] == pytest.approx(-20.0, abs=0.05)


def test_pure_tone_leaves_harmonics_far_down():
    data = columns(second=0.0, third=0.0)
    data["v(out)"] = 2.0 * np.sin(2 * math.pi * power.CARRIER * data["time"])
    result = power.figures(data, SUPPLIES)
    # a pure tone still leaves a numerical floor, far under any real harmonic
    assert result["h2_dbc"] < -100


def test_supply_that_delivers_power_is_positive():
    data = columns()
    data["i(vdr)"] = -data["i(vdr)"]
    with pytest.raises(MeasureError):
        power.figures(data, {"vdr": 1.8})


def test_missing_column_fails():
    data = columns()
    del data["i(vb)"]
    with pytest.raises(KeyError):
        power.figures(data, SUPPLIES)


def test_missing_corner_supply_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError):
        power.supply_voltages()


@pytest.mark.parametrize("mean, expected", [(1.0, 2.1), (0.6, 1.8 - (0.6 - 1.1))])
def test_nor_gate_stress_against_either_rail(mean, expected):
    # a drive high above vss, then one that dips below vss, so vdd minus the trough wins
    result = power.figures(columns(drive_mean=mean, drive_swing=1.1), SUPPLIES)
    assert result["vg_nor_v"] == pytest.approx(expected, abs=0.01)


def test_drive_peaks_are_not_swapped():
    # an asymmetric drive, 1.0 V mean with a second harmonic: top 1.6 (0.6 above), low 0.0 (1.0 below)
    data = columns()
    phase = 2 * math.pi * power.CARRIER * data["time"]
    data["v(xdut.rf_drive)"] = 1.0 + 0.8 * np.sin(phase) + 0.2 * np.cos(2 * phase)
    window = (data["time"] >= power.SETTLE) & (data["time"] <= power.SETTLE + power.PERIODS / power.CARRIER)
    drive = data["v(xdut.rf_drive)"][window]
    result = power.figures(data, SUPPLIES)
    assert result["rf_drive_top_v"] == pytest.approx(drive.max(), abs=1e-9)
    assert result["rf_drive_low_v"] == pytest.approx(drive.min(), abs=1e-9)
    assert result["rf_drive_top_v"] == pytest.approx(1.6, abs=0.01)
    assert result["rf_drive_low_v"] == pytest.approx(0.0, abs=0.01)
