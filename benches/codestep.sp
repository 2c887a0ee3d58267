belpac code-step bench: codes 0, 15, 1, 15, 0, 15, 8, 7, 8 under the carrier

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

* carrier, 0 dBm available from 50 ohm
vcarrier src 0 sin(0 0.632 2267.52e6)
rsource src rf_src 50
xmatch rf_src rf_in 0 belpac_input_match

* step times, 3 ns per code after code 0
* The drain envelope settles to 2 % within 2.2 ns of the slowest step (15 to 0).
* Code 0 is held from the operating point, so the first step starts with every middle node at its
* long-hold level near vcas less a threshold. After the later step to 0 the middle nodes creep up
* slowly (1.61 V after 190 ns at tt, against 1.80 V at the operating point), so the return to 15 is
* the short-hold case.
.param logic_rise=100p first_step=2n hold=3n
.param t1={first_step} t2={t1+hold} t3={t2+hold} t4={t3+hold}
.param t5={t4+hold} t6={t5+hold} t7={t6+hold} t8={t7+hold}

* logic pins through 200 ohm with 100 ps edges
ven0 en0_drv 0 pwl(0 0 {t1} 0 {t1+logic_rise} {vdd} {t4} {vdd} {t4+logic_rise} 0
+ {t5} 0 {t5+logic_rise} {vdd} {t6} {vdd} {t6+logic_rise} 0
+ {t7} 0 {t7+logic_rise} {vdd} {t8} {vdd} {t8+logic_rise} 0)
ven1 en1_drv 0 pwl(0 0 {t1} 0 {t1+logic_rise} {vdd} {t2} {vdd} {t2+logic_rise} 0
+ {t3} 0 {t3+logic_rise} {vdd} {t4} {vdd} {t4+logic_rise} 0
+ {t5} 0 {t5+logic_rise} {vdd} {t6} {vdd} {t6+logic_rise} 0
+ {t7} 0 {t7+logic_rise} {vdd} {t8} {vdd} {t8+logic_rise} 0)
ven2 en2_drv 0 pwl(0 0 {t1} 0 {t1+logic_rise} {vdd} {t2} {vdd} {t2+logic_rise} 0
+ {t3} 0 {t3+logic_rise} {vdd} {t4} {vdd} {t4+logic_rise} 0
+ {t5} 0 {t5+logic_rise} {vdd} {t6} {vdd} {t6+logic_rise} 0
+ {t7} 0 {t7+logic_rise} {vdd} {t8} {vdd} {t8+logic_rise} 0)
ven3 en3_drv 0 pwl(0 0 {t1} 0 {t1+logic_rise} {vdd} {t2} {vdd} {t2+logic_rise} 0
+ {t3} 0 {t3+logic_rise} {vdd} {t4} {vdd} {t4+logic_rise} 0
+ {t5} 0 {t5+logic_rise} {vdd} {t7} {vdd} {t7+logic_rise} 0
+ {t8} 0 {t8+logic_rise} {vdd})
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
save v(en0) v(en1) v(en2) v(en3) v(xdut.arr_drain) v(xdut.arr_vss)
+ v(xdut.xarr.mid1) v(xdut.xarr.mid2) v(xdut.xarr.mid3)
+ v(xdut.xarr.mid4) v(xdut.xarr.mid5) v(xdut.xarr.mid6)
+ v(xdut.xarr.mid7) v(xdut.xarr.mid8) v(xdut.xarr.mid9)
+ v(xdut.xarr.mid10) v(xdut.xarr.mid11) v(xdut.xarr.mid12)
+ v(xdut.xarr.mid13) v(xdut.xarr.mid14) v(xdut.xarr.mid15)
tran 1p 26n 0 2p
set wr_singlescale
set wr_vecnames
wrdata codestep.txt v(en0) v(en1) v(en2) v(en3) v(xdut.arr_drain) v(xdut.arr_vss)
+ v(xdut.xarr.mid1) v(xdut.xarr.mid2) v(xdut.xarr.mid3)
+ v(xdut.xarr.mid4) v(xdut.xarr.mid5) v(xdut.xarr.mid6)
+ v(xdut.xarr.mid7) v(xdut.xarr.mid8) v(xdut.xarr.mid9)
+ v(xdut.xarr.mid10) v(xdut.xarr.mid11) v(xdut.xarr.mid12)
+ v(xdut.xarr.mid13) v(xdut.xarr.mid14) v(xdut.xarr.mid15)
.endc
.end
