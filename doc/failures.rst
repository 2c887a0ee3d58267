Design failures
===============

Each failure met while designing is kept here with its cause and fix.

NOR too weak for the taper
--------------------------

With a 1 um and 4 um NOR driving a first inverter of 5 um and 10 um, the NOR output
swung only from 0.04 to 1.34 V at 2.27 GHz, the switch duty fell to about 35 % and
full power dropped by 2.5 dB at tt. The NOR was too small for its load at the carrier.
It was widened to 3 um and 12 um, keeping the 4 to 1 ratio that puts the trip point
near vdd/2.

Array too weak at ss_hot
------------------------

With 72 um thin switches (1.08 mm in all) full power was 16.4 dBm at ss_hot with the
planned load network. The array saturates there, as review case R1 predicted. The thin
width was raised to 88 um and the cascode to 324 um, which gave about 0.5 dB, while
the LSB at ff_cold stayed more than 13 dB below full power.

Cascode gate bounce through the wire estimate
---------------------------------------------

With the 204 pF MIM behind an estimated 1 ohm of vcas wire, vcas rippled by 330 mVpp at
full power. The cascode gate current at the carrier is some 100 mA, so any series
resistance between the MIM and the gates shows up directly. The MIM is to be spread
along the array, and the estimate was cut to 0.05 ohm, which gave 68 mVpp. This is
still above the 50 mV budget.

Bias never reached in short benches
-----------------------------------

The benches first forced vcas to 2.5 V with an initial condition. The 204 pF MIM behind
the 7 kohm isolation resistor has a time constant of 1.4 us, so in a 20 ns transient
vcas stayed where it was put and the bias stack was never exercised. The initial
condition was removed, so the operating point now sets vcas from the stack at each
corner.

Thin switch near its limit as the carrier starts
------------------------------------------------

With code 15 and no carrier, the cascode passes the drain supply to the middle node, and
the first drain swing lifted it to 1.979 V at ff_cold against the 1.98 V rating. The bias
stack was widened from 4 um to 6 um, which lowers vcas to 2.34 V at ff_cold and the
start peak to 1.95 V, with no loss of power at ss_hot.

Driver tank left untuned
------------------------

The first 3 nH tank coil left the driver drain barely swinging, so no switch gate
toggled. The drain node carries about 0.55 pF with its coupled load, found by an AC
impedance sweep, and the coil was set to 9.1 nH to resonate it at the carrier.

Driver coupled too hard into the NOR inputs
-------------------------------------------

Coupling about 0.9 of the clipped drain swing put the NOR inputs at -0.55 to 3.5 V. A
capacitive divider (0.8 pF to the inputs, 0.4 pF to ground) now passes about 0.55 of the
drain swing.

Soft drive missed the NOR at ss_cold
------------------------------------

A heavily loaded, nearly square drive had a shoulder and never fell below about 0.3 V,
so the NOR never switched and the ss_cold switch gates stayed low. The driver is now a
tuned stage driven into saturation, whose drain rests near 0 V for half a period.

Driver unstable
---------------

With a 500 ohm gate termination and an undamped tank, mu fell to 0.17 at 2.24 GHz. A
180 ohm gate termination and 1.5 kohm across the tank bring mu to 1.02 or more from
0.1 to 10 GHz.

Gate bias from a divider weak at ss_cold
----------------------------------------

A divider of vdd on the driver gate gave 44.9 % switch duty at ss_cold. A diode-connected
replica of the driver, fed from vdd through a poly resistor, makes the driver current
follow the threshold and gives 46.5 %.

Complex S-parameters lost in the file
-------------------------------------

wrdata writes a complex vector as two columns with the same name, so the reader kept
only the imaginary part. The stability bench now writes named real and imaginary
vectors.

Follower loaded into moderate inversion
---------------------------------------

With a 10 uA resistor load the detector follower sat in moderate inversion, and the hold
rose only 85 mV for 310 mV at the gate. The load was removed, so both holds creep alike
after reset, and the follower runs at W/L 40 in weak inversion.

Carrier on the hold node
------------------------

The follower's overlap capacitance put 26 to 56 mVpp of carrier on the hold, which the
StrongARM samples at once. An RC filter of about 3 ns follows each hold.

Comparator with memory
----------------------

A NAND SR latch straight on the StrongARM outputs gave 12 mV of offset that depended on
the last decision. Inverter buffers now isolate the latch nodes, followed by a NOR SR
latch.

Offsets above budget
--------------------

The comparator pair at W 4 and L 0.5 gave 5.2 mV sigma, and the follower pair at W 4
and L 1 gave 4.1 mV. The comparator pair went to 8 um by 1 um with L 0.3 latch devices
(2.7 mV), and the followers to W 20 and L 0.5 (2.9 mV). Together they come to 11.9 mV
at 3 sigma, within the 15 mV budget.

Reset switch fighting the follower
----------------------------------

A W 1, L 0.15 reset switch fought the wide follower at 0.77 mA and left the hold at
0.5 V. The switch is now W 0.42 and L 1, which limits the current to 100 uA at tt.

Slow gate recovery after a drain step
-------------------------------------

A 15 ns gate time constant let a DC step on the drain pull the follower gate 300 mV low
for tens of nanoseconds. The bias resistor was cut to about 6 kohm (5 ns).

Supply ripple sidebands at ss_cold
----------------------------------

With 50 mVpp on vdd, the sidebands reach -28.75 dBc at ss_cold against -30 dBc. The
delay of the NOR and its two inverters moves by about 0.16 ps/mV there, which phase
modulates the switching instant. Widening the NOR, moving the RF bias and low-Vt
nfets gained at most 0.6 dB. No fix is in the design yet, and the row stays open in
`signoff/pending` with the attempts.

NOR input driven beyond its oxide rating
----------------------------------------

The driver swings the NOR's thin RF input to 2.53 V at ff_cold (2.28 V at tt). The NOR
needs its input near 0 V at ss_cold with a bias above its trip point, and the tuned
driver's swing grows with vdd and process. Thick-oxide inputs stopped the switching at
ss_cold, and a smaller coupling ratio that meets 1.98 V at ff_cold costs full power at
the slow corners. The own row stays open in `signoff/pending` with the attempts.

Off units' middle node near the thin-switch rating
--------------------------------------------------

With vcas at 2.36 V, an off unit's cascode passes the drain supply to its middle node,
which sat at 1.84 V at ff_cold, and the first gate edge after a code change kicked it
through the thin switch's gate-drain overlap to 1.93 V. That left 50 mV under the 1.98 V
rating where 100 mV is budgeted. The bias diodes were widened from 6 um to 18 um, which
lowers vcas to 2.11 V at tt and the worst middle node to 1.78 V at ff_cold, at a cost of
0.06 dB at ss_hot. The code-step bench holds it with its own 1.88 V row.

Full power at ss_hot short of its budget
----------------------------------------

The budget keeps 0.7 dB for the drawn core, so full power at ss_hot should reach
17.7 dBm on the schematic with the layout's gate resistances. Sweeps of the load network,
the last inverter's pull-up (the switch's on-time), the RF bias point, the switch and
cascode widths, vcas and a low-Vt switch all landed on one line: about 0.035 dB more at
ss_hot for each extra milliwatt of DC power at tt, with PAE at tt stuck near 36.5 %. The
feed coil alone burns 15 mW at tt in its series resistance, and each unit's middle node
is charged and discharged every cycle. The chosen point (a 42 um pull-up, 2.1 nH match)
gives 17.72 dBm at ss_hot on the schematic, 17.64 dBm with the drawn gate resistance
and 213.7 mW at tt. The budget stays open in `signoff/pending`.

Idle drain current read as negative
-----------------------------------

With the wire-load estimates gone, the mean drain current without carrier read
-2.7 nA at ff_cold, because the drain node was still settling by a few femtocoulombs. A
negative figure would pass a lone maximum only by its sign. The idle bench now reports
the magnitude of the mean current.

Middle nodes lost in the extracted array
----------------------------------------

The benches probed each unit's middle node inside its switch cell, which the flat
extracted netlist of the nested array does not keep, so ngspice stopped with no such
vector. Each middle node is now a port of the switch cell and the unit, named midN at
the array level, and labelled so in the layout.

Extracted array five times slower
---------------------------------

Magic extracts every finger as its own transistor, so the array grew from 181 to 877
devices and the power bench from 20 s to 100 s at tt, which put the self-test runs out
of CI's reach. The parallel fingers of each device are merged into one instance with m
fingers and their mean junction areas, which gives the same figures (18.646 dBm against
18.646 dBm at tt) in a fifth of the time.

Drain port enclosed by the vcas plate
-------------------------------------

The first drawing put the MIM above the drain bus and the source return below it, both
on the top metal, so the drain could leave the core only through other metal, and the
drain carried 1.6 pF of wiring (0.9 pF to the middle nodes through the cascodes'
interleaved strips). Full power at ss_hot on the extracted array was 17.20 dBm. The MIM
moved below the enable cells, the drain bus now forms the core's top edge, and the
cascode drain strips rise to the bus only at their ends. The drain's wiring fell to
1.0 pF and full power at ss_hot rose to 17.37 dBm.

Self-test margin lost on the extracted array
--------------------------------------------

The drain capacitance of the drawn array loads the LSB branch when it runs alone, and
at ss_hot its comparator input cleared the 100 mV threshold by only 28.5 mV in the worst
mismatch sample, while every branch off stayed 75 mV below it. The threshold was moved to
80 mV (vref 2.08 V), midway between the two cases, which gives 55.9 mV at ss_hot over the
six samples.

Enable glitch from the state decode
-----------------------------------

The first sequencer selected en between code and the test enables by decoding its
state register (IDLE or not). With a binary state encoding, the changes from CLEAR to SET
and from SETTLE to SAMPLE can pass through the IDLE code for a moment and drive en to
the whole code, the second of them as cmp_clk rises with det_rst low. Synthesis recoded
the states one-hot and hid the hazard in the routed netlist. The select is now a
register of its own, and done is registered too.

Detailed routing slow at the die edge
-------------------------------------

With the flow's default 1 um core margin, detailed routing of the sequencer needed 27
passes (142 s) to clear a met3 spacing error between a pin and the VDD ring. A 3 um
margin clears it in 4 passes (17 s).

Model off at the slow corners
-----------------------------

The model agrees with the transistors within 0.10 dB at tt, but reads 0.74 dB high at
code 11 at ss_cold, 0.57 dB at ss_hot and 0.44 dB low at ff_cold. Its two constants (the
ideal-switch amplitude per volt and the switching efficiency) were set at tt. Refitting
them over all five corners brought the worst corner only to about 0.58 dB, so they were
kept. The specification compares the model at tt only, and the datasheet tables every
corner.

Unit under a sine drawing too little gate current
-------------------------------------------------

The model bench characterises one unit with a sine at its enable cell's RF input. That
unit draws 1.12 mA of gate drive at tt, against 1.35 mA for each unit of the array under
the driver's own waveform, so the model's vdd current came out low. The gate-drive
current is now taken from the driver's runs at code 0 and code 15 with its real load.

Reset unseen in the sequence bench
----------------------------------

The tester inside the d_cosim wrapper first set rst_n low by its initial value. The
sequencer's asynchronous reset waits for a falling edge, which an initial value at time
zero does not give, so en stayed unknown until the first clock. The wrapper now drives
rst_n low with a zero delay, after every process has started, and releases it at 5 ns.

Drawn chain slower with the NOR below the taper's supply
--------------------------------------------------------

With the two taper inverters moved onto vdrain, full power at ss_hot on the extracted core
fell from 17.37 to 17.20 dBm. At ss_hot the NOR's output swings only to vdd (1.62 V) into an
inverter on 1.71 V, so the taper's trip point sits higher in the NOR's swing and the gate's
duty shrinks. A 6 um pull-down in the first taper stage restored 17.48 dBm but took DC power
at tt to 218 mW, and to 225 mW with the driver's peak loop. The final design keeps 5 um, and
the peak loop's lower NOR bias gives back the power (17.52 dBm at ss_hot, 214 mW at tt).

MIM columns joined through the bottom plate
-------------------------------------------

The first vdrain MIM joined its two columns' top plates with one fourth-metal rectangle, and
LVS found vdrain shorted to vss. The kit's generator draws a bottom-plate contact strip on
fourth metal between the columns. The columns are now joined on fifth metal, as the vcas MIM
is.

Wide ground sheet beside the moved RF line
------------------------------------------

Moving the RF line down to make room for its shield put it 0.3 um from the third-metal
ground sheet under the enable cells, which is wider than 3 um and needs 0.4 um (met3.3d).
The line was raised by 0.1 um and the shield narrowed to 0.4 um.

Enable edge kicking the NOR bias
--------------------------------

On the extracted core the control bench read the 14 to 15 step as 0.004 dB at ss_cold. The
en0 line ran beside the RF line with 12.9 fF between them, so every en0 edge kicked rf_drive
by about 12 mV, which its bias divider took some 6 ns to forget. The control bench now holds
each code 22 ns and prints how far each code still moves, and the RF line is shielded by a
grounded line (0.43 fF left).

Swing loop starved, then oscillating
------------------------------------

The driver's first peak loop used a thick follower and a thin pair, which had no headroom at
1.62 V, so it never engaged. Low-Vt devices fixed that, after which the undegenerated throttle
with a small integrator oscillated at about 18 ns. Source degeneration and a 20 kohm zero
cured it. Throttling the driver alone cost ss_cold 2 dB, so the loop first lowers the NOR's
bias and throttles the driver only after that.

Model bench read the tapers' current with the wrong sign
--------------------------------------------------------

When the tapers moved to the drain supply, the model bench took their current from the
supply source itself, whose current is negative while it delivers, so the bench stopped on
"no NOR or taper current". The bench now reads it through a meter in series, as the power
bench does; model_agreement gave 0.28 dB at tt after the change.

Drain band drawn upside down for a short taper
----------------------------------------------

The layout script put the top of the vdrain band at the top of the tallest pull-up. With
the last pull-up drawn narrow (the circuit fault's patch) that top fell below the split,
and the band was drawn across the vdd band, shorting the two pins. The band now keeps at
least 1.5 um above the split; the drawn core itself is unchanged (same shapes on every
layer).

Control bench measured the loop's start
---------------------------------------

The control bench stepped to code 1 at 26 ns, while the swing loop was still starting:
its integrator node settles only after about 60 ns at ss_cold, so code 1 fell 0.011 dB
between its last two windows (control_settled, at most 0.01 dB). Code 0 now holds until
56 ns.

Bias shift turned the switches on without a carrier
---------------------------------------------------

With det_ref at 0 V, or before it arrived, the loop's level lay under rf_drive's idle bias,
so the loop applied its whole 0.13 V bias shift with no carrier. That took the NOR's RF
input to its trip point, and every enabled switch conducted: 336 mA from vdrain at ff_hot
with code 15. The shift now returns through a switch that a carrier detector on rf_in
drives, so it acts only while a carrier is seen; with det_ref at 0 V the idle drain is
22 uA at ff_hot, the taper leakage of the normal idle case.

Soft starts that were too slow at the slow corners
--------------------------------------------------

To stop the loop winding up between carrier bursts, three trials held the driver throttled
without a carrier and let go once the detector saw one. Holding trim at vdd and letting go
with a 20 ns ramp cut the start's peak at ff_cold to 1.78 V; with the shift fixed on while
the carrier lasts, the top at ss_hot stayed under the level at full drive, so a step of
det_ref no longer moved it (loop_follows), and with the shift in the loop the start took
over 30 ns to reach full power at ss_hot and ss_cold, later than the power, control and
loop-step benches allow. A smaller fixed shift lost 3 dB at ss_cold, where the NOR needs
the shift to switch fully. Holding the level at 0 V without a carrier and letting it rise
through an RC gave 1.89 V at power-up but only 17.1 to 17.4 dBm at ss_hot inside the power
bench's window; an RC on the level also filters a step of det_ref, which would hide the
loop's margin from the loop-step bench. Presetting the integrator as well still overshot
to 2.0 V at power-up, where the detector's output is not defined while vdd rises. A fourth
trial, on the design as built, held the level at 0 V through a switch whose gate falls
through an RC once a carrier is seen, so the level itself carries no filter: the peak as the
carrier starts again fell to 1.63 V at ff_cold and 1.72 V at ff_hot (2.43 and 2.27 V as
built), but power-up was unchanged (2.21 V), and at ss_cold the start took so long that the
power bench read 16.74 dBm and the loop-step bench's window before the step had not
settled. None of these four was built; the note "Loop start from a throttled preset" gives
the fix that was.

Loop overshoot at a crossing
----------------------------

With a 20 kohm zero and 0.2 pF peak and replica holds, the loop overshot 34.4 % after a
100 mV step of det_ref at fs cold high supply, and 27 % at ff_cold. Halving the holds
(their 4 ns decay on the 20 kohm bleed) and a smaller zero both lowered it. A 13 kohm zero and
0.1 pF holds gave 19.8 % there in trial runs. On a soft-start trial, halving the tail
current or doubling the integrator made it worse (43 % and 56 %).

Carrier detector that did not see the carrier
---------------------------------------------

The detector's first cut biased its followers at half of vdd, with 2 um followers on
20 kohm bleeds and 0.1 pF holds. The sense follower then rose only 0.13 to 0.18 V above
the reference for 0.45 V of swing, and the comparator pair, whose gates sat near 0.45 V,
had no current left, so the carrier node never rose. Biasing at 0.65 of vdd, 8 um
followers on 40 kohm bleeds with 0.2 pF holds, a 2:1 pair at some 30 uA, gave 0.2 V of
difference and a carrier node that turns within 2 ns at tt.

Loop start from a throttled preset
----------------------------------

The fix for the wind-up holds the loop in a throttled state while no carrier is seen: the
error pair's tail returns through a switch that is off, so the pair cannot wind the
integrator down, and a PMOS holds the integrator's capacitor at vdd, where the throttle
is fully on. Once the detector sees a carrier, the loop eases the throttle from there.
Four steps failed on the way, each in a trial on copies of the benches:

* The preset pulled trim through the 13 kohm zero with a 1 um PMOS. The restart after a
  gap fell to 1.74 V at ff_cold, but at power-up the capacitor lagged the 5 ns rise of vdd
  and the peak stayed at 2.21 V. An 8 and a 16 um PMOS on the capacitor itself did no
  better, because run sat near half of vdd while vdd rose: the comparator's output floated
  up with vdd, and the run inverter read it as a carrier. A power-on delay (39 kohm and
  0.2 pF) now holds run low through a NOR until vdd is up, and the power-up peak fell to
  1.77 V at ff_cold.
* The detector took 7 ns to turn at ss_cold, because its followers, biased at 0.65 of
  vdd, left the comparator's tail 0.04 V and about 4 uA. At 0.78 of vdd it turns in about
  3 ns.
* A preset to a fixed voltage, to shorten the start at the slow corners, gave 2.34, 2.28
  and 2.18 V at ff_cold for 1.3, 1.45 and 1.6 V, since the throttle there needs 1.75 V;
  1.3 V still left the vdd sidebands at -31.2 dBc at ss_hot in the ripple bench's window
  from 12 ns. A throttle beside M10, held on without a carrier and let go through an
  8 ns RC while the integrator stayed wound down, gave 2.13 V at ff_cold and 17.47 dBm at
  ss_hot. A faster integrator (0.24 or 0.29 pF with a larger zero) overshot 30.8 and
  35.6 % after the loop-step at fs cold high supply.

* With the preset alone, make crossings gave 1.90 V at sf hot high supply as the carrier
  started again: in the 3 ns before the detector turns, the bias shift is still off and the
  full throttle of M10 did not hold the top there. A second throttle, M30, on only while run
  is low, gives 1.85 V there at 14 um. At 40 um it gave 1.80 V, but 1.82 V at ff_cold,
  where its release kicks the loop.

The cost is time at the slow corners, where the loop eases from a full throttle that they
do not need: rf_drive's top settles within 10 mV in the power bench by 29 ns at ss_hot and
fs_hot_low (12.8 ns at tt, 10.6 ns at ff_cold). The design as it was had needed 32 ns at
ss_cold and up to 25.6 ns elsewhere, from the other side, with an overshoot.

Ripple bench read during the loop's start
-----------------------------------------

The ripple benches read one ripple period from 12 ns, but the loop had not settled there:
in the power bench, rf_drive's top came within 10 mV of its end only at 32 ns at ss_cold
and 25.6 ns at ss_cold_high on the design before the preset. With the preset the window
from 12 ns read -23.2 dBc for vdd at ss_cold; from 30 ns it reads -32.7 dBc, and the two
vdrain crossings that had missed the -30 dBc budget (-28.81 dBc at ss_cold_high and
-27.49 dBc at ss_cold_split_reverse) read -35.7 and -33.0 dBc in trial runs. The start was
being counted as ripple. The window now starts at 30 ns, and the idle benches read the
carrier's start to 40 ns, which covers its 22 ns at ss_cold. The later window also shows a
miss that the early one hid: the vdd sidebands at sf_cold_low read -29.71 dBc against
-30 dBc (make crossings), and the design before the preset reads -29.28 dBc there in the
same window (-35.13 dBc from 12 ns). It stays open.

Loop step read during the loop's start
--------------------------------------

The loop-step bench stepped det_ref at 35 ns and took the level before it from 25 to 35 ns.
With the preset, the top still creeps up by some 10 mV there at fs_hot_low and sf_hot_high,
and make crossings read the top's step as -34.1 and -31.1 mV against the -40 mV row. The
step is now at 60 ns: fs_hot_low reads -46.7 mV. sf_hot_high still reads -34.4 mV, and so
does the design before the preset with the step at 60 ns (-34.8 mV): there the throttle
runs out (trim at 1.90 V with vdd at 1.98 V), and its -40.16 mV had come from a step during
its start. That crossing stays open.

Model agreement that rested on the driver's start
-------------------------------------------------

The model bench read rf_drive's bias and swing 3 ns into its driver run, before the loop had
taken hold. With the throttled preset that moment is the waiting state, and the model
missed the transistors by 11.9 dB at tt (CI of the preset). Read at 26 ns, once the loop
has eased, as the power bench does, the drive is 0.88 V with 0.82 V of swing, and the
model was still 0.96 dB high at code 1, where the unit's current limit sets the output: its
fundamental was taken as pi/4 of ISAT, as for a half-sine pulse, while the unit run's own
current gives 0.663 (a flat-topped pulse gives 0.637). Driving the unit with branch 0 alone,
or with the recorded rf_drive in place of a sine, moved ISAT by under 2 % and did not help.
With the fundamental taken from the unit run the model is within 0.42 dB at tt. Its earlier
0.12 dB came from a drive read during the start of the design before the preset.

Stability bench at the waiting state
------------------------------------

The stability bench holds the loop's trim at its value under the carrier and then takes
S-parameters at the operating point, which has no carrier. With the preset, run is low
there, so the pair, the bias shift and M30 were in their waiting state, and the planted
fault (the gate termination at 1.45 kohm) no longer took mu under 1 at any corner (CI of
the waiting throttle). The bench now holds run at its carrier value too: the fault gives
mu 0.974 at ss_hot, and the clean driver 1.020 there (1.019 before the preset, when the
bias shift was off at the operating point).

Carrier detector threshold moving with temperature
--------------------------------------------------

run's comparator took its threshold from a 2:1 width ratio, an offset that grows with
temperature, while the sense follower rectifies less when hot. Under a slow ramp of the
input level (threshold bench, corrected to zero ramp rate) run turned on at -5.2 dBm
available at ff_hot and -7.3 dBm at tt, against -7 dBm at most. The comparator is now a
matched pair, and the threshold is a 1 kohm step in the bias divider that lifts the
reference follower's gate by 3/130 of vdd. A 0.2 pF MIM on dbias keeps the carrier that
R16 returns out of the reference follower, which had rectified it and raised cref along
with cin. The turn-on now lies between -7.2 dBm (ff_hot) and -9.8 dBm (ss_cold).

run held high by the loop's windup
----------------------------------

With the sense bias at 20 kohm, run stayed high for more than 15 ns after a 0 dBm carrier
stopped. While the loop winds up without a carrier, rf_in's bias rises by some 20 mV/ns,
and through C7 that current lifted dsense by about 90 mV, which the comparator read as a
carrier. R16 is now 5 kohm, which still leaves the coupling's corner near 250 MHz.

Hysteresis feedback on a low-gain comparator
--------------------------------------------

A small PMOS from vdd into the carrier node, switched on by hold, was tried for a snap
action. The mirror comparator has a gain of only about 25 there, so even 2 to 8 uA of
feedback gave 40 to 60 mV of hysteresis at the sense hold, and run's turn-off fell to
-15 dBm at tt, under seen's turn-on. It was removed. run still has 2.0 to 4.0 dB of
hysteresis in available power, because the driver's input draws less of the source's
power while the loop waits throttled: at the same level rf_in swings 2 to 2.8 dB more
once run has released the throttle.

Missing-pulse detector above run's turn-off
-------------------------------------------

With M32 at five fingers, seen turned on at -8.1 dBm at tt and -4.8 dBm at ff_hot, above
run's turn-off at every corner, so a loop that had started could stay frozen under a
steady carrier. M32 is now two fingers, which puts seen's turn-on at -12.0 dBm at tt. One
finger gave -18.8 dBm at ss_cold, but left miss at 0.73 V without a carrier, too close
to M37's trip point. Two fingers still leave seen's turn-on 1.1 dB above run's turn-off at
ff_hot and 1.4 dB above it at ss_hot. Closing that needs either less hysteresis than the
driver's input already gives or a seen path that is more sensitive when hot, and neither is
reached through M32 alone.

seen held high at ss_cold after the carrier stops
-------------------------------------------------

At ss_cold, after a 0 dBm carrier stops, seen stays high for 23 ns (14.5 ns with M32 at
five fingers), past run's fall at 11.7 ns, so the loop is not frozen through a short gap
there. The loop winds up while seen is high, and the rise of rf_in's bias reaches M33's
gate through C11, which keeps miss low. Two fingers also slow the freeze elsewhere: seen
falls 2.2 ns after the carrier at tt (1.2 ns with five) and 3.3 ns at ss_hot. This is not
fixed, because the cure lies in the missing-pulse detector's own devices.

Run times that counted the wait for a core
------------------------------------------

signoff writes a run's command file (run.log.cmd or command.log.cmd) when the run is queued,
before it has a core, and `signoff sim -j 1` keeps two runs in flight on its one core. Read
from the command file, the power bench of such a run at tt read 232 s, though ngspice ran
for 50 s: its post script then waited for the control bench. `doc/bench_times.py` reads times from the
command file, so take its table from a run in which no run waited: `signoff sim` with `-j 2`
or more starts each run as it queues it. In a whole `signoff run` the other checks share
the cores, so a run there can wait too. The run's log is created when ngspice starts, and
`stat -c %W` on it gives that moment where the file system keeps birth times. Note also that
the model bench runs its 16-code transient beside its characterisation runs, so it uses two
cores for part of its time and its table entry reads low.

Loop winding up in a short carrier gap
--------------------------------------

run's hold decays in some 8 ns, so in a shorter gap run stays high while rf_drive carries no
swing, the error pair pulls trim down through the 13 kohm zero within about a nanosecond,
and the returning carrier overshoots. The gap bench at ff_cold read 1.966, 2.053, 2.082,
2.006, 1.880 and 1.769 V for gaps of 2 to 12 ns. A missing-pulse detector on rf_in (M33
empties miss at every carrier peak, M34 refills it) now opens the pair's tail through M31
within about a nanosecond of the carrier's loss. Its first cut refilled miss at 0.35 V/ns,
mostly into M36's 2 um gate, and froze the loop only after 2.5 to 3 ns. A 19 kohm recharge
reference, a 0.5/1 pull-up and 0.2 pF on kbias gave about 1 V/ns and 1.974 V at worst.

Freeze released through the zero
--------------------------------

Once the tail opened, trim still had to return to C6 through R11, with a time constant
near 1.3 ns, so it was still low when the carrier came back (1.852 V after the 2 ns gap at
ff_cold). A 50 fF MIM on seen, to hold the freeze longer after the carrier returned, slowed
the freeze itself, because M37 turns on gradually as miss ramps, and gave 1.864 V. It was
removed. M38 and M39 now short R11 while the carrier is lost, so trim snaps back to C6:
1.822 V at ff_cold and 1.815 V at ff_hot.

Throttle that ran out at +3 dBm
-------------------------------

With +3 dBm of input the throttle ran out: the top settled at 1.869 V at ff_hot and reached
1.965 V as the carrier started, in the 2 ns before run rose, where the shift is still off.
M10 at 80 um with M30 at 40 um gave 1.79 and 1.87 V, but overshot 40 % after the loop step
at ff_cold, because the larger gate on trim adds a pole behind the zero. A longer R13
removed the overshoot but left the step at -33.8 mV (the throttle ran out again), and a
slow release of M30 changed nothing. M10 at 50 um, the zero at 10 kohm and the integrator at
0.55 pF give 20.7 % at ff_cold, 24.7 ns settling at ss_hot and 1.82 V at +3 dBm at ff_cold.

Weak drive read before the loop had settled
-------------------------------------------

At -3 dBm at ss_hot the loop lifts rf_drive's top from 1.70 to 1.72 V over some 60 ns, with
a time constant near 12 ns, and full power falls from 17.70 to 17.56 dBm. The weak bench
first stopped at 90 ns, where its two windows 20 ns apart still differed by 0.015 dB. It
now runs to 110 ns.

Missing-pulse detector that does not see the loss at ss_cold
------------------------------------------------------------

R22 at 5 kohm (was 19 kohm), and trials at 2 kohm and with M32 at three fingers, did not
let seen fall within 12 ns of the carrier's loss at ss_cold. There, miss climbs at only
0.05 V/ns once the carrier stops, so the recharge current barely exceeds M33's idle current,
and three fingers put seen's turn-on above run's at ff_hot. At ss_cold the loop therefore
winds up through a gap as before the freeze, to 1.84 V after a 12 ns gap (gap bench, trial
run). It stays open.

Switches left on through a carrier gap
--------------------------------------

The gap bench first read only rf_drive's top. Read over every unit, it gave 5.87 V across
the cascode and 7.24 V at the drain at ff_hot after gaps of 2 to 6 ns, and 6.52 V at the
drain at ss_hot after every gap. The loop's 0.13 V bias shift rested rf_drive at the NOR's
trip point at ss_hot, tt and ff_hot (19 mV under the enable chain's trip point at ff_hot),
so once the carrier stopped the enabled switches stayed on, the feed coil's current built
up to the array's limit of about 0.33 A within a few tenths of a nanosecond, and the
switches opened on it when the carrier returned. Changes tried on trial copies of the
driver's netlist, with the gap deck and the rows that bind:

- Opening the shift's return while seen is low: no change (5.87 V). rf_drive's bias
  returns through its 4 ns time constant, so a short gap ends before the switches open.
- The same with a step of rf_drive from lost through 0.1 or 0.2 pF, or a charged 0.2 pF
  shared onto it: 5.70 to 5.88 V. seen falls 0.5 to 1 ns into the gap, when the coil's
  current has already built up, so the switches open on it inside the gap instead.
- A 0.07 V shift (R12 at 42 kohm), which rests rf_drive 35 to 50 mV over the trip point:
  3.20 V at ff_hot and 2.59 V at ss_hot, but full power at ss_cold fell from 17.82 to
  16.73 dBm, the vdd sidebands there from -32.6 to -26.8 dBc, and the top at +3 dBm at
  ff_hot rose to 1.885 V. The enable chain's trip point rises about 0.6 mV/K, and the
  cold corners need the whole shift, so no fixed shift serves every corner.
- rf_drive biased from a self-biased quarter-size replica of the NOR through R5, with R4
  left as a pull-up for an offset: the replica's node is too soft for R4's current, so
  rf_drive rested 100 to 190 mV over the trip point, with 15.7 dBm at ss_hot and no
  output at ss_cold.

The fix biases rf_drive through R5 alone from a half-size replica of the NOR, with its
gate and drain joined and its nfet 0.25 um long, so rf_drive rests 13 mV (ss_cold) to
67 mV (ff_hot) over the enable chain's trip point at every corner, with no DC current on
the replica's node. The shift, its switch and its return (M9, R12, M21) and the divider's
upper resistor R4 are gone, and the loop throttles the driver alone. That brought four
more changes:

- The 50 um thick throttle ran out at +3 dBm at ff_hot (1.913 V top). 70 um held 1.864 V
  but overshot 30.6 % after the loop step at ss_cold_split_reverse, 90 um or a 0.25 kohm
  R13 overshot 31 to 52 % at ff_cold, and a larger integrator did not cure that. M10 is now
  a thin nfet, 16 um at 0.15 um, with the range of the 70 um thick device and a sixth of
  its gate capacitance on trim.
- Where the carrier is too weak for the level (ss_rc_low), the integrator wound down under
  the throttle's threshold, and a step of det_ref then took 35 ns to settle and moved the
  top only 24 mV. The shift had covered that range before. A floor (R24, M53 to M55) now
  holds C6 where a replica of M10 starts to conduct.
- With the thin throttle the top reached 1.89 V after a 2 ns gap at ff_cold: the peak
  follower drooped in the nanosecond before seen fell, and when the carrier returned the
  pair released the throttle on that droop. M56 now opens the peak bleed while seen is
  low, and pair_on (M57, M58) closes the pair's tail about a nanosecond after seen rises;
  each alone left 1.88 V.
- Without the shift, full power rises at ss_cold and falls at ss_hot, and the vdd
  sidebands improve at ss_cold and at sf_cold_low, because rf_drive's rest now follows the
  NOR's trip point with vdd.

The trial figures are `signoff sim` runs of each bench at the corner or crossing named, on
trial netlists before the CI run; the README gives the design's figures from CI.

Stability taken where the throttle hides the driver's gain
-----------------------------------------------------------

The CI run after the thin throttle ended SIGNOFF FAIL on the planted circuit fault alone:
the gate termination R2 typed ten times too long no longer took mu under 1 (1.023 at
ss_cold, as without the fault). The stability bench held trim at the loop's value under the
0 dBm carrier, where the thin throttle holds the driver's S21 to about 0.11 at the carrier,
so the input's damping barely showed. With trim at 0 V the driver has an S21 of about 1.8
there, and the same fault gives mu 0.84 at ss_cold. The bench now also sweeps with the
throttle off, and each row takes the lesser of the two states: mu 1.014 and 1.081 on the
fine sweep at ss_cold, both met, against 1.023 and 1.142 at the carrier state.
