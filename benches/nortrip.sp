belpac NOR trip point: an enabled unit's NOR output against its RF input

* supplies
vdd vdd 0 {vdd}
vdr vdrain 0 {vdrain}

* enabled unit, RF input swept
ven en 0 {vdd}
vrf rf 0 0
xen rf en gate nor taper vdd vdrain 0 belpac_enable

.control
set num_threads=1
dc vrf 0 2 1m
set wr_singlescale
set wr_vecnames
wrdata nortrip.txt v(nor)
.endc
.end
