v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=c}
C {devices/ipin.sym} -300 -570 0 0 {name=p2 lab=mi}
C {devices/ipin.sym} -300 -540 0 0 {name=p3 lab=p}
C {devices/opin.sym} -300 -510 0 0 {name=p4 lab=qa}
C {devices/opin.sym} -300 -480 0 0 {name=p5 lab=mo}
C {devices/iopin.sym} -300 -450 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -420 0 0 {name=p7 lab=vss}
T {flop a: qa <= nor(qa, mo and p)} 0 -700 0 0 0.35 0.35 {}
T {flop b: mo <= mi and qa (stage output is mob)} 0 -100 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -600 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -570 0 1 {name=lM1_1 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 60 -630 0 1 {name=lM1_2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -600 0 0 {name=lM1_3 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 60 -600 0 1 {name=lM1_4 sig_type=std_logic lab=vdd}
T {three-high stack, 1.5 um} 20 -550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -570 0 1 {name=lM2_5 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 320 -630 0 1 {name=lM2_6 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 280 -600 0 0 {name=lM2_7 sig_type=std_logic lab=mo}
C {devices/lab_pin.sym} 320 -600 0 1 {name=lM2_8 sig_type=std_logic lab=vdd}
T {swallow term of the stack} 280 -550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -600 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -570 0 1 {name=lM3_9 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 580 -630 0 1 {name=lM3_10 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 540 -600 0 0 {name=lM3_11 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 580 -600 0 1 {name=lM3_12 sig_type=std_logic lab=vdd}
T {swallow term of the stack} 540 -550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -600 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -570 0 1 {name=lM4_13 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 840 -630 0 1 {name=lM4_14 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 800 -600 0 0 {name=lM4_15 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 840 -600 0 1 {name=lM4_16 sig_type=std_logic lab=vdd}
T {clock next to xa, no charge sharing} 800 -550 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -600 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -630 0 1 {name=lM5_17 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1100 -570 0 1 {name=lM5_18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -600 0 0 {name=lM5_19 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 1100 -600 0 1 {name=lM5_20 sig_type=std_logic lab=vss}
T {toggle pull-down} 1060 -550 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -600 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -630 0 1 {name=lM6_21 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1360 -570 0 1 {name=lM6_22 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=lM6_23 sig_type=std_logic lab=mo}
C {devices/lab_pin.sym} 1360 -600 0 1 {name=lM6_24 sig_type=std_logic lab=vss}
T {swallow pull-down, series pair} 1320 -550 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -400 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -430 0 1 {name=lM7_25 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 60 -370 0 1 {name=lM7_26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -400 0 0 {name=lM7_27 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 60 -400 0 1 {name=lM7_28 sig_type=std_logic lab=vss}
T {swallow pull-down, series pair} 20 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 1 {name=lM8_29 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 320 -430 0 1 {name=lM8_30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=lM8_31 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 320 -400 0 1 {name=lM8_32 sig_type=std_logic lab=vdd}
T {precharge, half period to charge} 280 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -400 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -430 0 1 {name=lM9_33 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 580 -370 0 1 {name=lM9_34 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 540 -400 0 0 {name=lM9_35 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 580 -400 0 1 {name=lM9_36 sig_type=std_logic lab=vss}
T {evaluate through shared foot} 540 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -400 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -430 0 1 {name=lM10_37 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 840 -370 0 1 {name=lM10_38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -400 0 0 {name=lM10_39 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 840 -400 0 1 {name=lM10_40 sig_type=std_logic lab=vss}
T {foot shared by both flops} 800 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -400 0 0 {name=M11 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -370 0 1 {name=lM11_41 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 1100 -430 0 1 {name=lM11_42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=lM11_43 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 1100 -400 0 1 {name=lM11_44 sig_type=std_logic lab=vdd}
T {drives next cell clock, 7 gates} 1060 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -400 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -430 0 1 {name=lM12_45 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 1360 -370 0 1 {name=lM12_46 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=lM12_47 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 1360 -400 0 1 {name=lM12_48 sig_type=std_logic lab=vss}
T {drives next cell clock, 7 gates} 1320 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -200 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -230 0 1 {name=lM13_49 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 60 -170 0 1 {name=lM13_50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -200 0 0 {name=lM13_51 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 60 -200 0 1 {name=lM13_52 sig_type=std_logic lab=vss}
T {drives next cell clock, 7 gates} 20 -150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 30 0 1 {name=lM14_1 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 60 -30 0 1 {name=lM14_2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=lM14_3 sig_type=std_logic lab=mi}
C {devices/lab_pin.sym} 60 0 0 1 {name=lM14_4 sig_type=std_logic lab=vdd}
T {nand pull-up} 20 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=lM15_5 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=lM15_6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=lM15_7 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 320 0 0 1 {name=lM15_8 sig_type=std_logic lab=vdd}
T {nand pull-up} 280 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 30 0 1 {name=lM16_9 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 580 -30 0 1 {name=lM16_10 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 540 0 0 0 {name=lM16_11 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 580 0 0 1 {name=lM16_12 sig_type=std_logic lab=vdd}
T {clock next to xb, no charge sharing} 540 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 1 {name=lM17_13 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 840 30 0 1 {name=lM17_14 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 800 0 0 0 {name=lM17_15 sig_type=std_logic lab=mi}
C {devices/lab_pin.sym} 840 0 0 1 {name=lM17_16 sig_type=std_logic lab=vss}
T {nand pull-down, series pair} 800 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=lM18_17 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1100 30 0 1 {name=lM18_18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=lM18_19 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 1100 0 0 1 {name=lM18_20 sig_type=std_logic lab=vss}
T {nand pull-down, series pair} 1060 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 0 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 30 0 1 {name=lM19_21 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1360 -30 0 1 {name=lM19_22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 0 {name=lM19_23 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1360 0 0 1 {name=lM19_24 sig_type=std_logic lab=vdd}
T {precharge, half period to charge} 1320 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 200 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 170 0 1 {name=lM20_25 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 60 230 0 1 {name=lM20_26 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 20 200 0 0 {name=lM20_27 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 60 200 0 1 {name=lM20_28 sig_type=std_logic lab=vss}
T {evaluate through shared foot} 20 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=lM21_29 sig_type=std_logic lab=mob}
C {devices/lab_pin.sym} 320 170 0 1 {name=lM21_30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=lM21_31 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 320 200 0 1 {name=lM21_32 sig_type=std_logic lab=vdd}
T {light load, inverter only} 280 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=M22 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 170 0 1 {name=lM22_33 sig_type=std_logic lab=mob}
C {devices/lab_pin.sym} 580 230 0 1 {name=lM22_34 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 540 200 0 0 {name=lM22_35 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 580 200 0 1 {name=lM22_36 sig_type=std_logic lab=vss}
T {small, limits the clock-edge dip} 540 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 200 0 0 {name=M23 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 170 0 1 {name=lM23_37 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 840 230 0 1 {name=lM23_38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 200 0 0 {name=lM23_39 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 840 200 0 1 {name=lM23_40 sig_type=std_logic lab=vss}
T {small, limits the clock-edge dip} 800 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 200 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 230 0 1 {name=lM24_41 sig_type=std_logic lab=mo}
C {devices/lab_pin.sym} 1100 170 0 1 {name=lM24_42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 200 0 0 {name=lM24_43 sig_type=std_logic lab=mob}
C {devices/lab_pin.sym} 1100 200 0 1 {name=lM24_44 sig_type=std_logic lab=vdd}
T {restores mo, 4 gates} 1060 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 200 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 170 0 1 {name=lM25_45 sig_type=std_logic lab=mo}
C {devices/lab_pin.sym} 1360 230 0 1 {name=lM25_46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 200 0 0 {name=lM25_47 sig_type=std_logic lab=mob}
C {devices/lab_pin.sym} 1360 200 0 1 {name=lM25_48 sig_type=std_logic lab=vss}
T {restores mo, 4 gates} 1320 250 0 0 0.25 0.25 {}
