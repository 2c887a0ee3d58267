belpac swing loop step: det_ref steps down by 100 mV at 60 ns under full power

.include ../spice/belpac_passives.spice
.include ../spice/belpac_switch_array.spice
.include ../spice/belpac.spice
.include ../build/netlist/belpac_driver.spice
.include ../build/netlist/belpac_bias.spice
.include ../build/netlist/belpac_detector.spice
.include ../build/netlist/belpac_comparator.spice

* supplies and references
vdd vdd 0 {vdd}
vdr vdrain 0 {vdrain}
vb vbias 0 {vbias}
ibias vbias ibias 20u
* the swing reference steps with a 100 ps edge
vdet_ref det_ref 0 pwl(0 2.0 60n 2.0 60.1n 1.9)
vvref vref 0 2.08

* carrier, 0 dBm available from 50 ohm
vcarrier src 0 sin(0 0.632 2267.52e6)
rsource src rf_src 50
xmatch rf_src rf_in 0 belpac_input_match

* logic pins through 200 ohm with 100 ps edges
.param logic_rise=100p
ven0 en0_drv 0 pwl(0 0 0.2n 0 {0.2n+logic_rise} {vdd})
ven1 en1_drv 0 pwl(0 0 0.2n 0 {0.2n+logic_rise} {vdd})
ven2 en2_drv 0 pwl(0 0 0.2n 0 {0.2n+logic_rise} {vdd})
ven3 en3_drv 0 pwl(0 0 0.2n 0 {0.2n+logic_rise} {vdd})
vrst rst_drv 0 0
vclk clk_drv 0 0
ren0 en0_drv en0 200
ren1 en1_drv en1 200
ren2 en2_drv en2 200
ren3 en3_drv en3 200
rrst rst_drv det_rst 200
rclk clk_drv cmp_clk 200

* amplifier, tank and load
xdut rf_in drv_tank drain en0 en1 en2 en3 ibias det_ref vref det_rst cmp_clk cmp_out vdd vdrain vbias 0 belpac
xtank drv_tank vdd 0 belpac_driver_tank
xload drain vdrain out 0 belpac_load_network
rload out 0 50
ccmp_out cmp_out 0 5f

.control
set num_threads=1
save v(xdut.rf_drive)
* a 4 ps step reads the same peaks and settled power as 2 ps, in two thirds of the time
tran 1p 95n 0 4p
set wr_singlescale
set wr_vecnames
wrdata loopstep.txt v(xdut.rf_drive)
.endc
.end
