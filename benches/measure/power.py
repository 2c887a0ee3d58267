"""Full-power figures of the power bench."""

import math
import os

import numpy as np

from measure import spectrum, wrdata

CARRIER = 2267.52e6
LOAD = 50.0
AVAILABLE_INPUT_MW = 1.0
SETTLE = 26e-9
PERIODS = 30
UNITS = 15
DRAIN_SUPPLY = "vdr"
CHAIN_METER = "vchain"


def unit_nodes():
    """Return the middle node of every unit, where the thin switch meets its cascode."""
    return [f"v(xdut.xarr.mid{unit})" for unit in range(1, UNITS + 1)]


def unit_stress(columns, window):
    """Return each unit's thin-switch and cascode drain-source voltages over a window."""
    drain = columns["v(xdut.arr_drain)"][window]
    source = columns["v(xdut.arr_vss)"][window]
    middles = [columns[name][window] for name in unit_nodes()]
    return [middle - source for middle in middles], [drain - middle for middle in middles]


def peak_stress(columns, window):
    """Return the largest thin-switch and cascode drain-source voltages over every unit."""
    switch, cascode = unit_stress(columns, window)
    return max(np.max(each) for each in switch), max(np.max(each) for each in cascode)


def figures(columns, supplies, start=SETTLE, periods=PERIODS):
    """Return the power bench figures from the saved columns.

    supplies maps a source name to its voltage, and the columns hold i(NAME)
    for each, flowing into the positive terminal as ngspice reports it. The enable
    chains draw from the drain supply through the meter vchain, a zero-volt source
    whose current runs from the supply into the core, so the class-E drain's own
    power is the drain supply's less the chains'.
    """
    time = columns["time"]
    duration = periods / CARRIER
    window = (time >= start) & (time <= start + duration)
    if np.count_nonzero(window) < periods * 4:
        raise wrdata.MeasureError("too few points in the measuring window")

    # output power at the carrier and its harmonics
    amplitude = spectrum.tone(time, columns["v(out)"], CARRIER, start, duration)
    pout_dbm = spectrum.power_dbm(amplitude, LOAD)
    pout_mw = 10 ** (pout_dbm / 10)
    harmonics = [abs(spectrum.tone(time, columns["v(out)"], order * CARRIER, start, duration)) for order in (2, 3)]
    if min(harmonics) <= 0:
        raise wrdata.MeasureError("no power at a harmonic")

    # DC power of every supply over the same whole periods
    supply_mw = {name: -volts * spectrum.mean(time, columns[f"i({name})"], CARRIER, start, periods) * 1e3
                 for name, volts in supplies.items()}
    pdc_mw = sum(supply_mw.values())
    chain_mw = supplies[DRAIN_SUPPLY] * spectrum.mean(time, columns[f"i({CHAIN_METER})"], CARRIER, start, periods) * 1e3
    class_e_mw = supply_mw.get(DRAIN_SUPPLY, 0) - chain_mw
    if pdc_mw <= 0 or class_e_mw <= 0 or chain_mw <= 0:
        raise wrdata.MeasureError("supplies deliver no power")

    switch, cascode = peak_stress(columns, window)
    vcas = columns["v(xdut.arr_vcas)"][window]

    # NOR RF input against either rail
    drive = columns["v(xdut.rf_drive)"][window]
    nor_gate = max(np.max(drive), supplies["vdd"] - np.min(drive))

    return {
        "pout_dbm": pout_dbm,
        "pae_pct": 100.0 * (pout_mw - AVAILABLE_INPUT_MW) / pdc_mw,
        "pdc_mw": pdc_mw,
        "drain_eff_pct": 100.0 * pout_mw / class_e_mw,
        "chain_mw": chain_mw,
        "h2_dbc": 20 * math.log10(harmonics[0] / abs(amplitude)),
        "h3_dbc": 20 * math.log10(harmonics[1] / abs(amplitude)),
        "vds_switch_v": switch,
        "vds_cascode_v": cascode,
        "vcas_v": float(np.mean(vcas)),
        "vcas_ripple_mv": 1e3 * (np.max(vcas) - np.min(vcas)),
        "vg_nor_v": nor_gate,
        "rf_drive_top_v": float(np.max(drive)),
        "rf_drive_low_v": float(np.min(drive)),
    }


def supply_voltages():
    """Return the bench's supply sources and their voltages from the corner."""
    try:
        return {
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vdr": float(os.environ["SIGNOFF_VDRAIN"]),
            "vb": float(os.environ["SIGNOFF_VBIAS"]),
        }
    except (KeyError, ValueError) as error:
        raise wrdata.MeasureError(f"corner supply not set: {error}") from None


def main():
    """Print the figures of one power run."""
    print("power: reading power.txt")
    supplies = supply_voltages()
    names = ["time", "v(out)", "v(xdut.arr_drain)", "v(xdut.arr_vss)", "v(xdut.arr_vcas)"]
    names += ["v(xdut.rf_drive)"]
    names += [f"i({name})" for name in supplies] + [f"i({CHAIN_METER})"]
    names += unit_nodes()
    columns = wrdata.read(os.path.join(wrdata.run_dir(), "power.txt"), names)
    for name, value in figures(columns, supplies).items():
        wrdata.emit(name, value)


if __name__ == "__main__":
    wrdata.main(main)
