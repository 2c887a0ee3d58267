* belpac switch array

* one unit: enable cell driving one cascode switch
.subckt belpac_unit rf en vcas drain vdd vdrain vss mid
xen rf en gate vdd vdrain vss belpac_enable
xsw gate vcas drain vss mid belpac_switch
.ends belpac_unit

.subckt belpac_switch_array rf en0 en1 en2 en3 vcas drain vdd vdrain vss

* units in row order, common centroid, each middle node named for the benches
* branch 3 on even slots, branch 2 on slots 1, 5, 9 and 13, branch 1 on 3 and 11, branch 0 on 7
xu8 rf en3 vcas drain vdd vdrain vss mid8 belpac_unit
xu4 rf en2 vcas drain vdd vdrain vss mid4 belpac_unit
xu9 rf en3 vcas drain vdd vdrain vss mid9 belpac_unit
xu2 rf en1 vcas drain vdd vdrain vss mid2 belpac_unit
xu10 rf en3 vcas drain vdd vdrain vss mid10 belpac_unit
xu5 rf en2 vcas drain vdd vdrain vss mid5 belpac_unit
xu11 rf en3 vcas drain vdd vdrain vss mid11 belpac_unit
xu1 rf en0 vcas drain vdd vdrain vss mid1 belpac_unit
xu12 rf en3 vcas drain vdd vdrain vss mid12 belpac_unit
xu6 rf en2 vcas drain vdd vdrain vss mid6 belpac_unit
xu13 rf en3 vcas drain vdd vdrain vss mid13 belpac_unit
xu3 rf en1 vcas drain vdd vdrain vss mid3 belpac_unit
xu14 rf en3 vcas drain vdd vdrain vss mid14 belpac_unit
xu7 rf en2 vcas drain vdd vdrain vss mid7 belpac_unit
xu15 rf en3 vcas drain vdd vdrain vss mid15 belpac_unit

* vcas decoupling along the cascode gates
* 112 squares of 30 um hold the gate bounce from the cascodes' charge each cycle
xcvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=112

* chain supply decoupling at the core
* 28 squares of 30 um, about 50 pF: seven times the 6.8 pC that the chains draw each period at tt
xcvdrain vdrain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28
.ends belpac_switch_array
