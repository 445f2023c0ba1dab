v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=p[3]}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=p[2]}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=p[1]}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=p[0]}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=vss}
C {divider_cell.sym} -100 -400 0 0 {name=x0}
C {devices/lab_pin.sym} -180 -440 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -180 -400 0 0 {name=l2 sig_type=std_logic lab=mo1}
C {devices/lab_pin.sym} -180 -360 0 0 {name=l3 sig_type=std_logic lab=p[0]}
C {devices/lab_pin.sym} -20 -420 0 1 {name=l4 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} -20 -380 0 1 {name=l5 sig_type=std_logic lab=mo0}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l7 sig_type=std_logic lab=vss}
T {full rate, sized for 1.3 GHz at slow} -160 -530 0 0 0.25 0.25 {}
C {divider_cell.sym} 200 -400 0 0 {name=x1}
C {devices/lab_pin.sym} 120 -440 0 0 {name=l8 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l9 sig_type=std_logic lab=mo2}
C {devices/lab_pin.sym} 120 -360 0 0 {name=l10 sig_type=std_logic lab=p[1]}
C {devices/lab_pin.sym} 280 -420 0 1 {name=l11 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 280 -380 0 1 {name=l12 sig_type=std_logic lab=mo1}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l14 sig_type=std_logic lab=vss}
T {same cell, half rate} 140 -530 0 0 0.25 0.25 {}
C {divider_cell.sym} 500 -400 0 0 {name=x2}
C {devices/lab_pin.sym} 420 -440 0 0 {name=l15 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l16 sig_type=std_logic lab=mo3}
C {devices/lab_pin.sym} 420 -360 0 0 {name=l17 sig_type=std_logic lab=p[2]}
C {devices/lab_pin.sym} 580 -420 0 1 {name=l18 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 580 -380 0 1 {name=l19 sig_type=std_logic lab=mo2}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l21 sig_type=std_logic lab=vss}
T {same cell} 440 -530 0 0 0.25 0.25 {}
C {divider_cell.sym} 800 -400 0 0 {name=x3}
C {devices/lab_pin.sym} 720 -440 0 0 {name=l22 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -360 0 0 {name=l24 sig_type=std_logic lab=p[3]}
C {devices/lab_pin.sym} 880 -420 0 1 {name=l25 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 880 -380 0 1 {name=l26 sig_type=std_logic lab=mo3}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {mi tied high, out taken from its qa} 740 -530 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -70 0 1 {name=lM1_1 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} -80 -130 0 1 {name=lM1_2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 -100 0 0 {name=lM1_3 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} -80 -100 0 1 {name=lM1_4 sig_type=std_logic lab=vdd}
T {fan-out of 3 to the output inverter} -120 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -100 0 0 {name=M2 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -130 0 1 {name=lM2_5 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 180 -70 0 1 {name=lM2_6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 -100 0 0 {name=lM2_7 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 180 -100 0 1 {name=lM2_8 sig_type=std_logic lab=vss}
T {fan-out of 3 to the output inverter} 140 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -100 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -70 0 1 {name=lM3_9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 440 -130 0 1 {name=lM3_10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -100 0 0 {name=lM3_11 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 440 -100 0 1 {name=lM3_12 sig_type=std_logic lab=vdd}
T {0.1 ns rise into about 25 fF} 400 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -100 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -130 0 1 {name=lM4_13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 700 -70 0 1 {name=lM4_14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -100 0 0 {name=lM4_15 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 700 -100 0 1 {name=lM4_16 sig_type=std_logic lab=vss}
T {0.1 ns rise into about 25 fF} 660 -50 0 0 0.25 0.25 {}
