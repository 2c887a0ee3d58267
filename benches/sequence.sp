belpac sequence bench: the sequencer's RTL tests code 1011 on the whole amplifier

.include ../spice/belpac_passives.spice
.include ../spice/belpac_switch_array.spice
.include ../spice/belpac.spice

* supplies and references
vdd vdd 0 {vdd}
vdr vdrain 0 {vdrain}
vb vbias 0 {vbias}
ibias vbias ibias 20u
vdet_ref det_ref_drv 0 2.0
vvref vref_drv 0 2.08
rdet_ref det_ref_drv det_ref 100
rvref vref_drv vref 100

* carrier, 0 dBm available from 50 ohm
vcarrier src 0 sin(0 0.632 2267.52e6)
rsource src rf_src 50
xmatch rf_src rf_in 0 belpac_input_match

* sequencer and tester in Icarus
* The tester inside the wrapper runs the 50 MHz clock with rising edges at 10 ns plus whole periods,
* releases reset at 5 ns and raises test_en at 20 ns, so the test starts at 30 ns and done rises at 430 ns.
* The outputs follow each clock edge by 100 ps, about a flop's clock-to-output, in place of the 1 ns default.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/belpac_sequencer_cosim.vvp"]
+ delay=100p
asequencer [cmp_out_d] [en3_d en2_d en1_d en0_d rst_d cmp_clk_d pass_d done_d clk_d] sequencer

* logic pins through 200 ohm with 100 ps edges
.model to_pin dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model from_pin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
adrive [en3_d en2_d en1_d en0_d rst_d cmp_clk_d] [en3_drv en2_drv en1_drv en0_drv rst_drv clk_drv] to_pin
ren0 en0_drv en0 200
ren1 en1_drv en1 200
ren2 en2_drv en2 200
ren3 en3_drv en3 200
rrst rst_drv det_rst 200
rclk clk_drv cmp_clk 200
acompare [cmp_out] [cmp_out_d] from_pin

* tester's view of the clock and the test results
aobserve [clk_d pass_d done_d] [clk pass_out done] to_pin

* amplifier, tank and load
xdut rf_in drv_tank drain en0 en1 en2 en3 ibias det_ref vref det_rst cmp_clk cmp_out vdd vdrain vbias 0 belpac
xtank drv_tank vdd 0 belpac_driver_tank
xload drain vdrain out 0 belpac_load_network
rload out 0 50
ccmp_out cmp_out 0 5f

.tran 2p 431n 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(pass_out) v(done) v(cmp_clk) v(en0) v(en1) v(en2) v(en3) v(vdd)
+ v(det_rst) v(xdut.det_out) v(xdut.ref_out)
run
wrdata sequence.txt v(clk) v(pass_out) v(done) v(cmp_clk) v(en0) v(en1) v(en2) v(en3) v(vdd)
+ v(det_rst) v(xdut.det_out) v(xdut.ref_out)
.endc
.end
