belpac threshold bench: the driver alone, carrier level ramped in dB through the detectors' thresholds

.include ../spice/belpac_passives.spice

* supplies and reference
vdd vdd 0 {vdd}
vdr vdrain 0 {vdrain}
vdet_ref det_ref 0 2.0

* available power in dBm, from 50 ohm
* -100 dBm stands for no carrier. A 0 dBm burst from 20 to 40 ns gives the start and the decay.
* Then two triangles between -24 and -3 dBm: 0.4 dB/ns, then 0.2 dB/ns, for the lag correction.
vlevel dbm 0 pwl(0 -100 20n -100 20.01n 0 40n 0 40.01n -100 55n -100 55.01n -24
+ 107.5n -3 160n -24 265n -3 370n -24)
bcarrier src 0 v=0.632456*pow(10, v(dbm)/20)*sin(2*3.14159265358979*2267.52e6*time)
rsource src rf_src 50
xmatch rf_src rf_in 0 belpac_input_match

* driver and its tank
xdrv rf_in drv_tank rf_drive det_ref vdd 0 belpac_driver
xtank drv_tank vdd 0 belpac_driver_tank

* next stage: the 15 enable cells with every branch held off
xen1 rf_drive 0 gate1 nor1 mid1 vdd vdrain 0 belpac_enable
xen2 rf_drive 0 gate2 nor2 mid2 vdd vdrain 0 belpac_enable
xen3 rf_drive 0 gate3 nor3 mid3 vdd vdrain 0 belpac_enable
xen4 rf_drive 0 gate4 nor4 mid4 vdd vdrain 0 belpac_enable
xen5 rf_drive 0 gate5 nor5 mid5 vdd vdrain 0 belpac_enable
xen6 rf_drive 0 gate6 nor6 mid6 vdd vdrain 0 belpac_enable
xen7 rf_drive 0 gate7 nor7 mid7 vdd vdrain 0 belpac_enable
xen8 rf_drive 0 gate8 nor8 mid8 vdd vdrain 0 belpac_enable
xen9 rf_drive 0 gate9 nor9 mid9 vdd vdrain 0 belpac_enable
xen10 rf_drive 0 gate10 nor10 mid10 vdd vdrain 0 belpac_enable
xen11 rf_drive 0 gate11 nor11 mid11 vdd vdrain 0 belpac_enable
xen12 rf_drive 0 gate12 nor12 mid12 vdd vdrain 0 belpac_enable
xen13 rf_drive 0 gate13 nor13 mid13 vdd vdrain 0 belpac_enable
xen14 rf_drive 0 gate14 nor14 mid14 vdd vdrain 0 belpac_enable
xen15 rf_drive 0 gate15 nor15 mid15 vdd vdrain 0 belpac_enable

.control
set num_threads=1
save v(dbm) v(xdrv.run) v(xdrv.seen)
* a 10 ps step limit keeps about 44 points a carrier period on the detectors' peaks
tran 5p 370n 0 10p
set wr_singlescale
set wr_vecnames
wrdata threshold.txt v(dbm) v(xdrv.run) v(xdrv.seen)
.endc
.end
