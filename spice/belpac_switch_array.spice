* belpac switch array

* one unit: enable cell driving one cascode switch
.subckt belpac_unit rf en vcas drain vdd vdrain vss mid gate nor taper
xen rf en gate nor taper vdd vdrain vss belpac_enable
xsw gate vcas drain vss mid belpac_switch
.ends belpac_unit

.subckt belpac_switch_array rf en0 en1 en2 en3 vcas drain vdd vdrain vss

* units in row order, common centroid, each middle node, NOR output, taper node and switch gate named for the benches
* branch 3 on even slots, branch 2 on slots 1, 5, 9 and 13, branch 1 on 3 and 11, branch 0 on 7
xu8 rf en3 vcas drain vdd vdrain vss mid8 gate8 nor8 taper8 belpac_unit
xu4 rf en2 vcas drain vdd vdrain vss mid4 gate4 nor4 taper4 belpac_unit
xu9 rf en3 vcas drain vdd vdrain vss mid9 gate9 nor9 taper9 belpac_unit
xu2 rf en1 vcas drain vdd vdrain vss mid2 gate2 nor2 taper2 belpac_unit
xu10 rf en3 vcas drain vdd vdrain vss mid10 gate10 nor10 taper10 belpac_unit
xu5 rf en2 vcas drain vdd vdrain vss mid5 gate5 nor5 taper5 belpac_unit
xu11 rf en3 vcas drain vdd vdrain vss mid11 gate11 nor11 taper11 belpac_unit
xu1 rf en0 vcas drain vdd vdrain vss mid1 gate1 nor1 taper1 belpac_unit
xu12 rf en3 vcas drain vdd vdrain vss mid12 gate12 nor12 taper12 belpac_unit
xu6 rf en2 vcas drain vdd vdrain vss mid6 gate6 nor6 taper6 belpac_unit
xu13 rf en3 vcas drain vdd vdrain vss mid13 gate13 nor13 taper13 belpac_unit
xu3 rf en1 vcas drain vdd vdrain vss mid3 gate3 nor3 taper3 belpac_unit
xu14 rf en3 vcas drain vdd vdrain vss mid14 gate14 nor14 taper14 belpac_unit
xu7 rf en2 vcas drain vdd vdrain vss mid7 gate7 nor7 taper7 belpac_unit
xu15 rf en3 vcas drain vdd vdrain vss mid15 gate15 nor15 taper15 belpac_unit

* vcas decoupling along the cascode gates
* 112 squares of 30 um hold the gate bounce from the cascodes' charge each cycle
xcvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=112

* chain supply decoupling at the core
* 28 squares of 30 um, about 50 pF: seven times the 6.8 pC that the chains draw each period at tt
xcvdrain vdrain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28
.ends belpac_switch_array
