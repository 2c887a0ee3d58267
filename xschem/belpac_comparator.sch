v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l1 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {clock buffer input, minimum load on the cmp_clk pin} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l5 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l7 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {clock buffer input, 2 to 1 for equal edges} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l9 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l11 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {clock buffer output: drives the tail and four precharge gates} 340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l13 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l15 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {clock buffer output, fan-out about 3} 340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 330 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 300 0 0 {name=l19 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 620 300 0 0 {name=l20 sig_type=std_logic lab=vss}
T {tail switch, short and wide so the pair keeps its headroom at 0.8 V common mode} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M6 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l21 sig_type=std_logic lab=di_n}
C {devices/lab_pin.sym} 620 130 0 0 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 100 0 0 {name=l23 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 620 100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {input pair, 8 um2 each: with the latch devices, 2.7 mV offset sigma} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M7 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l25 sig_type=std_logic lab=di_p}
C {devices/lab_pin.sym} 920 130 0 0 {name=l26 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 880 100 0 0 {name=l27 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 920 100 0 0 {name=l28 sig_type=std_logic lab=vss}
T {input pair, equal to M6} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M8 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l29 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l30 sig_type=std_logic lab=di_n}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l31 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l32 sig_type=std_logic lab=vss}
T {latch nmos, L 0.3 for matching} 640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M9 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l33 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l34 sig_type=std_logic lab=di_p}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l35 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l36 sig_type=std_logic lab=vss}
T {latch nmos, L 0.3 for matching} 940 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M10 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l37 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l39 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {latch pmos, L 0.3 for matching} 640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M11 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l41 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l43 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {latch pmos, L 0.3 for matching} 940 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l45 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l47 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {output precharge, 1 um: resets a latch node well within half a clock} 1240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l49 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l51 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {output precharge, 1 um: resets a latch node well within half a clock} 1440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l53 sig_type=std_logic lab=di_n}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l55 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {inner precharge: clears the pair's drains so no decision carries over} 1240 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l57 sig_type=std_logic lab=di_p}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l59 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {inner precharge, same size as M14} 1440 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -270 0 0 {name=l61 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1720 -330 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l63 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {output buffer: every cycle starts from the same state, so the SR latch leaves no memory on the latch nodes} 1740 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=M17 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -130 0 0 {name=l65 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1720 -70 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l67 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l68 sig_type=std_logic lab=vss}
T {output buffer, minimum size: drives only the SR latch} 1740 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -270 0 0 {name=l69 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1920 -330 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l71 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1920 -300 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {output buffer, equal to M16} 1940 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=l73 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l75 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l76 sig_type=std_logic lab=vss}
T {output buffer, minimum size: drives only the SR latch} 1940 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -270 0 0 {name=l77 sig_type=std_logic lab=nor_q}
C {devices/lab_pin.sym} 2120 -330 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l79 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {SR latch of two NOR gates: set and clear are both low during precharge, so q holds} 2140 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -70 0 0 {name=l81 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2120 -130 0 0 {name=l82 sig_type=std_logic lab=nor_q}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l83 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2120 -100 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {SR latch, small: static load, 4 to 1 for the series pull-up} 2140 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 0 0 {name=l85 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l87 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l88 sig_type=std_logic lab=vss}
T {SR latch, small: static load, 4 to 1 for the series pull-up} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=M23 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l89 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l91 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l92 sig_type=std_logic lab=vss}
T {SR latch, small: static load, 4 to 1 for the series pull-up} 2340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=M24 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -270 0 0 {name=l93 sig_type=std_logic lab=nor_qb}
C {devices/lab_pin.sym} 2520 -330 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l95 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 2520 -300 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {SR latch, small: static load, 4 to 1 for the series pull-up} 2540 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -100 0 0 {name=M25 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -70 0 0 {name=l97 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2520 -130 0 0 {name=l98 sig_type=std_logic lab=nor_qb}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l99 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2520 -100 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {SR latch, small: static load, 4 to 1 for the series pull-up} 2540 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=M26 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 70 0 0 {name=l101 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2520 130 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l103 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 2520 100 0 0 {name=l104 sig_type=std_logic lab=vss}
T {SR latch, small: static load, 4 to 1 for the series pull-up} 2540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=M27 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 70 0 0 {name=l105 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2720 130 0 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l107 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2720 100 0 0 {name=l108 sig_type=std_logic lab=vss}
T {SR latch, small: static load, 4 to 1 for the series pull-up} 2740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -300 0 0 {name=M28 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -270 0 0 {name=l109 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2920 -330 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=l111 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2920 -300 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {output inverter: out is high when inp was above inn} 2940 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -100 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -130 0 0 {name=l113 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2920 -70 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2880 -100 0 0 {name=l115 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2920 -100 0 0 {name=l116 sig_type=std_logic lab=vss}
T {output inverter, 2 to 1 for equal edges into cmp_out} 2940 -160 0 0 0.2 0.2 {}
