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

The switch array is drawn (`layout/belpac_switch_array.tcl`) and extracted with
capacitance only. Every whole-amplifier bench of `signoff/belpac.toml` simulates that
extracted array with the driver, bias stack, detector and comparator as schematics and
the lumped Q-15 passives, so signoff prints these rows as "met on the schematic" for the
four blocks that are not drawn. "Extracted core" below means exactly that. The model's
figures come from the model bench, which compares the model with its own transistor run
on the extracted core, and the sequencer's from Icarus, from its routed netlist and from
the sequence bench, where its RTL runs in ngspice's d_cosim with the whole amplifier.

Unless the run column says otherwise, each figure was made by the whole sign-off run
`signoff run signoff/belpac.toml` inside one CI run of the design as built (`bash .ci/run`
from a clean clone of the commit "Lower the drive loop's level to 0.742 of det_ref ...",
with an empty HOME, on 8 cores). signoff/belpac_switch_array.toml ends SIGNOFF PASS;
signoff/belpac.toml ends SIGNOFF OPEN, its one failing row (start_drive_peak, rf_drive's
peak as the carrier starts again) being in signoff/pending with its figure.
The stretch rows missed are PAE at 38 % and rf_drive's highest point over the start and over a carrier restart (budget 1.88 V).

| Figure | Limit | Result | Where | Source | Run |
|---|---|---|---|---|---|
| Output power, code 15 (main function) | 17 dBm or more | 18.85 dBm | tt | extracted core | `signoff run`, and `make power` |
| Output power, code 15, worst corner | 17 dBm or more | 17.75 dBm | ss_hot (19.97 at ff_cold) | extracted core | `signoff run` |
| Output power, code 15, drawn array's own row (core_pout) | 17 dBm or more | 17.75 dBm | ss_hot (19.97 at ff_cold) | extracted core | `signoff run signoff/belpac_switch_array.toml` |
| Output power, code 15, worst corner, with the drawn gate resistance | 17.7 dBm budget | 17.89 dBm (17.97 dBm without) | ss_hot | schematic, design before the loop's changes | `make gate_cost` |
| PAE, driver included | 30 % or more (stretch 38 %) | 36.0 % | tt | extracted core | `signoff run` |
| Drain efficiency | none | 42.7 to 46.9 % (45.7 % at tt) | ff_hot to ss_cold | extracted core | `signoff run` (power bench) |
| Second and third harmonic at the load | none (the board needs a filter) | -17.3 and -39.5 dBc at worst (-19.6 and -41.9 at tt) | ff_cold and ss_cold | extracted core | `signoff run` (power bench) |
| DC power, all supplies | 220 mW or less | 210.5 mW | tt | extracted core | `signoff run` |
| Thin switch peak Vds, full power | 1.98 V or less | 1.35 V | ff_cold | extracted core | `signoff run` |
| Cascode peak Vds, full power | 5.5 V or less | 3.53 V | ff_cold | extracted core | `signoff run` |
| NOR RF input against either rail, full power | 1.98 V or less (own row; budget 1.88 V) | 1.775 V | ff_hot | extracted core | `signoff run` |
| rf_drive's low peak, where the NOR switches with the least margin | 0.1 V or less (budget) | -0.067 V | ss_cold | extracted core | `signoff run` |
| Control range, code 15 over code 1 | 12 dB or more | 13.06 dB | ff_cold | extracted core | `signoff run` |
| Codes that do not rise | 0 | 0 | every corner | extracted core | `signoff run` |
| Smallest step between adjacent codes (always 14 to 15) | 0.03 dB or more (own row) | 0.078 dB | ff_cold | extracted core | `signoff run` |
| Same, 6 mismatch samples | 0.03 dB or more | 0.111 to 0.121 dB | ss_cold | extracted core, design before the loop's changes | `signoff sim signoff/belpac.toml control --corner ss_cold --samples 6 -j 2` |
| A code's last window against the eight periods before it | 0.01 dB or less (own row) | 0.0041 dB | tt | extracted core | `signoff run` |
| Settling after a code change, to 0.05 dB | none | 1.8 (tt) to 4.4 ns (ff_hot) | every corner | extracted core | `signoff run` (control bench) |
| Off isolation, code 15 over code 0 | 35 dB or more | 78.3 dB | ss_hot | extracted core | `signoff run` |
| Sidebands from 50 mVpp at 22.6752 MHz on vdd | -30 dBc or less | -33.51 dBc (-38.52 tt, -34.52 ss_hot, -40.43 ff_cold, -40.64 ff_hot) | ss_cold | extracted core | `signoff run` |
| Sidebands from the same ripple on vdrain | -30 dBc budget (stretch row) | -31.67 dBc | ss_cold | extracted core | `signoff run` |
| Self-test misreads, 6 mismatch samples | 0 | 0 | every corner | extracted core | `signoff run` |
| Self-test margin, 6 mismatch samples | 40 mV or more | 52.8 mV | ss_hot | extracted core | `signoff run` |
| Driver stability, least mu 0.1 to 10 GHz | 1 or more | 1.017 | ss_cold | extracted core | `signoff run` |
| Driver stability, least mu 1.5 to 3.5 GHz in 5 MHz steps | 1.05 or more (own row) | 1.092 | ss_cold | extracted core | `signoff run` |
| Drain current, code 15 without carrier | 1 mA or less | 22 uA (0.14 uA at tt), the tapers' leakage | ff_hot | extracted core | `signoff run` |
| Drain current, code 15 without carrier, det_ref at 0 V | 1 mA or less (own row) | 22 uA, the tapers' leakage (336 mA before the shift gate) | ff_hot | extracted core | `signoff run` (idle_noref bench) |
| Same, det_ref rising 3 to 5 ns after the enables | 1 mA or less (own row) | 0.161 mA, while det_ref settles | ss_cold | extracted core | `signoff run` (idle_lateref bench) |
| Drain and cascode peaks as the carrier starts with det_ref at 0 V, and after it came late | 6.5 V and 5.5 V or less (own rows) | 4.77 and 3.43 V; 4.86 and 3.51 V | ff_cold | extracted core | `signoff run` (idle_noref, idle_lateref) |
| Drain peak as the carrier starts | 6.5 V or less | 4.91 V | ff_cold | extracted core | `signoff run` |
| Thin switch peak Vds as the carrier starts | 1.98 V or less | 1.73 V | tt | extracted core | `signoff run` |
| Cascode peak Vds as the carrier starts | 5.5 V or less | 3.56 V | ff_cold | extracted core | `signoff run` |
| rf_drive's highest point as the carrier starts again after a gap | 1.98 V or less (own row; budget 1.88 V) | 2.43 V (missed, open item) | ff_cold (1.92 V at ss_hot) | extracted core | `signoff run` (idle bench) |
| vdd less rf_drive's lowest point as the carrier starts again | 1.98 V or less (own row) | 1.88 V | ff_cold | extracted core | `signoff run` (idle bench) |
| Thin switch peak Vds over every code change | 1.88 V or less (100 mV margin) | 1.73 V | tt | extracted core | `signoff run` |
| Cascode peak Vds over every code change | 5.5 V or less | 3.80 V | ff_cold | extracted core | `signoff run` |
| Drain peak over every code change | 6.5 V or less | 5.18 V | ff_cold | extracted core | `signoff run` |
| Output power 41 ns after every supply, reference, enable and the carrier rise together | 17 dBm or more (own row) | 17.77 dBm | ss_hot | extracted core | `signoff run` (startup bench) |
| NOR RF input once the peak loop has started | 1.98 V or less (own row) | 1.774 V | ff_hot | extracted core | `signoff run` (startup bench) |
| rf_drive's highest point over the start | 1.98 V (stretch row) | 2.21 V (missed) | ff_cold | extracted core | `signoff run` (startup bench) |
| Peak loop, overshoot after det_ref steps down 100 mV | 30 % or less (own row) | 12.9 % (27.4 % before the loop's changes) | ff_cold | extracted core | `signoff run` (loopstep bench) |
| Peak loop, settling to 10 % of that step | 25 ns or less (own row) | 23.7 ns | ss_hot | extracted core | `signoff run` (loopstep bench) |
| vcas, code 15 | none (the block description says near 2.5 V) | 1.90 (ff_hot) to 2.28 V (ss_cold), 2.11 V at tt | every corner | extracted core | `signoff run` (power bench) |
| vcas ripple at full power | 50 mV budget | 51 to 88 mVpp | ss_hot to ff_cold | extracted core | `signoff run` (power bench) |
| Model against transistors, largest error over codes 1 to 15 | 0.7 dB or less | 0.12 dB | tt | model and extracted core | `signoff run` (model bench) |
| Model against transistors, other corners | none (only tt is compared by the specification) | 0.46 to 1.18 dB | ff_cold to ff_hot | model and extracted core, design before the loop's changes | `make model_corners` |
| Failed checks of the sequencer bench | 0 | 0 | | RTL in Icarus, with the model | `signoff run` (seqbench) |
| Unknown outputs after reset | 0 | 0 | | RTL in Icarus | `signoff run` (seqbench) |
| Router violations of the sequencer | 0 | 0 | | routed netlist | `signoff run` (flow) |
| Setup and hold slack at 50 MHz, 5 % derate | 0 ns or more | 1.60 and 0.77 ns slow, 3.18 and 0.21 ns fast | ss_100C_1v60, ff_n40C_1v95 | routed netlist | `signoff run` (flow) |
| Wrong bits of the pass vector, code 1011, sequencer acting | 0 | 0 (the vector reads 1011 at each corner) | every corner | extracted core with the RTL | `signoff run` (sequence bench) |
| Held-off branch after branch 3 at the least test clock, 5 MHz | 40 mV or more | 73.5 mV (77.8 mV at ff_hot) | ss_hot | extracted core, nominal devices, design before the loop's changes | `make minimum_clock` |
| CI wall time | 30 minutes aimed | 23.5 minutes | | | `bash .ci/run` from a clean clone, empty HOME, 8 cores |
| CPU time of the whole CI run | 180 CPU minutes | 140.3 CPU minutes | | | same run |

The rows on the NOR input, the drain current without carrier (with det_ref present, absent
and late), the stress and rf_drive's peak as the carrier
starts and over the code changes, the smallest step, the settled codes, the fine stability
sweep, the start-up and the peak loop are the project's own rows in `signoff/belpac.toml`.
The off isolation is high because the netlists hold no substrate or package coupling. vcas
sits near 2.1 V rather than the 2.5 V of the specification's block description because it
also sets the middle node of an off or starting unit, and with vcas at 2.36 V that node
reached 1.95 V at ff_cold, 30 mV under the thin switch's rating (review case V1). The
open items, with their best figures, are in `signoff/pending`.

[The drive-path note](doc/drive_path.rst) gives the per-node budget of the sidebands and
the NOR input for the first, second and final design.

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
gate line and costs 0.028 dB at ss_hot and 0.027 dB at ff_cold, with every stress figure
within 0.04 V, so the vcas path and the source return stay over their budgets (listed in
`signoff/pending`).

![Drawn switch array](doc/belpac_switch_array.png)

`make layout_picture` makes the picture above from the GDS.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project,
rebuilds and runs against the row that must catch it.

| Fault | Slip | Configuration and check | Figure under the fault |
|---|---|---|---|
| fault_circuit_model | The enable cell's last pull-up given its width per finger (10.5 um for 42 um), in the schematic and the layout alike | `signoff/belpac.toml`, pout_full | 12.07 dBm at ss_cold, 13.35 at ss_hot, 16.77 at tt (missed at three corners) |
| fault_circuit | The driver's gate termination typed 10 um long for 1 um (1.45 kohm for 145 ohm) | `signoff/belpac.toml`, driver_stability | mu 0.873 at ss_hot (1.02 to 1.04 at the other corners) |
| fault_layout | The enable lines of branches 1 and 2 swapped in the layout script | `signoff/belpac_switch_array.toml`, lvs | en1 and en2 each reach the other branch's gates |
| fault_logic | The sequencer releases det_rst at the edge that sets the branch's enable, one clock early | `signoff/belpac.toml`, sequencer_bench | 211 failed checks |

The figures under the faults come from the faults check of the CI run's whole sign-off
runs, which catches all four. fault_circuit takes mu under 1 at ss_hot only, so it is
caught at one corner of five.

fault_circuit_model also moves the model. The model bench, run once at tt on a copy of
the project with the patch applied (`signoff sim signoff/belpac.toml model --corner tt`
in that copy), characterises a weaker unit, because the slow gate edge shortens the
switch's on-time:

| Figure | Clean | Under fault_circuit_model |
|---|---|---|
| Unit on-resistance at the carrier | 23.50 ohm | 40.34 ohm |
| Unit saturation current at the carrier | 23.40 mA | 11.09 mA |
| Taper current per unit, from vdrain | 1.17 mA | 0.83 mA |
| Model, code 15 | 2.751 V (18.79 dBm) | 2.374 V (17.51 dBm) |
| Transistors, code 15 | 18.89 dBm | 16.76 dBm |
| Largest model error | 0.29 dB (code 3) | 1.71 dB (code 1) |

The clean column is the model bench of the CI run, and the faulted one a single run of the
same bench on a copy with the patch applied.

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
| tt | 0.29 dB | 3 | 23.50 ohm | 23.40 mA | 18.79 / 18.89 dBm |
| ss_hot | 0.79 dB | 1 | 34.79 ohm | 15.25 mA | 17.77 / 17.56 dBm |
| ss_cold | 1.06 dB | 1 | 26.53 ohm | 18.96 mA | 18.18 / 18.07 dBm |
| ff_cold | 0.46 dB | 1 | 16.30 ohm | 34.09 mA | 19.53 / 19.97 dBm |
| ff_hot | 1.18 dB | 1 | 26.18 ohm | 21.46 mA | 19.07 / 19.21 dBm |

The tt row is the model bench of the CI run's `signoff run`, and the others come from
`make model_corners` (`signoff sim signoff/belpac.toml model --corner CORNER`) on the same
design. The specification compares the model at tt only. At the other corners the error is
largest at the lowest codes: the model reads 0.8 to 1.1 dB low at code 1 at the slow
corners and 0.5 to 1.2 dB high at the fast ones, where only one or two units are on and
the current limit holds, so the two constants set at tt do not follow the corners there.
At full code every corner is within 0.44 dB. The module's default parameters are the tt
figures of the CI run's model bench. The datasheet tables every code at every corner.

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
creep alike, so at 5 MHz the held-off branch after branch 3 still stays 73.5 mV below
the threshold at ss_hot and 77.8 mV at ff_hot (`make minimum_clock`, nominal devices),
against 74.0 mV and 78.2 mV at 50 MHz. 5 MHz is the slowest clock simulated, and each
run there takes about 15 minutes, so the slope of the creep, which puts the real limit at
a period of some microseconds, has not been checked by a run.

## Crossings

`make crossings CROSSING_JOBS=6` ran every block's shortest bench once at fifteen crossings
of process, temperature and supplies on the design as built, without mismatch samples
(`crossings/README.md` lists them), now with the loop-step bench and the idle bench's
rf_drive peak as the carrier starts again. The first twelve are the crossings that the
specification's ranges allow, and the last three put vdd and vdrain at opposite ends of
their ranges. Like the sign-off run, they simulate the extracted switch array with the
other blocks as schematics. Of 405 figures, 13 miss their rows, in 50.9 minutes on eight
cores (the machine also ran two other benches at a time for part of it):

- start_drive_peak at ten crossings, up to 2.50 V at ff_rc_high: the loop's wind-up, the
  open item in `signoff/pending`.
- The sidebands from ripple on vdrain at ss_cold_high (-28.81 dBc) and
  ss_cold_split_reverse (-27.49 dBc), both with vdd at 1.98 V at ss and -20 C, against the
  -30 dBc budget (a stretch row in signoff/belpac.toml; the specification sets no limit on
  vdrain). The design before the loop's changes gave -33.50 and -31.38 dBc there. Not
  traced yet.
- The loop's settling at fs_hot_low, 25.42 ns against 25 ns.

The loop's overshoot is at most 19.8 % (fs_cold_high, 34.4 % before the loop's changes),
and it follows a step of det_ref by 40.2 mV at the least (sf_hot_high, row at 40 mV). The
NOR's input under the full carrier is at most 1.788 V (sf_hot_high), the sidebands on vdd
-31.87 dBc (ss_cold_split_reverse), full power 17.56 dBm (ss_rc_low). The idle drain
current is in mA.

| Row | Limit | ss_cold_high | ff_hot_low | sf_cold_low | sf_cold_high | sf_hot_low | sf_hot_high | fs_cold_low | fs_cold_high | fs_hot_low | fs_hot_high | ff_rc_high | ss_rc_low | ff_cold_split | ss_cold_split | ss_cold_split_reverse |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| driver_stability | min 1 | 1.013 | 1.036 | 1.025 | 1.028 | 1.03 | 1.031 | 1.031 | 1.033 | 1.034 | 1.032 | 1.027 | 1.029 | 1.038 | 1.012 | 1.013 |
| driver_stability_fine | min 1.05 | 1.057 | 1.219 | 1.151 | 1.147 | 1.161 | 1.145 | 1.174 | 1.165 | 1.217 | 1.231 | 1.126 | 1.169 | 1.189 | 1.067 | 1.057 |
| pout_full | min 17 dBm | 19.33 | 18.03 | 18.21 | 19.56 | 18.05 | 19.15 | 18.38 | 19.63 | 17.91 | 19.12 | 19.81 | 17.56 | 19.08 | 18.48 | 18.54 |
| vds_switch | max 1.98 V | 1.321 | 1.164 | 1.237 | 1.291 | 1.134 | 1.176 | 1.319 | 1.371 | 1.209 | 1.265 | 1.334 | 1.164 | 1.325 | 1.291 | 1.304 |
| vds_cascode | max 5.5 V | 3.091 | 2.721 | 2.648 | 3.264 | 2.778 | 3.311 | 2.638 | 3.299 | 2.625 | 3.3 | 3.391 | 2.493 | 3.234 | 2.729 | 2.842 |
| nor_input_stress | max 1.98 V | 1.735 | 1.775 | 1.755 | 1.741 | 1.769 | 1.788 | 1.759 | 1.71 | 1.751 | 1.743 | 1.768 | 1.774 | 1.739 | 1.752 | 1.735 |
| idle_drain | max 1 mA | 5.48e-05 | 0.01379 | 1.037e-06 | 6.391e-05 | 0.0003573 | 0.0004379 | 0.000159 | 0.0003108 | 0.001296 | 0.004398 | 0.0002488 | 4.18e-05 | 0.0002428 | 1.12e-06 | 5.487e-05 |
| start_drain | max 6.5 V | 4.77 | 3.96 | 3.917 | 4.979 | 3.889 | 4.668 | 3.925 | 4.964 | 3.779 | 4.486 | 4.866 | 3.55 | 4.548 | 3.988 | 4.387 |
| start_vds_switch | max 1.98 V | 1.724 | 1.613 | 1.646 | 1.661 | 1.582 | 1.597 | 1.733 | 1.749 | 1.731 | 1.758 | 1.687 | 1.703 | 1.671 | 1.721 | 1.708 |
| start_vds_cascode | max 5.5 V | 3.419 | 2.791 | 2.677 | 3.65 | 2.756 | 3.475 | 2.607 | 3.568 | 2.574 | 3.234 | 3.517 | 2.392 | 3.225 | 2.698 | 3.066 |
| selftest_reads | max 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| selftest_margin | min 40 mV | 75.42 | 58.24 | 76.29 | 77.25 | 60.57 | 68.96 | 76.24 | 76.82 | 64.63 | 75.52 | 76.12 | 51.34 | 79.18 | 74.86 | 75.42 |
| control_range | min 12 dB | 14.15 | 16.21 | 14.08 | 13.99 | 16.54 | 17.01 | 13.86 | 13.59 | 15.98 | 16.46 | 12.96 | 16.22 | 12.78 | 14.77 | 14.2 |
| monotonic | max 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| off_isolation | min 35 dB | 82.24 | 81.16 | 80.77 | 83.68 | 80.23 | 82.62 | 80.31 | 83.64 | 79.43 | 82.55 | 81.93 | 80.93 | 84.52 | 79.45 | 81.36 |
| min_step | min 0.03 dB | 0.1005 | 0.1343 | 0.106 | 0.08949 | 0.1462 | 0.1386 | 0.1066 | 0.09143 | 0.1324 | 0.1374 | 0.07829 | 0.1336 | 0.08156 | 0.1184 | 0.1042 |
| control_settled | max 0.01 dB | 0.0008942 | 0.0006046 | 0.001193 | 0.001157 | 0.001263 | 0.006711 | 0.001268 | 0.0002863 | 0.004656 | 0.0003737 | 0.0003841 | 0.001364 | 0.0001317 | 0.003968 | 0.0006647 |
| step_vds_switch | max 1.88 V | 1.724 | 1.613 | 1.646 | 1.661 | 1.582 | 1.597 | 1.732 | 1.755 | 1.73 | 1.759 | 1.687 | 1.703 | 1.673 | 1.723 | 1.708 |
| step_vds_cascode | max 5.5 V | 3.477 | 2.936 | 2.893 | 3.667 | 2.986 | 3.582 | 2.875 | 3.557 | 2.845 | 3.466 | 3.72 | 2.625 | 3.414 | 2.938 | 3.134 |
| step_drain | max 6.5 V | 4.833 | 4.118 | 4.153 | 4.999 | 4.138 | 4.784 | 4.215 | 4.953 | 4.069 | 4.735 | 5.088 | 3.8 | 4.755 | 4.249 | 4.46 |
| ripple_sidebands | max -30 dBc | -31.96 | -36.96 | -35.13 | -34.75 | -34.52 | -40.03 | -33.87 | -35.26 | -34.87 | -39.41 | -36.44 | -33.15 | -40.19 | -33.12 | -31.87 |
| ripple_vdrain_sidebands | max -30 dBc | -28.81 MISS | -36.3 | -31.82 | -32.02 | -34.99 | -36.69 | -32.14 | -32.45 | -35.49 | -36.76 | -33.17 | -33.09 | -35.38 | -33.73 | -27.49 MISS |
| start_drive_peak | max 1.98 V | 2.478 MISS | 1.883 | 2.04 MISS | 2.493 MISS | 1.944 | 2.355 MISS | 1.979 | 2.45 MISS | 1.883 | 2.315 MISS | 2.503 MISS | 1.864 | 2.43 MISS | 2 MISS | 2.477 MISS |
| start_drive_low | max 1.98 V | 1.969 | 1.548 | 1.661 | 1.943 | 1.638 | 1.892 | 1.641 | 1.916 | 1.582 | 1.872 | 1.945 | 1.51 | 1.879 | 1.669 | 1.967 |
| loop_overshoot | max 30 % | 12.03 | 1.995 | 2.733 | 0.3194 | 2.331 | 0.5874 | 1.407 | 19.83 | 8.205 | 9.102 | 0.3955 | 2.545 | 12.82 | 1.58 | 12.42 |
| loop_settle | max 25 ns | 12.63 | 17.92 | 9.983 | 12.63 | 20.57 | 13.95 | 20.57 | 12.63 | 25.42 MISS | 6.896 | 13.07 | 17.48 | 9.542 | 20.13 | 12.63 |
| loop_follows | max -40 mV | -90.55 | -73.74 | -97.74 | -52.28 | -81.73 | -40.16 | -115.9 | -93.02 | -61.13 | -90.52 | -71.91 | -69.02 | -92.8 | -117.4 | -90.87 |

## Getting started

You need the machine's EDA image: ngspice (with XSPICE's d_cosim), xschem, Magic,
Netgen, KLayout, Icarus Verilog, Yosys with read_slang, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK (sky130A with
sky130_fd_sc_hd) under `$PDK_ROOT`, and the sign-off command `signoff`, which is the
project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. A
run in which everything that fails is listed in `signoff/pending` ends SIGNOFF OPEN. Both
configurations ended SIGNOFF PASS before the drive loop's carrier-start row was added;
now signoff/belpac_switch_array.toml ends SIGNOFF PASS and signoff/belpac.toml ends SIGNOFF
OPEN, because that row (start_drive_peak, 2.43 V at ff_cold) is not met and stands in
`signoff/pending` with the design's own budgets and the stretch rows that are not met.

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
