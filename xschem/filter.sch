v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop filter: r in series with c1, c2 across} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1
L=24
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {25 k: zero at 0.39 mhz, so the tail of the step settles to 40 ppm at slow} -60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l4 lab=mid}
C {devices/lab_pin.sym} 260 30 0 1 {name=l5 lab=vss}
T {16.4 pf in 9 cells: r c1 of 0.41 us} 200 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C2 model=cap_mim_m3_1 W=20.3 L=20.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l6 lab=vctrl}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=vss}
T {0.84 pf: pole at 7.9 mhz} 460 40 0 0 0.25 0.25 {}
T {preset switches to vpre: transmission gates, preset active high} -60 90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.15 W=200 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l8 lab=mid}
C {devices/lab_pin.sym} -20 200 0 0 {name=l9 lab=preset}
C {devices/lab_pin.sym} 20 230 0 1 {name=l10 lab=vpre}
C {devices/lab_pin.sym} 20 200 0 1 {name=l11 lab=vss}
T {c1, 200 um: at ss, -40 C and 1.71 V both devices sit near threshold at vpre} -60 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=M3 L=0.15 W=200 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 170 0 1 {name=l16 lab=mid}
C {devices/lab_pin.sym} 240 200 0 0 {name=l17 lab=preset_b}
C {devices/lab_pin.sym} 280 230 0 1 {name=l18 lab=vpre}
C {devices/lab_pin.sym} 280 200 0 1 {name=l19 lab=vdd}
T {c1: carries the top of the range, where m1 is off} 200 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M2 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 1 {name=l12 lab=vctrl}
C {devices/lab_pin.sym} 500 200 0 0 {name=l13 lab=preset}
C {devices/lab_pin.sym} 540 230 0 1 {name=l14 lab=vpre}
C {devices/lab_pin.sym} 540 200 0 1 {name=l15 lab=vss}
T {c2 only: a tenth of c1's switch} 460 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=M4 L=0.15 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l20 lab=vctrl}
C {devices/lab_pin.sym} 760 200 0 0 {name=l21 lab=preset_b}
C {devices/lab_pin.sym} 800 230 0 1 {name=l22 lab=vpre}
C {devices/lab_pin.sym} 800 200 0 1 {name=l23 lab=vdd}
T {c2 only, pairs with m2} 720 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l24 lab=preset_b}
C {devices/lab_pin.sym} -20 400 0 0 {name=l25 lab=preset}
C {devices/lab_pin.sym} 20 370 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l27 lab=vdd}
T {inverter for the pfet gates, 220 um of gate in about 1 ns} -60 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 370 0 1 {name=l28 lab=preset_b}
C {devices/lab_pin.sym} 240 400 0 0 {name=l29 lab=preset}
C {devices/lab_pin.sym} 280 430 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 280 400 0 1 {name=l31 lab=vss}
T {inverter} 200 440 0 0 0.25 0.25 {}
C {devices/iopin.sym} 1140 0 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} 1140 30 0 0 {name=p2 lab=vpre}
C {devices/ipin.sym} 1140 60 0 0 {name=p3 lab=preset}
C {devices/iopin.sym} 1140 90 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 1140 120 0 0 {name=p5 lab=vss}
