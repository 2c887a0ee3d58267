"""Figures of the start-up bench."""

import os

import numpy as np

from measure import power, wrdata

START = 46e-9


def figures(columns, supplies, start=START):
    """Return the settled figures after the start-up and the drive's highest point over the whole run."""
    settled = power.figures(columns, supplies, start=start)
    drive = columns["v(xdut.rf_drive)"]
    return {
        "pout_dbm": settled["pout_dbm"],
        "vg_nor_v": settled["vg_nor_v"],
        "rf_drive_top_v": settled["rf_drive_top_v"],
        "rf_drive_low_v": settled["rf_drive_low_v"],
        "drive_peak_v": float(np.max(drive)),
    }


def main():
    """Print the figures of one start-up run."""
    print("startup: reading startup.txt")
    supplies = power.supply_voltages()
    names = ["time", "v(out)", "v(xdut.arr_drain)", "v(xdut.arr_vss)", "v(xdut.arr_vcas)", "v(xdut.rf_drive)"]
    names += [f"i({name})" for name in supplies] + [f"i({power.CHAIN_METER})"]
    names += power.unit_nodes()
    columns = wrdata.read(os.path.join(wrdata.run_dir(), "startup.txt"), names)
    for name, value in figures(columns, supplies).items():
        wrdata.emit(name, value)


if __name__ == "__main__":
    wrdata.main(main)
