* belpac top

.subckt belpac rf_in drv_tank drain en0 en1 en2 en3 ibias det_ref vref det_rst cmp_clk cmp_out vdd vbias vss

* carrier path
xdrv rf_in drv_tank rf_drive det_ref vdd vss belpac_driver
xarr rf_drive en0 en1 en2 en3 arr_vcas arr_drain vdd arr_vss belpac_switch_array

* drawn metal of the switch array, from the layout script
* Extraction is capacitance only, so the bus resistances are placed here at the array's ports.
rdrain_bus drain arr_drain 0.069
rsource_return arr_vss vss 0.077
rvcas_line vcas arr_vcas 0.044

* cascode gate bias
xbias vbias ibias vcas vss belpac_bias

* self-test detector and comparator
xdet drain det_ref vref det_rst det_out ref_out vdd vss belpac_detector
xcmp det_out ref_out cmp_clk cmp_out vdd vss belpac_comparator
.ends belpac
