* belpac top

.subckt belpac rf_in drv_tank drain en0 en1 en2 en3 ibias det_ref vref det_rst cmp_clk cmp_out vdd vbias vss

* carrier path
xdrv rf_in drv_tank rf_drive vdd vss belpac_driver
xarr rf_drive en0 en1 en2 en3 vcas drain vdd vss belpac_switch_array

* cascode gate bias
xbias vbias ibias vcas vss belpac_bias

* self-test detector and comparator
xdet drain det_ref vref det_rst det_out ref_out vdd vss belpac_detector
xcmp det_out ref_out cmp_clk cmp_out vdd vss belpac_comparator
.ends belpac
