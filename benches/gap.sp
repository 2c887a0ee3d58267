belpac gap bench: full power, the carrier gated off for 2 to 12 ns

.include ../spice/belpac_passives.spice
.include ../spice/belpac_switch_array.spice
.include ../spice/belpac.spice

* supplies and references
vdd vdd 0 {vdd}
vdr vdrain 0 {vdrain}
vb vbias 0 {vbias}
ibias vbias ibias 20u
.param det_ref_v=2.0
vdet_ref det_ref 0 {det_ref_v}
vvref vref 0 2.08

* carrier, 0 dBm available from 50 ohm, gated off six times with 200 ps edges
* Run falls some 8 ns into a gap, so the three long gaps get the start's recovery time.
.param edge=200p carrier_dbm=0
vsine sine 0 sin(0 {0.632*pwr(10, carrier_dbm/20)} 2267.52e6)
vgate gate 0 pwl(0 1
+ 30n 1 {30n+edge} 0 32n 0 {32n+edge} 1
+ 44n 1 {44n+edge} 0 48n 0 {48n+edge} 1
+ 60n 1 {60n+edge} 0 66n 0 {66n+edge} 1
+ 78n 1 {78n+edge} 0 86n 0 {86n+edge} 1
+ 104n 1 {104n+edge} 0 114n 0 {114n+edge} 1
+ 132n 1 {132n+edge} 0 144n 0 {144n+edge} 1)
bcarrier src 0 v=v(sine)*v(gate)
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
save v(xdut.rf_drive) v(gate) v(xdut.arr_drain) v(xdut.arr_vss)
+ v(xdut.xarr.mid1) v(xdut.xarr.mid2) v(xdut.xarr.mid3)
+ v(xdut.xarr.mid4) v(xdut.xarr.mid5) v(xdut.xarr.mid6)
+ v(xdut.xarr.mid7) v(xdut.xarr.mid8) v(xdut.xarr.mid9)
+ v(xdut.xarr.mid10) v(xdut.xarr.mid11) v(xdut.xarr.mid12)
+ v(xdut.xarr.mid13) v(xdut.xarr.mid14) v(xdut.xarr.mid15)
* a 4 ps step reads the same peaks and settled power as 2 ps, in two thirds of the time
tran 1p 162n 0 4p
set wr_singlescale
set wr_vecnames
wrdata gap.txt v(xdut.rf_drive) v(gate) v(xdut.arr_drain) v(xdut.arr_vss)
+ v(xdut.xarr.mid1) v(xdut.xarr.mid2) v(xdut.xarr.mid3)
+ v(xdut.xarr.mid4) v(xdut.xarr.mid5) v(xdut.xarr.mid6)
+ v(xdut.xarr.mid7) v(xdut.xarr.mid8) v(xdut.xarr.mid9)
+ v(xdut.xarr.mid10) v(xdut.xarr.mid11) v(xdut.xarr.mid12)
+ v(xdut.xarr.mid13) v(xdut.xarr.mid14) v(xdut.xarr.mid15)
.endc
.end
