Design review
=============

The plan was reviewed before any design work, by reading, single-device operating
points and ideal-switch class-E calculations, and nothing of the design was simulated
then. A second reading of the plan and the specification added cases C1 to C3, and D1
was found while building the first circuit. The table keeps each failing case, its
severity, the fix and the run that covers it.
"Not yet run" marks a case whose test comes with a later part.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - At ss_hot and 1.71 V, a switch array of 2 ohm at typical saturates near 250 mA
       against a class-E peak of 0.44 to 0.52 A, so full power lands at 16.4 to 17.1 dBm.
     - high
     - The array is sized by saturation current: 15 units of 88 um thin and 324 um
       cascode width (1.3 mm and 4.9 mm). The load network was swept at ss_hot and tt
       together, for power at ss_hot and DC power at tt. The schematic gives 17.72 dBm at
       ss_hot and the extracted core 17.37 dBm, so drawing costs 0.35 dB.
     - pout_full at every corner and core_pout, on the extracted core
   * - R2
     - At ff_cold the strong array that ss_hot needs also makes a strong LSB, and code 1
       comes within 12 dB of code 15.
     - high
     - Exact binary weights of identical units. The thin width was raised only as far
       as the LSB allows. The extracted core gives 12.94 dB at ff_cold.
     - control bench at ff_cold, run once outside CI; control_range at every corner
   * - R3
     - A follower peak detector rises only a few thermal voltages for a small input, so
       no threshold clears both the LSB alone and every branch off by 40 mV.
     - high
     - Near-unity MIM coupling from the drain (0.97), follower drain on vdd. The LSB alone
       at ss_hot clears the 80 mV threshold by 55.9 mV in the worst of 6 mismatch
       samples on the extracted core.
     - selftest bench; selftest_margin with 6 mismatch samples at every corner
   * - R4
     - A follower gate biased from vbias moves 400 mV over the corners.
     - high
     - The gate is biased from det_ref through a poly resistor and the replica from vref,
       so the threshold is vref minus det_ref (80 mV with 2.0 V and 2.08 V). The common
       mode is 1.0 V or more at ss_cold.
     - selftest bench prints the threshold and the comparator common mode
   * - R5
     - A branch held off reads pass when the previous branch's ring-down charges the
       hold capacitor after reset is released.
     - high
     - Each step clears en with det_rst asserted and holds det_rst one clock after the
       new en.
     - selftest bench runs the five cases back to back from code 14; seqbench checks
       that det_rst covers every en change, from code 14 in normal mode too
   * - R6
     - Cascode gate charge bounces vcas by 0.2 to 0.46 Vpp on 20 pF.
     - medium
     - 204 pF of MIM on vcas in the array. The ripple is 44 to 84 mVpp over the corners,
       above the 50 mV budget, but the thin switch peaks at 1.35 V at full power, well
       inside the 1.88 V that the budget protects. 306 pF cut the ff_cold ripple only to 66 mV,
       so the area was not spent.
     - power bench prints vcas_ripple_mv and vds_switch_v
   * - R7
     - The planned CI run time is about twice its budget.
     - medium
     - Codes stepped in one transient, five self-test cases in one transient, one ripple
       window, 6 mismatch samples. The whole sign-off run took 53 CPU minutes, 7 minutes
       on 8 cores, with the self-test at the real 50 MHz clock counts (421 ns a run). The
       CI run of the second drive-path design, with the drawn core, model, sequencer and
       faults, took 22.5 minutes on 8 cores and 132 CPU minutes.
     - CI wall time recorded in the README
   * - R8
     - vdd ripple moves the enable-chain delay and turns into phase modulation.
     - medium
     - Short chain (NOR and two inverters) and an RF input bias that tracks vdd. The case
       held on the first design (-28.75 dBc at ss_cold). The second drive-path design
       runs the two inverters from vdrain and gives -33.40 dBc at ss_cold (X1 to X10).
     - ripple bench at every corner; ripple_sidebands
   * - R9
     - The drain peaks at 2.8 to 3.3 times vdrain, above the planned 5.5 V port range.
     - medium
     - Drain port range 6.5 V, cascode Vds budget 5.0 V.
     - power bench; vds_cascode at every corner
   * - R10
     - The sequencer never acts in a transistor run at the corners.
     - medium
     - A sequence bench with the sequencer in d_cosim at every corner.
     - sequence bench of `signoff run signoff/belpac.toml` at every corner;
       selftest_sequence
   * - C1
     - With code 15 and no carrier, each NOR input rests at its trip point and enabled
       switches can stay on, shorting the drain supply through the feed coil.
     - high
     - The RF input is biased at 0.567 of vdd, 0.05 of vdd above the highest NOR trip
       point, so idle gates stay low. The idle bench holds the drain current without
       carrier under 1 mA and the stress as the carrier starts.
     - idle bench at every corner; idle_drain, start_drain, start_vds_switch and
       start_vds_cascode
   * - C2
     - The self-test margin was planned faster than the sequencer can run, which hides
       the follower's subthreshold creep at a slow clock.
     - medium
     - Both followers carry the same hold, reset and filter, with no resistive load, so
       their creep after reset is alike and cancels. The self-test bench runs the real
       clock counts at 50 MHz. The sequencer's least test clock is stated as 5 MHz, the
       slowest run, where the held-off branch keeps 73.5 mV of margin on the final design.
     - selftest bench; the held-off case at the least test clock, 5 MHz, 73.5 mV at
       ss_hot (`make minimum_clock`)
   * - C3
     - Rows required on the extracted core can pass on the schematic array.
     - medium
     - The switch array is drawn, and every whole-amplifier bench of
       `signoff/belpac.toml` simulates its extracted netlist. Its own configuration of
       kind analog holds DRC, LVS and full power on the extracted array.
     - every bench of `signoff run signoff/belpac.toml`; core_pout in
       `signoff run signoff/belpac_switch_array.toml`
   * - D1
     - Found while building: the driver swings the NOR's thin RF input to 2.53 V at
       ff_cold, above the 1.98 V rating.
     - medium
     - None yet. Three attempts are recorded in signoff/pending.
     - power bench; own row nor_input_stress (open)

Review of the first whole circuit
---------------------------------

A second round followed the first whole circuit. Its netlists and waveforms were read,
the benches were run at extra process and supply points (V cases), and the plan for the
drawn core, the model, the logic and the faults was read against the specification (W
cases).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - V1
     - An off or starting unit's middle node reaches 1.95 V at ff_cold, 30 mV under the
       thin switch's rating, because the cascode passes the drain supply to it and the
       first gate edge kicks it higher.
     - high
     - Bias diodes widened from 6 um to 18 um, so vcas is 2.11 V at tt. The worst middle
       node over every mode is 1.78 V at ff_cold on the schematic and 1.73 V at tt on the
       extracted core, at a cost of 0.06 dB at ss_hot.
     - idle and code-step benches at every corner; own rows start_vds_switch and
       step_vds_switch (1.88 V); `make crossings`
   * - V2
     - The harmonics are high and not reported.
     - medium
     - The power bench prints h2_dbc and h3_dbc. The board needs a harmonic filter.
     - power bench at every corner
   * - V3
     - Drain efficiency is well under the switch's bound, because the drain is still
       near 1.5 V when the switch closes.
     - medium
     - The power bench prints drain_eff_pct. Retuning the load network, the switch's
       on-time and its size moved every point along one line of power at ss_hot
       against DC power at tt (see W1), so no zero-voltage point was found inside the
       220 mW limit.
     - power bench; pae_stretch (printed)
   * - V4
     - Skewed process is never run.
     - medium
     - `make crossings` runs each block's shortest bench at twelve crossings: ss cold
       and ff hot at the other supply ends, sf and fs at both temperatures and both
       supply ends, and the passives against the transistors.
     - `make crossings`, figures in the README
   * - V5
     - The taper, not the driver, turns vdd ripple into phase modulation.
     - medium
     - None yet. A faster taper or a local rail for the NOR and taper is work for after
       the specification is built. The row stays open with its attempts.
     - ripple bench; ripple_sidebands (open)
   * - W1
     - Capacitance-only extraction hides the gate and bus resistances, and full power at
       ss_hot falls to 16.94 to 17.20 dBm with them.
     - high
     - The thin switch has 16 fingers of 5.5 um, contacted at both ends (9.55 ohm a
       unit, 8.19 ohm on the cascode). The layout script prints the bus resistances,
       and the top netlist places them at the array's ports. `make gate_cost` shows
       the gate resistance costing 0.07 dB at ss_hot (17.72 to 17.64 dBm). The
       17.7 dBm budget is not met with it and stays open with three attempts.
     - `make gate_cost`; core_pout and pout_full on the extracted array
   * - W2
     - The model cannot agree at code 0, where the transistors give a numerical floor.
     - high
     - Codes 1 to 15 are compared in dB, and code 0 agrees when both lie 35 dB below
       code 15. The model gives no power at code 0 and the transistors -61.6 dBm at
       tt, both more than 35 dB under code 15, and codes 1 to 15 agree within 0.10 dB.
     - model bench of `signoff run signoff/belpac.toml`; model_agreement, with tests of
       the comparison in `tests/test_model.py`
   * - W3
     - The planned circuit fault moves no figure of the model and is caught only by
       chance.
     - high
     - fault_circuit_model gives the enable cell's last pull-up its width per finger in
       the schematic and the layout alike, which weakens every unit's drive and drops
       full power at ss_hot to 10 dBm. fault_circuit types the driver's gate
       termination ten times too long, which takes mu under 0.5.
     - the faults check of `signoff run signoff/belpac.toml`; the model bench at tt on
       a patched copy, where the unit's on-resistance rises from 24.3 to 42.9 ohm and
       the model's code 15 falls from 18.75 to 17.26 dBm
   * - W4
     - The planned logic fault changes no bit of the pass vector.
     - medium
     - The sequencer bench asserts the order of det_rst, en and cmp_clk in every test
       period: en never changes while det_rst is low, and cmp_clk rises only after the
       wait count with det_rst low. fault_logic releases det_rst at the edge that sets
       en, and the bench counts 35 failures under it.
     - seqbench of `signoff run signoff/belpac.toml`; the faults check (fault_logic)
   * - W5
     - The drawn array would not match its netlist or its benches.
     - medium
     - The vcas MIM moved into the array's netlist. The benches probe the array's port
       nets and each unit's middle node, named midN at the array level. The layout
       fault swaps two branches' enable lines and is caught by LVS.
     - LVS and the faults check of `signoff run signoff/belpac_switch_array.toml`

Third round
-----------

After the drawn core, the model, the sequencer and the datasheet, the whole sign-off run was
repeated, the benches were run at extra points on the extracted core, the netlists, layout
script and benches were read, the model and sequencer were used in a chip testbench, and the
plan's drive-path section was read again. X cases come from the built design, Y cases from
the plan. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - X1
     - The control bench judged code steps on windows that had not settled: 0.004 dB for
       14 to 15 at ss_cold on the extracted core, two of six samples not monotonic.
     - high
     - The cause was the en0 line's 12.9 fF into the RF line. Codes are held 22 ns and the
       bench prints how far each code still moves. The RF line is shielded.
     - control bench, own rows min_step and control_settled; six samples at ss_cold
   * - X2
     - Drawing cost 0.9 dB of full power at ss_cold.
     - medium
     - The wiring on each drive node is budgeted in the drive-path note. The drain gained
       about 100 fF in the redraw, and the chain's nodes did not get smaller.
     - power bench on both views
   * - X3
     - The vcas path's resistance sat between the bias stack and the MIM, and was counted
       without risers and vias.
     - medium
     - Each gate row lands on a pad of several cuts from a fourth-metal riser. The script
       prints the path at the kit's high values (0.249 ohm, over the 0.05 ohm budget).
       Each unit's share in its gate path costs 0.03 dB at ss_hot and ff_cold.
     - ``make vcas_cost``
   * - X4
     - Split supplies were never run.
     - medium
     - Three crossings put vdd and vdrain at opposite ends, on the extracted core. Every
       figure meets its row there, the control range at ff_cold_split with 12.78 dB.
     - ``make crossings``, fifteen crossings on the final design
   * - X5
     - The driver's mu margin was nil and shown only with ideal returns.
     - medium
     - Gate termination 145 ohm, fine sweep 1.5 to 3.5 GHz in 5 MHz steps held at 1.05,
       and a run with 0.5 nH and 0.1 ohm returns and coils moved 10 %.
     - stability bench, own row driver_stability_fine; ``make driver_returns``
   * - X6
     - The model gave zero outputs in Icarus with en fixed from time zero, and did not lint.
     - high
     - Continuous assignments from functions, a fixed-code instance in its bench, and the
       Verilator lint in the unit tests. The gate drive is split between vdd and vdrain.
     - model bench; ``tests/test_model.py``
   * - X7
     - The datasheet left the tester's procedure open.
     - medium
     - The self-test section gives the two runs, the clock and edge of each bit and reset.
     - seqbench reads a dead and a stuck-on branch with that procedure
   * - X8
     - vcas departed from the block description without saying so.
     - low
     - The power bench prints vcas_v.
     - power bench
   * - X9
     - The model is fitted to the run that judges it.
     - medium
     - Not changed here. It is the model's next step.
     - open
   * - X10
     - The NOR's RF input was overstressed at four of five corners.
     - high
     - A peak loop holds rf_drive's top against det_ref, first lowering the NOR's bias and
       then throttling the driver.
     - power bench, nor_input_stress; loopstep and startup benches
   * - Y1
     - Edge times under-predict the sideband by 0.5 to 0.6 dB.
     - high
     - Phase is read by I/Q over each carrier period, and the design is judged on the ripple
       bench's sideband.
     - ripple bench
   * - Y2
     - A swing that follows the tank's resistance cannot hold the rf_drive window.
     - high
     - The loop's level comes from det_ref through a resistor ratio.
     - power bench at the passives crossings
   * - Y3
     - Only a quiet supply for the inverters can close the sidebands.
     - high
     - The inverters run from vdrain through a core pin of their own with 50 pF of MIM.
     - ripple bench
   * - Y4
     - That move puts the sensitivity onto vdrain.
     - medium
     - A second ripple deck on vdrain, with a stretch row at -30 dBc.
     - ripple_vdrain bench
   * - Y5
     - Model supply sensitivities from the unit's block run would read optimistic.
     - medium
     - Not built here. It belongs to the model's phase-modulated spectrum.
     - open

Fourth round
------------

After the drive path's second design, the whole run was repeated, the benches were run with
det_ref absent, low, high and late, and at the supply splits and passives crossings on the
extracted core. Z cases come from those runs. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Z1
     - Without a carrier, det_ref at 0 V made the loop lower the NOR's bias to its trip
       point: 238 mA from vdrain at ss_hot and 336 mA at ff_hot with code 15, and 7.23 V
       on the drain as the carrier then started at ff_hot.
     - high
     - The bias shift now returns through a switch that a carrier detector on rf_in turns on
       only while a carrier is seen. The loop may still throttle the driver without a
       carrier, which leaves the NOR's bias where its divider puts it.
     - idle_noref and idle_lateref benches, own rows idle_drain_noref, start_drain_noref,
       start_vds_cascode_noref and their lateref twins, every corner
   * - Z2
     - Without a carrier the loop winds up to full drive, so each carrier start puts the
       unregulated swing on the NOR's input: 2.43 V at ff_cold as the carrier starts
       again after a gap (idle bench), 2.21 V at power-up (start-up bench).
     - high
     - Without a carrier, and until a power-on delay has run after vdd rises, the loop
       waits throttled: the error pair's tail is switched off, a PMOS holds the
       integrator's capacitor at vdd (full throttle), and a second throttle (M30) helps
       while the bias shift is still off. Once the detector sees a carrier the loop eases
       from there. The detector's bias went to 0.78 of vdd so that it turns in about 3 ns
       at ss_cold. The start then takes up to 29 ns at ss_hot (failures notes "Loop start
       from a throttled preset" and "Ripple bench read during the loop's start"), so the
       ripple benches read from 30 ns, the idle benches to 40 ns, and the loop-step bench
       steps at 60 ns.
     - own rows start_drive_peak (1.98 V, budget row 1.88 V) on the idle bench and
       startup_drive_peak (now gating, budget row 1.88 V) on the start-up bench, every
       corner; both in make crossings. In CI the top reaches 1.79 V at tt as the carrier starts
       again (2.43 V before) and 1.85 V at ff_cold at power-up (2.21 V before); over the fifteen
       crossings, in trial runs of the same netlists, 1.85 and 1.86 V at worst
   * - Z3
     - det_ref 5 % high put 1.956 V on the NOR's input at ff_hot.
     - medium
     - The level is lowered to 0.742 of det_ref, and the datasheet states det_ref within
       5 %, needed in every mode, with its power-up order. At 2.1 V the input now reads
       1.868 V at ff_hot and 1.833 V at ff_cold.
     - power bench at det_ref 1.9 and 2.1 V at ff_hot, ff_cold, tt, ss_hot and ss_cold,
       recorded in the datasheet
   * - Z4
     - The loop's level sat above the efficiency optimum.
     - medium
     - Level 4.5 % lower: full power at ss_hot 17.53 to 17.75 dBm, PAE at tt 35.7 to
       36.0 %, DC power at tt 214.0 to 210.5 mW; ss_cold 18.09 to 17.90 dBm. A sweep of
       det_ref at 1.9, 1.95 and 2.0 V on a trial design gave the same trend.
     - power bench at every corner
   * - Z5
     - After a 100 mV step of det_ref the top overshot 34.4 % at fs cold high supply.
     - medium
     - The compensation zero is 13 kohm (was 20) and the peak and replica holds 0.1 pF
       (were 0.2). Trial runs gave 19.8 % at fs cold high supply and 23.7 ns settling at
       ss_hot; 10 kohm with a 0.65 pF integrator gave 12 % but settled in 25.4 ns at
       ss_hot, over the 25 ns row.
     - loopstep bench at every corner (12.9 % at ff_cold, 23.7 ns at ss_hot in CI) and in
       make crossings (19.8 % at fs cold high supply; settling 25.4 ns at fs_hot_low
       misses its 25 ns row there)

Fifth round
-----------

After the loop's start and its carrier detector, the benches were run with carrier gaps, the
carrier's level at both ends of an input range, and below the detector's threshold. Q1 to Q6
come from those runs, Q7 to Q11 from a reading of the plan's fixes. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - Gaps of 2 to 12 ns at ff_cold took rf_drive's top to 2.08 V, because run stays high
       through a gap shorter than its decay while the pair winds trim down.
     - high
     - A missing-pulse detector on rf_in (seen) opens the pair's tail within about a
       nanosecond of the carrier's loss, and M38/M39 short the zero meanwhile, so trim holds
       C6's value. run's 8 ns path keeps the preset for long gaps. It does not act at
       ss_cold, where the loop winds up to 1.84 V after a 12 ns gap (open).
     - gap bench, own rows gap_drive_peak (1.98 V) and gap_drive_budget (1.88 V) at ff_cold
       and ff_hot
   * - Q2
     - At +3 dBm the throttle ran out: 1.869 V steady and 1.965 V at the start at ff_hot.
     - high
     - M10 is 50 um (was 40) and M30 40 um (was 14), with the zero at 10 kohm and the
       integrator at 0.55 pF to keep the phase margin.
     - strong bench, own rows strong_drive_peak, strong_top, strong_settled and the stress at
       ff_cold and ff_hot
   * - Q3
     - At -3 dBm full power fell slowly at ss_hot as the loop removed the shift.
     - medium
     - None needed: the NOR still switches (low peak 0.02 V at ss_hot) and full power
       settles at 17.56 dBm. The bench reads it once settled.
     - weak bench, own rows weak_pout (17 dBm) and weak_settled at ss_hot and ss_cold
   * - Q4
     - run's detector was a cliff near -7.8 dBm at tt with no hysteresis.
     - medium
     - A matched comparator with a resistor step for its threshold. The driver's own input
       gives 2 to 4 dB of hysteresis, because it draws less of the source's power while it
       waits throttled.
     - threshold bench, own rows detector_turn_on, detector_hysteresis and freeze_under_run
       at ff_hot, detector_idle at every corner
   * - Q5
     - The vdd sidebands read -29.7 dBc at sf cold low supply in every settled window.
     - high
     - Not fixed. Runs with one of the driver's vdd paths on a quiet copy of the supply at
       that crossing gave -28.97 dBc (gate bias feed), -31.77 dBc (rf_drive's divider) and
       -34.02 dBc (the tank coil's return), so the drain's return to vdd carries most of it.
     - listed in signoff/pending
   * - Q6
     - make power reported nor_drive_low, a row of ss_cold, as missed at tt.
     - low
     - make power lists the rows missed at tt apart from the rows of other corners.
     - tests/test_missed_rows.py
   * - Q7
     - Rows at the range's ends would be read before the loop settles.
     - medium
     - The strong and weak benches print full power in the last window and 20 ns before it,
       and own rows hold the difference at 0.01 dB.
     - strong_settled, weak_settled
   * - Q8
     - The self-test margin was feared to fall under 40 mV at -3 dBm.
     - none
     - None. Not rerun at -3 dBm after these changes.
     - open
   * - Q9
     - The phase budget did not deliver the sideband aim.
     - medium
     - As Q5.
     - as Q5
   * - Q10
     - A bound on C6, a stop or a slew bound on trim, or a carrier-lost signal from the peak
       follower would not cure Q1.
     - high
     - The loss is taken from rf_in itself, as Q1.
     - as Q1
   * - Q11
     - The range's rows and the fifth branch would take CI past 180 CPU minutes.
     - medium
     - The self-test and control benches take a 20 and an 8 ps step (about 21 CPU minutes
       less), and the range's rows sit at the corners that bind. The README keeps a CPU
       table per bench.
     - .ci/run, recorded in the README
   * - Q12
     - A gap left the switches on at hot corners; the cascode reached 5.87 V.
     - medium
     - rf_drive rests on a NOR replica above the chain's trip point; no shift; thin throttle.
     - gap, nortrip benches; rows gap_vds_cascode, gap_drain_peak, rest_over_trip
   * - Q13
     - The documents gave full power 41 ns after power-up, and det_ref as a gate.
     - low
     - Full power comes some 20 us after the bias rail; det_ref draws up to 143 uA.
     - datasheet ports, power-up order
