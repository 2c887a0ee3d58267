v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=rf_in}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=drv_tank}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=rf_drive}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=det_ref}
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
C {sky130_fd_pr/res_high_po.sym} 0 350 0 0 {name=R6 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 320 0 0 {name=l101 sig_type=std_logic lab=det_ref}
C {devices/lab_pin.sym} 0 380 0 0 {name=l102 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} -20 350 0 0 {name=l103 sig_type=std_logic lab=vss}
T {level divider, upper: with R7, 0.742 of det_ref (1.48 V), 4.5 % under the first level of 0.777. The top of rf_drive then sits near 1.74 to 1.78 V over the corners, which leaves room for det_ref 5 % high, and gives more power at ss_hot and more PAE at tt} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 350 0 0 {name=R7 W=1 L=36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 320 0 0 {name=l104 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 200 380 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 350 0 0 {name=l106 sig_type=std_logic lab=vss}
T {level divider, lower: same material as R6, so the ratio holds at every corner} 240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 350 0 0 {name=M3 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 320 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 350 0 0 {name=l108 sig_type=std_logic lab=rf_drive}
C {devices/lab_pin.sym} 420 380 0 0 {name=l109 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 420 350 0 0 {name=l110 sig_type=std_logic lab=vss}
T {peak follower: low Vt leaves the error pair room to work at 1.62 V} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 350 0 0 {name=C4 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 320 0 0 {name=l111 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 600 380 0 0 {name=l112 sig_type=std_logic lab=vss}
T {peak hold, 0.1 pF: with the 20 kohm bleed it follows a falling top within 2 ns, which keeps the loop's phase margin} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 350 0 0 {name=R8 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 320 0 0 {name=l113 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 800 380 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 350 0 0 {name=l115 sig_type=std_logic lab=vss}
T {peak bleed, about 20 kohm} 840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 350 0 0 {name=M4 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 350 0 0 {name=l117 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l118 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l119 sig_type=std_logic lab=vss}
T {replica follower: the same device and bleed as M3, so its Vgs cancels} 1040 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 350 0 0 {name=C5 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 320 0 0 {name=l120 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1200 380 0 0 {name=l121 sig_type=std_logic lab=vss}
T {replica hold, matches C4} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 350 0 0 {name=R9 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 320 0 0 {name=l122 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1400 380 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l124 sig_type=std_logic lab=vss}
T {replica bleed, matches R8} 1440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M5 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l125 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 600 0 0 {name=l126 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 20 630 0 0 {name=l127 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 600 0 0 {name=l128 sig_type=std_logic lab=vss}
T {error pair, peak side} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=M6 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l129 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 180 600 0 0 {name=l130 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 220 630 0 0 {name=l131 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 600 0 0 {name=l132 sig_type=std_logic lab=vss}
T {error pair, replica side} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R10 W=1 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l133 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 630 0 0 {name=l134 sig_type=std_logic lab=tailsw}
C {devices/lab_pin.sym} 380 600 0 0 {name=l135 sig_type=std_logic lab=vss}
T {pair tail, about 2.7 kohm. It returns through M22, so the pair draws nothing and cannot wind the integrator down while run is low} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M7 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 600 0 0 {name=l137 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 620 630 0 0 {name=l138 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 620 600 0 0 {name=l139 sig_type=std_logic lab=vdd}
T {mirror load, diode side: 10 um keeps the pair out of triode at ss_cold} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M8 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l141 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 820 630 0 0 {name=l142 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 820 600 0 0 {name=l143 sig_type=std_logic lab=vdd}
T {mirror load, output side} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=R11 W=1 L=31 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l144 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l145 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 980 600 0 0 {name=l146 sig_type=std_logic lab=vss}
T {compensation zero, about 10 kohm: damps the slow mode of the bias shift. With the 50 um throttle, 13 kohm on 0.45 pF overshot 31 % after the loop step at ff_cold, and 9 kohm settled in 25.1 ns at ss_hot} 1040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C6 model=cap_mim_m3_1 W=16.5 L=16.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l147 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l148 sig_type=std_logic lab=vss}
T {integrator, 0.55 pF: with the zero, it sets the overshoot at ff_cold (26 % at 0.55 pF and 9 kohm, 20 % at 0.65 pF and 9 kohm, which settled in 25.1 ns at ss_hot)} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 850 0 0 {name=R12 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 820 0 0 {name=l149 sig_type=std_logic lab=rf_drive}
C {devices/lab_pin.sym} 0 880 0 0 {name=l150 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} -20 850 0 0 {name=l151 sig_type=std_logic lab=vss}
T {bias shift, about 20 kohm: with M9 fully on it lowers rf_drive by about 0.13 V and no more} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 850 0 0 {name=M9 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 820 0 0 {name=l152 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} 180 850 0 0 {name=l153 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 220 880 0 0 {name=l154 sig_type=std_logic lab=gated}
C {devices/lab_pin.sym} 220 850 0 0 {name=l155 sig_type=std_logic lab=vss}
T {bias shift switch: low Vt, so it acts before M10 and the slow corners keep their full swing. Its source returns through M21, so the shift acts only while a carrier is seen} 240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 850 0 0 {name=M10 W=50 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 820 0 0 {name=l156 sig_type=std_logic lab=gbias}
C {devices/lab_pin.sym} 380 850 0 0 {name=l157 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 420 880 0 0 {name=l158 sig_type=std_logic lab=throttle}
C {devices/lab_pin.sym} 420 850 0 0 {name=l159 sig_type=std_logic lab=vss}
T {driver throttle: thick Vt, so it acts only after the shift is used up. 50 um holds the top at 1.82 V with +3 dBm of input at ff_cold, where 40 um ran out at 1.88 V. 80 um overshot 40 % after the loop step at ff_cold} 440 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 850 0 0 {name=R13 W=1 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 820 0 0 {name=l160 sig_type=std_logic lab=throttle}
C {devices/lab_pin.sym} 600 880 0 0 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 850 0 0 {name=l162 sig_type=std_logic lab=vss}
T {throttle degeneration, about 0.5 kohm: sets the loop gain} 640 790 0 0 0.2 0.2 {}
T {carrier detector: rf_in against its own bias, so it sees the carrier whatever the throttle does} -400 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=R14 W=1 L=22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l202 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l203 sig_type=std_logic lab=vss}
T {detector bias, upper: with R23 and R15, dbias sits at 0.81 of vdd. At 0.65 of vdd the followers sat so low that the comparator's tail had 0.04 V and 4 uA at ss_cold, and the carrier node took 7 ns to turn} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1100 0 0 {name=R15 W=1 L=105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l204 sig_type=std_logic lab=dbias}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l206 sig_type=std_logic lab=vss}
T {detector bias, lower} 240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R23 W=1 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l281 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l282 sig_type=std_logic lab=dbias}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l283 sig_type=std_logic lab=vss}
T {threshold step, 0.8 kohm: the reference follower's gate sits 2.5/130 of vdd (35 mV at 1.8 V) above the sense follower's, so the comparator reads no carrier until the sense hold has risen by that much. A resistor ratio sets it, so mismatch moves it by only a few mV. 3/130 gave -7.0 dBm at ff_hot once the wider throttle had changed the waiting driver's input} 40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=C13 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l284 sig_type=std_logic lab=dbias}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l285 sig_type=std_logic lab=vss}
T {bias decoupling, 0.2 pF: keeps the carrier that R16 returns off dbias and dref, where the reference follower rectified it and raised cref with the sense side} 240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1100 0 0 {name=C7 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l207 sig_type=std_logic lab=dsense}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l208 sig_type=std_logic lab=rf_in}
T {coupling, 0.13 pF: passes about 0.9 of rf_in's swing and loads rf_in far less than M1} 440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1100 0 0 {name=R16 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l209 sig_type=std_logic lab=dbias}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l210 sig_type=std_logic lab=dsense}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l211 sig_type=std_logic lab=vss}
T {sense bias, 5 kohm: the coupling's corner lies near 250 MHz, far under the carrier. 20 kohm let the slow rise of rf_in's bias after a carrier loss, while the loop winds up, lift dsense by some 90 mV and hold run high} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1100 0 0 {name=M11 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l213 sig_type=std_logic lab=dsense}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l214 sig_type=std_logic lab=cin}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l215 sig_type=std_logic lab=vss}
T {sense follower: the same device and bleed as M12, so only the carrier's swing tells them apart} 840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1100 0 0 {name=C8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l216 sig_type=std_logic lab=cin}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l217 sig_type=std_logic lab=vss}
T {sense hold, 0.2 pF: with R17 run falls 6 ns (tt) after a 0 dBm carrier stops} 1040 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1100 0 0 {name=R17 W=1 L=170 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l218 sig_type=std_logic lab=cin}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l220 sig_type=std_logic lab=vss}
T {sense bleed, about 57 kohm: with the faster comparator it sets run's decay near 6 ns at tt} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1100 0 0 {name=M12 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l222 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l223 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l224 sig_type=std_logic lab=vss}
T {reference follower, on the threshold step above dbias} 1440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1100 0 0 {name=C9 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l225 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 1600 1130 0 0 {name=l226 sig_type=std_logic lab=vss}
T {reference hold, matches C8} 1640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1100 0 0 {name=R18 W=1 L=170 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l227 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l228 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l229 sig_type=std_logic lab=vss}
T {reference bleed, matches R17} 1840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1350 0 0 {name=M13 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l230 sig_type=std_logic lab=cmir}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l231 sig_type=std_logic lab=cin}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l232 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l233 sig_type=std_logic lab=vss}
T {comparator, sense side: the same as M14. A 2:1 width ratio set the threshold before, but its offset grew with temperature while the followers rectify less when hot, and the turn-on moved from -8 dBm at ss_cold to -5 dBm at ff_hot} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1350 0 0 {name=M14 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l234 sig_type=std_logic lab=carrier}
C {devices/lab_pin.sym} 180 1350 0 0 {name=l235 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 220 1380 0 0 {name=l236 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l237 sig_type=std_logic lab=vss}
T {comparator, reference side} 240 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1350 0 0 {name=R19 W=1 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1320 0 0 {name=l238 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 400 1380 0 0 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l240 sig_type=std_logic lab=vss}
T {comparator tail, about 2.7 kohm: with 10 kohm the carrier node crawled through the hold inverter's trip point for several ns at ss_cold} 440 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1350 0 0 {name=M15 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l241 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l242 sig_type=std_logic lab=cmir}
C {devices/lab_pin.sym} 620 1380 0 0 {name=l243 sig_type=std_logic lab=cmir}
C {devices/lab_pin.sym} 620 1350 0 0 {name=l244 sig_type=std_logic lab=vdd}
T {comparator mirror, diode side: sized for the larger tail} 640 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1350 0 0 {name=M16 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1350 0 0 {name=l246 sig_type=std_logic lab=cmir}
C {devices/lab_pin.sym} 820 1380 0 0 {name=l247 sig_type=std_logic lab=carrier}
C {devices/lab_pin.sym} 820 1350 0 0 {name=l248 sig_type=std_logic lab=vdd}
T {comparator mirror, output side: the carrier node is high while a carrier is seen} 840 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1350 0 0 {name=M17 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1350 0 0 {name=l250 sig_type=std_logic lab=carrier}
C {devices/lab_pin.sym} 1020 1380 0 0 {name=l251 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1020 1350 0 0 {name=l252 sig_type=std_logic lab=vdd}
T {hold inverter, pull-up: hold is high without a carrier} 1040 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1350 0 0 {name=M18 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1320 0 0 {name=l253 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1180 1350 0 0 {name=l254 sig_type=std_logic lab=carrier}
C {devices/lab_pin.sym} 1220 1380 0 0 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1350 0 0 {name=l256 sig_type=std_logic lab=vss}
T {hold inverter, pull-down} 1240 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1350 0 0 {name=M19 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1320 0 0 {name=l257 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1350 0 0 {name=l258 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1420 1380 0 0 {name=l259 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 1420 1350 0 0 {name=l260 sig_type=std_logic lab=vdd}
T {run NOR, pull-up on hold: 4 um, as two in series must still lift run within 1 ns at ss_cold} 1440 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1350 0 0 {name=M20 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1320 0 0 {name=l261 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1580 1350 0 0 {name=l262 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1620 1380 0 0 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1350 0 0 {name=l264 sig_type=std_logic lab=vss}
T {run NOR, pull-down on hold} 1640 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1350 0 0 {name=M21 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1320 0 0 {name=l265 sig_type=std_logic lab=gated}
C {devices/lab_pin.sym} 1780 1350 0 0 {name=l266 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1820 1380 0 0 {name=l267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1350 0 0 {name=l268 sig_type=std_logic lab=vss}
T {shift gate: the same size as M9, so the shift keeps its 0.13 V with a carrier, and without one the NOR's bias stays where R4 and R5 put it} 1840 1290 0 0 0.2 0.2 {}
T {loop start: without a carrier, and until the power-on delay has run, the driver waits fully throttled with the integrator preset, so no carrier start meets a wound-up loop} -400 1560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1650 0 0 {name=M26 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1620 0 0 {name=l401 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l402 sig_type=std_logic lab=porn}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l403 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l404 sig_type=std_logic lab=vdd}
T {run NOR, pull-up on porn, in series with M19} 40 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1650 0 0 {name=M27 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1620 0 0 {name=l405 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 180 1650 0 0 {name=l406 sig_type=std_logic lab=porn}
C {devices/lab_pin.sym} 220 1680 0 0 {name=l407 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1650 0 0 {name=l408 sig_type=std_logic lab=vss}
T {run NOR, pull-down on porn: run is low while the power-on delay runs} 240 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1650 0 0 {name=R20 W=1 L=120 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1620 0 0 {name=l409 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 1680 0 0 {name=l410 sig_type=std_logic lab=por}
C {devices/lab_pin.sym} 380 1650 0 0 {name=l411 sig_type=std_logic lab=vss}
T {power-on delay, about 39 kohm} 440 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1650 0 0 {name=C10 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1620 0 0 {name=l412 sig_type=std_logic lab=por}
C {devices/lab_pin.sym} 600 1680 0 0 {name=l413 sig_type=std_logic lab=vss}
T {power-on delay, 0.2 pF: por crosses half of vdd some 5 ns after vdd is up, when the preset is complete} 640 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1650 0 0 {name=M24 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1620 0 0 {name=l414 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1650 0 0 {name=l415 sig_type=std_logic lab=por}
C {devices/lab_pin.sym} 820 1680 0 0 {name=l416 sig_type=std_logic lab=porn}
C {devices/lab_pin.sym} 820 1650 0 0 {name=l417 sig_type=std_logic lab=vdd}
T {power-on inverter, pull-up: porn follows vdd as it rises} 840 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1650 0 0 {name=M25 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1620 0 0 {name=l418 sig_type=std_logic lab=porn}
C {devices/lab_pin.sym} 980 1650 0 0 {name=l419 sig_type=std_logic lab=por}
C {devices/lab_pin.sym} 1020 1680 0 0 {name=l420 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1650 0 0 {name=l421 sig_type=std_logic lab=vss}
T {power-on inverter, pull-down} 1040 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1650 0 0 {name=M22 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1620 0 0 {name=l422 sig_type=std_logic lab=tailsw}
C {devices/lab_pin.sym} 1180 1650 0 0 {name=l423 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1220 1680 0 0 {name=l424 sig_type=std_logic lab=tailrun}
C {devices/lab_pin.sym} 1220 1650 0 0 {name=l425 sig_type=std_logic lab=vss}
T {tail switch: about 0.15 kohm on, small beside R10} 1240 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1650 0 0 {name=M23 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1620 0 0 {name=l426 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1650 0 0 {name=l427 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1420 1680 0 0 {name=l428 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1420 1650 0 0 {name=l429 sig_type=std_logic lab=vdd}
T {integrator preset: holds C6 at vdd, where M10 throttles fully, while run is low. It pulls on C6 itself, because through R11 it lagged the 5 ns rise of vdd. A preset at 1.6 V gave 2.18 V at the restart at ff_cold} 1440 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=M28 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l431 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l432 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l433 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l434 sig_type=std_logic lab=vdd}
T {stop inverter, pull-up: stop is high while run is low} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1900 0 0 {name=M29 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1870 0 0 {name=l435 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 180 1900 0 0 {name=l436 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 220 1930 0 0 {name=l437 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1900 0 0 {name=l438 sig_type=std_logic lab=vss}
T {stop inverter, pull-down} 240 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1900 0 0 {name=M30 W=40 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l439 sig_type=std_logic lab=gbias}
C {devices/lab_pin.sym} 380 1900 0 0 {name=l440 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l441 sig_type=std_logic lab=throttle}
C {devices/lab_pin.sym} 420 1900 0 0 {name=l442 sig_type=std_logic lab=vss}
T {waiting throttle, beside M10 and off while the loop runs: it holds the top in the 3 ns before the detector turns, where the shift is still off. 40 um keeps a +3 dBm start at 1.87 V at ff_hot, where 14 um gave 1.89 V with M10 at 80 um} 440 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2150 0 0 {name=M31 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2120 0 0 {name=l443 sig_type=std_logic lab=tailrun}
C {devices/lab_pin.sym} -20 2150 0 0 {name=l444 sig_type=std_logic lab=seen}
C {devices/lab_pin.sym} 20 2180 0 0 {name=l445 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2150 0 0 {name=l446 sig_type=std_logic lab=vss}
T {freeze switch, in series with M22: opens the pair's tail within a carrier period or two of the carrier's loss, so trim returns to C6 and the loop holds through a short gap} 40 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2150 0 0 {name=C11 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2120 0 0 {name=l447 sig_type=std_logic lab=ksense}
C {devices/lab_pin.sym} 200 2180 0 0 {name=l448 sig_type=std_logic lab=rf_in}
T {coupling, 70 fF: passes 0.9 of rf_in's swing to M33, and loads rf_in far less than M1} 240 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2150 0 0 {name=R22 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 2180 0 0 {name=l449 sig_type=std_logic lab=ksense}
C {devices/lab_pin.sym} 400 2120 0 0 {name=l450 sig_type=std_logic lab=kbias}
C {devices/lab_pin.sym} 380 2150 0 0 {name=l451 sig_type=std_logic lab=vss}
T {bias feed, about 5 kohm: passes 0.94 of the carrier, and keeps the slow rise of rf_in's bias after a carrier loss off M33, which at 19 kohm held seen high for 23 ns at ss_cold} 440 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2150 0 0 {name=M32 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 2120 0 0 {name=l452 sig_type=std_logic lab=kbias}
C {devices/lab_pin.sym} 580 2150 0 0 {name=l453 sig_type=std_logic lab=kbias}
C {devices/lab_pin.sym} 620 2180 0 0 {name=l454 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2150 0 0 {name=l455 sig_type=std_logic lab=vss}
T {replica of M33 at twice its width: sets M33's idle current at half the reference, so the threshold follows from a ratio, not from Vt. Five fingers put seen's turn-on at -8 dBm at tt, above run's turn-off. One finger left miss at 0.73 V without a carrier, too close to M37's trip} 640 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2150 0 0 {name=R21 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 2180 0 0 {name=l456 sig_type=std_logic lab=kbias}
C {devices/lab_pin.sym} 800 2120 0 0 {name=l457 sig_type=std_logic lab=kmid}
C {devices/lab_pin.sym} 780 2150 0 0 {name=l458 sig_type=std_logic lab=vss}
T {reference, about 19 kohm between the two diodes} 840 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2150 0 0 {name=M35 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2120 0 0 {name=l459 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 2150 0 0 {name=l460 sig_type=std_logic lab=kmid}
C {devices/lab_pin.sym} 1020 2180 0 0 {name=l461 sig_type=std_logic lab=kmid}
C {devices/lab_pin.sym} 1020 2150 0 0 {name=l462 sig_type=std_logic lab=vdd}
T {reference mirror, diode} 1040 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2150 0 0 {name=M34 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2120 0 0 {name=l463 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 2150 0 0 {name=l464 sig_type=std_logic lab=kmid}
C {devices/lab_pin.sym} 1220 2180 0 0 {name=l465 sig_type=std_logic lab=miss}
C {devices/lab_pin.sym} 1220 2150 0 0 {name=l466 sig_type=std_logic lab=vdd}
T {recharge of miss, 4/3 of the reference} 1240 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2150 0 0 {name=M33 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2120 0 0 {name=l467 sig_type=std_logic lab=miss}
C {devices/lab_pin.sym} 1380 2150 0 0 {name=l468 sig_type=std_logic lab=ksense}
C {devices/lab_pin.sym} 1420 2180 0 0 {name=l469 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 2150 0 0 {name=l470 sig_type=std_logic lab=vss}
T {missing-pulse switch: empties miss at every carrier peak} 1440 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2150 0 0 {name=M36 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2120 0 0 {name=l471 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 2150 0 0 {name=l472 sig_type=std_logic lab=miss}
C {devices/lab_pin.sym} 1620 2180 0 0 {name=l473 sig_type=std_logic lab=seen}
C {devices/lab_pin.sym} 1620 2150 0 0 {name=l474 sig_type=std_logic lab=vdd}
T {seen pull-up, weak: the loop runs again only once the peak hold has recharged} 1640 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2150 0 0 {name=M37 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2120 0 0 {name=l475 sig_type=std_logic lab=seen}
C {devices/lab_pin.sym} 1780 2150 0 0 {name=l476 sig_type=std_logic lab=miss}
C {devices/lab_pin.sym} 1820 2180 0 0 {name=l477 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 2150 0 0 {name=l478 sig_type=std_logic lab=vss}
T {seen pull-down, strong: trips low, so the freeze is fast} 1840 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2150 0 0 {name=C12 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2120 0 0 {name=l479 sig_type=std_logic lab=kbias}
C {devices/lab_pin.sym} 2000 2180 0 0 {name=l480 sig_type=std_logic lab=vss}
T {0.2 pF: holds kbias against the carrier that R22 feeds back} 2040 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M40 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l483 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l484 sig_type=std_logic lab=seen}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l485 sig_type=std_logic lab=lost}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l486 sig_type=std_logic lab=vdd}
T {lost inverter, pull-up} 40 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2400 0 0 {name=M41 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2370 0 0 {name=l487 sig_type=std_logic lab=lost}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l488 sig_type=std_logic lab=seen}
C {devices/lab_pin.sym} 220 2430 0 0 {name=l489 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l490 sig_type=std_logic lab=vss}
T {lost inverter, pull-down} 240 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=M38 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l491 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l492 sig_type=std_logic lab=seen}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l493 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l494 sig_type=std_logic lab=vdd}
T {bypass of R11 while the carrier is lost, with M39: trim returns to C6 within a few hundred ps rather than through the 13 kohm zero, so it holds its value under the carrier} 440 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=M39 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l495 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l496 sig_type=std_logic lab=lost}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l497 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l498 sig_type=std_logic lab=vss}
T {bypass, n side: passes the low trim of the slow corners} 640 2340 0 0 0.2 0.2 {}
