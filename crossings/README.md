# belpac process crossings

The signed-off corners pair slow devices with the low supply ends and fast devices with the
high ones, and move resistors and capacitors with the devices. The crossings run the other
combinations that the specification's ranges allow, once, before the corners are closed. CI
does not run them, because CI runs only the configurations in `signoff/`.

## Running

Run this from the project's root:

```
make crossings
```

The target netlists the leaf cells and then runs every bench of
`crossings/belpac_crossings.toml` at one crossing after another, with at most two simulations
at once. A missed row does not stop the run. When every crossing has run, a table is printed
with a row of the specification down the side and a crossing across the top. A figure that
misses its limit is marked MISS, and "no value" means that the bench gave no figure (its log
says why). The target fails after the table is printed if any figure is missed or has no value.
The crossings simulate the schematic of the switch array, because they close the corners before
the array's extracted netlist is judged.

A whole run takes about 22 minutes on two cores. Each crossing's log is written to
`build/crossings/NAME.log`, and its decks and ngspice logs are written under
`build/crossings/NAME/`.

## Crossings

| Crossing | Process | Temperature | vdd / vdrain / vbias | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high | ss | -20 C | 1.98 / 1.89 / 3.6 V | high |
| ff_hot_low | ff | 85 C | 1.62 / 1.71 / 3.0 V | low |
| sf_cold_low, fs_cold_low | sf, fs | -20 C | 1.62 / 1.71 / 3.0 V | typical |
| sf_cold_high, fs_cold_high | sf, fs | -20 C | 1.98 / 1.89 / 3.6 V | typical |
| sf_hot_low, fs_hot_low | sf, fs | 85 C | 1.62 / 1.71 / 3.0 V | typical |
| sf_hot_high, fs_hot_high | sf, fs | 85 C | 1.98 / 1.89 / 3.6 V | typical |
| ff_rc_high | ff | -20 C | 1.98 / 1.89 / 3.6 V | high |
| ss_rc_low | ss | 85 C | 1.62 / 1.71 / 3.0 V | low |

The last two cross the passives against the transistors. Each runs at the temperature and
supply ends where its devices come nearest to the limits, as the comments in the
configuration explain.

## Benches

Each block is judged by its shortest bench that shows whether it works, with the same limits
as its rows in `signoff/belpac.toml` and the specification.

| Block | Bench | Rows |
|---|---|---|
| Driver | stability | driver_stability |
| Enable cells and switch array | power, idle | pout_full, vds_switch, vds_cascode, nor_input_stress, idle_drain, start_drain, start_vds_switch, start_vds_cascode |
| Bias stack | idle | idle_drain, start_drain, start_vds_switch, start_vds_cascode |
| Detector and comparator | selftest | selftest_reads, selftest_margin |
| Power control | control | control_range, monotonic, off_isolation |
| Code changes | codestep | step_vds_switch, step_vds_cascode, step_drain |

The self-test rows run without mismatch samples, because six seeds at every crossing would
add about 80 CPU minutes to the run.

The benches and limits are copies, so when you change a bench or a row in
`signoff/belpac.toml` you must make the same change in `crossings/belpac_crossings.toml`. The
supply-rejection bench (ripple) is left out, because it is no block's shortest bench.
