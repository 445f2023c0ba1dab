v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master, transparent while clk is low} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=mp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {c2mos master} -60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 lab=m}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l7 lab=mp}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {c2mos master} 200 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=m}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=mn}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {c2mos master} 460 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=mn}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=d}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {c2mos master} 720 40 0 0 0.25 0.25 {}
T {slave, transparent while clk is high} -60 90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=sp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=m}
C {devices/lab_pin.sym} 20 170 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
T {c2mos slave} -60 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 1 {name=l21 lab=q}
C {devices/lab_pin.sym} 240 200 0 0 {name=l22 lab=clkb}
C {devices/lab_pin.sym} 280 170 0 1 {name=l23 lab=sp}
C {devices/lab_pin.sym} 280 200 0 1 {name=l24 lab=vdd}
T {c2mos slave} 200 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 1 {name=l25 lab=q}
C {devices/lab_pin.sym} 500 200 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 540 230 0 1 {name=l27 lab=sn}
C {devices/lab_pin.sym} 540 200 0 1 {name=l28 lab=vss}
T {c2mos slave} 460 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l29 lab=sn}
C {devices/lab_pin.sym} 760 200 0 0 {name=l30 lab=m}
C {devices/lab_pin.sym} 800 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 800 200 0 1 {name=l32 lab=vss}
T {c2mos slave} 720 240 0 0 0.25 0.25 {}
T {reset} -60 290 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=q}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=reset}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
T {beats the series slave pfets} -60 440 0 0 0.25 0.25 {}
C {devices/ipin.sym} 1140 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} 1140 30 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} 1140 60 0 0 {name=p3 lab=clkb}
C {devices/ipin.sym} 1140 90 0 0 {name=p4 lab=reset}
C {devices/iopin.sym} 1140 120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 1140 150 0 0 {name=p6 lab=vss}
C {devices/opin.sym} 1140 180 0 0 {name=p7 lab=q}
