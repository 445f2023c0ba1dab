v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference: vgs of M1 across the reference resistor, started by the current from en} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1
L=48
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=bias_b}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=en}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {20 uA: 10 uA to M1, 10 uA to the diode} -60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M1 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l4 lab=bias_b}
C {devices/lab_pin.sym} 240 0 0 0 {name=l5 lab=bias_a}
C {devices/lab_pin.sym} 280 30 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l7 lab=vss}
T {w/l 1 at 10 uA: flat vgs over corners} 200 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 0 0 0 {name=R2
L=81
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l8 lab=bias_a}
C {devices/lab_pin.sym} 520 30 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=vss}
T {reference resistor, vgs / 10 uA} 460 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l11 lab=bias_a}
C {devices/lab_pin.sym} 780 30 0 1 {name=l12 lab=vss}
T {dominant pole of the loop} 720 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l13 lab=bias_b}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l14 lab=bias_b}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l16 lab=vss}
T {takes what M1 leaves, nfet mirror input} 980 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=bias_e}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=bias_b}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {copy into the pfet mirror} -60 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=M4 L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 1 {name=l21 lab=bias_e}
C {devices/lab_pin.sym} 240 200 0 0 {name=l22 lab=bias_e}
C {devices/lab_pin.sym} 280 170 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 280 200 0 1 {name=l24 lab=vdd}
T {pfet mirror input} 200 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=M5 L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l25 lab=bias_a}
C {devices/lab_pin.sym} 500 200 0 0 {name=l26 lab=bias_e}
C {devices/lab_pin.sym} 540 170 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 540 200 0 1 {name=l28 lab=vdd}
T {feeds the reference resistor} 460 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 1 {name=l29 lab=bias_e}
C {devices/lab_pin.sym} 760 200 0 0 {name=l30 lab=en}
C {devices/lab_pin.sym} 800 170 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 800 200 0 1 {name=l32 lab=vdd}
T {off while en is low. l 0.5: at 0.15 the operating point needs gmin stepping} 720 240 0 0 0.25 0.25 {}
T {outputs: 10 uA each, pulled out of the consumer's pfet diode} -60 290 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M7 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=ibias_pump}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=bias_b}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
T {copy of the reference} -60 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M8 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 370 0 1 {name=l37 lab=ibias_tvc}
C {devices/lab_pin.sym} 240 400 0 0 {name=l38 lab=bias_b}
C {devices/lab_pin.sym} 280 430 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 280 400 0 1 {name=l40 lab=vss}
T {copy of the reference} 200 440 0 0 0.25 0.25 {}
T {vpre: 40 uA into its resistor, a replica-biased follower that sources and a flipped follower that sinks} -60 490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M9 L=1 W=64 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l41 lab=vpre_gate}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=bias_e}
C {devices/lab_pin.sym} 20 570 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l44 lab=vdd}
T {40 uA, 4x the reference: at 10 uA the load's kick through the follower gates moved vpre_gate} -60 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=M10 L=0.5 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 570 0 1 {name=l45 lab=vpre_gate}
C {devices/lab_pin.sym} 240 600 0 0 {name=l46 lab=vpre_gate}
C {devices/lab_pin.sym} 280 630 0 1 {name=l47 lab=vpre_ref}
C {devices/lab_pin.sym} 280 600 0 1 {name=l48 lab=vpre_ref}
T {replica of both followers, 1 uA/um, own p-well} 200 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 600 0 0 {name=R3
L=25.75
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 570 0 1 {name=l49 lab=vpre_ref}
C {devices/lab_pin.sym} 520 630 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 500 600 0 0 {name=l51 lab=vss}
T {sets vpre at 4 x 25.75/81 of vgs} 460 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=M11 L=0.5 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 760 600 0 0 {name=l53 lab=vpre_gate}
C {devices/lab_pin.sym} 800 630 0 1 {name=l54 lab=vpre}
C {devices/lab_pin.sym} 800 600 0 1 {name=l55 lab=vpre}
T {sources: 80 uA at the replica's density, own p-well} 720 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M12 L=1 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l56 lab=vpre}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l57 lab=fvf}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l59 lab=vss}
T {sinks: vgs 1.12 to 1.13 V at 90 uA at tt, slow and fast, which keeps M16 saturated} 980 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=M16 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l72 lab=fvf}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l73 lab=vpre_gate}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l74 lab=vpre}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l75 lab=vpre}
T {flipped follower: 10 uA at the replica's density, own p-well} 1240 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=M17 L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l76 lab=fvf}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l77 lab=bias_e}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l79 lab=vdd}
T {10 uA into the flipped follower} 1500 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l60 lab=en_b}
C {devices/lab_pin.sym} -20 800 0 0 {name=l61 lab=en}
C {devices/lab_pin.sym} 20 770 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l63 lab=vdd}
T {logic inverter} -60 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 770 0 1 {name=l64 lab=en_b}
C {devices/lab_pin.sym} 240 800 0 0 {name=l65 lab=en}
C {devices/lab_pin.sym} 280 830 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 280 800 0 1 {name=l67 lab=vss}
T {logic inverter} 200 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 1 {name=l68 lab=vpre}
C {devices/lab_pin.sym} 500 800 0 0 {name=l69 lab=en_b}
C {devices/lab_pin.sym} 540 830 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 540 800 0 1 {name=l71 lab=vss}
T {holds vpre low while en is low} 460 840 0 0 0.25 0.25 {}
C {devices/ipin.sym} 1400 0 0 0 {name=p1 lab=en}
C {devices/iopin.sym} 1400 30 0 0 {name=p2 lab=ibias_pump}
C {devices/iopin.sym} 1400 60 0 0 {name=p3 lab=ibias_tvc}
C {devices/opin.sym} 1400 90 0 0 {name=p4 lab=vpre}
C {devices/iopin.sym} 1400 120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 1400 150 0 0 {name=p6 lab=vss}
