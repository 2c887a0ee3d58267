belpac driver stability: S-parameters of the driver with its real load

.include ../spice/belpac_passives.spice
.include ../spice/belpac_switch_array.spice

* supplies
vdd vdd 0 {vdd}
vdr vdrain 0 {vdrain}
vb vbias 0 {vbias}
ibias vbias ibias 20u

* swing reference
vdet_ref det_ref 0 2.0

* port 1 at the 50 ohm side of the input match, with the carrier in series for the transient
vport1 rf_port 0 dc 0 ac 1 portnum=1 z0=50
vcarrier rf_src rf_port dc 0 sin(0 0.632 2267.52e6)
xmatch rf_src rf_in 0 belpac_input_match

* driver and its tank
xdrv rf_in drv_tank rf_drive det_ref vdd 0 belpac_driver
xtank drv_tank vdd 0 belpac_driver_tank

* port 2 at rf_drive
* A port loads its node with z0 at DC as well, so a bench blocking capacitor
* keeps the enable inputs at their own bias and the switches off.
* The port is left open through rport2 during the transient.
vport2 port2 0 dc 0 ac 0 portnum=2 z0=50
rport2 port2 port2_block 1e12
cblock port2_block rf_drive 1

* hold for the swing loop's control node, open during the transient
vhold hold 0 dc 0
rhold hold xdrv.trim 1e12

* hold for the loop's run signal: at the operating point there is no carrier, so without it
* the loop would wait throttled, with its pair off, the bias shift off and M30 on
vrunhold runhold 0 dc 0
rrunhold runhold xdrv.run 1e12

* every branch enabled
ven en_drv 0 {vdd}
ren en_drv en 200
xarr rf_drive en en en en vcas drain vdd vdrain 0 belpac_switch_array

* cascode gate from the bias stack, drain through the load network
xbias vbias ibias vcas 0 belpac_bias
xload drain vdrain out 0 belpac_load_network
rload out 0 50

.control
set num_threads=1

* run the carrier until the swing loop settles, then hold its control node and run there
* Without the carrier the loop waits throttled, so the S-parameters are taken at the loop's carrier state.
tran 2p 30n 0 2p
meas tran trim_hold avg v(xdrv.trim) from=25n to=30n
meas tran run_hold avg v(xdrv.run) from=25n to=30n
echo "trim_hold_v = $&trim_hold"
echo "run_hold_v = $&run_hold"
alter vhold dc = $&trim_hold
alter rhold = 1e-3
alter vrunhold dc = $&run_hold
alter rrunhold = 1e-3
alter rport2 = 1e-3

* S-parameters at the loop's carrier state, then with the throttle off (trim at 0 V)
* At 0 dBm the loop throttles the driver to an S21 of about 0.1, where the input's damping
* barely shows. The throttle off is the driver's most gain, which the loop nears at its floor
* with the weakest carrier, and where mu is least. Each state gets a coarse sweep and a fine
* sweep around the carrier in 5 MHz steps, written as real and imaginary parts.
set wr_singlescale
set wr_vecnames
foreach state 0 1
  if $state = 1
    alter vhold dc = 0
    set prefix = stability_off
  else
    set prefix = stability
  end
  foreach sweep 0 1
    if $sweep = 0
      sp dec 40 100meg 10g
      set file = {$prefix}.txt
    else
      sp lin 401 1.5g 3.5g
      set file = {$prefix}_fine.txt
    end
    let s11_re = real(S_1_1)
    let s11_im = imag(S_1_1)
    let s21_re = real(S_2_1)
    let s21_im = imag(S_2_1)
    let s12_re = real(S_1_2)
    let s12_im = imag(S_1_2)
    let s22_re = real(S_2_2)
    let s22_im = imag(S_2_2)
    wrdata $file s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im
  end
end
.endc
.end
