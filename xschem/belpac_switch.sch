v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=gate}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vcas}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=drain}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vss}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=mid}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -150 0 0 {name=M1 W=324 L=0.5 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l1 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l2 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l3 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l4 sig_type=std_logic lab=vss}
T {cascode: 15 x 324 um gives about 4.9 mm, so it adds less on-resistance than the thin switch} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M2 W=88 L=0.15 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 0 {name=l5 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 80 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 50 0 0 {name=l7 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 50 0 0 {name=l8 sig_type=std_logic lab=vss}
T {thin switch: 88 um sets the unit saturation current, strong enough at ss_hot (1.3 mm in all) yet an LSB 13 dB down at ff_cold} 40 -10 0 0 0.2 0.2 {}
T {16 fingers of 5.5 um, contacted at both ends, hold the gate resistance near 10 ohm a unit} 40 10 0 0 0.2 0.2 {}
