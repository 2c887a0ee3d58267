"""NOR trip point of the enable cell."""

import os

import numpy as np

from measure import wrdata


def trip_point(rf, nor, vdd):
    """Return the RF input at which the NOR output falls through half of vdd."""
    high = nor > 0.5 * vdd
    falling = np.nonzero(high[:-1] & ~high[1:])[0]
    if len(falling) != 1 or not high[0] or high[-1]:
        raise wrdata.MeasureError("the NOR output does not fall once through half of vdd")
    index = falling[0]
    fraction = (0.5 * vdd - nor[index]) / (nor[index + 1] - nor[index])
    return float(rf[index] + fraction * (rf[index + 1] - rf[index]))


def main():
    """Print the trip point of one sweep, in volts and as a share of vdd."""
    print("nortrip: reading nortrip.txt")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise wrdata.MeasureError(f"corner supply not set: {error}") from None
    columns = wrdata.read(os.path.join(wrdata.run_dir(), "nortrip.txt"), ["v-sweep", "v(nor)"])
    trip = trip_point(columns["v-sweep"], columns["v(nor)"], vdd)
    wrdata.emit("trip_v", trip)
    wrdata.emit("trip_share", trip / vdd)


if __name__ == "__main__":
    wrdata.main(main)
