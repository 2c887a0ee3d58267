belpac gap bench: full power, the carrier gated off for 2 to 12 ns

.include ../spice/belpac_passives.spice
.include ../spice/belpac_switch_array.spice
.include ../spice/belpac.spice

* supplies and references
vdd vdd 0 {vdd}
vdr vdrain 0 {vdrain}
vb vbias 0 {vbias}
ibias vbias ibias 20u
vdet_ref det_ref 0 2.0
vvref vref 0 2.08

* carrier, 0 dBm available from 50 ohm, gated off six times with 200 ps edges
.param edge=200p
vsine sine 0 sin(0 0.632 2267.52e6)
vgate gate 0 pwl(0 1
+ 40n 1 {40n+edge} 0 42n 0 {42n+edge} 1
+ 62n 1 {62n+edge} 0 66n 0 {66n+edge} 1
+ 86n 1 {86n+edge} 0 92n 0 {92n+edge} 1
+ 112n 1 {112n+edge} 0 120n 0 {120n+edge} 1
+ 140n 1 {140n+edge} 0 150n 0 {150n+edge} 1
+ 170n 1 {170n+edge} 0 182n 0 {182n+edge} 1)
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
save v(xdut.rf_drive) v(gate) v(xdut.xdrv.trim) v(xdut.xdrv.run) v(xdut.xdrv.peak)
tran 1p 200n 0 2p
set wr_singlescale
set wr_vecnames
wrdata gap.txt v(xdut.rf_drive) v(gate) v(xdut.xdrv.trim) v(xdut.xdrv.run) v(xdut.xdrv.peak)
.endc
.end
