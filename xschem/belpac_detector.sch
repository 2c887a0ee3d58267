v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=drain}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=det_ref}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=det_rst}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=det_out}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=ref_out}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=gate_det}
T {coupling, 812 fF: the gate follows the drain at 0.97. Only the DC difference of vdrain and det_ref sits across it, never the drain swing} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l3 sig_type=std_logic lab=gate_ref}
C {devices/lab_pin.sym} 0 130 0 0 {name=l4 sig_type=std_logic lab=vss}
T {replica of C1, returned to vss: equal gate time constant} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -300 0 0 {name=R1 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l5 sig_type=std_logic lab=det_ref}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l6 sig_type=std_logic lab=gate_det}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l7 sig_type=std_logic lab=vss}
T {gate bias from det_ref, about 6 kohm: 5 ns with C1, so a DC step on the drain has gone before det_rst is released} 440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=R2 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 70 0 0 {name=l8 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 400 130 0 0 {name=l9 sig_type=std_logic lab=gate_ref}
C {devices/lab_pin.sym} 380 100 0 0 {name=l10 sig_type=std_logic lab=vss}
T {replica gate bias from vref, equal to R1} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -300 0 0 {name=M1 W=20 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l12 sig_type=std_logic lab=hold_det}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l13 sig_type=std_logic lab=gate_det}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l14 sig_type=std_logic lab=vss}
T {follower, thick oxide because its gate reaches the drain peak. W/L 40 keeps it in weak inversion at the decision, 10 um2 gives 2.9 mV sigma with M2} 840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=M2 W=20 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 130 0 0 {name=l16 sig_type=std_logic lab=hold_ref}
C {devices/lab_pin.sym} 780 100 0 0 {name=l17 sig_type=std_logic lab=gate_ref}
C {devices/lab_pin.sym} 820 100 0 0 {name=l18 sig_type=std_logic lab=vss}
T {replica follower, same size and orientation as M1} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l19 sig_type=std_logic lab=hold_det}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l20 sig_type=std_logic lab=vss}
T {hold, 206 fF with no load: after reset both holds creep alike, about 1 uA at the decision. Larger pushes M1 toward moderate inversion} 1240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l21 sig_type=std_logic lab=hold_ref}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l22 sig_type=std_logic lab=vss}
T {replica hold, equal to C3} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=M3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l23 sig_type=std_logic lab=hold_det}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l25 sig_type=std_logic lab=det_rst}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {reset, thin oxide (the hold never exceeds vdd). L 1 limits the fight with M1 to about 50 uA} 2040 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=M4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l27 sig_type=std_logic lab=hold_ref}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l29 sig_type=std_logic lab=det_rst}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l30 sig_type=std_logic lab=vss}
T {replica reset, equal to M3} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -300 0 0 {name=R3 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -330 0 0 {name=l31 sig_type=std_logic lab=hold_det}
C {devices/lab_pin.sym} 1600 -270 0 0 {name=l32 sig_type=std_logic lab=det_out}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l33 sig_type=std_logic lab=vss}
T {carrier filter, about 11 kohm: the overlap capacitance of M1 couples carrier ripple onto the hold} 1640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 100 0 0 {name=R4 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l34 sig_type=std_logic lab=hold_ref}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l35 sig_type=std_logic lab=ref_out}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l36 sig_type=std_logic lab=vss}
T {replica filter, equal to R3} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -300 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -330 0 0 {name=l37 sig_type=std_logic lab=det_out}
C {devices/lab_pin.sym} 2400 -270 0 0 {name=l38 sig_type=std_logic lab=vss}
T {filter cap: with R3 and the comparator input, about 3 ns, 30 dB down at the carrier} 2440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 100 0 0 {name=C6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 70 0 0 {name=l39 sig_type=std_logic lab=ref_out}
C {devices/lab_pin.sym} 2400 130 0 0 {name=l40 sig_type=std_logic lab=vss}
T {replica filter cap, equal to C5} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -300 0 0 {name=C7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -330 0 0 {name=l41 sig_type=std_logic lab=det_ref}
C {devices/lab_pin.sym} 2800 -270 0 0 {name=l42 sig_type=std_logic lab=vss}
T {returns the carrier current of R1 on chip, so det_ref stays quiet} 2840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 100 0 0 {name=C8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 70 0 0 {name=l43 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2800 130 0 0 {name=l44 sig_type=std_logic lab=vss}
T {equal to C7, so both references see the same pin load} 2840 40 0 0 0.2 0.2 {}
