* belpac switch array

* one unit: enable cell driving one cascode switch
.subckt belpac_unit rf en vcas drain vdd vss
xen rf en gate_in vdd vss belpac_enable
* estimated wire load: gate line from the enable cell to the switch fingers
rgate gate_in gate 2
cgate gate vss 20f
xsw gate vcas drain vss belpac_switch
.ends belpac_unit

.subckt belpac_switch_array rf en0 en1 en2 en3 vcas drain vdd vss

* branch 0, one unit
xu1 rf_t en0 vcas_t drain_t vdd vss belpac_unit

* branch 1, two units
xu2 rf_t en1 vcas_t drain_t vdd vss belpac_unit
xu3 rf_t en1 vcas_t drain_t vdd vss belpac_unit

* branch 2, four units
xu4 rf_t en2 vcas_t drain_t vdd vss belpac_unit
xu5 rf_t en2 vcas_t drain_t vdd vss belpac_unit
xu6 rf_t en2 vcas_t drain_t vdd vss belpac_unit
xu7 rf_t en2 vcas_t drain_t vdd vss belpac_unit

* branch 3, eight units
xu8 rf_t en3 vcas_t drain_t vdd vss belpac_unit
xu9 rf_t en3 vcas_t drain_t vdd vss belpac_unit
xu10 rf_t en3 vcas_t drain_t vdd vss belpac_unit
xu11 rf_t en3 vcas_t drain_t vdd vss belpac_unit
xu12 rf_t en3 vcas_t drain_t vdd vss belpac_unit
xu13 rf_t en3 vcas_t drain_t vdd vss belpac_unit
xu14 rf_t en3 vcas_t drain_t vdd vss belpac_unit
xu15 rf_t en3 vcas_t drain_t vdd vss belpac_unit

* estimated wire loads: RF line to the 15 enable cells
rrf rf rf_t 5
crf rf_t vss 60f

* estimated wire loads: common drain bus, about 400 um of wide top metal
rdrain drain drain_t 0.1
cdrain drain_t vss 150f

* estimated wire loads: vcas line, with the decoupling MIM spread along the array
rvcas vcas vcas_t 0.05
cvcas vcas_t vss 80f
.ends belpac_switch_array
