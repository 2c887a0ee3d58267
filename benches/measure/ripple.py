"""Supply ripple sidebands of the ripple bench."""

import os

from measure import spectrum, wrdata

CARRIER = 2267.52e6
RIPPLE = 22.6752e6
START = 12e-9


def main():
    """Print the worse sideband of one ripple run."""
    print("ripple: reading ripple.txt")
    columns = wrdata.read(os.path.join(wrdata.run_dir(), "ripple.txt"), ["time", "v(out)"])
    sideband = spectrum.worst_sideband_dbc(columns["time"], columns["v(out)"],
                                           CARRIER, RIPPLE, START, 1.0 / RIPPLE)
    wrdata.emit("sideband_dbc", sideband)


if __name__ == "__main__":
    wrdata.main(main)
