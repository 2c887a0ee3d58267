* belpac unit with its drawn gate resistances

* Capacitance-only extraction leaves the poly gate resistance out, so this unit carries
* the per-unit figures that the layout script prints, for an estimate of their cost.
.param thin_gate_ohm=11.06 cascode_gate_ohm=9.49
.subckt belpac_unit rf en vcas drain vdd vdrain vss mid gate_out nor taper
xen rf en gate_out nor taper vdd vdrain vss belpac_enable
rthin_gate gate_out gate {thin_gate_ohm}
rcascode_gate vcas vcas_gate {cascode_gate_ohm}
xsw gate vcas_gate drain vss mid belpac_switch
.ends belpac_unit
