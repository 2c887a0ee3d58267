"""Tests of the NOR trip point measurement."""

import numpy as np
import pytest

from measure import nortrip
from measure.wrdata import MeasureError


def inverting(trip, vdd=1.8, gain=20):
    """Return a sweep and an inverting output that crosses half of vdd at trip."""
    rf = np.linspace(0, 2, 2001)
    return rf, vdd / (1 + np.exp(gain * (rf - trip)))


def test_known_trip_point():
    rf, nor = inverting(0.93)
    assert nortrip.trip_point(rf, nor, 1.8) == pytest.approx(0.93, abs=1e-3)


def test_trip_point_follows_the_input():
    rf, nor = inverting(0.6)
    assert nortrip.trip_point(rf, nor, 1.8) == pytest.approx(0.6, abs=1e-3)


def test_rising_output_fails():
    rf, nor = inverting(0.9)
    with pytest.raises(MeasureError):
        nortrip.trip_point(rf, nor[::-1], 1.8)


def test_output_that_never_falls_fails():
    rf = np.linspace(0, 2, 2001)
    with pytest.raises(MeasureError):
        nortrip.trip_point(rf, np.full_like(rf, 1.8), 1.8)


def test_chain_trip_against_the_taper_supply():
    rf, gate = inverting(1.01, vdd=1.89)
    assert nortrip.trip_point(rf, gate, 1.89) == pytest.approx(1.01, abs=1e-3)
    # judged against another supply's half, the same output reads another point
    assert abs(nortrip.trip_point(rf, gate, 1.62) - 1.01) > 0.005


@pytest.mark.parametrize("rest, chain, margin", [(1.07, 1.01, 60.0), (0.99, 1.01, -20.0)])
def test_rest_margin_keeps_its_sign(rest, chain, margin):
    assert nortrip.rest_margin_mv(rest, chain) == pytest.approx(margin, abs=1e-9)


def write_run(folder, rest_rows):
    rf, nor = inverting(0.9)
    _, gate = inverting(0.92, vdd=1.8)
    np.savetxt(folder / "nortrip.txt", np.column_stack([rf, nor, gate]), header="v-sweep v(nor) v(gate)", comments="")
    if rest_rows is not None:
        np.savetxt(folder / "rest.txt", np.array(rest_rows).reshape(-1, 1), header="v(rf_drive)", comments="")


def run_main(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDRAIN", "1.8")
    nortrip.wrdata.main(nortrip.main)


def test_whole_run_prints_the_margin(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [0.95])
    run_main(tmp_path, monkeypatch)
    out = capsys.readouterr().out
    assert "chain_trip_v = 0.92" in out
    assert "rest_margin_mv = 30" in out


@pytest.mark.parametrize("rest_rows", [None, [0.95, 0.96]])
def test_missing_or_swept_rest_fails(tmp_path, monkeypatch, rest_rows):
    write_run(tmp_path, rest_rows)
    with pytest.raises(SystemExit) as stop:
        run_main(tmp_path, monkeypatch)
    assert stop.value.code == 1
