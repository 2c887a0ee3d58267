belpac control bench: codes 0 to 15, 22 ns each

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

* logic pins through 200 ohm with 100 ps edges, counting up from code 0 at 34 ns
* Code 0 holds from power-up to 56 ns, because the swing loop's integrator takes about 60 ns
* to settle at ss_cold (probed in this deck); measured from 26 ns, code 1 still fell 0.003 dB a ns.
* Each code is held 22 ns, because each code change moves the driver's load and the loop
* trims again (loop_settle). The measure prints how far each code still moves over its last
* 16 carrier periods. The step is held to 8 ps, which takes a third off the run: against 5 ps
* the codes read 0.005 to 0.011 dB lower at ss_hot and ff_hot, and the range, the steps between
* codes and the settling agree within 0.005 dB. At 10 ps the codes read about 0.02 dB under a
* 2 ps step at tt. The model bench takes its 16-code run from this line.
.param logic_rise=100p code_time=22n first_code=34n
ven0 en0_drv 0 pulse(0 {vdd} {first_code+code_time} {logic_rise} {logic_rise} {code_time-logic_rise} {2*code_time})
ven1 en1_drv 0 pulse(0 {vdd} {first_code+2*code_time} {logic_rise} {logic_rise} {2*code_time-logic_rise} {4*code_time})
ven2 en2_drv 0 pulse(0 {vdd} {first_code+4*code_time} {logic_rise} {logic_rise} {4*code_time-logic_rise} {8*code_time})
ven3 en3_drv 0 pulse(0 {vdd} {first_code+8*code_time} {logic_rise} {logic_rise} {8*code_time-logic_rise} {16*code_time})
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
save v(out) i(vdd) i(vdr) i(vb)
tran 1p 386.2n 0 8p
set wr_singlescale
set wr_vecnames
wrdata control.txt v(out) i(vdd) i(vdr) i(vb)
.endc
.end
