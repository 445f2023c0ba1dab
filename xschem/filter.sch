v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 100 0 0 {name=R1
L=19.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 70 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 100 130 0 0 {name=l2 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 sig_type=std_logic lab=vss}
T {20 k: zero at 0.26 mhz} 40 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=17 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l4 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 520 130 0 0 {name=l5 sig_type=std_logic lab=vss}
T {31 pf in 17 cells} 460 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 100 0 0 {name=C2 model=cap_mim_m3_1 W=20.3 L=20.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 70 0 0 {name=l6 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 940 130 0 0 {name=l7 sig_type=std_logic lab=vss}
T {0.84 pf: pole at 9.7 mhz} 880 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 100 0 0 {name=M1 L=0.15 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 70 0 1 {name=l8 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l9 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1380 130 0 1 {name=l10 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l11 sig_type=std_logic lab=vss}
T {wide: gate drive only 0.8 v} 1300 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 360 0 0 {name=M2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 330 0 1 {name=l12 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 80 360 0 0 {name=l13 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 120 390 0 1 {name=l14 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 120 360 0 1 {name=l15 sig_type=std_logic lab=vss}
T {charges c2 only} 40 410 0 0 0.25 0.25 {}
C {devices/iopin.sym} 100 720 0 0 {name=p0 lab=vctrl}
C {devices/iopin.sym} 100 750 0 0 {name=p1 lab=vpre}
C {devices/ipin.sym} 100 780 0 0 {name=p2 lab=preset}
C {devices/iopin.sym} 100 810 0 0 {name=p3 lab=vss}
