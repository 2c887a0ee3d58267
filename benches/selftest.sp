belpac self-test bench: normal mode at code 14, then five self-test steps

.include ../spice/belpac_passives.spice
.include ../spice/belpac_switch_array.spice
.include ../spice/belpac.spice

* supplies and references
vdd vdd 0 {vdd}
vdr vdrain 0 {vdrain}
vb vbias 0 {vbias}
ibias vbias ibias 20u
* The 80 mV threshold sits midway between the LSB alone at ss_hot and every branch off.
vdet_ref det_ref_drv 0 2.0
vvref vref_drv 0 2.08
rdet_ref det_ref_drv det_ref 100
rvref vref_drv vref 100

* carrier, 0 dBm available from 50 ohm
vcarrier src 0 sin(0 0.632 2267.52e6)
rsource src rf_src 50
xmatch rf_src rf_in 0 belpac_input_match

* sequencer timing at 50 MHz, one clock of normal mode, one clock from release to decision
.param tclk=20n normal=1 wait=1 edge=100p
.param steplen={(3+wait)*tclk}
.func start(k) {normal*tclk+k*steplen}
.func release(k) {start(k)+2*tclk}
.func decide(k) {start(k)+(2+wait)*tclk}

* en: code 14, then branches 0 to 3 alone, then code 1011 at step 2
* The held-off step follows branch 3 because its ring-down is the largest.
ven0 en0_drv 0 pwl(0 0 {start(0)+tclk} 0 {start(0)+tclk+edge} {vdd} {start(1)} {vdd} {start(1)+edge} 0)
ven1 en1_drv 0 pwl(0 {vdd} {start(0)} {vdd} {start(0)+edge} 0
+ {start(1)+tclk} 0 {start(1)+tclk+edge} {vdd} {start(2)} {vdd} {start(2)+edge} 0)
ven2 en2_drv 0 pwl(0 {vdd} {start(0)} {vdd} {start(0)+edge} 0
+ {start(2)+tclk} 0 {start(2)+tclk+edge} {vdd} {start(3)} {vdd} {start(3)+edge} 0)
ven3 en3_drv 0 pwl(0 {vdd} {start(0)} {vdd} {start(0)+edge} 0
+ {start(3)+tclk} 0 {start(3)+tclk+edge} {vdd} {start(4)} {vdd} {start(4)+edge} 0)

* det_rst: asserted from each step's start to its release
vrst rst_drv 0 pwl(0 0
+ {start(0)} 0 {start(0)+edge} {vdd} {release(0)} {vdd} {release(0)+edge} 0
+ {start(1)} 0 {start(1)+edge} {vdd} {release(1)} {vdd} {release(1)+edge} 0
+ {start(2)} 0 {start(2)+edge} {vdd} {release(2)} {vdd} {release(2)+edge} 0
+ {start(3)} 0 {start(3)+edge} {vdd} {release(3)} {vdd} {release(3)+edge} 0
+ {start(4)} 0 {start(4)+edge} {vdd} {release(4)} {vdd} {release(4)+edge} 0)

* cmp_clk: one clock high per step, the decision is stored as it falls
vclk clk_drv 0 pwl(0 0
+ {decide(0)} 0 {decide(0)+edge} {vdd} {start(1)} {vdd} {start(1)+edge} 0
+ {decide(1)} 0 {decide(1)+edge} {vdd} {start(2)} {vdd} {start(2)+edge} 0
+ {decide(2)} 0 {decide(2)+edge} {vdd} {start(3)} {vdd} {start(3)+edge} 0
+ {decide(3)} 0 {decide(3)+edge} {vdd} {start(4)} {vdd} {start(4)+edge} 0
+ {decide(4)} 0 {decide(4)+edge} {vdd} {start(5)} {vdd} {start(5)+edge} 0)

* logic pins through 200 ohm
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

* The step is held to 20 ps, which takes about a third off the run. Against 10 ps an enabled branch
* reads up to 1.3 % lower, so the margin falls by 0.7 to 0.95 mV over six samples at ss_hot and
* ff_hot, where the LSB sets it. The held-off step and every decision are unchanged.
.tran 2p {start(5)+1n} 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.det_out) v(xdut.ref_out) v(cmp_clk) v(cmp_out) v(det_ref) v(vref)
+ v(en0) v(en1) v(en2) v(en3) v(vdd)
run
wrdata selftest.txt v(xdut.det_out) v(xdut.ref_out) v(cmp_clk) v(cmp_out) v(det_ref) v(vref)
+ v(en0) v(en1) v(en2) v(en3) v(vdd)
.endc
.end
