belpac datasheet
================

belpac is an S-band class-E power amplifier macro on SKY130 for the downlink of a
low-orbit data-collection transponder. It takes a constant-envelope carrier at 2267.52 MHz
from 50 ohm, -3 to +3 dBm available (0 dBm nominal), and delivers at least 17 dBm into 50
ohm at every corner. A 4-bit code turns four binary-weighted branches (1, 2, 4 and 8
identical units) on or off, and a test detector with a clocked comparator, run by the
test-mode sequencer, lets a production tester check each branch alone.

Each unit is a cascode class-E switch: a g5v0d10v5 common-gate device stacked on an
nfet_01v8 common-source switch, whose gate is driven by a NOR gate and two tapered
inverters. The thin device switches fast at 1.8 V and sets the unit's current, and the
thick device takes the drain swing of about three times the drain supply. The NOR runs
from vdd and the two inverters from the drain supply (the vdrain pin), so that vdd ripple
moves the switch's edges less. A peak loop in the driver holds the top of its
output (rf_drive) near 1.8 V against det_ref, so the NOR's thin RF input stays inside its
rating. The coils and the class-E load network are off the core, as lumped elements with
a Q of 15.

The loop holds the top at 0.742 of det_ref plus the follower's drop, 1.73 to 1.76 V over the
corners, by throttling the driver. rf_drive's DC level comes from a half-size replica of the
NOR whose input and output are joined, built a little weaker on its n side, so rf_drive
rests 13 mV (ss_cold) to 67 mV (ff_hot) above the trip point of an enabled unit's gate
chain and follows it over process, temperature and vdd (`make nor_trip`). Without a
carrier, and in a gap of the carrier, no enabled switch conducts, whatever det_ref does.
Without det_ref (0 V, or not yet risen) the loop throttles the
driver fully, and with a carrier the amplifier gives no output (power deck at tt with
det_ref at 0 V). Without a carrier, and until a power-on delay of about 5 ns after vdd
is up has run, the loop waits throttled: its error pair is off and its integrator is held at
vdd, where the throttle is fully on. Once the detector sees a carrier (about 3 ns at
ss_cold), the loop eases the throttle until the top reaches its level, so no carrier start
meets a wound-up loop. Through a short gap in the carrier a second, faster detector holds
the loop where it was (Carrier level and gaps, below). The start costs time at the slow
corners: at ss_cold with det_ref 5 % low the output reached full power about 30 ns after the
carrier started (a trace of the power deck). The power bench's window opens at 26 ns and
reads full power at every corner with det_ref at 2.0 V.

.. code-block:: text

    det_ref ───────────────┐
    rf_in ─[input match]─ DRIVER ─┬─ ENABLE x15 ─ SWITCH x15 ─┬─ drain ─[load network]─ 50 ohm
      (lumped, Q 15) (tuned CS,    │  (NOR on vdd,   (cascode)  │          (lumped, Q 15)
                      peak loop)   │  taper on vdrain) ▲ vcas   ├─ DETECTOR ─ COMPARATOR ─ cmp_out
    code[3:0] ─ SEQUENCER ─ en[3:0]┘              BIAS STACK     │   (SF peak)  (StrongARM)
    (pins)      (logic)  ─ det_rst, cmp_clk ───────────────────────┘

Every figure below names its source: the real-number model, the schematic (every block
as transistors, the switch array from its SPICE netlist) or the extracted core (the
drawn switch array extracted with capacitance only, the other blocks as schematics,
which is what the sign-off run simulates). Unless a figure names another run, it comes
from the whole sign-off run `signoff run signoff/belpac.toml`, which CI makes.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 18 58

   * - Port
     - Direction
     - Range
     - Function
   * - rf_in
     - in
     - -3 to +3 dBm available from 50 ohm
     - Carrier, through the lumped input match to the driver gate
   * - drv_tank
     - inout
     - up to 4.6 V
     - Driver drain, to its lumped 9.1 nH tank coil on vdd
   * - drain
     - inout
     - 0 to 6.5 V
     - Common cascode drain, to the load network
   * - en[3:0]
     - in
     - vdd logic
     - Branch enables, active high (code 15 is full power), from the sequencer
   * - ibias
     - in
     - 20 uA
     - Bias stack current, from the bias rail
   * - det_ref
     - in
     - 2.0 V
     - Detector gate bias, and the reference of the driver's peak loop, whose top follows
       det_ref at about 0.95 V/V. Needed in every mode, normal mode too, within 5 % (1.9
       to 2.1 V). It may rise after vdd and the enables: until it does, and whenever it
       is absent, the loop throttles the driver and no switch turns on without a carrier.
       It feeds the loop's level divider, R6 and R7 (48.5 squares of res_high_po to vss,
       16.5 kohm at tt, 14.0 to 19.2 kohm over the corners), so it draws 121 uA at tt and
       104 (ss_hot) to 143 uA (ff_cold) at 2.0 V. The self-test threshold rises by as much
       as det_ref falls, and the loop's level falls with it, so drive det_ref from a source
       of 35 ohm or less, which holds it within 5 mV at 143 uA; a resistive divider is too
       weak. The currents are from an operating point of the whole amplifier at each
       corner (the idle bench's deck, run once for this table, not in CI), where the divider
       is det_ref's whole DC load.
   * - vref
     - in
     - 2.08 V
     - Replica gate of the detector. The self-test threshold is vref minus det_ref (80 mV).
       It draws no DC current (the same operating points).
   * - det_rst, cmp_clk
     - in
     - vdd logic
     - Detector reset and comparator clock, from the sequencer
   * - cmp_out
     - out
     - vdd logic
     - Comparator decision, high for a branch that passes, to the sequencer
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - Driver, the enable cells' NOR gates, detector and comparator
   * - vdrain
     - supply
     - 1.71 to 1.89 V
     - The enable cells' two taper inverters, decoupled by 50 pF of MIM in the core. Tie
       it to the drain supply beside the macro.
   * - vbias
     - supply
     - 3.0 to 3.6 V
     - Bias rail
   * - vss
     - ground
     -
     -

The drain supply also feeds the class-E drain through the DC-feed coil of the load
network, outside the core. The sequencer (`rtl/belpac_sequencer.sv`) is placed in the chip's
logic on sky130_fd_sc_hd and has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - Test clock, 5 MHz to 50 MHz
   * - rst_n
     - in
     - Asynchronous reset, active low. Its release must meet recovery to clk.
   * - test_en
     - in
     - Test mode, synchronous to clk
   * - code[3:0]
     - in
     - Power code. In normal mode it passes straight to en.
   * - cmp_out
     - in
     - From the amplifier's comparator
   * - en[3:0], det_rst, cmp_clk
     - out
     - To the amplifier
   * - pass_out
     - out
     - Serial pass vector, branch 0 first
   * - done
     - out
     - High when the pass vector has been shifted out, until test_en falls

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Least
     - Greatest
   * - Drain supply vdrain
     - 1.71 V
     - 1.89 V
   * - Driver and logic supply vdd
     - 1.62 V
     - 1.98 V
   * - Bias rail vbias
     - 3.0 V
     - 3.6 V
   * - Temperature
     - -20 C
     - 85 C
   * - Carrier, available from 50 ohm at 2267.52 MHz
     - -3 dBm
     - +3 dBm

The signed-off corners are tt (27 C, 1.8/1.8/3.3 V for vdd, vdrain and vbias), ss_hot and
ss_cold (85 C and -20 C, 1.62/1.71/3.0 V, resistors and capacitors high), and ff_cold and
ff_hot (-20 C and 85 C, 1.98/1.89/3.6 V, resistors and capacitors low). Fifteen
crossings of these ranges (skewed process at both temperature and supply ends, the
passives against the transistors, and vdd and vdrain at opposite ends) were run once on
the extracted core (`make crossings`, recorded in the README). Three figures miss there:
the vdd sidebands at sf cold low supply (-29.97 dBc) and the loop's settling and following
at fs hot low supply (34.8 ns and -37.4 mV after a 100 mV step of det_ref).

At tt and code 15 the supplies carry 5.4 mA from vdd, 113.4 mA from vdrain (the drain
and the enable cells' tapers) and 20 uA from vbias (extracted core, the model bench's
transient). The drain current falls with the code, since each branch that is off draws
nothing from the drain supply.

Electrical characteristics
--------------------------

The table holds the least, typical and greatest figure over the five corners, on the
extracted core. The self-test margin is the worst of six mismatch samples at each corner.

.. include:: datasheet_characteristics.rst

The limits are: output power 17 dBm or more at every corner, PAE 30 % or more at tt (38 %
stretch), DC power 220 mW or less at tt, control range 12 dB or more and off isolation
35 dB or more at every corner with every code rising, sidebands -30 dBc or less, thin
switch 1.98 V and cascode 5.5 V or less, self-test margin 40 mV or more, and mu 1 or
more. Every one is met. vcas sits between 1.90 V (ff_hot) and 2.28 V (ss_cold), 2.11 V at
tt, rather than near 2.5 V, because it also sets the middle node of an off or starting
unit, which must stay under the thin switch's rating.

Output power and PAE against code
---------------------------------

.. image:: belpac_codes.png

Power rises about 6 dB for each doubling at the low codes, where the few units that are
on act as current sources, and flattens towards code 15, where the array's
on-resistance against the 20 ohm at the drain sets the loss. The model follows the
transistors within 0.29 dB at tt.

After a code change the output settles to within 0.05 dB of its new level in the times
below (control bench, extracted core). The smallest step is from code 14 to code 15 at
every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling to 0.05 dB
     - Smallest step
   * - tt
     - 1.8 ns
     - 0.115 dB
   * - ss_hot
     - 3.5 ns
     - 0.134 dB
   * - ss_cold
     - 3.1 ns (the same over 6 mismatch samples)
     - 0.115 dB (0.111 dB at worst over 6 mismatch samples)
   * - ff_cold
     - 2.6 ns
     - 0.079 dB
   * - ff_hot
     - 4.4 ns
     - 0.140 dB

The control bench holds each code for 22 ns and reads its output over the last whole
carrier periods, and it checks that each code's reading moves by under 0.01 dB against
the eight periods before it (0.004 dB at worst). Allow 5 ns after a code change before
you rely on the new level. The mismatch figures come from
`signoff sim signoff/belpac.toml control --corner ss_cold --samples 6`.

Waveforms at full power
-----------------------

.. image:: belpac_waveforms.png

The drain rises to about three times the drain supply while the switch is open. The
thin switch sees only the cascode's source swing, well inside its 1.98 V rating. The
drain is still above 1 V when the switch closes (the steep fall at the end of each
cycle), so the stage does not switch at zero voltage and each cycle discharges the drain
capacitance through the switch. This is the main loss beside the switch resistance, and
it is why the drain efficiency stays between 43 and 46 %.

Supply ripple
-------------

.. image:: belpac_ripple.png

A 50 mVpp tone at 22.6752 MHz on vdd moves the delay of the enable cells' NOR gates and
of the driver, and turns into phase modulation of the carrier. The worse sideband is
-33.51 dBc at ss_cold on the extracted core (-38.52 dBc at tt), against the -30 dBc limit.
The same tone on vdrain moves the taper inverters and the class-E drain, and gives
-31.67 dBc at ss_cold (whole run of the design as built; the plot is from the design before
the loop's changes). For small ripple the sidebands scale with its amplitude, so to keep
them at -30 dBc, hold ripple near this frequency under about 74 mVpp on vdd and 65 mVpp on
vdrain at the macro. When both carry the same tone, keep the two fractions of these
amounts under one together, because the two sidebands can add in phase.

Harmonics
---------

The load network has no series resonator, so the second harmonic at the load is only
about 17 dB below the carrier (-17.3 dBc at ff_cold, -19.2 dBc at tt) and the third
about 38 dB below (-38.6 dBc at ss_hot). Your board must add a harmonic filter between
the load network and the antenna. To reach -40 dBc at both, for example, the filter must
reject the second harmonic (4535 MHz) by at least 23 dB and the third (6803 MHz) by 1.5 dB
more than it loses at the carrier, and its loss at the carrier comes off the output power
above.

Input match
-----------

.. image:: belpac_input_match.png

The plot shows the small-signal magnitude of S11 at the driver's input, through the lumped input
match (5 pF and 8 nH), with the driver loaded by the enable cells and the switch array,
from the stability bench at tt. At the carrier it is -7.7 dB on the extracted core and on
the schematic, with its least value, -8.0 dB, near 2.0 GHz. The 145 ohm gate termination
that keeps the driver stable up to 3.5 GHz at ss_cold sets this match. Under the 0 dBm
carrier the driver gate swings into its nonlinear range, so the match at drive differs
from this figure.

Device stress
-------------

.. list-table::
   :header-rows: 1

   * - Mode
     - Thin switch peak Vds
     - Cascode peak Vds
     - Drain peak
     - Bench
   * - Code 15 under carrier
     - 1.35 V (ff_cold)
     - 3.53 V (ff_cold)
     -
     - power
   * - Carrier starting, code 15
     - 1.73 V (tt)
     - 3.56 V (ff_cold)
     - 4.91 V (ff_cold)
     - idle
   * - Code changes under carrier (0, 15, 1, 15, 0, 15, 8, 7, 8)
     - 1.73 V (tt)
     - 3.80 V (ff_cold)
     - 5.18 V (ff_cold)
     - codestep
   * - Carrier gated off for 2 to 12 ns and back, code 15
     - 1.69 V (ss_hot)
     - 3.46 V (ff_cold)
     - 4.81 V (ff_cold)
     - gap
   * - Limit
     - 1.98 V (1.88 V with margin)
     - 5.5 V
     - 6.5 V
     -

Each figure is the worst over every unit and every corner, on the extracted core. An
off unit's thin switch carries the most, because its middle node rests at vcas less the
cascode's threshold and the drain couples onto it. Over the fifteen crossings the thin
switch reaches 1.76 V at fs_hot_high (crossings of the design before the loop's level was
lowered). The NOR's thin RF input sees at most 1.775 V against either rail at ff_hot under
the full carrier, inside its 1.98 V rating and the 1.88 V that keeps 100 mV of margin,
because the driver's peak loop holds rf_drive's top. As the carrier starts, rf_drive's top
reaches at most 1.85 V at ff_cold at power-up (startup bench, row startup_drive_peak) and
1.79 V at tt when the carrier starts again after a gap (idle bench, row start_drive_peak),
because the loop starts from its throttled preset. These figures come from the whole run in
the CI run of the design as built.

Drive loop and det_ref
----------------------

det_ref sets the drive loop's level: the top of rf_drive follows it at about 0.9 V/V. The
figures below come from copies of the power deck (full power in its window from 26 to 39 ns)
and of the weak bench at 0 dBm (full power once settled, read over 30 periods at 70 ns), each
with det_ref as a parameter (``signoff sim --at det_ref_v=...``, extracted core, design as
built):

.. list-table::
   :header-rows: 1

   * - det_ref
     - Corner
     - NOR RF input
     - Output power
     - PAE
   * - 2.1 V
     - ff_hot
     - 1.834 V
     - 19.00 dBm
     - 35.1 %
   * - 2.1 V
     - ff_cold
     - 1.812 V
     - 19.92 dBm
     - 37.3 %
   * - 2.1 V
     - tt
     - 1.813 V
     - 18.80 dBm
     - 36.2 %
   * - 1.9 V
     - tt
     - 1.632 V
     - 18.70 dBm (settled)
     - 36.7 %
   * - 1.9 V
     - ss_hot
     - 1.647 V
     - 17.23 dBm (settled)
     - 33.8 %
   * - 1.9 V
     - ss_cold
     - 1.662 V
     - 17.84 dBm (settled)
     - 30.9 % (in the window)

So det_ref 5 % high keeps the NOR's input under its 1.88 V budget, and 5 % low still gives
full power at the slow corners once the loop has settled. With det_ref 5 % low the carrier's
start is slower at ss_cold: the loop releases the throttle from its preset over some 25 ns,
so the power deck's window, which opens at 26 ns, reads 16.46 dBm there. Without det_ref
(0 V) the loop holds the driver fully throttled and the amplifier gives no output (power
deck at tt).

Carrier level and gaps
~~~~~~~~~~~~~~~~~~~~~~

Every row holds with the carrier anywhere from -3 to +3 dBm available from 50 ohm (0 dBm
nominal). At +3 dBm the loop holds rf_drive's top at 1.82 V at ff_hot, where the carrier's
start takes it no higher (strong bench). At -3 dBm full power settles at
17.50 dBm at ss_hot and 18.15 dBm at ss_cold, where the NOR still switches fully (weak bench,
read where two windows 20 ns apart agree within 0.01 dB).

A carrier detector on rf_in starts the loop (run). Below its threshold the loop waits with
the driver throttled, and rf_drive rests above the NOR's trip point, so no switch turns
on and the output is nothing. Its thresholds, in available power, were read with the input ramped slowly up and
down around them (threshold bench, the driver alone with its input match and the enable
cells as load, corrected to zero ramp rate):

.. list-table::
   :header-rows: 1

   * - Corner
     - run turns on
     - run turns off
     - Hysteresis
     - Freeze detector turns on
   * - tt
     - -8.90 dBm
     - -11.95 dBm
     - 3.04 dB
     - -12.69 dBm
   * - ss_hot
     - -10.02 dBm
     - -13.11 dBm
     - 3.09 dB
     - -11.98 dBm
   * - ss_cold
     - -10.30 dBm
     - -14.33 dBm
     - 4.04 dB
     - -14.56 dBm
   * - ff_cold
     - -7.75 dBm
     - -11.03 dBm
     - 3.28 dB
     - -12.55 dBm
   * - ff_hot
     - -7.52 dBm
     - -9.60 dBm
     - 2.09 dB
     - -9.02 dBm

The hysteresis comes from the driver's own input, which draws less of the source's power
while the loop waits throttled. Over 6 mismatch samples at ff_hot the turn-on spread with a
sigma of 0.7 dB, so keep the carrier's low end at -3 dBm or above.

The loop also holds through a short gap in the carrier. A second, faster detector on rf_in
(missing-pulse) opens the loop's error pair within about a nanosecond of the carrier's loss
and holds the integrator's value until the carrier returns, and a gap longer than run's
decay (4 ns at ff, 11 to 12 ns at ss) goes through the throttled start. Gaps of 2 to 12 ns
keep rf_drive's top at 1.86 V at ff_cold and 1.80 V at ff_hot (gap bench). The same deck
gives 1.79 V at ff_cold with +3 dBm of input, 1.81 V at fs cold high supply, 1.91 V at
sf cold high supply, and 1.91 V at ff_hot with det_ref 5 % high (2.1 V), the last two under
the 1.98 V rating but over the 1.88 V budget (`signoff sim` runs of the gap deck with
`--at carrier_dbm=3` and `--at det_ref_v=2.1`, and at the crossings). At ss_cold the faster
detector does not act, and the top reaches 1.79 V after a 12 ns gap, under the 1.98 V
rating.

A gap also leaves every enabled switch off. Without swing, rf_drive rests where the NOR's
replica puts it, above the gate chain's trip point (row rest_over_trip), so the current in
the drain's feed coil does not build up while the carrier is away, and the switches start
again from rest when it returns. Through gaps of 2 to 12 ns the cascode sees at most
3.46 V across it (ff_cold) and the drain reaches 4.81 V (gap bench, rows gap_vds_cascode and
gap_drain_peak at ff_cold, ff_hot and ss_hot; 3.17 V at ff_hot and 2.66 V at ss_hot across
the cascode).

The self-test keeps its margin over the input range: at -3 dBm at ss_hot, over 6 mismatch
samples, every branch reads as it should, with 47.3 mV least margin (46.5 mV at 0 dBm),
because the loop holds a lone branch's drive (`signoff sim` of a copy of the self-test deck
with the carrier at -3 dBm).

Power-up order: vdd, vdrain and the bias first, then det_ref, the enables and the carrier
in any order. Full power needs vcas, which the 20 uA on ibias charges into the 204 pF vcas
MIM: 204 pF times vcas's 1.92 to 2.29 V over the corners (start-up bench), over 20 uA, is
20 to 23 us, so the output reaches full power only some 20 us after vbias and ibias are
applied. The start-up bench raises vdd, vdrain, the references, the enables and the carrier
together in 5 ns with the bias rail and its current already on and vcas settled, and reads
the output 41 ns later; a bias rail that rises with the rest, and slower ramps, were not
run. The loop's power-on delay (39 kohm and 0.2 pF) holds it throttled while vdd rises.
With det_ref at 0 V or rising after the enables the drain draws at most
0.16 mA with no carrier (idle_noref and idle_lateref benches, own rows at 1 mA), because
rf_drive rests above the NOR's trip point without a carrier.

Self-test
---------

With test_en low, en equals code and det_rst is low, so the amplifier runs at the
code that you set. With test_en high, the sequencer enables each branch alone, from
branch 0 to branch 3, lets the detector measure the drain's carrier amplitude and clocks
the comparator, which compares it with the threshold (vref minus det_ref). A branch that
is on in the code must read 1 and a branch held off by its code bit must read 0, so the
pass vector equals the code when every branch works.

Clock 1 is the clock period that begins with the first rising edge of clk at which
test_en is high. Branch k is tested in clocks 4k + 1 to 4k + 4:

.. list-table::
   :header-rows: 1

   * - Clock
     - en
     - det_rst
     - cmp_clk
   * - 4k + 1
     - 0
     - high
     - low
   * - 4k + 2
     - bit k of the code, branch k alone
     - high
     - low
   * - 4k + 3 (the wait count)
     - branch k alone
     - low
     - low
   * - 4k + 4
     - branch k alone
     - low
     - high, the decision is stored as it falls

The detector is held in reset at every change of en and for one clock after, so the
ring-down of the previous branch cannot charge the hold capacitor.

Reading the pass vector
~~~~~~~~~~~~~~~~~~~~~~~

The sequencer changes pass_out and done just after rising edges of clk. Read each bit on
the falling edge in the middle of its clock:

.. list-table::
   :header-rows: 1

   * - Clock
     - pass_out
     - done
   * - 1 to 16
     - 0
     - low
   * - 17
     - branch 0
     - low
   * - 18
     - branch 1
     - low
   * - 19
     - branch 2
     - low
   * - 20
     - branch 3
     - low
   * - 21 until test_en falls
     - 0
     - high

Note that pass_out returns to 0 on the rising edge where done rises, so a tester that
waits for done before it reads pass_out sees only zeros. Count the clocks from the edge
that samples test_en instead, and use done only to confirm that the test has ended. The
whole test takes 20 clocks, 400 ns at 50 MHz. While done is high, every branch stays off
and the detector stays in reset. At the first rising edge that samples test_en low, the
sequencer returns to normal mode.

Test procedure
~~~~~~~~~~~~~~

A branch can fail in two ways, and each test run finds only one of them. With code 1111
every branch is tested while it should be on, so a dead branch (one that does not
switch) reads 0. With code 0000 every branch is tested while it should be off, so a
branch that is stuck on reads 1. A stuck-on branch is on during every branch's test, so
it sets every bit of the second run, and that run tells you that a branch is stuck on
but not which one.

1. At power-up, hold rst_n low with test_en low while the supplies and clk start. The
   sequencer's flip-flops power up unknown, and the asynchronous reset puts them into
   normal mode at once, with every test output low, before any clock edge. Release rst_n
   so that it meets the recovery time to clk.
2. Apply the supplies, the detector references and the carrier as in normal operation,
   and run clk.
3. Set code to 1111 while test_en is low. Raise test_en on a falling edge of clk, read
   pass_out on the falling edges in clocks 17 to 20, and lower test_en on a falling edge.
   Hold code steady for the whole run.
4. Keep test_en low for at least one rising edge of clk, set code to 0000, and repeat
   step 3.
5. The amplifier passes when the first run reads 1 in all four clocks and the second
   reads 0 in all four. A 0 in the first run marks that clock's branch as dead.

The sequencer bench (`signoff sim signoff/belpac.toml seqbench`) runs this procedure in
Icarus around the real-number model, reading pass_out at these clocks and edges, once on
a working amplifier and once with each branch dead and each branch stuck on. It passes
the working amplifier and rejects all eight faulty ones. Its reset test starts from an
unknown rst_n, asserts reset before the first clock edge and finds no unknown output.

Least test clock
~~~~~~~~~~~~~~~~

The test clock has a least frequency as well as a greatest. After reset is released,
the hold capacitors of the detector and its replica creep as their followers charge them
in subthreshold, and a slow clock gives a held-off branch that much longer to rise
towards the threshold. Both hold capacitors creep alike, so the comparator input moves
far less than either of them. At 5 MHz the held-off branch after branch 3 still stays
73.5 mV below the threshold at ss_hot and 77.8 mV at ff_hot, against 74.0 mV and 78.2 mV
at 50 MHz (nominal devices, `make minimum_clock`). 5 MHz is the slowest clock that has
been simulated, so it is the least test clock that this datasheet states. The slope of
the creep late in the wait puts the real limit at a clock period of some microseconds,
which has not been simulated.

.. image:: belpac_selftest.png

The plot comes from the sequence bench, which runs the whole amplifier with the
sequencer's RTL in ngspice's d_cosim, code 1011 in test mode at 50 MHz. The lower trace is
the comparator's input, the detector less its replica. At rest it sits about the
threshold below zero, because the replica's gate is the 80 mV threshold above the
detector's. A branch that is on lifts it above zero before cmp_clk rises, and the
held-off branch 2 leaves it below. At every corner the shifted vector reads 1011, with
no wrong bit.

Model
-----

`rtl/belpac_model.sv` is a real-number SystemVerilog model for your chip's simulations.
It gives, for each code, the carrier amplitude at the 50 ohm load and at the drain, and
the current of each supply. The units' on-resistance and saturation current set the
switch, and the drain impedance and the transfer to the load set the amplitude. The
default parameters are those of tt. For another corner, run the model bench there and
set the parameters that it prints:

.. code-block:: text

    signoff sim signoff/belpac.toml model --corner ss_hot

The parameters are the unit's on-resistance and saturation current at the carrier, the
drain node's impedance and resistance and the transfer from drain to load at the carrier,
the drain supply, the driver's current, each unit's gate-drive current on vdd and its
taper current on vdrain, and the bias current. Each is a real parameter of the module,
and the bench prints them under the module's names. The outputs are valid from time zero,
also when en never changes.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Meaning
   * - en[3:0]
     - in, logic
     - Branch enables. A bit that is X or Z counts as off.
   * - out_amplitude_v
     - out, real
     - Carrier peak at the 50 ohm load
   * - drain_amplitude_v
     - out, real
     - Carrier peak at the drain, the detector's input
   * - vdd_current_a, vdrain_current_a, vbias_current_a
     - out, real
     - Current of each supply

The outputs follow en at once. The transistors take up to 4.4 ns to settle after a code
change (see Output power and PAE against code), so add that delay in your own simulation
where it matters. At tt the model's supply currents at code 15 are 6.4 mA from vdd and
106.9 mA from vdrain, against 5.4 mA and 113.4 mA on the extracted core, so its DC power
reads about 5 % low.

The table gives the model against the transistors of the model bench's own transient on
the extracted core, in dBm as model / transistors. The model's code 0 is no power at
all, shown as -200 dBm. The specification compares the two at tt only, where the largest
error is 0.29 dB. At the other corners the model is furthest off at code 1, by up to
1.18 dB at ff_hot, and within 0.44 dB at code 15.

.. include:: datasheet_model.rst

Layout
------

.. image:: belpac_switch_array.png
   :width: 240

The drawn core is the switch array with its enable cells, the 204 pF vcas MIM and the
50 pF vdrain MIM, 335.2 um wide and 527.9 um tall. The table gives the port labels from the
lower left corner of the cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - x (um)
     - y (um)
   * - rf (from the driver)
     - met3
     - 87.8
     - 460.4
   * - en0, en1, en2, en3
     - met3
     - 87.8
     - 462.0, 462.8, 463.6, 464.4
   * - vdd
     - met3
     - 87.8
     - 468.9
   * - vdrain
     - met3
     - 87.8
     - 474.6
   * - vss
     - met5
     - 203.6
     - 483.6
   * - drain
     - met5
     - 203.6
     - 527.7 (the bus along the top edge)
   * - vcas
     - met5
     - 203.6
     - 445.1

The drain bus runs on the top metal along the core's top edge, so you can reach the load
network without crossing other metal. Extraction is capacitance only, and the top netlist
places the drawn bus resistances at the array's ports, at the kit's high sheet values:
0.094 ohm of drain bus and 0.106 ohm of source return. The vcas path from the MIM to the
cascode gates (0.249 ohm) and the gate resistance of each unit (11.1 ohm thin, 9.5 ohm
cascode) stay inside the cell, and their cost is estimated on the schematic at 0.03 dB and
0.08 dB of full power at ss_hot.

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - View
     - Files
     - Command
   * - Leaf schematics
     - `xschem/*.sch`
     - `make netlists`
   * - Switch array and top
     - `spice/belpac_switch_array.spice`, `spice/belpac.spice`, `spice/belpac_passives.spice`
     - `make netlists`
   * - Drawn core
     - `layout/belpac_switch_array.tcl`
     - `make layout` (GDS in `build/layout/`)
   * - Extracted netlist
     - `layout/merge_parallel.py`
     - `make extracted`
   * - Model
     - `rtl/belpac_model.sv`, model bench in `benches/model/`
     - `signoff sim signoff/belpac.toml model --corner tt`, `make model_corners`
   * - Sequencer
     - `rtl/belpac_sequencer.sv`, `flow/`
     - `make flow`, `signoff sim signoff/belpac.toml seqbench`
   * - Benches
     - `benches/*.sp`, `benches/measure/`
     - `make test`, `signoff sim signoff/belpac.toml BENCH --corner CORNER`
   * - Datasheet plots and table
     - `doc/datasheet_figures.py`
     - `make datasheet`, after a whole sign-off run

Open budgets
------------

Every row of the specification is met at the five signed-off corners. At one crossing,
sf cold low supply, the sidebands from vdd ripple read -29.7 dBc against -30 dBc, and the
drive loop's freeze through a short gap does not act at ss_cold. Two budgets of the drawn
core are not met either. Each stays open in `signoff/pending`.

.. list-table::
   :header-rows: 1

   * - Budget
     - Drawn
     - Cost
   * - vcas path, MIM to the cascode gates, 0.05 ohm
     - 0.249 ohm
     - 0.03 dB of full power at ss_hot and ff_cold, estimated on the schematic
       (`make vcas_cost`)
   * - Source return, 0.1 ohm
     - 0.106 ohm
     - Already in every figure above, since the top netlist places it at the array's port

One stretch row, which is printed and gates nothing, is not met either: PAE of 38 % at tt
(36.0 %).
