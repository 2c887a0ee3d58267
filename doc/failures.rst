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
