"""belpac model bench: characterise the blocks, run the model in Icarus and the transistors per code."""

import os
import re
import subprocess
import sys

from measure import control, wrdata
from measure.wrdata import MeasureError

from model import characterise, compare, decks

MODEL = os.path.join(decks.ROOT, "rtl", "belpac_model.sv")
BENCH = os.path.join(decks.ROOT, "benches", "belpac_model_bench.sv")
INSTANCES = ["model", "fixed"]
CELLS = ["belpac_switch_array", "belpac_enable", "belpac_switch", "belpac_driver", "belpac_bias",
         "belpac_detector", "belpac_comparator"]
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                         r"no such vector|Unable to open|^Undefined parameter|Too (few|many) parameters", re.M)


def setting(name):
    """Return one of the variables that signoff sets."""
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def check_netlist(path):
    """Raise unless the cells' netlist defines every block that the decks use."""
    with open(path) as handle:
        defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", handle.read()))
    if missing := [cell for cell in CELLS if cell not in defined]:
        raise MeasureError(f"{path} defines no {', '.join(missing)}")


def start_spice(folder, name, text):
    """Write one deck and start ngspice on it, its output in NAME.log."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text + "\n")
    log = open(os.path.join(folder, f"{name}.log"), "w")
    print(f"model bench: running {name}.sp", flush=True)
    return name, log, subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_spice(folder, run, columns):
    """Wait for one ngspice run and return the columns that it wrote."""
    name, log, process = run
    code = process.wait()
    log.close()
    with open(os.path.join(folder, f"{name}.log")) as handle:
        text = handle.read()
    if code != 0 or (found := SPICE_ERROR.search(text)):
        reason = f"exit {code}" if code != 0 else found[0].strip()
        raise MeasureError(f"{name}.sp failed ({reason}), see {name}.log")
    return wrdata.read(os.path.join(folder, f"{name}.txt"), columns)


def run_spice(folder, name, text, columns):
    """Run one deck to its end."""
    return finish_spice(folder, start_spice(folder, name, text), columns)


def characterise_blocks(folder, header, netlist, vdd, vdrain):
    """Return the model's parameters and the figures behind them."""
    all_off = run_spice(folder, "driver_off", decks.driver(header, netlist, False, "driver_off.txt"),
                        ["time", "v(xdut.rf_drive)", "i(vdd)", "i(vchain)", "i(vb)"])
    all_on = run_spice(folder, "driver_on", decks.driver(header, netlist, True, "driver_on.txt"),
                       ["time", "v(xdut.rf_drive)", "i(vdd)", "i(vchain)", "i(vb)"])
    rf_bias, rf_swing, _ = characterise.drive(all_on, decks.DRIVER_SETTLE)
    driver_current, gate_current, chain_current, bias_current = characterise.supply_currents(all_off, all_on, decks.DRIVER_SETTLE)

    # drive the unit as every enabled unit is driven at full code
    unit = run_spice(folder, "unit", decks.unit(header, netlist, rf_bias, rf_swing, "unit.txt"),
                     ["time", "i(vdrain_low)", "i(vdrain_high)", "v(gate_high)"])
    ron, isat = characterise.switch_unit(unit, decks.UNIT_SETTLE, vdrain)

    network = run_spice(folder, "drain_ac", decks.drain_ac(header, netlist, "drain_ac.txt"),
                        ["frequency", "drain_re", "drain_im", "out_re", "out_im"])
    impedance, resistance, transfer = characterise.drain_network(network)

    parameters = {
        "RON_UNIT_OHM": ron,
        "ISAT_UNIT_A": isat,
        "PULSE_FUNDAMENTAL_PER_ISAT": characterise.pulse_fundamental(unit, decks.UNIT_SETTLE),
        "DRAIN_IMPEDANCE_OHM": impedance,
        "DRAIN_RESISTANCE_OHM": resistance,
        "OUTPUT_PER_DRAIN": transfer,
        "VDRAIN_V": vdrain,
        "DRIVER_CURRENT_A": driver_current,
        "GATE_CURRENT_A": gate_current,
        "CHAIN_CURRENT_A": chain_current,
        "BIAS_CURRENT_A": bias_current,
    }
    extra = {
        "rf_bias_v": rf_bias,
        "rf_swing_v": rf_swing,
        "unit_duty": characterise.duty(unit, decks.UNIT_SETTLE, vdd),
    }
    return parameters, extra


def run_model(folder, parameters):
    """Run the model for every code in Icarus with the corner's parameters."""
    include = os.path.join(folder, "model_parameters.svh")
    with open(include, "w") as handle:
        handle.write("// model parameters of this corner\n")
        for instance in INSTANCES:
            for name, value in parameters.items():
                handle.write(f"defparam {instance}.{name} = {value:.9e};\n")
    program = os.path.join(folder, "model_bench.vvp")
    print("model bench: running the model in Icarus", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", f'-DMODEL_PARAMETERS="{include}"',
                               "-s", "belpac_model_bench", "-o", program, MODEL, BENCH],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", program], capture_output=True, text=True)
    with open(os.path.join(folder, "model_bench.log"), "w") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "model bench: done" not in ran.stdout:
        raise MeasureError("the model bench did not run to its end, see model_bench.log")
    return compare.read_model(ran.stdout)


def supply_current(columns, name, code):
    """Return a supply's current over one code's measuring window of the 16-code run."""
    start = control.FIRST_CODE_AT + code * control.CODE_TIME + control.SETTLE
    return -characterise.window_mean(columns, f"i({name})", start, control.PERIODS)


def main():
    """Print the model's agreement with the transistors at this corner."""
    folder = setting("SIGNOFF_DIR")
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    try:
        vdd = float(setting("SIGNOFF_VDD"))
        vdrain = float(setting("SIGNOFF_VDRAIN"))
    except ValueError as error:
        raise MeasureError(f"corner supply is not a number: {error}") from None
    check_netlist(netlist)
    print(f"model bench: corner {setting('SIGNOFF_CORNER')}", flush=True)

    # start the 16-code run first, since it takes longest
    transient = start_spice(folder, "codes", decks.transient(header, netlist, "codes.txt"))
    try:
        parameters, extra = characterise_blocks(folder, header, netlist, vdd, vdrain)
        model = run_model(folder, parameters)
    except BaseException:
        transient[2].kill()
        raise
    columns = finish_spice(folder, transient, ["time"] + decks.TRAN_SAVES)

    # compare code by code
    model_dbm = [compare.amplitude_dbm(model[code]["out_amplitude_v"]) for code in range(compare.CODES)]
    tran_dbm = control.code_powers(columns)
    worst, at = compare.error_db(model_dbm, tran_dbm)
    print(f"model bench: largest difference at code {at}", flush=True)

    wrdata.emit("error_db", worst)
    wrdata.emit("error_code", float(at))
    for code in range(compare.CODES):
        wrdata.emit(f"model_code{code}_dbm", model_dbm[code])
        wrdata.emit(f"tran_code{code}_dbm", tran_dbm[code])
    for name, value in parameters.items():
        wrdata.emit(name, value)
    for name, value in extra.items():
        wrdata.emit(name, value)

    # supply currents at full code, model against transistors
    for output, source in (("vdd_current_a", "vdd"), ("vdrain_current_a", "vdr"), ("vbias_current_a", "vb")):
        wrdata.emit(f"model_code15_{output}", model[15][output])
        wrdata.emit(f"tran_code15_{output}", supply_current(columns, source, 15))
    wrdata.emit("model_code15_out_amplitude_v", model[15]["out_amplitude_v"])


if __name__ == "__main__":
    wrdata.main(main)
