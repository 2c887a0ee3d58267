v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vbias}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=ibias}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=vcas}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -150 0 0 {name=M1 W=18 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l2 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l4 sig_type=std_logic lab=vss}
T {upper diode: 18/1 puts vcas low enough that an off unit's middle node stays 0.2 V under the thin switch rating at ff_cold, at a cost of 0.06 dB at ss_hot} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 50 0 0 {name=M2 W=18 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 0 {name=l5 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 20 80 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 50 0 0 {name=l7 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 20 50 0 0 {name=l8 sig_type=std_logic lab=vss}
T {lower diode, same size so the stack splits evenly} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -150 0 0 {name=R1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l10 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l11 sig_type=std_logic lab=vss}
T {isolates the bench current pin from the RF on vcas, about 6 kohm} 340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l14 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l15 sig_type=std_logic lab=vss}
T {local decoupling of the bias rail that feeds the bench current} 740 -160 0 0 0.2 0.2 {}
