# belpac process crossings

The signed-off corners pair slow devices with the low supply ends and fast devices with the
high ones, and move resistors and capacitors with the devices. The crossings run the other
combinations that the specification's ranges allow, once, before the corners are closed, and
three more put vdd and vdrain at opposite ends of their ranges. CI does not run them, because
CI runs only the configurations in `signoff/`.

## Running

Run this from the project's root:

```
make crossings
```

The target builds the netlists and the extracted core, then runs every bench of
`crossings/belpac_crossings.toml` at one crossing after another, with at most two simulations
at once (`make crossings CROSSING_JOBS=6` runs six). A missed row does not stop the run.
When every crossing has run, a table is printed with a row of the specification down the side and a crossing across the top. A figure that
misses its limit is marked MISS, and "no value" means that the bench gave no figure (its log
says why). The target fails after the table is printed if any figure is missed or has no value.
Like the sign-off run, the crossings simulate the extracted switch array with the other blocks
as schematics, so signoff prints each row as "met on the schematic".

A whole run took 48 minutes with six simulations at once on eight cores, with other runs
sharing the machine. Each crossing's log is written to `build/crossings/NAME.log`, and its
decks and ngspice logs are written under `build/crossings/NAME/`.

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
| ff_cold_split | ff | -20 C | 1.98 / 1.71 / 3.6 V | low |
| ss_cold_split | ss | -20 C | 1.62 / 1.89 / 3.0 V | high |
| ss_cold_split_reverse | ss | -20 C | 1.98 / 1.71 / 3.0 V | high |

ff_rc_high and ss_rc_low cross the passives against the transistors. The split crossings bound
the control range (fast and cold, vdd high and vdrain low) and the sidebands (slow and cold,
with the split both ways). Each runs at the temperature and
supply ends where its devices come nearest to the limits, as the comments in the
configuration explain.

## Benches

Each block is judged by its shortest bench that shows whether it works, with the same limits
as its rows in `signoff/belpac.toml` and the specification.

| Block | Bench | Rows |
|---|---|---|
| Driver | stability | driver_stability, driver_stability_fine |
| Driver's peak loop, enable cells and switch array | power, idle | pout_full, vds_switch, vds_cascode, nor_input_stress, idle_drain, start_drain, start_vds_switch, start_vds_cascode, start_drive_peak, start_drive_low |
| Driver's peak loop | loopstep | loop_overshoot, loop_settle, loop_follows |
| Driver's loop start at power-up | startup | startup_drive_peak |
| Bias stack | idle | idle_drain, start_drain, start_vds_switch, start_vds_cascode |
| Detector and comparator | selftest | selftest_reads, selftest_margin |
| Power control | control | control_range, monotonic, off_isolation, min_step, control_settled |
| Code changes | codestep | step_vds_switch, step_vds_cascode, step_drain |
| Drive path's supply rejection | ripple, ripple_vdrain | ripple_sidebands, ripple_vdrain_sidebands (a budget) |

The self-test rows run without mismatch samples, because six seeds at every crossing would
add about 80 CPU minutes to the run.

The benches and limits are copies, so when you change a bench or a row in
`signoff/belpac.toml` you must make the same change in `crossings/belpac_crossings.toml`. The
start-up bench runs here for its drive peak alone; its power and the idle benches with det_ref
absent or late are not run at the crossings.
