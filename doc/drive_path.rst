Drive path
==========

The drive path carries the carrier from the driver's output (rf_drive) through each unit's
NOR, which stays on vdd, and two taper inverters, which run from the drain supply through
the core's own vdrain pin, to the thin switch's gate. The drain and the load network follow.
In the first design every stage of the enable cell ran from vdd, so 50 mVpp of vdd ripple
moved the switch gate's edges by some 0.2 ps/mV at ss_cold and the sidebands reached
-27.8 dBc. Moving the two inverters onto vdrain takes that share off vdd. A peak loop in the
driver holds rf_drive's top against det_ref, so the NOR's thin RF input stays under its
1.88 V budget at every corner.

How the figures are made
------------------------

Both ripple benches (``ripple`` with the ripple on vdd, ``ripple_vdrain`` with it on
vdrain) save rf_drive and unit 1's NOR output (nor1), first taper node (taper1) and switch
gate (gate1), all named at the array level so that the extracted netlist carries them, with
the drain and the load. ``benches/measure/ripple.py`` reads the phase of each node's carrier
fundamental by I/Q over every whole carrier period of one ripple period, and prints the
amplitude of the delay modulation per mV of ripple peak (``NODE_ps_per_mv``) with its angle
against the ripple (``NODE_deg``, 180 degrees when the node gets earlier as the supply
rises). It also prints the phase and amplitude parts of the sideband that the output's
modulation predicts, and the gate's 10 to 90 % edges and its duty at half of vdrain. Unit 1
sits at the row's centre. The wiring capacitance is the sum of every extracted capacitor on
the net.

Budget on vdd
-------------

Each figure below was made by ``signoff sim signoff/belpac.toml ripple --corner C --samples 0``
on the extracted core. The first design is the array and enable cell of the last release,
with the same probes added; the second design column is the redrawn array with the tapers on
vdrain, before the driver's peak loop was merged. The final design's figures follow below.

.. list-table::
   :header-rows: 1

   * - Node, ps per mV of vdd
     - First design, ss_cold
     - Second design, ss_cold
     - First design, ff_cold
     - Second design, ff_cold
   * - rf_drive
     - 0.010
     - 0.009
     - 0.010
     - 0.010
   * - NOR output
     - 0.041
     - 0.037
     - 0.023
     - 0.026
   * - First taper node
     - 0.137
     - 0.130
     - 0.047
     - 0.038
   * - Switch gate
     - 0.207
     - 0.103
     - 0.074
     - 0.040
   * - Drain
     - 0.210
     - 0.093
     - 0.072
     - 0.037
   * - Load
     - 0.210
     - 0.093
     - 0.073
     - 0.037
   * - Sideband, measured
     - -27.76 dBc
     - -32.25 dBc
     - -37.65 dBc
     - -43.20 dBc
   * - Phase part, from the load's delay
     - -28.55 dBc
     - -35.62 dBc
     - -37.77 dBc
     - -43.51 dBc
   * - Amplitude part
     - -38.41 dBc
     - -36.23 dBc
     - -66.10 dBc
     - -64.79 dBc
   * - Gate rise and fall, 10 to 90 %
     - 102 and 62 ps
     - 74 and 54 ps
     - 47 and 33 ps
     - 54 and 38 ps
   * - Gate duty at half of vdrain
     - 44.8 %
     - 44.9 %
     - 53.2 %
     - 55.8 %

The second design's column was taken with the first taper stage's pull-down at 6 um. The
final design keeps it at 5 um, because 6 um took DC power at tt to 225 mW once the peak loop
was in. Note that the first taper node still moves with vdd although it runs from vdrain,
because the NOR's output swings to vdd. The last inverter then takes back part of that
movement, and on the second design the amplitude part of the sideband is as large as the
phase part at ss_cold.

The final design adds the driver's peak loop, keeps the first taper stage's pull-down at
5 um and shields the RF line. Its figures come from the ripple benches of a whole sign-off
run (``signoff run signoff/belpac.toml`` in CI), with the ripple on vdd and, in the
``ripple_vdrain`` bench, on vdrain.

.. list-table::
   :header-rows: 1

   * - Node, ps per mV of ripple
     - vdd, ss_cold
     - vdd, ff_cold
     - vdrain, ss_cold
     - vdrain, ff_cold
   * - rf_drive
     - 0.012
     - 0.010
     - 0.016
     - 0.004
   * - NOR output
     - 0.058
     - 0.039
     - 0.009
     - 0.004
   * - First taper node
     - 0.118
     - 0.050
     - 0.014
     - 0.009
   * - Switch gate
     - 0.122
     - 0.051
     - 0.090
     - 0.040
   * - Drain
     - 0.113
     - 0.048
     - 0.129
     - 0.056
   * - Load
     - 0.113
     - 0.048
     - 0.129
     - 0.057
   * - Sideband, measured
     - -33.40 dBc
     - -41.10 dBc
     - -32.33 dBc
     - -38.15 dBc
   * - Phase part, from the load's delay
     - -33.91 dBc
     - -41.27 dBc
     - -32.75 dBc
     - -39.88 dBc
   * - Amplitude part
     - -45.13 dBc
     - -63.48 dBc
     - -48.53 dBc
     - -43.86 dBc
   * - Gate rise and fall, 10 to 90 %
     - 76 and 53 ps
     - 57 and 38 ps
     - 73 and 51 ps
     - 55 and 37 ps
   * - Gate duty at half of vdrain
     - 49.5 %
     - 55.2 %
     - 47.8 %
     - 54.6 %

Against the second design's column (6 um pull-down, no loop), the switch gate moves more
per mV of vdd at ss_cold (0.122 against 0.103 ps/mV) and the phase part rises from -35.6 to
-33.9 dBc, while the amplitude part falls from -36.2 to -45.1 dBc, so the measured sideband
is 1.15 dB better. Over the fifteen crossings the worst sideband on vdd is -32.08 dBc
(sf_cold_low) and on vdrain -31.38 dBc (ss_cold_split_reverse, ``make crossings``).

The table above is the design before the drive loop's later changes. With the bias shift
turned on only while a carrier is seen, the level lowered to 0.742 of det_ref and the new
loop compensation, the whole run in CI gives -33.51 dBc on vdd and -31.67 dBc on vdrain at
ss_cold (-40.43 and -37.47 dBc at ff_cold). The shift gate alone, at the first level, gave
-31.58 dBc on vdd at ss_cold; its rf_drive moved 0.042 ps/mV there against 0.012 before,
and the lower level brought the sideband back. That cause was not traced further.

Before the peak loop, the same ripple on vdrain gave -32.36 dBc at ss_cold and -38.47 dBc
at ff_cold (``ripple_vdrain`` at ss_cold and ff_cold), against a budget of -30 dBc.

Wiring capacitance
------------------

Extraction adds the capacitance below to each node (fF, ``make extracted``).

.. list-table::
   :header-rows: 1

   * - Net
     - First design
     - Second design
   * - rf_drive inside the array, all 15 NOR inputs
     - 107
     - 111
   * - NOR output, unit 1
     - 11.5
     - 11.8
   * - First taper node, unit 1
     - 12.1
     - 12.7
   * - Switch gate, unit 1
     - 31.0
     - 30.8
   * - Drain
     - 1006
     - 1106

The split n-well, which the vdd NOR and the vdrain taper need, lengthens the row from 210 to
232.5 um even with every other unit mirrored, and the multi-cut vcas risers sit under the
drain bus, so the drain gains about 100 fF. The RF line is now shielded from the enable
lines by a grounded third-metal line, which cut the en0 to RF coupling from 12.9 to 0.43 fF.
The chain's own nodes did not get smaller.

rf_drive against the NOR's trip point
-------------------------------------

rf_drive's DC level comes from a half-size replica of the NOR in the driver (M50 to M52):
the enable-side pfet held on, the RF-side pfet and the nfet with their gates and drains
joined, so the node rtrip sits at the replica's trip point. R5 (about 2.6 kohm) ties
rf_drive to rtrip and C20 (1 pF) holds rtrip against the carrier that R5 returns. No DC
current flows on rf_drive, so rf_drive rests at rtrip without a carrier. The replica's nfet
is 0.25 um long rather than the NOR's 0.15 um, which sets rtrip a little above the trip
point of the whole gate chain, the RF input at which an enabled unit's switch gate falls
through half of vdrain. ``make nor_trip`` sweeps an enabled unit and takes the driver's
operating point without a carrier at each corner (``chain_trip_v``, ``rest_v``,
``rest_margin_mv``); CI judges the margin at every corner (row rest_over_trip, 10 mV or
more):

.. list-table::
   :header-rows: 1

   * - Corner
     - NOR trip point
     - Gate chain's trip point
     - rf_drive's rest
     - Margin
   * - tt
     - 0.868 V
     - 0.873 V
     - 0.907 V
     - 33.5 mV
   * - ss_hot
     - 0.813 V
     - 0.812 V
     - 0.836 V
     - 24.3 mV
   * - ss_cold
     - 0.743 V
     - 0.746 V
     - 0.759 V
     - 13.2 mV
   * - ff_cold
     - 0.932 V
     - 0.949 V
     - 0.995 V
     - 45.6 mV
   * - ff_hot
     - 1.000 V
     - 1.008 V
     - 1.074 V
     - 66.5 mV

The chain's trip point rises about 0.6 mV/K and with vdd and the p to n balance of the
process; the replica follows all three, where a divider of vdd with a fixed shift could not
(Design failures, "Switches left on through a carrier gap"). The margin is smallest at
ss_cold, where the NOR needs rf_drive's low peak near 0 V to switch fully, and largest at
ff_hot, where the taper's supply (vdrain, 1.89 V) lies under vdd. The peak loop sets
rf_drive's top near 1.73 to 1.76 V at every corner, and at ss_cold the low peak reaches
about -0.09 V, below the trip point, so the NOR switches fully there. The power bench
prints both peaks (``rf_drive_top_v``, ``rf_drive_low_v``).
