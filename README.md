# belpac

belpac is an S-band class-E power amplifier macro on SKY130 for the downlink of a
low-orbit data-collection transponder. It takes a constant-envelope carrier at 2267.52 MHz
from 50 ohm, -3 to +3 dBm available (0 dBm nominal), and delivers at least 17 dBm into 50
ohm. A 4-bit code turns four binary-weighted branches on or off, and a detector with a
clocked comparator, run by a test-mode sequencer in SystemVerilog, lets a production
tester check each branch alone. A real-number SystemVerilog model gives the output
amplitude and the supply currents per code for the chip's simulations. The user guide is
the [datasheet](doc/datasheet.rst).

The output stage is a cascode class-E switch: a g5v0d10v5 common-gate device stacked on
an nfet_01v8 common-source switch, with a NOR gate per unit that gates the RF drive into
the thin switch. The thin device switches fast at 1.8 V and sets the unit's current, and
the thick device takes the drain swing of about three times the drain supply. Each NOR
runs from vdd and its two taper inverters from the drain supply, through a core pin of
their own, so that ripple on vdd moves the switch's edges less. A peak loop in the driver
holds the top of its output (rf_drive) against det_ref, which keeps the NOR's thin RF input
inside its rating at every corner. rf_drive's DC level comes from a half-size replica of the
NOR, set a little above the trip point of an enabled unit's gate chain, so no enabled
switch conducts without a carrier or through a gap in it. Without a carrier, and for some
5 ns after vdd rises, the loop waits with the driver fully throttled, so every carrier start
eases up from there. A faster missing-pulse detector on rf_in holds the loop where it was
through a short gap in the carrier.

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
from a clean clone of the commit "Take the driver's stability with the throttle off as well
as at the loop's carrier state", with an empty HOME, on 8 cores). Both configurations end SIGNOFF
PASS. The stretch rows missed are PAE at 38 %, the freeze detector's turn-on against run's
turn-off, and run's decay after a carrier stops (6 to 10 ns budget).

| Figure | Limit | Result | Where | Source | Run |
|---|---|---|---|---|---|
| Output power, code 15 (main function) | 17 dBm or more | 18.75 dBm | tt | extracted core | `signoff run`, and `make power` |
| Output power, code 15, worst corner | 17 dBm or more | 17.41 dBm | ss_hot (19.90 at ff_cold) | extracted core | `signoff run` |
| Output power, code 15, drawn array's own row (core_pout) | 17 dBm or more | 17.41 dBm | ss_hot (19.90 at ff_cold) | extracted core | `signoff run signoff/belpac_switch_array.toml` |
| Output power, code 15, worst corner, with the drawn gate resistance | 17.7 dBm budget | 17.89 dBm (17.97 dBm without) | ss_hot | schematic, design before the loop's changes | `make gate_cost` |
| PAE, driver included | 30 % or more (stretch 38 %) | 36.45 % | tt | extracted core | `signoff run` |
| Drain efficiency | none | 44.6 to 46.9 % (46.6 % at tt) | ss_hot to ff_cold | extracted core | `signoff run` (power bench) |
| Second and third harmonic at the load | none (the board needs a filter) | -18.0 and -38.0 dBc at worst (-20.5 and -40.8 at tt) | ff_cold and ss_hot | extracted core | `signoff run` (power bench) |
| DC power, all supplies | 220 mW or less | 202.9 mW | tt | extracted core | `signoff run` |
| Thin switch peak Vds, full power | 1.98 V or less | 1.34 V | ff_cold | extracted core | `signoff run` |
| Cascode peak Vds, full power | 5.5 V or less | 3.44 V | ff_cold | extracted core | `signoff run` |
| NOR RF input against either rail, full power | 1.98 V or less (own row; budget 1.88 V) | 1.738 V | ff_hot | extracted core | `signoff run` |
| rf_drive's low peak, where the NOR switches with the least margin | 0.1 V or less (budget) | -0.090 V | ss_cold | extracted core | `signoff run` |
| Control range, code 15 over code 1 | 12 dB or more | 13.02 dB | ff_cold | extracted core | `signoff run` |
| Codes that do not rise | 0 | 0 | every corner | extracted core | `signoff run` |
| Smallest step between adjacent codes (always 14 to 15) | 0.03 dB or more (own row) | 0.077 dB | ff_cold | extracted core | `signoff run` |
| Same, 6 mismatch samples | 0.03 dB or more | 0.111 to 0.121 dB | ss_cold | extracted core, design before the loop's changes | `signoff sim signoff/belpac.toml control --corner ss_cold --samples 6 -j 2` |
| A code's last window against the eight periods before it | 0.01 dB or less (own row) | 0.0057 dB | ss_hot | extracted core | `signoff run` |
| Settling after a code change, to 0.05 dB | none | 1.8 (ff_hot) to 4.0 ns (ss_hot) | every corner | extracted core | `signoff run` (control bench) |
| Off isolation, code 15 over code 0 | 35 dB or more | 78.5 dB | ss_hot | extracted core | `signoff run` |
| Sidebands from 50 mVpp at 22.6752 MHz on vdd, one ripple period from 30 ns | -30 dBc or less | -33.53 dBc (-38.63 tt, -34.57 ss_hot, -43.06 ff_cold, -44.81 ff_hot) | ss_cold | extracted core | `signoff run` |
| Sidebands from the same ripple on vdrain | -30 dBc budget (stretch row, at ss_cold only) | -33.22 dBc | ss_cold | extracted core | `signoff run` |
| Self-test misreads, 6 mismatch samples | 0 | 0 | every corner | extracted core | `signoff run` |
| Self-test margin, 6 mismatch samples | 40 mV or more | 46.5 mV | ss_hot | extracted core | `signoff run` |
| Driver stability, least mu 0.1 to 10 GHz, run held high, at trim's carrier value and with the throttle off | 1 or more | 1.014, throttle off (1.023 at the carrier state) | ss_cold | extracted core | `signoff run` |
| Driver stability, least mu 1.5 to 3.5 GHz in 5 MHz steps, the same two states | 1.05 or more (own row) | 1.081, throttle off (1.142 at the carrier state) | ss_cold | extracted core | `signoff run` |
| Drain current, code 15 without carrier | 1 mA or less | 25 uA (3.2 uA at tt), the tapers' leakage | ff_hot | extracted core | `signoff run` |
| Drain current, code 15 without carrier, det_ref at 0 V | 1 mA or less (own row) | 25 uA, the tapers' leakage | ff_hot | extracted core | `signoff run` (idle_noref bench) |
| Same, det_ref rising 3 to 5 ns after the enables | 1 mA or less (own row) | 0.163 mA, while det_ref settles | ss_cold | extracted core | `signoff run` (idle_lateref bench) |
| Drain and cascode peaks as the carrier starts with det_ref at 0 V, and after it came late | 6.5 V and 5.5 V or less (own rows) | 4.40 and 3.09 V; 4.78 and 3.44 V | ff_cold | extracted core | `signoff run` (idle_noref, idle_lateref) |
| Drain peak as the carrier starts | 6.5 V or less | 4.78 V | ff_cold | extracted core | `signoff run` |
| Thin switch peak Vds as the carrier starts | 1.98 V or less | 1.72 V | tt | extracted core | `signoff run` |
| Cascode peak Vds as the carrier starts | 5.5 V or less | 3.44 V | ff_cold | extracted core | `signoff run` |
| rf_drive's highest point as the carrier starts again after a gap | 1.98 V or less (own row; budget 1.88 V) | 1.77 V | tt (1.77 V at ff_cold) | extracted core | `signoff run` (idle bench) |
| vdd less rf_drive's lowest point as the carrier starts again | 1.98 V or less (own row) | 1.70 V | ss_cold | extracted core | `signoff run` (idle bench) |
| Thin switch peak Vds over every code change | 1.88 V or less (100 mV margin) | 1.73 V | tt | extracted core | `signoff run` |
| Cascode peak Vds over every code change | 5.5 V or less | 3.59 V | ff_cold | extracted core | `signoff run` |
| Drain peak over every code change | 6.5 V or less | 4.95 V | ff_cold | extracted core | `signoff run` |
| Output power 41 ns after vdd, vdrain, the references, the enables and the carrier rise together, with the bias rail and its 20 uA already on (full power comes some 20 us after the bias rail: datasheet, power-up order) | 17 dBm or more (own row) | 17.50 dBm | ss_hot | extracted core | `signoff run` (startup bench) |
| NOR RF input once the peak loop has started | 1.98 V or less (own row) | 1.744 V | ss_cold | extracted core | `signoff run` (startup bench) |
| rf_drive's highest point over the power-up | 1.98 V or less (own row; budget 1.88 V) | 1.82 V | ff_cold | extracted core | `signoff run` (startup bench) |
| rf_drive's highest point through carrier gaps of 2 to 12 ns | 1.98 V or less (own row at ff_cold and ff_hot; budget 1.88 V) | 1.86 V | ff_cold (1.80 V at ff_hot) | extracted core | `signoff run` (gap bench) |
| Cascode peak Vds through carrier gaps of 2 to 12 ns, each return included | 5.5 V or less (own row at ff_cold, ff_hot and ss_hot) | 3.46 V | ff_cold (3.17 V at ff_hot, 2.66 V at ss_hot) | extracted core | `signoff run` (gap bench) |
| Drain peak through those gaps | 6.5 V or less (own row, same corners) | 4.81 V | ff_cold (4.37 V at ff_hot, 3.84 V at ss_hot) | extracted core | `signoff run` (gap bench) |
| Thin switch peak Vds through those gaps, the start included | 1.98 V or less (own row, same corners) | 1.69 V | ss_hot (1.68 V at ff_cold, 1.62 V at ff_hot) | extracted core | `signoff run` (gap bench) |
| rf_drive's rest without a carrier over the trip point of an enabled unit's gate chain | 10 mV or more (own row) | 13.2 mV | ss_cold (33.5 mV tt, 24.3 ss_hot, 45.6 ff_cold, 66.5 ff_hot) | driver and one enable cell, schematic | `signoff run` (nortrip bench) |
| rf_drive's highest point with +3 dBm of input, the start included | 1.98 V or less (own row at ff_cold and ff_hot; budget 1.88 V) | 1.82 V | ff_hot (1.73 V at ff_cold) | extracted core | `signoff run` (strong bench) |
| rf_drive's top settled with +3 dBm of input | 1.88 V or less (own row) | 1.82 V | ff_hot | extracted core | `signoff run` (strong bench) |
| Full power with -3 dBm of input, read once settled | 17 dBm or more (own row at ss_hot and ss_cold) | 17.50 dBm (18.15 at ss_cold) | ss_hot | extracted core | `signoff run` (weak bench) |
| Change of that power over 20 ns at the end of the run | 0.01 dB or less (own rows, +3 and -3 dBm) | 0.0054 dB | ss_cold (-3 dBm) | extracted core | `signoff run` (weak bench) |
| Carrier detector (run) turn-on, available power | -7 dBm or lower (own row at ff_hot) | -7.49 dBm (-8.90 tt, -9.92 ss_hot, -10.16 ss_cold, -7.76 ff_cold) | ff_hot | driver schematic with its input match and the enable cells | `signoff run` (threshold bench) |
| Carrier detector hysteresis | 1 dB or more (own row at ff_hot) | 2.54 dB (3.1 to 4.1 dB elsewhere) | ff_hot | same | `signoff run` (threshold bench) |
| Freeze detector turn-on under run's turn-on | 0 dB or more (own row at ff_hot) | 1.53 dB | ff_hot | same | `signoff run` (threshold bench) |
| Peak loop, overshoot after det_ref steps down 100 mV at 60 ns | 30 % or less (own row) | 19.1 % | ff_cold | extracted core | `signoff run` (loopstep bench) |
| Peak loop, settling to 10 % of that step | 25 ns or less (own row) | 21.1 ns | ss_cold | extracted core | `signoff run` (loopstep bench) |
| vcas, code 15 | none (the block description says near 2.5 V) | 1.90 (ff_hot) to 2.28 V (ss_cold), 2.11 V at tt | every corner | extracted core | `signoff run` (power bench) |
| vcas ripple at full power | 50 mV budget | 48 to 86 mVpp | ss_hot to ff_cold | extracted core | `signoff run` (power bench) |
| Model against transistors, largest error over codes 1 to 15 | 0.7 dB or less | 0.37 dB (code 1) | tt | model and extracted core | `signoff run` (model bench) |
| Model against transistors, other corners | none (only tt is compared by the specification) | 0.46 to 1.18 dB | ff_cold to ff_hot | model and extracted core, design before the loop's changes | `make model_corners` |
| Failed checks of the sequencer bench | 0 | 0 | | RTL in Icarus, with the model | `signoff run` (seqbench) |
| Unknown outputs after reset | 0 | 0 | | RTL in Icarus | `signoff run` (seqbench) |
| Router violations of the sequencer | 0 | 0 | | routed netlist | `signoff run` (flow) |
| Setup and hold slack at 50 MHz, 5 % derate | 0 ns or more | 1.60 and 0.77 ns slow, 3.18 and 0.21 ns fast | ss_100C_1v60, ff_n40C_1v95 | routed netlist | `signoff run` (flow) |
| Wrong bits of the pass vector, code 1011, sequencer acting | 0 | 0 (the vector reads 1011 at each corner) | every corner | extracted core with the RTL | `signoff run` (sequence bench) |
| Held-off branch after branch 3 at the least test clock, 5 MHz | 40 mV or more | 73.5 mV (77.8 mV at ff_hot) | ss_hot | extracted core, nominal devices, design before the loop's changes | `make minimum_clock` |
| CI wall time | 30 minutes aimed | 29.5 minutes | | | `bash .ci/run` from a clean clone, empty HOME, 8 cores, on the design as built |
| CPU time of the whole CI run | 180 CPU minutes (150 aimed) | 168.6 CPU minutes (over the 150 aimed) | | | same run |

The rows on the NOR input, the drain current without carrier (with det_ref present, absent
and late), the stress and rf_drive's peak as the carrier
starts, through gaps and over the code changes, rf_drive's rest, the smallest step, the
settled codes, the fine stability sweep, the start-up and the peak loop are the project's
own rows in `signoff/belpac.toml`.
The off isolation is high because the netlists hold no substrate or package coupling. vcas
sits near 2.1 V rather than the 2.5 V of the specification's block description because it
also sets the middle node of an off or starting unit, and with vcas at 2.36 V that node
reached 1.95 V at ff_cold, 30 mV under the thin switch's rating (review case V1). The
open items, with their best figures, are in `signoff/pending`.

### Input range and gaps at the other corners

The range's own rows run only at the corners that bind. The same decks were run once at the
others (`signoff sim` with `--samples 0` on the design as built, extracted core), and the gap
deck also at fs cold high supply, at +3 dBm and with det_ref 5 % high:

| Deck | Case | rf_drive's highest point | Full power | Change over 20 ns |
|---|---|---|---|---|
| gap | tt | 1.840 V | | |
| gap | ss_hot | 1.778 V | | |
| gap | ss_cold (the freeze does not act there) | 1.790 V | | |
| gap | fs cold high supply | 1.805 V | | |
| gap | sf cold high supply | 1.913 V (over the 1.88 V budget) | | |
| gap | ff_cold, +3 dBm | 1.790 V | | |
| gap | ff_hot, det_ref 2.1 V | 1.906 V (over the 1.88 V budget) | | |
| strong, +3 dBm | tt | 1.726 V | 18.73 dBm | 0.0019 dB |
| strong, +3 dBm | ss_hot | 1.727 V | 17.38 dBm | 0.015 dB (still rising at 70 ns) |
| strong, +3 dBm | ss_cold | 1.703 V | 18.03 dBm | 0.028 dB (still rising at 70 ns) |
| weak, -3 dBm | tt | 1.767 V | 18.78 dBm | 0.0001 dB |
| weak, -3 dBm | ff_cold | 1.788 V | 19.89 dBm | 0.0000 dB |
| weak, -3 dBm | ff_hot | 1.735 V | 18.96 dBm | 0.0002 dB |

The self-test at -3 dBm at ss_hot over 6 mismatch samples (a copy of its deck with the carrier
changed) gave no misread and 47.3 mV least margin.

### CPU time per bench

The same CI run, from `make bench_times` (`doc/bench_times.py` on the run's folder). ngspice
runs on one thread, so a run's time from its command file to its last log is its CPU time.
A run that waited for a core reads long, so the column adds up to more than the benches used.
The whole CI run took 168.6 CPU minutes (`/usr/bin/time`), which also holds the planted
faults' reruns (350 s of wall time on 8 cores), the drawn core's configuration (its power
bench 12.2 CPU minutes, the same tool on its folder), the builds and the unit tests.

| Bench | Runs | Seconds a run | CPU minutes |
|---|---|---|---|
| selftest | 30 | 76.0 | 38.0 |
| sequence | 5 | 180.6 | 15.1 |
| control | 5 | 153.1 | 12.8 |
| stability | 5 | 105.5 | 8.8 |
| ripple | 5 | 102.9 | 8.6 |
| loopstep | 5 | 76.1 | 6.3 |
| gap | 3 | 121.6 | 6.1 |
| power | 5 | 61.2 | 5.1 |
| idle | 5 | 53.2 | 4.4 |
| threshold | 5 | 52.9 | 4.4 |
| idle_noref | 5 | 47.4 | 4.0 |
| idle_lateref | 5 | 46.6 | 3.9 |
| startup | 5 | 40.1 | 3.3 |
| codestep | 5 | 39.6 | 3.3 |
| weak | 2 | 88.0 | 2.9 |
| model | 1 | 146.5 | 2.4 |
| nortrip | 5 | 24.7 | 2.1 |
| flow | 1 | 108.7 | 1.8 |
| ripple_vdrain | 1 | 106.6 | 1.8 |
| strong | 2 | 52.9 | 1.8 |
| seqbench | 1 | 0.1 | 0.0 |
| total | 106 | | 136.8 |

signoff runs a bench only at the corners that its rows name, so the gap bench
runs at ff_cold, ff_hot and ss_hot, the strong bench at ff_cold and ff_hot, the weak bench at ss_hot and ss_cold, and ripple_vdrain at
ss_cold. The self-test takes a 20 ps step and the control bench an 8 ps step, and the
loop-step, start-up, gap, weak and strong benches a 4 ps step. Each was run against the
smaller step at the corners that bind, with the same decisions. The self-test's enabled
branches read up to 1.3 % lower with 20 ps, so its margin moved the stricter way by up to
0.95 mV, and the control bench's codes read up to 0.01 dB lower. The other figures agreed
within 0.1 %.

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
| fault_circuit_model | The enable cell's last pull-up given its width per finger (10.5 um for 42 um), in the schematic and the layout alike | `signoff/belpac.toml`, pout_full | 11.41 dBm at ss_cold, 12.82 at ss_hot, 16.35 at tt (missed at three corners) |
| fault_circuit | The driver's gate termination typed 10 um long for 1 um (1.45 kohm for 145 ohm) | `signoff/belpac.toml`, driver_stability | mu 0.837 at ss_cold, 0.925 ff_cold, 0.966 tt, 0.976 ss_hot (1.015 at ff_hot), with the throttle off |
| fault_layout | The enable lines of branches 1 and 2 swapped in the layout script | `signoff/belpac_switch_array.toml`, lvs | en1 and en2 each reach the other branch's gates |
| fault_logic | The sequencer releases det_rst at the edge that sets the branch's enable, one clock early | `signoff/belpac.toml`, sequencer_bench | 211 failed checks |

The figures under the faults come from the faults check (`signoff run signoff/belpac.toml
--only faults` on the design as built, and fault_layout from the CI run's drawn-core
configuration), which catches all four. fault_circuit takes mu under 1 at four corners of
five, with the throttle off; at the loop's carrier state under 0 dBm the throttle holds the
driver's gain so low that it leaves mu unchanged.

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
| tt | 0.37 dB | 1 | 22.17 ohm | 24.89 mA | 18.80 / 18.74 dBm |
| ss_hot | 0.79 dB | 1 | 34.79 ohm | 15.25 mA | 17.77 / 17.56 dBm |
| ss_cold | 1.06 dB | 1 | 26.53 ohm | 18.96 mA | 18.18 / 18.07 dBm |
| ff_cold | 0.46 dB | 1 | 16.30 ohm | 34.09 mA | 19.53 / 19.97 dBm |
| ff_hot | 1.18 dB | 1 | 26.18 ohm | 21.46 mA | 19.07 / 19.21 dBm |

The tt row is the model bench of the CI run's `signoff run`, and the others come from
`make model_corners` (`signoff sim signoff/belpac.toml model --corner CORNER`) on the design
before the drive loop's changes, which was not rerun. The specification compares the model
at tt only. At the other corners the error is largest at the lowest codes: the model reads
0.8 to 1.1 dB low at code 1 at the slow corners and 0.5 to 1.2 dB high at the fast ones,
where only one or two units are on and the current limit holds, so the two constants set
at tt do not follow the corners there. At full code every corner is within 0.44 dB. The module's default parameters are the tt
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

`make crossings` was not rerun whole on the design as built. Its configuration now also
holds the gap, strong, weak, threshold and gap-stress rows.

On the design as built, the loop-step, ripple and gap benches were run at the fifteen
crossings (`signoff sim crossings/belpac_crossings.toml BENCH --corner C --samples 0`), and
every row of theirs is met there:

| Row | Limit | Worst over the fifteen crossings | Where |
| --- | --- | --- | --- |
| loop_overshoot | max 30 % | 25.4 % | ss_cold_split_reverse |
| loop_settle | max 25 ns | 21.6 ns | ss_rc_low |
| loop_follows | max -40 mV | -62.6 mV | ss_rc_low |
| ripple_sidebands | max -30 dBc | -31.15 dBc (-32.69 dBc at sf_cold_low) | fs_cold_low |
| gap_vds_cascode | max 5.5 V | 3.47 V | sf_cold_high |

The other benches have no figures at the crossings on this design (open in
`signoff/pending`). The rest of this section is the record of the earlier designs.

`make crossings CROSSING_JOBS=8` ran every block's shortest bench once at fifteen crossings
of process, temperature and supplies, without mismatch samples (`crossings/README.md` lists
them), on the commit "Hold the drive loop throttled, ..." (the throttled preset, before the
waiting throttle M30 and before the loop-step bench stepped at 60 ns). The first twelve are
the crossings that the specification's ranges allow, and the last three put vdd and vdrain
at opposite ends of their ranges. Like the sign-off run, they simulate the extracted switch
array with the other blocks as schematics. Of 420 figures, 4 miss their rows, in 54.2
minutes on eight cores:

- The vdd sidebands at sf_cold_low, -29.71 dBc against -30 dBc. The design before the
  preset gives -29.28 dBc there in the same window from 30 ns; its -35.13 dBc came from the
  window at 12 ns, during its start.
- The loop's settling at fs_hot_low, 34.68 ns against 25 ns (25.42 ns before): an
  overdamped step there, whose slow tail crosses the 10 % band late.
- The loop following det_ref at sf_hot_high (-31.06 mV) and fs_hot_low (-34.12 mV) against
  -40 mV: the step at 35 ns came during the start. With the step at 60 ns, below, only
  sf_hot_high stayed missed, where the throttle ran out.

The vdrain sidebands that missed at ss_cold_high and ss_cold_split_reverse before now read
-35.72 and -32.96 dBc: the window from 12 ns had counted the loop's start as ripple. The
NOR's input under the full carrier is at most 1.776 V (sf_hot_high), full power at least
17.63 dBm (ss_rc_low). The idle drain current is in mA.

Rerun on the design with the waiting throttle M30, before the NOR replica: the loop-step bench at the fifteen
crossings (`signoff sim crossings/belpac_crossings.toml loopstep --corner C --samples 0`,
step at 60 ns), and, in trial runs of `signoff sim` on copies of the idle and start-up decks
with the same driver netlist, rf_drive's peak at every carrier start.

| Row | Limit | Worst over the fifteen crossings | Where |
| --- | --- | --- | --- |
| start_drive_peak (idle) | max 1.98 V, budget 1.88 V | 1.850 V | sf_hot_high (1.904 V without M30) |
| start_drive_low (idle) | max 1.98 V | 1.731 V | sf_hot_high |
| startup_drive_peak | max 1.98 V, budget 1.88 V | 1.855 V | fs_cold_high |
| loop_overshoot | max 30 % | 20.6 % | fs_cold_high |
| loop_settle | max 25 ns | 34.82 ns (missed) | fs_hot_low |
| loop_follows | max -40 mV | -34.41 mV (missed; -46.67 mV at fs_hot_low) | sf_hot_high |

Crossings of the commit "Hold the drive loop throttled, ...":

| Row | Limit | ss_cold_high | ff_hot_low | sf_cold_low | sf_cold_high | sf_hot_low | sf_hot_high | fs_cold_low | fs_cold_high | fs_hot_low | fs_hot_high | ff_rc_high | ss_rc_low | ff_cold_split | ss_cold_split | ss_cold_split_reverse |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| driver_stability | min 1 | 1.013 | 1.036 | 1.025 | 1.028 | 1.03 | 1.031 | 1.03 | 1.033 | 1.034 | 1.032 | 1.027 | 1.029 | 1.038 | 1.012 | 1.014 |
| driver_stability_fine | min 1.05 | 1.057 | 1.219 | 1.151 | 1.147 | 1.162 | 1.145 | 1.174 | 1.165 | 1.217 | 1.231 | 1.126 | 1.169 | 1.19 | 1.068 | 1.059 |
| pout_full | min 17 dBm | 19.32 | 18.03 | 18.18 | 19.55 | 18.02 | 19.15 | 18.34 | 19.63 | 17.94 | 19.12 | 19.81 | 17.63 | 19.08 | 18.34 | 18.54 |
| vds_switch | max 1.98 V | 1.321 | 1.164 | 1.235 | 1.291 | 1.133 | 1.176 | 1.316 | 1.371 | 1.214 | 1.265 | 1.334 | 1.169 | 1.325 | 1.288 | 1.304 |
| vds_cascode | max 5.5 V | 3.088 | 2.729 | 2.628 | 3.26 | 2.771 | 3.31 | 2.604 | 3.299 | 2.648 | 3.3 | 3.39 | 2.554 | 3.234 | 2.685 | 2.839 |
| nor_input_stress | max 1.98 V | 1.728 | 1.773 | 1.739 | 1.735 | 1.757 | 1.776 | 1.72 | 1.707 | 1.724 | 1.74 | 1.741 | 1.767 | 1.738 | 1.707 | 1.728 |
| idle_drain | max 1 mA | 5.338e-05 | 0.01382 | 9.599e-07 | 6.228e-05 | 0.0003609 | 0.0004458 | 0.0001554 | 0.0003028 | 0.00138 | 0.004438 | 0.0002409 | 3.835e-05 | 0.0002376 | 9.507e-07 | 5.345e-05 |
| start_drain | max 6.5 V | 4.405 | 3.919 | 3.862 | 4.55 | 3.897 | 4.486 | 3.918 | 4.671 | 3.855 | 4.556 | 4.722 | 3.75 | 4.558 | 3.965 | 4.135 |
| start_vds_switch | max 1.98 V | 1.716 | 1.61 | 1.636 | 1.657 | 1.572 | 1.594 | 1.724 | 1.751 | 1.725 | 1.752 | 1.685 | 1.694 | 1.671 | 1.717 | 1.703 |
| start_vds_cascode | max 5.5 V | 3.083 | 2.752 | 2.626 | 3.258 | 2.763 | 3.308 | 2.601 | 3.298 | 2.643 | 3.298 | 3.387 | 2.579 | 3.233 | 2.676 | 2.834 |
| selftest_reads | max 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| selftest_margin | min 40 mV | 75.42 | 58.24 | 76.29 | 77.25 | 60.57 | 68.96 | 76.24 | 76.82 | 64.62 | 75.52 | 76.12 | 51.33 | 79.18 | 74.86 | 75.42 |
| control_range | min 12 dB | 14.15 | 16.21 | 14.08 | 13.99 | 16.54 | 17.01 | 13.86 | 13.59 | 15.98 | 16.46 | 12.96 | 16.22 | 12.78 | 14.77 | 14.2 |
| monotonic | max 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| off_isolation | min 35 dB | 82.21 | 81.17 | 80.77 | 83.65 | 80.24 | 82.62 | 80.3 | 83.6 | 79.47 | 82.54 | 81.91 | 80.94 | 84.49 | 79.45 | 81.32 |
| min_step | min 0.03 dB | 0.1006 | 0.1343 | 0.106 | 0.0895 | 0.1463 | 0.1386 | 0.1066 | 0.09142 | 0.1323 | 0.1374 | 0.0783 | 0.1336 | 0.08156 | 0.1184 | 0.1042 |
| control_settled | max 0.01 dB | 0.0008894 | 0.0006502 | 0.00124 | 0.001132 | 0.001296 | 0.006714 | 0.001301 | 0.000291 | 0.004682 | 0.0003662 | 0.0003744 | 0.001484 | 0.0001355 | 0.003804 | 0.000648 |
| step_vds_switch | max 1.88 V | 1.722 | 1.609 | 1.642 | 1.657 | 1.58 | 1.597 | 1.73 | 1.747 | 1.72 | 1.757 | 1.688 | 1.701 | 1.67 | 1.715 | 1.699 |
| step_vds_cascode | max 5.5 V | 3.279 | 2.871 | 2.76 | 3.358 | 2.909 | 3.477 | 2.805 | 3.408 | 2.815 | 3.502 | 3.587 | 2.676 | 3.34 | 2.733 | 2.96 |
| step_drain | max 6.5 V | 4.618 | 4.048 | 4.008 | 4.66 | 4.055 | 4.669 | 4.139 | 4.792 | 4.037 | 4.774 | 4.942 | 3.855 | 4.675 | 4.027 | 4.273 |
| ripple_sidebands | max -30 dBc | -41.62 | -36.95 | -29.71 MISS | -39.26 | -36.29 | -40.32 | -32.73 | -41.44 | -36.19 | -41.51 | -40.9 | -32.58 | -42 | -32.05 | -41.84 |
| ripple_vdrain_sidebands | max -30 dBc | -35.72 | -36.87 | -33.01 | -36.2 | -36.22 | -37.76 | -35.22 | -37.79 | -37.64 | -38.72 | -38.09 | -35.22 | -36.22 | -35.88 | -32.96 |
| start_drive_peak | max 1.98 V | 1.696 | 1.769 | 1.739 | 1.838 | 1.749 | 1.904 | 1.718 | 1.775 | 1.715 | 1.74 | 1.777 | 1.751 | 1.739 | 1.704 | 1.696 |
| start_drive_low | max 1.98 V | 1.725 | 1.58 | 1.64 | 1.688 | 1.648 | 1.73 | 1.635 | 1.69 | 1.621 | 1.706 | 1.738 | 1.585 | 1.637 | 1.667 | 1.724 |
| startup_drive_peak | max 1.98 V | 1.765 | 1.774 | 1.767 | 1.778 | 1.761 | 1.824 | 1.727 | 1.828 | 1.734 | 1.784 | 1.716 | 1.769 | 1.77 | 1.709 | 1.765 |
| loop_overshoot | max 30 % | 13.55 | 2.41 | 2.948 | 0.3681 | 2.384 | 0.737 | 1.134 | 20.21 | 10.35 | 9.354 | 0.4735 | 3.784 | 12.73 | 0.9392 | 13.96 |
| loop_settle | max 25 ns | 13.07 | 18.8 | 10.42 | 13.07 | 21.01 | 14.83 | 20.13 | 13.07 | 34.68 MISS | 6.896 | 13.95 | 20.57 | 9.542 | 19.69 | 13.07 |
| loop_follows | max -40 mV | -87.43 | -66.62 | -87.17 | -49.16 | -63.88 | -31.06 MISS | -83.32 | -91.12 | -34.12 MISS | -89.3 | -54 | -46.32 | -93.25 | -80.34 | -87.74 |

## Getting started

You need the machine's EDA image: ngspice (with XSPICE's d_cosim), xschem, Magic,
Netgen, KLayout, Icarus Verilog, Yosys with read_slang, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK (sky130A with
sky130_fd_sc_hd) under `$PDK_ROOT`, and the sign-off command `signoff`, which is the
project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. A
run in which everything that fails is listed in `signoff/pending` ends SIGNOFF OPEN. Both
configurations end SIGNOFF PASS; `signoff/pending` holds the later work of the
specification, the design's own budgets, the stretch row that is not met and the rows
missed at the crossings.

Two commands do all the set-up and work on a fresh machine:

| Command | What it does |
|---|---|
| `make power` | Installs the Python packages, builds the netlists, the layout and its extraction, runs the power bench at tt (the main job) and lists the rows that apply at tt and are missed there. Rows whose `corners` name only other corners are listed apart with those corners, because `signoff sim --corner tt` judges them at tt too. It fails only when the bench does not run. |
| `make test` | Installs the Python packages, builds everything from source, runs the unit tests, prints `signoff/pending` and runs `signoff run` whole on each configuration in `signoff/` |

CI runs `.ci/run`, which installs make where it is missing and calls `make test` from a
clean build. These targets run once, outside CI, and their figures are recorded here:

| Command | What it runs |
|---|---|
| `make window` | Power at ss_hot, control at ff_cold and ripple at ss_cold |
| `make crossings` | Each block's shortest bench at the fifteen crossings of process, temperature and supplies (`crossings/README.md`) |
| `make gate_cost` | The power bench at ss_hot on the schematic, without and with the drawn gate resistance |
| `make vcas_cost` | Power, idle and code-step at ss_hot and ff_cold on the schematic, without and with each unit's share of the drawn vcas path |
| `make nor_trip` | The NOR's and the gate chain's trip points in an enabled unit, and where the driver rests rf_drive without a carrier, at every corner |
| `make code_settling` | Branch 0 turned on and off at code 14 at ss_cold, tracking rf_drive, vcas, the drain and the output |
| `make driver_returns` | The driver's stability with 0.5 nH and 0.1 ohm in its returns, then with each coil 10 % low and high |
| `make minimum_clock` | The self-test at the least test clock, 5 MHz, and at 50 MHz, at both hot corners |
| `make layout_picture` | The picture of the drawn core in `doc/` |
| `make flow` | The sequencer through the stock OpenROAD flow, with its slack at both corners |
| `make model_corners` | The model bench at ss_hot, ss_cold, ff_cold and ff_hot, figures in `build/model/` |
| `make datasheet` | The benches that the datasheet plots, on the extracted core and the schematic, then its plots and tables (after a whole sign-off run and `make model_corners`) |
| `make bench_times` | The run count, seconds per run and CPU minutes of each bench of the last whole run of `signoff/belpac.toml` (`BENCH_TIMES_CONFIG=belpac_switch_array` for the other one) |

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| rf_in | in | 0 dBm, 50 ohm | Driver gate, after the lumped input match |
| drv_tank | inout | up to 4.6 V | Driver drain, to its lumped tank coil on vdd |
| drain | inout | 0 to 6.5 V | Common cascode drain, to the load network |
| en[3:0] | in | vdd logic | Branch enables, active high (code 15 is full power) |
| ibias | in | 20 uA | Bias stack current, from the bias rail |
| det_ref | in | 2.0 V, 104 to 143 uA | Detector gate bias, and the reference of the driver's peak loop, so it is needed in every mode. It feeds the loop's level divider (R6 and R7, 14.0 to 19.2 kohm to vss), so drive it from a source of 35 ohm or less: 5 mV at 143 uA, and the self-test threshold rises by as much as det_ref falls (operating point at each corner, datasheet, ports) |
| vref | in | 2.08 V, no DC current | Detector replica gate (the self-test threshold is vref minus det_ref, 80 mV) |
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
