* belpac unit with its share of the drawn vcas path

* The vcas path from the MIM to the cascode gates lies inside the drawn cell, where the
* capacitance-only extraction cannot see it. Each unit carries the riser and via figure
* that the layout script prints, plus fifteen times the shared plate and sheet.
.param vcas_unit_ohm={2.966 + 15 * 0.0511}
.subckt belpac_unit rf en vcas drain vdd vdrain vss mid gate nor taper
xen rf en gate nor taper vdd vdrain vss belpac_enable
rvcas_path vcas vcas_gate {vcas_unit_ohm}
xsw gate vcas_gate drain vss mid belpac_switch
.ends belpac_unit
