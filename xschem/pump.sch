v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M1 L=0.5 W=5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 130 0 1 {name=l1 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 70 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {replica of enable switch} 40 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=M2 L=2 W=20 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 130 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 500 100 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 540 70 0 1 {name=l7 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 540 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {10 ua in, 2 ua a finger} 460 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 100 0 0 {name=M3 L=0.5 W=12 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 130 0 1 {name=l9 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 920 100 0 0 {name=l10 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 960 70 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {enable, l 0.5 for leakage} 880 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 100 0 0 {name=M4 L=2 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 130 0 1 {name=l13 sig_type=std_logic lab=du}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1380 70 0 1 {name=l15 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {24 ua, long for rout} 1300 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 100 0 0 {name=M5 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 130 0 1 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1760 100 0 0 {name=l18 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1800 70 0 1 {name=l19 sig_type=std_logic lab=du}
C {devices/lab_pin.sym} 1800 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {steers to out} 1720 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=M6 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l21 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l22 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l23 sig_type=std_logic lab=du}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {steers to vx when idle} 2140 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2620 100 0 0 {name=M7 L=0.5 W=12 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 130 0 1 {name=l25 sig_type=std_logic lab=sp2}
C {devices/lab_pin.sym} 2600 100 0 0 {name=l26 sig_type=std_logic lab=boostn}
C {devices/lab_pin.sym} 2640 70 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2640 100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {boost enable} 2560 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 100 0 0 {name=M8 L=2 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 130 0 1 {name=l29 sig_type=std_logic lab=du2}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 3060 70 0 1 {name=l31 sig_type=std_logic lab=sp2}
C {devices/lab_pin.sym} 3060 100 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {second 24 ua} 2980 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 360 0 0 {name=M9 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 390 0 1 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 80 360 0 0 {name=l34 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 120 330 0 1 {name=l35 sig_type=std_logic lab=du2}
C {devices/lab_pin.sym} 120 360 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {steers to out} 40 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 360 0 0 {name=M10 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 390 0 1 {name=l37 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 500 360 0 0 {name=l38 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 540 330 0 1 {name=l39 sig_type=std_logic lab=du2}
C {devices/lab_pin.sym} 540 360 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {steers to vx when idle} 460 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 360 0 0 {name=M11 L=4 W=12 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 330 0 1 {name=l41 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 920 360 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 960 390 0 1 {name=l43 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 960 360 0 1 {name=l44 sig_type=std_logic lab=vss}
T {24 ua, long for rout} 880 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 360 0 0 {name=M12 L=0.15 W=6 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 330 0 1 {name=l45 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1340 360 0 0 {name=l46 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1380 390 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 360 0 1 {name=l48 sig_type=std_logic lab=vss}
T {enable} 1300 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 360 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l49 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1760 360 0 0 {name=l50 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1800 390 0 1 {name=l51 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 1800 360 0 1 {name=l52 sig_type=std_logic lab=vss}
T {steers from out} 1720 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 360 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l53 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l54 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 2220 390 0 1 {name=l55 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 2220 360 0 1 {name=l56 sig_type=std_logic lab=vss}
T {steers from vx when idle} 2140 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 360 0 0 {name=M15 L=4 W=12 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 330 0 1 {name=l57 sig_type=std_logic lab=dd2}
C {devices/lab_pin.sym} 2600 360 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2640 390 0 1 {name=l59 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 2640 360 0 1 {name=l60 sig_type=std_logic lab=vss}
T {second 24 ua} 2560 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 360 0 0 {name=M16 L=0.15 W=6 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 330 0 1 {name=l61 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 3020 360 0 0 {name=l62 sig_type=std_logic lab=boosta}
C {devices/lab_pin.sym} 3060 390 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 360 0 1 {name=l64 sig_type=std_logic lab=vss}
T {boost enable} 2980 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 590 0 1 {name=l65 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 80 620 0 0 {name=l66 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 120 650 0 1 {name=l67 sig_type=std_logic lab=dd2}
C {devices/lab_pin.sym} 120 620 0 1 {name=l68 sig_type=std_logic lab=vss}
T {steers from out} 40 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 620 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 590 0 1 {name=l69 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 500 620 0 0 {name=l70 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 540 650 0 1 {name=l71 sig_type=std_logic lab=dd2}
C {devices/lab_pin.sym} 540 620 0 1 {name=l72 sig_type=std_logic lab=vss}
T {steers from vx when idle} 460 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 620 0 0 {name=M19 L=0.5 W=5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 650 0 1 {name=l73 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 920 620 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 590 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 620 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {replica of enable switch} 880 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 620 0 0 {name=M20 L=2 W=20 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 650 0 1 {name=l77 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1340 620 0 0 {name=l78 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1380 590 0 1 {name=l79 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1380 620 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {replica of up source} 1300 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 620 0 0 {name=M21 L=0.15 W=1.67 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 650 0 1 {name=l81 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1760 620 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 590 0 1 {name=l83 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1800 620 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {replica of up switch} 1720 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 620 0 0 {name=M22 L=0.15 W=0.83 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 590 0 1 {name=l85 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2180 620 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 650 0 1 {name=l87 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 2220 620 0 1 {name=l88 sig_type=std_logic lab=vss}
T {replica of dn switch} 2140 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 620 0 0 {name=M23 L=4 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 590 0 1 {name=l89 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 2600 620 0 0 {name=l90 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2640 650 0 1 {name=l91 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 2640 620 0 1 {name=l92 sig_type=std_logic lab=vss}
T {sets vbn, match at vbn} 2560 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 620 0 0 {name=M24 L=0.15 W=2.5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 590 0 1 {name=l93 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 3020 620 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3060 650 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 620 0 1 {name=l96 sig_type=std_logic lab=vss}
T {replica of enable switch} 2980 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 880 0 0 {name=R1
L=96
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 850 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 910 0 0 {name=l98 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 80 880 0 0 {name=l99 sig_type=std_logic lab=vss}
T {holds vx near vdd/2} 40 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 880 0 0 {name=R2
L=96
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 850 0 0 {name=l100 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 520 910 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 880 0 0 {name=l102 sig_type=std_logic lab=vss}
T {holds vx near vdd/2} 460 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 880 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 910 0 1 {name=l103 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 920 880 0 0 {name=l104 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 960 850 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 880 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {min inverter} 880 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 880 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 850 0 1 {name=l107 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1340 880 0 0 {name=l108 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1380 910 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 880 0 1 {name=l110 sig_type=std_logic lab=vss}
T {min inverter} 1300 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 880 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 910 0 1 {name=l111 sig_type=std_logic lab=boostn}
C {devices/lab_pin.sym} 1760 880 0 0 {name=l112 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1800 850 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 880 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {nand of en, boost} 1720 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 880 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 910 0 1 {name=l115 sig_type=std_logic lab=boostn}
C {devices/lab_pin.sym} 2180 880 0 0 {name=l116 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 2220 850 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 880 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {nand of en, boost} 2140 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 880 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 850 0 1 {name=l119 sig_type=std_logic lab=boostn}
C {devices/lab_pin.sym} 2600 880 0 0 {name=l120 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2640 910 0 1 {name=l121 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2640 880 0 1 {name=l122 sig_type=std_logic lab=vss}
T {nand of en, boost} 2560 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 880 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 850 0 1 {name=l123 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3020 880 0 0 {name=l124 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 3060 910 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 880 0 1 {name=l126 sig_type=std_logic lab=vss}
T {nand of en, boost} 2980 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1140 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l127 sig_type=std_logic lab=boosta}
C {devices/lab_pin.sym} 80 1140 0 0 {name=l128 sig_type=std_logic lab=boostn}
C {devices/lab_pin.sym} 120 1110 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1140 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {min inverter} 40 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1140 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1110 0 1 {name=l131 sig_type=std_logic lab=boosta}
C {devices/lab_pin.sym} 500 1140 0 0 {name=l132 sig_type=std_logic lab=boostn}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1140 0 1 {name=l134 sig_type=std_logic lab=vss}
T {min inverter} 460 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 1140 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 1110 0 0 {name=l135 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 940 1170 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {holds vbp against kicks} 880 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1140 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1110 0 0 {name=l137 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1360 1170 0 0 {name=l138 sig_type=std_logic lab=vss}
T {holds vbn against kicks} 1300 1190 0 0 0.25 0.25 {}
C {devices/ipin.sym} 100 1500 0 0 {name=p0 lab=up}
C {devices/ipin.sym} 100 1530 0 0 {name=p1 lab=upb}
C {devices/ipin.sym} 100 1560 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} 100 1590 0 0 {name=p3 lab=dnb}
C {devices/ipin.sym} 100 1620 0 0 {name=p4 lab=boost}
C {devices/ipin.sym} 100 1650 0 0 {name=p5 lab=en}
C {devices/iopin.sym} 100 1680 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} 100 1710 0 0 {name=p7 lab=out}
C {devices/iopin.sym} 100 1740 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 100 1770 0 0 {name=p9 lab=vss}
