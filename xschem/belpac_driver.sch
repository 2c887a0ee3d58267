v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=rf_in}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=drv_tank}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=rf_drive}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -150 0 0 {name=M1 W=150 L=0.5 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l1 sig_type=std_logic lab=drv_tank}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l3 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l4 sig_type=std_logic lab=vss}
T {driver, thick oxide: the drain rises to 4.6 V. 150 um holds the drain near 0 V for half a period, so the enable inputs get a long low phase even at ss_cold} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=M2 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=gbias}
C {devices/lab_pin.sym} 20 130 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 sig_type=std_logic lab=gbias}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {bias replica, one 10 um finger of M1: the driver current follows Vt, where a divider of vdd leaves ss_cold weak} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 100 0 0 {name=R1 W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 70 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 130 0 0 {name=l10 sig_type=std_logic lab=gbias}
C {devices/lab_pin.sym} 280 100 0 0 {name=l11 sig_type=std_logic lab=vss}
T {replica feed, 1.7 kohm: about 5 mA in M1 without carrier at tt} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 0 {name=l12 sig_type=std_logic lab=gbias}
C {devices/lab_pin.sym} 500 130 0 0 {name=l13 sig_type=std_logic lab=vss}
T {1.8 pF: holds the bias node at the carrier} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 100 0 0 {name=R2 W=5 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 70 0 0 {name=l14 sig_type=std_logic lab=gbias}
C {devices/lab_pin.sym} 700 130 0 0 {name=l15 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 680 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {gate termination, 145 ohm: sets the input match and keeps mu above 1.05 up to 3.5 GHz at ss_cold, where 180 ohm gave 1.042} 740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -150 0 0 {name=R3 W=2 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l17 sig_type=std_logic lab=drv_tank}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l19 sig_type=std_logic lab=vss}
T {tank shunt, 1.5 kohm: damps the tank so that mu stays above 1. The coil shorts it at DC} 340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -150 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l20 sig_type=std_logic lab=drv_tank}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l21 sig_type=std_logic lab=rf_drive}
T {coupling, 0.8 pF} 540 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -150 0 0 {name=C3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l22 sig_type=std_logic lab=rf_drive}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l23 sig_type=std_logic lab=vss}
T {0.4 pF: with C2 and the 15 enable inputs, rf_drive carries about 0.55 of the drain swing} 740 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -150 0 0 {name=R4 W=1 L=16.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -180 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -120 0 0 {name=l25 sig_type=std_logic lab=rf_drive}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l26 sig_type=std_logic lab=vss}
T {output bias, upper: with R5, 0.567 of vdd, which is 0.051 of vdd above the highest NOR trip point} 940 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -150 0 0 {name=R5 W=1 L=22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -180 0 0 {name=l27 sig_type=std_logic lab=rf_drive}
C {devices/lab_pin.sym} 1100 -120 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l29 sig_type=std_logic lab=vss}
T {output bias, lower: same width and material as R4, so the ratio holds at every corner} 1140 -210 0 0 0.2 0.2 {}
