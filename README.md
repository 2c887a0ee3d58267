# belpac

belpac is an S-band class-E power amplifier macro on SKY130 for the downlink of a
low-orbit data-collection transponder. It takes a 0 dBm constant-envelope carrier at
2267.52 MHz from 50 ohm and delivers at least 17 dBm into 50 ohm. A 4-bit code turns
four binary-weighted branches on or off, and a detector with a clocked comparator lets a
production tester check each branch alone.

The output stage is a cascode class-E switch: a g5v0d10v5 common-gate device stacked on
an nfet_01v8 common-source switch, with a NOR gate per unit that gates the RF drive into
the thin switch. The thin device switches fast at 1.8 V and sets the unit's current, and
the thick device takes the drain swing of about three times the drain supply.

```
 rf_in ─[input match]─ DRIVER ─┬─ ENABLE x15 ─ SWITCH x15 ─┬─ drain ─[load network]─ 50 ohm
   (lumped, Q 15)   (tuned CS)  │  (NOR + taper)  (cascode)  │          (lumped, Q 15)
                                │                  ▲ vcas     ├─ DETECTOR ─ COMPARATOR ─ cmp_out
 en[3:0] ───────────────────────┘              BIAS STACK     │   (SF peak)  (StrongARM)
 det_rst, cmp_clk ──────────────────────────────────────────────┘
```

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet) with the
lumped Q-15 passives, and was made by the whole sign-off run `signoff run
signoff/belpac.toml` (the one that CI runs) unless the run column says otherwise. The
model, the sequencer and the drawn core are not built yet, so no figure comes from the
model or the extracted core.

| Figure | Limit | Result | Where | Source | Run |
|---|---|---|---|---|---|
| Output power, code 15 (main function) | 17 dBm or more | 18.93 dBm | tt | schematic | `signoff run`, and `make power` |
| Output power, code 15, worst corner | 17 dBm or more | 17.44 dBm | ss_hot | schematic | `signoff run`, and `make window` |
| PAE, driver included | 30 % or more (stretch 38 %) | 37.0 % | tt | schematic | `signoff run` |
| DC power, all supplies | 220 mW or less | 208.3 mW | tt | schematic | `signoff run` |
| Thin switch peak Vds | 1.98 V or less | 1.43 V | ss_cold | schematic | `signoff run` |
| Cascode peak Vds | 5.5 V or less | 4.13 V | ff_cold | schematic | `signoff run` |
| Control range, code 15 over code 1 | 12 dB or more | 13.03 dB | ff_cold | schematic | `signoff run`, and `make window` |
| Codes that do not rise | 0 | 0 | every corner | schematic | `signoff run` |
| Off isolation, code 15 over code 0 | 35 dB or more | 139 dB | ss_hot | schematic | `signoff run` |
| Sidebands from 50 mVpp on vdd | -30 dBc or less | -28.75 dBc (missed) | ss_cold | schematic | `signoff run`, and `make window` |
| Self-test misreads, 6 mismatch samples | 0 | 0 | every corner | schematic | `signoff run` |
| Self-test margin, 6 mismatch samples | 40 mV or more | 75.5 mV | ss_hot | schematic | `signoff run` |
| Driver stability, least mu 0.1 to 10 GHz | 1 or more | 1.024 | ss_cold | schematic | `signoff run` |
| Drain current, code 15 without carrier | 1 mA or less | under 0.01 uA | every corner | schematic | `signoff run` |
| Thin switch peak Vds as the carrier starts | 1.98 V or less | 1.95 V | ff_cold | schematic | `signoff run` |
| NOR RF input against either rail | 1.98 V or less | 2.53 V (missed) | ff_cold | schematic | `signoff run` |
| vcas ripple at full power (budget 50 mV) | none | 54 to 90 mVpp | ss_hot to ff_cold | schematic | `signoff run` |
| CPU time of the power bench | none | 14.9 s for 20 ns | tt | schematic | `/usr/bin/time signoff sim signoff/belpac.toml power --corner tt` |
| CPU time of the whole sign-off run | none | 53 CPU minutes, 7 minutes on 8 cores | | | `signoff run` |
| CI wall time | 30 minutes aimed | 6 to 7 minutes on 8 cores (two runs) | | | `bash .ci/run` from a clean clone, empty HOME |

The rows on drain current without carrier, thin switch stress as the carrier starts and
the NOR input are the project's own rows in `signoff/belpac.toml`. The off isolation is high because the
netlists hold no substrate or package coupling, so only the devices couple the carrier
to the output.

## Getting started

You need the machine's EDA image: ngspice, xschem, the SKY130 PDK (sky130A) under
`$PDK_ROOT`, and the sign-off command `signoff`. signoff is the project's sign-off. Its
last line is the verdict, and only SIGNOFF PASS is signed off. Until every row of the
specification is met, a whole run ends SIGNOFF OPEN, with each open item listed in
`signoff/pending`.

Two commands do all the set-up and work on a fresh machine:

| Command | What it does |
|---|---|
| `make power` | Installs the Python packages, netlists the leaf cells and runs the power bench at tt (the main job) |
| `make test` | Installs the Python packages, builds everything from source, runs the unit tests, prints `signoff/pending` and runs `signoff run` whole on each configuration in `signoff/` |

CI runs `.ci/run`, which installs make where it is missing and calls `make test` from a
clean build. `make window` runs the three design-window benches once, outside CI (power
at ss_hot, control at ff_cold, ripple at ss_cold).

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| rf_in | in | 0 dBm, 50 ohm | Driver gate, after the lumped input match |
| drv_tank | inout | up to 4.6 V | Driver drain, to its lumped tank coil on vdd |
| drain | inout | 0 to 6.5 V | Common cascode drain, to the load network |
| en[3:0] | in | vdd logic | Branch enables, active high (code 15 is full power) |
| ibias | in | 20 uA | Bias stack current, from the bias rail |
| det_ref, vref | in | about 2 V | Detector gate bias and replica gate (threshold is vref minus det_ref) |
| det_rst, cmp_clk | in | vdd logic | Detector reset and comparator clock |
| cmp_out | out | vdd logic | Comparator decision, high for a branch that passes |
| vdd | supply | 1.62 to 1.98 V | Driver, enable cells, detector and comparator |
| vbias | supply | 3.0 to 3.6 V | Bias rail, feeds the bench current and is decoupled in the core |
| vss | ground | | |

The drain supply vdrain (1.71 to 1.89 V) reaches the core only through the DC-feed coil of
the load network, outside the core.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: belpac_driver, belpac_enable, belpac_switch, belpac_bias, belpac_detector, belpac_comparator |
| `spice/` | belpac_switch_array and the top belpac, and the off-core lumped passives (Q of 15) |
| `benches/` | ngspice testbenches and the measurements that their post scripts run (`benches/measure/`) |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `tests/` | Unit tests of the measurements, with their inputs in `tests/cases/` |
| `doc/` | Design review table and the design failures met on the way |
