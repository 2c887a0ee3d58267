"""NOR trip point of the enable cell, the whole chain's, and where the driver rests rf_drive."""

import os

import numpy as np

from measure import wrdata


def trip_point(rf, out, supply):
    """Return the RF input at which an output that the input inverts falls through half of its supply."""
    high = out > 0.5 * supply
    falling = np.nonzero(high[:-1] & ~high[1:])[0]
    if len(falling) != 1 or not high[0] or high[-1]:
        raise wrdata.MeasureError("the output does not fall once through half of its supply")
    index = falling[0]
    fraction = (0.5 * supply - out[index]) / (out[index + 1] - out[index])
    return float(rf[index] + fraction * (rf[index + 1] - rf[index]))


def rest_margin_mv(rest, chain_trip):
    """Return how far rf_drive rests over the chain's trip point, in mV; below it is negative."""
    return (rest - chain_trip) * 1e3


def main():
    """Print the NOR's and the chain's trip points and the driver's rest over the chain's."""
    print("nortrip: reading nortrip.txt and rest.txt")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdrain = float(os.environ["SIGNOFF_VDRAIN"])
    except (KeyError, ValueError) as error:
        raise wrdata.MeasureError(f"corner supply not set: {error}") from None
    columns = wrdata.read(os.path.join(wrdata.run_dir(), "nortrip.txt"), ["v-sweep", "v(nor)", "v(gate)"])
    rest = wrdata.read(os.path.join(wrdata.run_dir(), "rest.txt"), ["v(rf_drive)"])["v(rf_drive)"]
    if len(rest) != 1:
        raise wrdata.MeasureError(f"rest.txt holds {len(rest)} points, not one operating point")
    trip = trip_point(columns["v-sweep"], columns["v(nor)"], vdd)
    # the switch's gate falls through half of the taper's supply once the NOR has switched
    chain = trip_point(columns["v-sweep"], columns["v(gate)"], vdrain)
    wrdata.emit("trip_v", trip)
    wrdata.emit("trip_share", trip / vdd)
    wrdata.emit("chain_trip_v", chain)
    wrdata.emit("rest_v", float(rest[0]))
    wrdata.emit("rest_margin_mv", rest_margin_mv(float(rest[0]), chain))


if __name__ == "__main__":
    wrdata.main(main)
