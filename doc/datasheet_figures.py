# Generates the datasheet's plots, doc/belpac_*.png, from the bench runs that
# `make datasheet` gathers in build/datasheet/ (SOURCE/BENCH/CORNER/ run folders),
# doc/datasheet_characteristics.rst from the last whole sign-off run in
# build/signoff/belpac/spec/, and doc/datasheet_model.rst from the model bench at tt
# and the runs of `make model_corners` in build/model/.
import math
import os
import re
import sys

import glob

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from measure import control, power, ripple, spectrum, wrdata  # noqa: E402

RUNS = "build/datasheet"
WHOLE_RUN = "build/signoff/belpac/spec"
MODEL_RUNS = "build/model"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]

# figure, bench, printed name, unit, decimals, and a scale from the printed unit where it differs
CHARACTERISTICS = [
    ("Output power, code 15", "power", "pout_dbm", "dBm", 2),
    ("Output power, code 1", "control", "code1_dbm", "dBm", 2),
    ("Control range, code 15 over code 1", "control", "range_db", "dB", 2),
    ("Off isolation, code 15 over code 0", "control", "off_db", "dB", 1),
    ("Smallest step between adjacent codes", "control", "min_step_db", "dB", 3),
    ("Settling after a code change, to 0.05 dB", "control", "settle_ns", "ns", 1),
    ("PAE, code 15, driver included", "power", "pae_pct", "%", 1),
    ("Drain efficiency, code 15", "power", "drain_eff_pct", "%", 1),
    ("DC power, code 15, all supplies", "power", "pdc_mw", "mW", 1),
    ("Second harmonic at the load", "power", "h2_dbc", "dBc", 1),
    ("Third harmonic at the load", "power", "h3_dbc", "dBc", 1),
    ("Sidebands from 50 mVpp at 22.6752 MHz on vdd", "ripple", "sideband_dbc", "dBc", 2),
    ("Sidebands from 50 mVpp at 22.6752 MHz on vdrain", "ripple_vdrain", "sideband_dbc", "dBc", 2),
    ("Thin switch peak Vds, code 15", "power", "vds_switch_v", "V", 2),
    ("Cascode peak Vds, code 15", "power", "vds_cascode_v", "V", 2),
    ("Thin switch peak Vds, carrier starting", "idle", "start_vds_switch_v", "V", 2),
    ("Thin switch peak Vds, code changes", "codestep", "vds_switch_v", "V", 2),
    ("Cascode peak Vds, code changes", "codestep", "vds_cascode_v", "V", 2),
    ("Drain peak, code changes", "codestep", "drain_v", "V", 2),
    ("NOR RF input against either rail", "power", "vg_nor_v", "V", 2),
    ("rf_drive top, code 15", "power", "rf_drive_top_v", "V", 3),
    ("rf_drive low peak, code 15", "power", "rf_drive_low_v", "V", 3),
    ("Cascode gate bias vcas, code 15", "power", "vcas_v", "V", 2),
    ("vcas ripple, code 15", "power", "vcas_ripple_mv", "mVpp", 0),
    ("Drain current, code 15 without carrier", "idle", "idle_drain_ma", "nA", 1, 1e6),
    ("Self-test margin, 6 mismatch samples", "selftest", "margin_mv", "mV", 1),
    ("Driver stability, least mu", "stability", "mu_min", "", 3),
    ("Driver stability, least mu, 1.5 to 3.5 GHz in 5 MHz steps", "stability", "mu_fine_min", "", 3),
    ("Wrong bits of the pass vector, sequencer acting", "sequence", "vector_errors", "", 0),
]
# figures whose worst sample is the least
LEAST_OVER_SAMPLES = ("margin_mv", "min_step_db")
SIZE = (6.4, 3.2)
DPI = 100
SOURCES = {"schematic": ("tab:blue", "schematic"), "extracted": ("tab:red", "extracted core")}


def run_file(source, bench, corner, name):
    """Return the path of one run's output file, failing if it is missing."""
    path = os.path.join(RUNS, source, bench, corner, name)
    if not os.path.isfile(path):
        sys.exit(f"{path} is missing, run make datasheet")
    return path


def read_printed(folder):
    """Return the figures that one run folder's log holds as name = number."""
    for name in ("post.log", "command.log", "run.log"):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            break
    else:
        sys.exit(f"{folder} holds no log")
    return parse_log(path)


def printed(source, bench, corner):
    """Return the figures that a gathered run printed."""
    folder = os.path.join(RUNS, source, bench, corner)
    if not os.path.isdir(folder):
        sys.exit(f"{folder} is missing, run make datasheet")
    return read_printed(folder)


def corner_values(whole_run, bench, name):
    """Return one figure at each corner, the worst of its mismatch samples where it has them.

    A margin's or the smallest step's worst is its least value, any other figure's its greatest.
    """
    values = {}
    for corner in CORNERS:
        folders = [os.path.join(whole_run, bench, corner)]
        folders += sorted(glob.glob(os.path.join(whole_run, bench, f"{corner}_sample_*")))
        found = [read_printed(folder).get(name) for folder in folders if os.path.isdir(folder)]
        if not found or None in found:
            sys.exit(f"{bench} at {corner}: no {name} in {whole_run}")
        values[corner] = min(found) if name in LEAST_OVER_SAMPLES else max(found)
    return values


# least, typical and greatest over the corners, from the whole run
def write_characteristics():
    lines = [
        ".. Generated by doc/datasheet_figures.py from the whole sign-off run",
        "   (signoff run signoff/belpac.toml, the run that CI makes). Do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Least",
        "     - Typical (tt)",
        "     - Greatest",
        "     - Unit",
    ]
    for label, bench, name, unit, decimals, *scale in CHARACTERISTICS:
        values = {corner: value * (scale[0] if scale else 1)
                  for corner, value in corner_values(WHOLE_RUN, bench, name).items()}
        least = min(values, key=values.get)
        greatest = max(values, key=values.get)
        lines += [
            f"   * - {label}",
            f"     - {values[least]:.{decimals}f} ({least})",
            f"     - {values['tt']:.{decimals}f}",
            f"     - {values[greatest]:.{decimals}f} ({greatest})",
            f"     - {unit}",
        ]
    path = os.path.join(os.path.dirname(__file__), "datasheet_characteristics.rst")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {path}")


def pyplot():
    """Return matplotlib's pyplot, drawing without a display."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def save(figure, name):
    """Write one small PNG into doc/."""
    plt = pyplot()
    path = os.path.join(os.path.dirname(__file__), name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


# output power and PAE against code
def plot_codes():
    figure, (left, right) = pyplot().subplots(1, 2, figsize=SIZE)
    codes = np.arange(1, 16)
    for source, (colour, label) in SOURCES.items():
        values = printed(source, "control", "tt")
        left.plot(codes, [values[f"code{code}_dbm"] for code in codes], "o-", color=colour,
                  markersize=3, label=label)
        right.plot(codes, [values[f"code{code}_pae_pct"] for code in codes], "o-", color=colour,
                   markersize=3, label=label)
    model = printed("extracted", "model", "tt")
    left.plot(codes, [model[f"model_code{code}_dbm"] for code in codes], "k--", linewidth=1,
              label="model")
    left.set(xlabel="code", ylabel="output power (dBm)", title="Output power, tt")
    right.set(xlabel="code", ylabel="PAE (%)", title="PAE, tt")
    for axes in (left, right):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    save(figure, "belpac_codes.png")


# drain and thin-switch voltages at full power
def plot_waveforms():
    figure, axes = pyplot().subplots(figsize=SIZE)
    period = 1.0 / power.CARRIER
    for source, (colour, label) in SOURCES.items():
        columns = wrdata.read(run_file(source, "power", "tt", "power.txt"))
        time = columns["time"]
        window = (time >= power.SETTLE) & (time <= power.SETTLE + 3 * period)
        switch, _ = power.unit_stress(columns, window)
        drain = columns["v(xdut.arr_drain)"][window] - columns["v(xdut.arr_vss)"][window]
        shown = (time[window] - power.SETTLE) * 1e12
        axes.plot(shown, drain, color=colour, label=f"drain, {label}")
        axes.plot(shown, switch[0], color=colour, linestyle=":", label=f"thin switch, {label}")
    axes.set(xlabel="time (ps)", ylabel="voltage (V)", title="Code 15 at tt: drain and unit 1 thin switch",
             ylim=(-0.2, 6.9))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper center")
    save(figure, "belpac_waveforms.png")


# carrier and ripple sidebands
def plot_ripple():
    figure, axes = pyplot().subplots(figsize=SIZE)
    orders = np.arange(-3, 4)
    for shift, (source, (colour, label)) in zip((-0.12, 0.12), SOURCES.items()):
        columns = wrdata.read(run_file(source, "ripple", "ss_cold", "ripple.txt"))
        tones = [abs(spectrum.tone(columns["time"], columns["v(out)"],
                                   ripple.CARRIER + order * ripple.RIPPLE, ripple.START, 1.0 / ripple.RIPPLE))
                 for order in orders]
        levels = [20 * math.log10(tone / tones[3]) for tone in tones]
        axes.bar(orders + shift, np.array(levels) + 80, bottom=-80, width=0.24, color=colour, label=label)
    axes.axhline(-30, color="k", linewidth=0.8, linestyle="--", label="-30 dBc")
    axes.set(xlabel="offset from the carrier (multiples of 22.6752 MHz)", ylabel="level (dBc)",
             title="50 mVpp on vdd at ss_cold", ylim=(-80, 5))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "belpac_ripple.png")


# small-signal input match
def plot_match():
    figure, axes = pyplot().subplots(figsize=SIZE)
    for source, (colour, label) in SOURCES.items():
        columns = wrdata.read(run_file(source, "stability", "tt", "stability.txt"))
        frequency = columns["frequency"] / 1e9
        s11 = np.hypot(columns["s11_re"], columns["s11_im"])
        axes.plot(frequency, 20 * np.log10(s11), color=colour, label=label)
    axes.axvline(power.CARRIER / 1e9, color="k", linewidth=0.8, linestyle="--", label="carrier")
    axes.set(xscale="log", xlabel="frequency (GHz)", ylabel="|S11| (dB)", title="Input match, small signal, tt")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    save(figure, "belpac_input_match.png")


# self-test sequence with the sequencer acting
def plot_selftest():
    columns = wrdata.read(run_file("extracted", "sequence", "tt", "sequence.txt"))
    time = columns["time"] * 1e9
    vdd = float(np.median(columns["v(vdd)"]))
    figure, (logic, analog) = pyplot().subplots(2, 1, figsize=(6.4, 4.2), sharex=True,
                                           gridspec_kw={"height_ratios": [3, 2]})
    traces = ["v(en0)", "v(en1)", "v(en2)", "v(en3)", "v(det_rst)", "v(cmp_clk)", "v(pass_out)", "v(done)"]
    for row, name in enumerate(traces):
        offset = len(traces) - 1 - row
        logic.plot(time, offset + 0.8 * columns[name] / vdd, color="tab:blue", linewidth=0.8)
    logic.set_yticks(range(len(traces)), [name[2:-1] for name in reversed(traces)], fontsize=7)
    logic.set_title("Code 1011 in test mode at 50 MHz, tt, extracted core", fontsize=9)
    difference = 1e3 * (columns["v(xdut.det_out)"] - columns["v(xdut.ref_out)"])
    analog.plot(time, difference, color="tab:red", linewidth=0.8)
    analog.axhline(0, color="k", linewidth=0.8, linestyle="--")
    analog.set(xlabel="time (ns)", ylabel="detector - replica (mV)")
    analog.grid(alpha=0.3)
    save(figure, "belpac_selftest.png")


# model against transistors, code by code at every corner
def write_model_table():
    runs = {"tt": printed("extracted", "model", "tt")}
    for corner in CORNERS[1:]:
        path = os.path.join(MODEL_RUNS, f"{corner}.figures.log")
        if not os.path.isfile(path):
            sys.exit(f"{path} is missing, run make model_corners")
        runs[corner] = parse_log(path)
    lines = [
        ".. Generated by doc/datasheet_figures.py from the model bench at tt and the runs of",
        "   make model_corners (signoff sim signoff/belpac.toml model --corner CORNER). Do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Code",
    ]
    lines += [f"     - {corner}" for corner in CORNERS]
    for code in range(16):
        lines.append(f"   * - {code}")
        for corner in CORNERS:
            model, transistors = runs[corner][f"model_code{code}_dbm"], runs[corner][f"tran_code{code}_dbm"]
            lines.append(f"     - {model:.2f} / {transistors:.2f}")
    lines.append("   * - Largest error (dB)")
    lines += [f"     - {runs[corner]['error_db']:.2f}" for corner in CORNERS]
    path = os.path.join(os.path.dirname(__file__), "datasheet_model.rst")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {path}")


def parse_log(path):
    """Return the name = number lines of one log file."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


if __name__ == "__main__":
    given = sys.argv[1:4]
    RUNS, WHOLE_RUN, MODEL_RUNS = given + [RUNS, WHOLE_RUN, MODEL_RUNS][len(given):]
    print(f"datasheet plots from {RUNS}")
    plot_codes()
    plot_waveforms()
    plot_ripple()
    plot_match()
    plot_selftest()
    write_characteristics()
    write_model_table()
