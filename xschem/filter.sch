v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop filter: r in series with c1, c2 across} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1
L=19.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {20 k: zero at 0.26 mhz} -60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=17 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l4 lab=mid}
C {devices/lab_pin.sym} 260 30 0 1 {name=l5 lab=vss}
T {31 pf in 17 cells} 200 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C2 model=cap_mim_m3_1 W=20.3 L=20.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l6 lab=vctrl}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=vss}
T {0.84 pf: pole at 9.7 mhz} 460 40 0 0 0.25 0.25 {}
T {preset switches to vpre} -60 90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.15 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l8 lab=mid}
C {devices/lab_pin.sym} -20 200 0 0 {name=l9 lab=preset}
C {devices/lab_pin.sym} 20 230 0 1 {name=l10 lab=vpre}
C {devices/lab_pin.sym} 20 200 0 1 {name=l11 lab=vss}
T {wide: gate drive only 0.8 v} -60 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=M2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 170 0 1 {name=l12 lab=vctrl}
C {devices/lab_pin.sym} 240 200 0 0 {name=l13 lab=preset}
C {devices/lab_pin.sym} 280 230 0 1 {name=l14 lab=vpre}
C {devices/lab_pin.sym} 280 200 0 1 {name=l15 lab=vss}
T {charges c2 only} 200 240 0 0 0.25 0.25 {}
C {devices/iopin.sym} 1140 0 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} 1140 30 0 0 {name=p2 lab=vpre}
C {devices/ipin.sym} 1140 60 0 0 {name=p3 lab=preset}
C {devices/iopin.sym} 1140 90 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 1140 120 0 0 {name=p5 lab=vss}
