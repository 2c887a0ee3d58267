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
.subckt belpac_input_match rf_src rf_in vss
xcin rf_src rf_in belpac_lumped_cap c=1p
.ends belpac_input_match

* driver tank coil, returned to vdd
.subckt belpac_driver_tank drv_tank vdd vss
xltank drv_tank vdd belpac_coil l=3n
.ends belpac_driver_tank

* class-E load network: DC feed, series resonator and L match to 50 ohm
* The match puts about 16 ohm at the drain. The feed coil (omega L near 1.2 R) and
* the resonator come from sweeps of the whole array at tt and ss_hot.
.subckt belpac_load_network drain vdrain out vss
xlfeed vdrain drain belpac_coil l=1.3n
xcser drain series belpac_lumped_cap c=6p
xlser series out belpac_coil l=2.2n
xcmatch out vss belpac_lumped_cap c=2.05p
.ends belpac_load_network
