# belpac

belpac is an S-band class-E power amplifier macro on SKY130 for the downlink of a
low-orbit data-collection transponder. It takes a 0 dBm constant-envelope carrier at
2267.52 MHz from 50 ohm and delivers at least 17 dBm into 50 ohm. A 4-bit code turns
four binary-weighted branches on or off, and a detector with a clocked comparator, run by
a test-mode sequencer in SystemVerilog, lets a production tester check each branch alone.
A real-number SystemVerilog model gives the output amplitude and the supply currents per
code for the chip's simulations. The user guide is the [datasheet](doc/datasheet.rst).

The output stage is a cascode class-E switch: a g5v0d10v5 common-gate device stacked on
an nfet_01v8 common-source switch, with a NOR gate per unit that gates the RF drive into
the thin switch. The thin device switches fast at 1.8 V and sets the unit's current, and
the thick device takes the drain swing of about three times the drain supply. Each NOR
runs from vdd and its two taper inverters from the drain supply, through a core pin of
their own, so that ripple on vdd moves the switch's edges less. A peak loop in the driver
holds the top of its output (rf_drive) against det_ref, which keeps the NOR's thin RF input
inside its rating at every corner.

```
 det_ref ───────────────┐
 rf_in ─[input match]─ DRIVER ─┬─ ENABLE x15 ─ SWITCH x15 ─┬─ drain ─[load network]─ 50 ohm
   (lumped, Q 15) (tuned CS,    │  (NOR on vdd,   (cascode)  │          (lumped, Q 15)
                   peak loop)   │  taper on vdrain) ▲ vcas   ├─ DETECTOR ─ COMPARATOR ─ cmp_out
 code[3:0] ─ SEQUENCER ─ en[3:0]┘              BIAS STACK     │   (SF peak)  (StrongARM)
 (pins)      (logic)  ─ det_rst, cmp_clk ───────────────────────┘
```

## Results

### Second drive-path design

The enable cells' two taper inverters now run from the drain supply through a core pin of
their own (vdrain, with 50 pF of MIM in the core), while the NOR stays on vdd. A peak loop in
the driver holds rf_drive's top against det_ref. The array was redrawn for the split n-well
(every other unit mirrored, 15.5 um pitch), the vdrain MIM, multi-cut vcas risers and a
grounded shield beside the RF line. The figures below come from single runs on the final
design (extracted core, no mismatch) unless the run says otherwise, and
[the drive-path note](doc/drive_path.rst) gives the per-node budget. The table after this one
is from the last whole sign-off run of the first design, and the last whole run of this
design is described in the section on CI below.

| Figure | Limit or budget | Result | Where | Source | Run |
|---|---|---|---|---|---|
| Output power, code 15 | 17 dBm or more | 18.90 dBm, 17.52 dBm | tt, ss_hot | extracted core | `signoff sim signoff/belpac.toml power --corner tt,ss_hot --samples 0` |
| DC power, all supplies | 220 mW or less | 214.2 mW | tt | extracted core | same run |
| NOR RF input against either rail | 1.98 V (budget 1.88 V) | 1.861 V worst (ff_hot); full power 17.52 to 19.98 dBm | every corner | extracted core | the power bench of `signoff run signoff/belpac.toml` on the final design, read from its run folder before the run ended |
| Sidebands, 50 mVpp on vdd | -30 dBc (aim -30.5) | -33.40 dBc worst (-33.87 tt, -34.76 ss_hot, -41.10 ff_cold, -37.97 ff_hot) | ss_cold | extracted core | the ripple bench of `signoff run signoff/belpac.toml` on the final design, read from its run folder before the run ended |
| Sidebands, 50 mVpp on vdrain | -30 dBc budget (stretch row) | -32.36 dBc | ss_cold, before the peak loop | extracted core | `ripple_vdrain` at ss_cold |
| Smallest code step, 6 mismatch samples | 0.03 dB (own row) | 0.094 to 0.113 dB, always 14 to 15 | ss_cold, before the shield and loop | extracted core | `signoff sim signoff/belpac.toml control --corner ss_cold --samples 6 -j 2` |
| Settling after a code change, to 0.05 dB | none | 1.8 (ff) to 8.8 ns (ss_cold) | every corner, before the shield | extracted core | control bench at each corner |
| Driver mu, fine sweep 1.5 to 3.5 GHz | 1.05 (own row) | 1.063 | ss_cold | extracted core | stability bench |
| vcas path at the kit's high values | 0.05 ohm budget | 0.249 ohm (missed budget) | | drawn metal | `make layout` |
| Drain bus and source return, high values | 0.1 ohm budget | 0.094 and 0.106 ohm (source return over) | | drawn metal | `make layout` |
| Cost of each unit's vcas path share | none | 0.028 dB (ss_hot), 0.026 dB (ff_cold); stress within 0.03 V | ss_hot, ff_cold | schematic | `make vcas_cost` |


The switch array is drawn (`layout/belpac_switch_array.tcl`) and extracted with
capacitance only. Every whole-amplifier bench of `signoff/belpac.toml` simulates that
extracted array with the driver, bias stack, detector and comparator as schematics and
the lumped Q-15 passives, so signoff prints these rows as "met on the schematic" for the
four blocks that are not drawn. "Extracted core" below means exactly that. The model's
figures come from the model bench, which compares the model with its own transistor run
on the extracted core, and the sequencer's from Icarus, from its routed netlist and from
the sequence bench, where its RTL runs in ngspice's d_cosim with the whole amplifier.
Unless the run column says otherwise, each figure was made by the whole sign-off run `signoff run
signoff/belpac.toml` (the run that CI makes).

| Figure | Limit | Result | Where | Source | Run |
|---|---|---|---|---|---|
| Output power, code 15 (main function) | 17 dBm or more | 18.85 dBm | tt | extracted core | `signoff run`, and `make power` |
| Output power, code 15, worst corner | 17 dBm or more | 17.37 dBm | ss_hot | extracted core | `signoff run` |
| Output power, code 15, drawn array's own row (core_pout) | 17 dBm or more | 17.37 dBm | ss_hot (18.85 at tt, 19.94 at ff_cold) | extracted core | `signoff run signoff/belpac_switch_array.toml` |
| Output power, code 15, worst corner | 17.7 dBm budget | 17.72 dBm, 17.64 dBm with the drawn gate resistance (open) | ss_hot | schematic | `make gate_cost` |
| PAE, driver included | 30 % or more (stretch 38 %) | 36.5 % | tt | extracted core | `signoff run` |
| Drain efficiency | none | 45.1 to 47.7 % (47.0 % at tt) | ss_hot to ss_cold | extracted core | `signoff sim signoff/belpac.toml power --corner tt,ss_hot,ss_cold,ff_cold,ff_hot` |
| Second and third harmonic at the load | none (the board needs a filter) | -17.8 and -38.0 dBc at worst (-19.9 and -42.4 at tt) | ff_cold and ss_cold | extracted core | same run |
| DC power, all supplies | 220 mW or less | 207.5 mW | tt | extracted core | `signoff run` |
| Thin switch peak Vds, full power | 1.98 V or less | 1.35 V | ff_cold | extracted core | `signoff run` |
| Cascode peak Vds, full power | 5.5 V or less | 3.50 V | ff_cold | extracted core | `signoff run` |
| Control range, code 15 over code 1 | 12 dB or more | 12.94 dB | ff_cold | extracted core | `signoff run` |
| Codes that do not rise | 0 | 0 | every corner | extracted core | `signoff run` |
| Off isolation, code 15 over code 0 | 35 dB or more | 80.0 dB | ss_cold | extracted core | `signoff run` |
| Sidebands from 50 mVpp on vdd | -30 dBc or less | -27.76 dBc (missed) | ss_cold | extracted core | `signoff run` |
| Self-test misreads, 6 mismatch samples | 0 | 0 | every corner | extracted core | `signoff run` |
| Self-test margin, 6 mismatch samples | 40 mV or more | 55.9 mV | ss_hot | extracted core | `signoff run` |
| Driver stability, least mu 0.1 to 10 GHz | 1 or more | 1.007 | ss_cold | extracted core | `signoff run` |
| Drain current, code 15 without carrier | 1 mA or less | under 0.04 uA | every corner | extracted core | `signoff run` |
| Drain peak as the carrier starts | 6.5 V or less | 4.93 V | ff_cold | extracted core | `signoff run` |
| Thin switch peak Vds as the carrier starts | 1.98 V or less | 1.73 V | tt | extracted core | `signoff run` |
| Thin switch peak Vds over every code change | 1.88 V or less (100 mV margin) | 1.73 V | tt | extracted core | `signoff run` |
| Cascode peak Vds over every code change | 5.5 V or less | 3.81 V | ff_cold | extracted core | `signoff run` |
| Drain peak over every code change | 6.5 V or less | 5.18 V | ff_cold | extracted core | `signoff run` |
| NOR RF input against either rail | 1.98 V or less | 2.46 V (missed) | ff_cold | extracted core | `signoff run` |
| Model against transistors, largest error over codes 1 to 15 | 0.7 dB or less | 0.10 dB (code 15) | tt | model and extracted core | `signoff run` (model bench) |
| Model against transistors, other corners | none (only tt is compared by the specification) | 0.44 to 0.74 dB | ff_cold to ss_cold | model and extracted core | `make model_corners` |
| Failed checks of the sequencer bench | 0 | 0 | | RTL in Icarus, with the model | `signoff run` (seqbench) |
| Unknown outputs after reset | 0 | 0 | | RTL in Icarus | `signoff run` (seqbench) |
| Router violations of the sequencer | 0 | 0 | | routed netlist | `signoff run` (flow) |
| Setup and hold slack at 50 MHz, 5 % derate | 0 ns or more | 1.60 and 0.77 ns slow, 3.18 and 0.21 ns fast | ss_100C_1v60, ff_n40C_1v95 | routed netlist | `signoff run` (flow) |
| Wrong bits of the pass vector, code 1011, sequencer acting | 0 | 0 (the vector reads 1011 at each corner) | every corner | extracted core with the RTL | `signoff run` (sequence bench) |
| Held-off branch after branch 3 at the least test clock, 5 MHz | 40 mV or more | 64.6 mV (66.0 mV at ff_hot) | ss_hot | extracted core, nominal devices | `make minimum_clock` |
| vcas ripple at full power (budget 50 mV) | none | 44 to 84 mVpp | ss_hot to ff_cold | extracted core | `signoff run` |
| CPU time of the power bench | none | 34.5 s for 20 ns, with signoff's own work on the netlist | tt | extracted core | `/usr/bin/time signoff sim signoff/belpac.toml power --corner tt` |
| CPU time of the whole CI run | none | 94.0 CPU minutes | | | `bash .ci/run` from a clean clone, empty HOME |
| CI wall time | 30 minutes aimed | 15.3 minutes on 8 cores | | | `bash .ci/run` from a clean clone, empty HOME |

The rows on the drain current without carrier, the stress as the carrier starts and over
the code changes, and the NOR input are the project's own rows in `signoff/belpac.toml`.
The off isolation is high because the netlists hold no substrate or package coupling.
The open items, with their best figures and the attempts made, are in `signoff/pending`.

## Drawn core

The switch array is 335.2 um wide and 527.9 um tall, most of it the 204 pF vcas MIM and the
50 pF vdrain MIM. The 15 units sit in one row in common-centroid order at a 15.5 um pitch,
every other unit mirrored so that neighbours share an n-well: each enable cell needs two
wells, one on vdd for the NOR and one on vdrain for the taper. The drain bus runs in the
thick top metal along the core's top edge, so the load network can be reached without
crossing other metal. The vcas MIM therefore sits below the enable cells rather than beside
the cascodes, and a fourth-metal sheet carries vcas to a riser beside each unit, which feeds
every cascode gate row through a pad of several cuts. A grounded third-metal line shields
the RF line from the enable lines. Drawing costs 0.45 dB of full power at ss_hot
(17.97 dBm on the schematic, 17.52 dBm on the extracted core), most of it the 1.1 pF of
wiring on the drain. `make layout` draws it, and `make extracted` extracts it with the LVS
match and merges each device's parallel fingers into one instance, which gives the same
figures in a fifth of the time. The configuration `signoff/belpac_switch_array.toml` holds
DRC, LVS and full power on the extracted array.

Extraction is capacitance only, so the script prints the resistances of the drawn metal at
the kit's high sheet and contact values, and the top netlist places the bus resistances at
the array's ports.

| Figure | Drawn | Budget |
|---|---|---|
| Drain bus, port to the farthest unit | 0.094 ohm | 0.1 ohm |
| Source return | 0.106 ohm | 0.1 ohm (over) |
| vcas path, MIM to the cascode gates (plate and sheet 0.051 ohm, each unit's riser and vias 2.97 ohm) | 0.249 ohm | 0.05 ohm (over) |
| Thin switch gate, per unit (16 fingers contacted at both ends) | 11.06 ohm | |
| Cascode gate, per unit (18 fingers contacted at both ends) | 9.49 ohm | |

The gate resistance and the vcas path stay inside the drawn cell, where the extraction
cannot see them. `make gate_cost` runs the power bench at ss_hot on the schematic with and
without the per-unit gate resistances, and gives 17.97 dBm and 17.89 dBm, so the gates cost
an estimated 0.08 dB, and full power at ss_hot meets the 17.7 dBm budget that keeps 0.7 dB
for the drawn core. `make vcas_cost` puts each unit's share of the vcas path in its cascode
gate line and costs 0.028 dB at ss_hot and 0.026 dB at ff_cold, with every stress figure
within 0.03 V, so the vcas path and the source return stay over their budgets (listed in
`signoff/pending`).

![Drawn switch array](doc/belpac_switch_array.png)

`make layout_picture` makes the picture above from the GDS.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project,
rebuilds and runs against the row that must catch it.

| Fault | Slip | Configuration and check | Figure under the fault |
|---|---|---|---|
| fault_circuit_model | The enable cell's last pull-up given its width per finger (10.5 um for 42 um), in the schematic and the layout alike | `signoff/belpac.toml`, pout_full | 10.0 dBm at ss_hot |
| fault_circuit | The driver's gate termination typed 10 um long for 1 um (1.8 kohm for 180 ohm) | `signoff/belpac.toml`, driver_stability | mu 0.45 at tt, 0.45 at ss_cold, 0.56 at ff_hot |
| fault_layout | The enable lines of branches 1 and 2 swapped in the layout script | `signoff/belpac_switch_array.toml`, lvs | en1 and en2 each reach the other branch's gates |
| fault_logic | The sequencer releases det_rst at the edge that sets the branch's enable, one clock early | `signoff/belpac.toml`, sequencer_bench | 35 failed order checks (en changed with det_rst low) |

The figures under the circuit faults come from single runs of the faulted copy
(`signoff sim` at the corners named), and the one under fault_logic from the sequencer
bench run by hand on a patched copy of the RTL. The faults check of each whole run
records that each fault is caught.

fault_circuit_model also moves the model. The model bench, run once at tt on a copy of
the project with the patch applied (`signoff sim signoff/belpac.toml model --corner tt`
in that copy), characterises a weaker unit, because the slow gate edge shortens the
switch's on-time:

| Figure | Clean | Under fault_circuit_model |
|---|---|---|
| Unit on-resistance at the carrier | 24.32 ohm | 42.90 ohm |
| Unit saturation current at the carrier | 22.55 mA | 10.26 mA |
| Gate drive current per unit | 1.35 mA | 1.01 mA |
| Model, code 15 | 2.738 V (18.75 dBm) | 2.306 V (17.26 dBm) |
| Transistors, code 15 | 18.85 dBm | 16.54 dBm |
| Largest model error | 0.10 dB | 2.01 dB |

## Model

`rtl/belpac_model.sv` gives the carrier amplitude at the load and at the drain and the
current of each supply for each code. The drain amplitude is the smaller, joined
smoothly, of two limits: a current limit (the units that are on, each at its saturation
current, into the impedance of the drain node) and a class-E limit (the ideal class-E
amplitude for the drain supply, reduced by the array's on-resistance against the drain's
load resistance). The model bench (`benches/model/`) characterises at each corner one
unit driven at the carrier, the driver with its real load and the load network, runs the
model in Icarus for every code and runs its own 16-code transient of the whole amplifier
on the extracted core. Two constants of the equations (the ideal-switch amplitude per
volt, 1.27, and the switching efficiency, 0.7) were set from the full-code run at tt, and
the corners enter only through the characterised parameters.

| Corner | Largest error | Worst code | Unit on-resistance | Unit saturation current | Code 15, model / transistors |
|---|---|---|---|---|---|
| tt | 0.10 dB | 15 | 24.32 ohm | 22.55 mA | 18.75 / 18.85 dBm |
| ss_hot | 0.57 dB | 5 | 33.69 ohm | 15.41 mA | 17.81 / 17.39 dBm |
| ss_cold | 0.74 dB | 11 | 25.88 ohm | 18.49 mA | 18.18 / 17.47 dBm |
| ff_cold | 0.44 dB | 15 | 17.17 ohm | 32.66 mA | 19.50 / 19.94 dBm |
| ff_hot | 0.64 dB | 1 | 27.55 ohm | 20.51 mA | 19.00 / 19.12 dBm |

The tt row is the model bench of `signoff run`, and the others come from
`make model_corners` (`signoff sim signoff/belpac.toml model --corner CORNER`). The
specification compares the model at tt only. At ss_cold the model reads 0.74 dB high at
code 11, over the 0.7 dB that tt must meet. The model reads 0.4 to 0.7 dB high at the
slow corners and up to 0.44 dB low at ff_cold from code 3 up, so the two constants set
at tt do not follow the corners. Refitting them over all five corners brought the worst
corner only to about 0.58 dB, so they were left at their tt values. The datasheet tables every code at
every corner.

## Sequencer

`rtl/belpac_sequencer.sv` passes code to en in normal mode. In test mode it tests each
branch in four clocks (clear with det_rst asserted, set, release, sample) and shifts out
the pass vector, as the datasheet describes. `flow/run_flow.sh` takes it through the
stock OpenROAD flow on sky130_fd_sc_hd (`make flow`, about 70 s) and times the routed
design at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate. The fast library is the kit's
1.95 V one, because the kit has no sky130_fd_sc_hd library at 1.98 V. The flow uses
ORFS's one nominal extraction at both corners.

The test clock runs from 5 MHz to 50 MHz. The greatest is the 50 MHz at which every
bench runs and the flow is timed. The least comes from the detector: after det_rst is
released, both hold capacitors creep as their followers charge them in subthreshold,
and a slow clock gives a held-off branch longer to rise towards the threshold. The two
creep alike, so at 5 MHz the held-off branch after branch 3 still stays 64.6 mV below
the threshold at ss_hot and 66.0 mV at ff_hot (`make minimum_clock`, nominal devices),
against 65.0 mV and 66.3 mV at 50 MHz. 5 MHz is the slowest clock simulated, and each
run there takes about 15 minutes, so the slope of the creep, which puts the real limit at
a period of some microseconds, has not been checked by a run.

## Crossings

`make crossings` ran every block's shortest bench once at the twelve crossings that the
specification's ranges allow, on the schematic of the switch array, without mismatch
samples (`crossings/README.md` lists the crossings). Every figure below comes from that
run, from the schematic. Only the NOR input stress misses, as it does at the signed-off
corners. The thinnest margins are the thin switch at fs_cold_high (1.867 V against the
1.88 V budget) and the driver's mu at ff_rc_high (1.004).

| Row | Limit | ss_cold_high | ff_hot_low | sf_cold_low | sf_cold_high | sf_hot_low | sf_hot_high | fs_cold_low | fs_cold_high | fs_hot_low | fs_hot_high | ff_rc_high | ss_rc_low |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| driver_stability | min 1 | 1.008 | 1.035 | 1.013 | 1.011 | 1.025 | 1.023 | 1.021 | 1.021 | 1.028 | 1.03 | 1.004 | 1.035 |
| pout_full | min 17 dBm | 19.79 | 18.08 | 18.79 | 20.02 | 18.05 | 19.26 | 18.61 | 19.89 | 17.93 | 19.21 | 20.15 | 17.74 |
| vds_switch | max 1.98 V | 1.266 | 1.14 | 1.193 | 1.204 | 1.107 | 1.119 | 1.292 | 1.303 | 1.203 | 1.217 | 1.239 | 1.167 |
| vds_cascode | max 5.5 V | 4.244 | 3.461 | 3.818 | 4.613 | 3.613 | 4.322 | 3.363 | 4.152 | 3.201 | 3.917 | 4.49 | 3.268 |
| nor_input_stress | max 1.98 V | 2.619 MISS | 2.054 MISS | 2.18 MISS | 2.656 MISS | 2.098 MISS | 2.542 MISS | 2.131 MISS | 2.618 MISS | 2.045 MISS | 2.506 MISS | 2.64 MISS | 2.022 MISS |
| idle_drain | max 1 mA | 4.658e-07 | 3.195e-05 | 8.496e-08 | 6.433e-07 | 3.382e-05 | 3.295e-05 | 4.592e-07 | 1.99e-06 | 9.003e-06 | 6.321e-06 | 2.234e-06 | 9.645e-06 |
| start_drain | max 6.5 V | 5.515 | 4.569 | 4.974 | 5.974 | 4.68 | 5.485 | 4.625 | 5.43 | 4.335 | 5.068 | 5.822 | 4.359 |
| start_vds_switch | max 1.98 V | 1.834 | 1.635 | 1.74 | 1.756 | 1.609 | 1.623 | 1.799 | 1.867 | 1.752 | 1.783 | 1.78 | 1.727 |
| start_vds_cascode | max 5.5 V | 4.324 | 3.507 | 3.848 | 4.834 | 3.656 | 4.449 | 3.405 | 4.198 | 3.219 | 3.939 | 4.644 | 3.281 |
| selftest_reads | max 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| selftest_margin | min 40 mV | 66.36 | 65.33 | 66.12 | 66.97 | 65.13 | 66.1 | 66.09 | 66.61 | 65.19 | 65.92 | 67.14 | 64.97 |
| control_range | min 12 dB | 15.35 | 17.68 | 15.68 | 15.53 | 17.97 | 18.24 | 15.47 | 14.72 | 17.31 | 17.34 | 14.43 | 17.83 |
| monotonic | max 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| off_isolation | min 35 dB | 91.39 | 91.95 | 92.65 | 92.07 | 92.28 | 91.85 | 90.78 | 91.01 | 91.14 | 90.7 | 91.39 | 92.08 |
| step_vds_switch | max 1.88 V | 1.837 | 1.636 | 1.739 | 1.762 | 1.609 | 1.627 | 1.799 | 1.867 | 1.753 | 1.784 | 1.782 | 1.727 |
| step_vds_cascode | max 5.5 V | 4.473 | 3.578 | 3.9 | 4.787 | 3.708 | 4.432 | 3.609 | 4.437 | 3.365 | 4.131 | 4.755 | 3.314 |
| step_drain | max 6.5 V | 5.667 | 4.641 | 5.027 | 5.926 | 4.732 | 5.467 | 4.832 | 5.673 | 4.484 | 5.262 | 5.934 | 4.393 |

## Getting started

You need the machine's EDA image: ngspice (with XSPICE's d_cosim), xschem, Magic,
Netgen, KLayout, Icarus Verilog, Yosys with read_slang, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK (sky130A with
sky130_fd_sc_hd) under `$PDK_ROOT`, and the sign-off command `signoff`. signoff is the project's sign-off. Its
last line is the verdict, and only SIGNOFF PASS is signed off. Until every row of the
specification is met, a whole run ends SIGNOFF OPEN, with each open item listed in
`signoff/pending`.

Two commands do all the set-up and work on a fresh machine:

| Command | What it does |
|---|---|
| `make power` | Installs the Python packages, builds the netlists, the layout and its extraction, runs the power bench at tt (the main job) and lists the rows that it misses there. It fails only when the bench does not run. |
| `make test` | Installs the Python packages, builds everything from source, runs the unit tests, prints `signoff/pending` and runs `signoff run` whole on each configuration in `signoff/` |

CI runs `.ci/run`, which installs make where it is missing and calls `make test` from a
clean build. These targets run once, outside CI, and their figures are recorded here:

| Command | What it runs |
|---|---|
| `make window` | Power at ss_hot, control at ff_cold and ripple at ss_cold |
| `make crossings` | Each block's shortest bench at the fifteen crossings of process, temperature and supplies (`crossings/README.md`) |
| `make gate_cost` | The power bench at ss_hot on the schematic, without and with the drawn gate resistance |
| `make vcas_cost` | Power, idle and code-step at ss_hot and ff_cold on the schematic, without and with each unit's share of the drawn vcas path |
| `make nor_trip` | The NOR's trip point in an enabled unit at every corner |
| `make code_settling` | Branch 0 turned on and off at code 14 at ss_cold, tracking rf_drive, vcas, the drain and the output |
| `make driver_returns` | The driver's stability with 0.5 nH and 0.1 ohm in its returns, then with each coil 10 % low and high |
| `make minimum_clock` | The self-test at the least test clock, 5 MHz, and at 50 MHz, at both hot corners |
| `make layout_picture` | The picture of the drawn core in `doc/` |
| `make flow` | The sequencer through the stock OpenROAD flow, with its slack at both corners |
| `make model_corners` | The model bench at ss_hot, ss_cold, ff_cold and ff_hot, figures in `build/model/` |
| `make datasheet` | The benches that the datasheet plots, on the extracted core and the schematic, then its plots and tables (after a whole sign-off run and `make model_corners`) |

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| rf_in | in | 0 dBm, 50 ohm | Driver gate, after the lumped input match |
| drv_tank | inout | up to 4.6 V | Driver drain, to its lumped tank coil on vdd |
| drain | inout | 0 to 6.5 V | Common cascode drain, to the load network |
| en[3:0] | in | vdd logic | Branch enables, active high (code 15 is full power) |
| ibias | in | 20 uA | Bias stack current, from the bias rail |
| det_ref | in | 2.0 V | Detector gate bias, and the reference of the driver's peak loop, so it is needed in every mode |
| vref | in | 2.08 V | Detector replica gate (the self-test threshold is vref minus det_ref, 80 mV) |
| det_rst, cmp_clk | in | vdd logic | Detector reset and comparator clock |
| cmp_out | out | vdd logic | Comparator decision, high for a branch that passes |
| vdd | supply | 1.62 to 1.98 V | Driver, the enable cells' NOR gates, detector and comparator |
| vdrain | supply | 1.71 to 1.89 V | The enable cells' taper inverters, with 50 pF of MIM in the core (tie it to the drain supply) |
| vbias | supply | 3.0 to 3.6 V | Bias rail, feeds the bench current and is decoupled in the core |
| vss | ground | | |

The drain supply also feeds the class-E drain through the DC-feed coil of the load network,
outside the core.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: belpac_driver, belpac_enable, belpac_switch, belpac_bias, belpac_detector, belpac_comparator |
| `rtl/` | The test-mode sequencer and the real-number model, in SystemVerilog |
| `flow/` | The sequencer's OpenROAD flow script, configuration and constraints |
| `spice/` | belpac_switch_array and the top belpac, the off-core lumped passives (Q of 15), and the unit with its gate resistances for the estimate |
| `layout/` | The Magic script of the drawn switch array, the finger merge of its extraction and the picture script |
| `benches/` | ngspice testbenches and the measurements that their post scripts run (`benches/measure/`), the model bench (`benches/model/`), and the Icarus benches of the sequencer and the model |
| `signoff/` | The sign-off configurations of the amplifier and of the drawn array, the locked limits and the list of open items |
| `crossings/`, `estimates/` | Configurations of the runs outside CI |
| `tests/` | Unit tests of the measurements and the finger merge, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The datasheet with its plots and the script that makes them, the design review table, the design failures met on the way, and the picture of the drawn core |
