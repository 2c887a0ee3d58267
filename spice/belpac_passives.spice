* belpac off-core passives, lumped with Q of 15

* every series resistance follows from Q at the carrier
.param f_carrier=2267.52e6 q_passive=15 omega_carrier={2*3.14159265358979*f_carrier}

* coil: series resistance omega L / Q
.subckt belpac_coil a b l=1n
lcoil a mid {l}
rloss mid b {omega_carrier*l/q_passive}
.ends belpac_coil

* capacitor: series resistance 1 / (omega C Q)
.subckt belpac_lumped_cap a b c=1p
ccap a mid {c}
rloss mid b {1/(omega_carrier*c*q_passive)}
.ends belpac_lumped_cap

* input match, 50 ohm source to the driver gate
* the series capacitor blocks DC, so the gate keeps its own bias
.subckt belpac_input_match rf_src rf_in vss
xcblock rf_src series belpac_lumped_cap c=5p
xlmatch series rf_in belpac_coil l=8n
.ends belpac_input_match

* driver tank coil, returned to vdd
* 9.1 nH resonates the driver drain and its coupled load at the carrier
.subckt belpac_driver_tank drv_tank vdd vss
xltank drv_tank vdd belpac_coil l=9.1n
.ends belpac_driver_tank

* class-E load network: DC feed, DC block and L match to 50 ohm
* The match puts about 20 ohm at the drain. A separate series resonator was dropped
* because each Q-15 element costs more than its harmonic filtering is worth here: the
* values come from sweeps of the whole amplifier for power at ss_hot and DC power at tt.
.subckt belpac_load_network drain vdrain out vss
xlfeed vdrain drain belpac_coil l=1.6n
xcblock drain series belpac_lumped_cap c=20p
xlmatch series out belpac_coil l=2.1n
xcmatch out vss belpac_lumped_cap c=1.72p
.ends belpac_load_network
