belpac start-up bench: vdd, vdrain, references, enables and carrier rising from zero together

.include ../spice/belpac_passives.spice
.include ../spice/belpac_switch_array.spice
.include ../spice/belpac.spice
.include ../build/netlist/belpac_driver.spice
.include ../build/netlist/belpac_bias.spice
.include ../build/netlist/belpac_detector.spice
.include ../build/netlist/belpac_comparator.spice

* supplies and references, rising from zero in 5 ns
* The bias rail and its bench current are on from the start: 20 uA charges the 204 pF vcas
* MIM over some 20 us, far longer than this run.
.param ramp=5n
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vdr vdrain 0 pwl(0 0 {ramp} {vdrain})
vchain vdrain vchain 0
vb vbias 0 {vbias}
ibias vbias ibias 20u
vdet_ref det_ref 0 pwl(0 0 {ramp} 2.0)
vvref vref 0 pwl(0 0 {ramp} 2.08)

* carrier, 0 dBm available from 50 ohm, on from the start
vcarrier src 0 sin(0 0.632 2267.52e6)
rsource src rf_src 50
xmatch rf_src rf_in 0 belpac_input_match

* logic pins through 200 ohm with 100 ps edges
.param logic_rise=100p
ven0 en0_drv 0 pwl(0 0 {ramp} {vdd})
ven1 en1_drv 0 pwl(0 0 {ramp} {vdd})
ven2 en2_drv 0 pwl(0 0 {ramp} {vdd})
ven3 en3_drv 0 pwl(0 0 {ramp} {vdd})
vrst rst_drv 0 0
vclk clk_drv 0 0
ren0 en0_drv en0 200
ren1 en1_drv en1 200
ren2 en2_drv en2 200
ren3 en3_drv en3 200
rrst rst_drv det_rst 200
rclk clk_drv cmp_clk 200

* amplifier, tank and load
xdut rf_in drv_tank drain en0 en1 en2 en3 ibias det_ref vref det_rst cmp_clk cmp_out vdd vchain vbias 0 belpac
xtank drv_tank vdd 0 belpac_driver_tank
xload drain vdrain out 0 belpac_load_network
rload out 0 50
ccmp_out cmp_out 0 5f

.control
set num_threads=1
save v(out) v(xdut.arr_drain) v(xdut.arr_vss) v(xdut.arr_vcas) v(xdut.rf_drive) i(vdd) i(vdr) i(vb) i(vchain)
+ v(xdut.xarr.mid1) v(xdut.xarr.mid2) v(xdut.xarr.mid3)
+ v(xdut.xarr.mid4) v(xdut.xarr.mid5) v(xdut.xarr.mid6)
+ v(xdut.xarr.mid7) v(xdut.xarr.mid8) v(xdut.xarr.mid9)
+ v(xdut.xarr.mid10) v(xdut.xarr.mid11) v(xdut.xarr.mid12)
+ v(xdut.xarr.mid13) v(xdut.xarr.mid14) v(xdut.xarr.mid15)
* a 4 ps step reads the same peaks and settled power as 2 ps, in two thirds of the time
tran 1p 60n 0 4p
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(out) v(xdut.arr_drain) v(xdut.arr_vss) v(xdut.arr_vcas) v(xdut.rf_drive) i(vdd) i(vdr) i(vb) i(vchain)
+ v(xdut.xarr.mid1) v(xdut.xarr.mid2) v(xdut.xarr.mid3)
+ v(xdut.xarr.mid4) v(xdut.xarr.mid5) v(xdut.xarr.mid6)
+ v(xdut.xarr.mid7) v(xdut.xarr.mid8) v(xdut.xarr.mid9)
+ v(xdut.xarr.mid10) v(xdut.xarr.mid11) v(xdut.xarr.mid12)
+ v(xdut.xarr.mid13) v(xdut.xarr.mid14) v(xdut.xarr.mid15)
.endc
.end
