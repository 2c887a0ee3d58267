belpac NOR trip point: an enabled unit's NOR and switch gate against its RF input, and the driver's rest

* supplies
vdd vdd 0 {vdd}
vdr vdrain 0 {vdrain}

* enabled unit, RF input swept
ven en 0 {vdd}
vrf rf 0 0
xen rf en gate nor taper vdd vdrain 0 belpac_enable

* the driver without a carrier: its tank coil is a short at DC, and the input match blocks DC
vdet_ref det_ref 0 2.0
xdrv rf_in vdd rf_drive det_ref vdd 0 belpac_driver

.control
set num_threads=1
op
set wr_singlescale
set wr_vecnames
wrdata rest.txt v(rf_drive)
dc vrf 0 2 1m
wrdata nortrip.txt v(nor) v(gate)
.endc
.end
