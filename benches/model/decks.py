"""ngspice decks of the model bench."""

import os
import re

from measure.wrdata import MeasureError

CARRIER = 2267.52e6
PERIOD = 1.0 / CARRIER
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PASSIVES = os.path.join(ROOT, "spice", "belpac_passives.spice")
TOP = os.path.join(ROOT, "spice", "belpac.spice")
CONTROL_DECK = os.path.join(ROOT, "benches", "control.sp")

# drain level of the unit held in its linear region
LOW_DRAIN_V = 0.1

# characterisation windows, in whole carrier periods after a settling time
# the driver is read once its loop has eased from its throttled preset, as in the power bench
DRIVER_SETTLE = 26e-9
UNIT_SETTLE = 1.2e-9
WINDOW_PERIODS = 4

TRAN_SAVES = ["v(out)", "v(drain)", "i(vdd)", "i(vdr)", "i(vb)"]


class DeckError(MeasureError):
    """A deck that cannot be written from the project's files."""


def includes(header, netlist, top=True):
    """Return the include lines: corner, cells, then the project's passives and top."""
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    if top:
        lines += [f'.include "{PASSIVES}"', f'.include "{TOP}"']
    return "\n".join(lines)


def control_block(saves, analysis, data):
    """Return a .control block that runs one analysis and writes the saved vectors."""
    names = " ".join(saves)
    return "\n".join([
        ".control",
        "set num_threads=1",
        f"save {names}",
        analysis,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} {names}",
        ".endc",
        ".end",
    ])


# the top with its references and logic pins, every enable from one pin
TOP_AROUND = """\
vdd vdd 0 {{vdd}}
vb vbias 0 {{vbias}}
ibias vbias ibias 20u
vdet_ref det_ref 0 2.0
vvref vref 0 2.08
ven en_drv 0 {enable}
ren0 en_drv en0 200
ren1 en_drv en1 200
ren2 en_drv en2 200
ren3 en_drv en3 200
vrst rst_drv 0 0
vclk clk_drv 0 0
rrst rst_drv det_rst 200
rclk clk_drv cmp_clk 200
xdut rf_in drv_tank drain en0 en1 en2 en3 ibias det_ref vref det_rst cmp_clk cmp_out vdd vdrain vbias 0 belpac
xtank drv_tank vdd 0 belpac_driver_tank
ccmp_out cmp_out 0 5f
"""


def driver(header, netlist, enabled, data):
    """Return the deck of the driver with its real load, the drain held at the drain supply."""
    stop = DRIVER_SETTLE + (WINDOW_PERIODS + 1) * PERIOD
    state = "every branch on" if enabled else "every branch off"
    return "\n".join([
        f"belpac model bench: driver with the array as its load, {state}",
        includes(header, netlist),
        "",
        "* carrier, 0 dBm available from 50 ohm",
        "vcarrier src 0 sin(0 0.632 2267.52e6)",
        "rsource src rf_src 50",
        "xmatch rf_src rf_in 0 belpac_input_match",
        "",
        "* top with its drain on the drain supply, so no unit sees a load network",
        TOP_AROUND.format(enable="{vdd}" if enabled else "0"),
        "vdr drain 0 {vdrain}",
        "* the tapers' supply, through a meter whose current runs from the supply into the core",
        "vdrsup chain_supply 0 {vdrain}",
        "vchain chain_supply vdrain 0",
        "",
        control_block(["v(xdut.rf_drive)", "i(vdd)", "i(vchain)", "i(vb)"], f"tran 1p {stop:.4g} 0 2p", data),
    ])


def unit(header, netlist, rf_bias, rf_swing, data):
    """Return the deck of two units under the carrier, one drain held low and one at the drain supply."""
    stop = UNIT_SETTLE + (WINDOW_PERIODS + 1) * PERIOD
    return "\n".join([
        "belpac model bench: one unit at the carrier, drain held low and at the drain supply",
        includes(header, netlist, top=False),
        "",
        "* cascode bias with the array's vcas decoupling",
        "vb vbias 0 {vbias}",
        "ibias vbias ibias 20u",
        "xbias vbias ibias vcas 0 belpac_bias",
        "xcvcas vcas 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=112",
        "",
        "* carrier at the NOR input with the driver's bias and swing",
        "* A source stands in for the driver here so that only the unit is measured.",
        f"vrf rf 0 sin({rf_bias:.6g} {rf_swing:.6g} {CARRIER:.8g})",
        "",
        "* enable through 200 ohm",
        "ven en_drv 0 {vdd}",
        "ren en_drv en 200",
        "",
        "* units, each with its own supplies",
        "vdd_low vdd_low 0 {vdd}",
        "vdd_high vdd_high 0 {vdd}",
        "vchain_low chain_low 0 {vdrain}",
        "vchain_high chain_high 0 {vdrain}",
        "xenable_low rf en gate_low nor_low taper_low vdd_low chain_low 0 belpac_enable",
        "xswitch_low gate_low vcas drain_low 0 mid_low belpac_switch",
        "xenable_high rf en gate_high nor_high taper_high vdd_high chain_high 0 belpac_enable",
        "xswitch_high gate_high vcas drain_high 0 mid_high belpac_switch",
        f"vdrain_low drain_low 0 {LOW_DRAIN_V}",
        "vdrain_high drain_high 0 {vdrain}",
        "",
        control_block(["i(vdrain_low)", "i(vdrain_high)", "i(vdd_low)", "i(vdd_high)", "v(gate_high)"],
                      f"tran 1p {stop:.4g} 0 1p", data),
    ])


def drain_ac(header, netlist, data):
    """Return the deck of the drain impedance at the carrier with every branch off, loaded as in the benches."""
    return "\n".join([
        "belpac model bench: drain impedance and transfer to the load at the carrier",
        includes(header, netlist),
        "",
        "* input match terminated by the source resistance",
        "rsource rf_src 0 50",
        "xmatch rf_src rf_in 0 belpac_input_match",
        "",
        "* top, every branch off, with its load network",
        TOP_AROUND.format(enable="0"),
        "vdr vdrain 0 {vdrain}",
        "xload drain vdrain out 0 belpac_load_network",
        "rload out 0 50",
        "",
        "* one ampere into the drain",
        "iprobe 0 drain dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {CARRIER:.8g} {CARRIER:.8g}",
        "let drain_re = real(v(drain))",
        "let drain_im = imag(v(drain))",
        "let out_re = real(v(out))",
        "let out_im = imag(v(out))",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} drain_re drain_im out_re out_im",
        ".endc",
        ".end",
    ])


def transient(header, netlist, data):
    """Return the 16-code deck: the control bench's stimulus and load, with the drain also written."""
    with open(CONTROL_DECK) as handle:
        text = handle.read()
    body = text.split("\n", 1)[1]

    # replace the control bench's includes by the corner, the cells and the top
    # The cells hold the array, extracted or not, so its schematic file is left out.
    found = re.findall(r"(?m)^\.include .*$\n?", body)
    wanted = ["belpac_passives.spice", "belpac_switch_array.spice", "belpac.spice"]
    if [os.path.basename(line.split()[1]) for line in found] != wanted:
        raise DeckError(f"{CONTROL_DECK}: includes are not {', '.join(wanted)}")
    body = re.sub(r"(?m)^\.include .*$\n?", "", body)

    # write the drain and the supplies with the output
    control = re.search(r"(?ms)^\.control\n.*?^\.endc\n", body)
    if not control or not re.search(r"(?m)^tran ", control[0]):
        raise DeckError(f"{CONTROL_DECK}: no .control block with a transient")
    analysis = re.search(r"(?m)^tran .*$", control[0])[0]
    body = body[:control.start()] + control_block(TRAN_SAVES, analysis, data) + "\n"
    return "\n".join(["belpac model bench: codes 0 to 15 under the carrier, as the control bench",
                      includes(header, netlist), body])
