* belpac top

.subckt belpac rf_in drv_tank drain en0 en1 en2 en3 ibias det_ref vref det_rst cmp_clk cmp_out vdd vdrain vbias vss

* carrier path
xdrv rf_in drv_tank rf_drive det_ref vdd vss belpac_driver
xarr rf_drive en0 en1 en2 en3 arr_vcas arr_drain vdd vdrain arr_vss belpac_switch_array

* drawn metal of the switch array: squares from the layout script, sheet from the corner
* Extraction is capacitance only, so the bus resistances are placed here at the array's ports.
* The vcas path runs from the MIM to the gates inside the drawn cell, so its cost is estimated apart.
rdrain_bus drain arr_drain {2.614 * rm5}
rsource_return arr_vss vss {2.94 * rm5}

* cascode gate bias
xbias vbias ibias arr_vcas vss belpac_bias

* self-test detector and comparator
xdet drain det_ref vref det_rst det_out ref_out vdd vss belpac_detector
xcmp det_out ref_out cmp_clk cmp_out vdd vss belpac_comparator
.ends belpac
