"""Supply ripple sidebands of the ripple benches, with the drive path's share."""

import math
import os

from measure import drivepath, spectrum, wrdata

CARRIER = 2267.52e6
RIPPLE = 22.6752e6
RIPPLE_PEAK = 0.025
# one ripple period from 30 ns: the loop's start, from its throttled preset, settles within
# 10 mV by 29 ns at ss_hot and fs_hot_low in the power bench
START = 30e-9
EDGE_PERIODS = 20

# drive path of unit 1, at the row's centre, from the driver to the load
NODES = {
    "rf_drive": "v(xdut.rf_drive)",
    "nor": "v(xdut.xarr.nor1)",
    "taper": "v(xdut.xarr.taper1)",
    "gate": "v(xdut.xarr.gate1)",
    "drain": "v(xdut.arr_drain)",
    "out": "v(out)",
}


def figures(columns, vdrain):
    """Return the sideband, each node's delay per mV of ripple and the gate's edges and duty."""
    time = columns["time"]
    result = {"sideband_dbc": spectrum.worst_sideband_dbc(time, columns["v(out)"], CARRIER, RIPPLE,
                                                          START, 1.0 / RIPPLE)}
    for name, vector in NODES.items():
        delay = drivepath.delay_modulation(time, columns[vector], CARRIER, RIPPLE, START) / RIPPLE_PEAK
        result[f"{name}_ps_per_mv"] = abs(delay) * 1e9
        result[f"{name}_deg"] = math.degrees(math.atan2(delay.imag, delay.real))
    output_delay = result["out_ps_per_mv"] * 1e-12 * RIPPLE_PEAK * 1e3
    result["pm_sideband_dbc"] = drivepath.sideband_dbc(2 * math.pi * CARRIER * output_delay)
    result["am_sideband_dbc"] = drivepath.sideband_dbc(
        drivepath.amplitude_modulation(time, columns["v(out)"], CARRIER, RIPPLE, START))
    rise, fall, duty = drivepath.edges(time, columns[NODES["gate"]], vdrain, CARRIER, START, EDGE_PERIODS)
    result.update({"gate_rise_ps": rise * 1e12, "gate_fall_ps": fall * 1e12, "gate_duty_pct": 100 * duty})
    return result


def main():
    """Print the figures of one ripple run."""
    print("ripple: reading ripple.txt")
    try:
        vdrain = float(os.environ["SIGNOFF_VDRAIN"])
    except (KeyError, ValueError) as error:
        raise wrdata.MeasureError(f"corner supply not set: {error}") from None
    columns = wrdata.read(os.path.join(wrdata.run_dir(), "ripple.txt"), ["time"] + list(NODES.values()))
    for name, value in figures(columns, vdrain).items():
        wrdata.emit(name, value)


if __name__ == "__main__":
    wrdata.main(main)
