v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=rf}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=en}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=gate}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=nor}
C {devices/opin.sym} -400 -190 0 0 {name=p8 lab=mid}
T {nor and mid are brought out only so that the benches can probe them on the extracted array} -380 -230 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vdrain}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter, minimum size: static input} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {enable inverter, minimum size} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M3 W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l9 sig_type=std_logic lab=nor_p}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l11 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {NOR pull-up, enable side, outer} 340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M4 W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l13 sig_type=std_logic lab=nor}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l14 sig_type=std_logic lab=nor_p}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l15 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {NOR pull-up, RF side next to the output: 4 to 1 on the nfet sets the trip point near vdd/2} 340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 50 0 0 {name=M5 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 20 0 0 {name=l17 sig_type=std_logic lab=nor}
C {devices/lab_pin.sym} 320 80 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 50 0 0 {name=l19 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 320 50 0 0 {name=l20 sig_type=std_logic lab=vss}
T {NOR pull-down, RF side: 3 um for full swing into the taper at 2.27 GHz} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 50 0 0 {name=M6 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 20 0 0 {name=l21 sig_type=std_logic lab=nor}
C {devices/lab_pin.sym} 520 80 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 50 0 0 {name=l23 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 520 50 0 0 {name=l24 sig_type=std_logic lab=vss}
T {NOR pull-down, enable side: holds the NOR low when disabled} 540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=M7 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l25 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l26 sig_type=std_logic lab=vdrain}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l27 sig_type=std_logic lab=nor}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l28 sig_type=std_logic lab=vdrain}
T {first taper stage, fan-out about 3 from the NOR, on the drain supply so that vdd ripple does not move its edges} 740 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 50 0 0 {name=M8 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 20 0 0 {name=l29 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 720 80 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 50 0 0 {name=l31 sig_type=std_logic lab=nor}
C {devices/lab_pin.sym} 720 50 0 0 {name=l32 sig_type=std_logic lab=vss}
T {first taper stage} 740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=M9 W=42 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l33 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l34 sig_type=std_logic lab=vdrain}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l35 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l36 sig_type=std_logic lab=vdrain}
T {last stage, pull-up about twice the pull-down: the longer on-time gives 0.1 dB at ss_hot} 940 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 50 0 0 {name=M10 W=22 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 20 0 0 {name=l37 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 920 80 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 50 0 0 {name=l39 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 920 50 0 0 {name=l40 sig_type=std_logic lab=vss}
T {last stage, fan-out about 3: about 40 ps edges into the 88 um switch gate and its Miller load} 940 -10 0 0 0.2 0.2 {}
