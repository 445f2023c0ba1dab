v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference diode behind a replica of the enable switch} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=pb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {replica of enable switch} -60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M2 L=2 W=20 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l7 lab=pb}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {10 ua in, 2 ua a finger} 200 40 0 0 0.25 0.25 {}
T {up sources, normal and boost halves} -60 90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M3 L=0.5 W=12 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 lab=sp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=en_b}
C {devices/lab_pin.sym} 20 170 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vdd}
T {enable, l 0.5 for leakage} -60 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=M4 L=2 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 1 {name=l13 lab=du}
C {devices/lab_pin.sym} 240 200 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 280 170 0 1 {name=l15 lab=sp}
C {devices/lab_pin.sym} 280 200 0 1 {name=l16 lab=vdd}
T {24 ua, long for rout} 200 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=M5 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l17 lab=out}
C {devices/lab_pin.sym} 500 200 0 0 {name=l18 lab=upb_on}
C {devices/lab_pin.sym} 540 170 0 1 {name=l19 lab=du}
C {devices/lab_pin.sym} 540 200 0 1 {name=l20 lab=vdd}
T {steers to out} 460 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=M6 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 1 {name=l21 lab=idle_up}
C {devices/lab_pin.sym} 760 200 0 0 {name=l22 lab=up_on}
C {devices/lab_pin.sym} 800 170 0 1 {name=l23 lab=du}
C {devices/lab_pin.sym} 800 200 0 1 {name=l24 lab=vdd}
T {steers to idle_up when idle} 720 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=M7 L=0.5 W=12 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l25 lab=sp2}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l26 lab=boostn}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l28 lab=vdd}
T {boost enable} 980 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M8 L=2 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l29 lab=du2}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l31 lab=sp2}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l32 lab=vdd}
T {second 24 ua} 1240 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=upb_on}
C {devices/lab_pin.sym} 20 370 0 1 {name=l35 lab=du2}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=vdd}
T {steers to out} -60 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=M10 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 430 0 1 {name=l37 lab=idle_up}
C {devices/lab_pin.sym} 240 400 0 0 {name=l38 lab=up_on}
C {devices/lab_pin.sym} 280 370 0 1 {name=l39 lab=du2}
C {devices/lab_pin.sym} 280 400 0 1 {name=l40 lab=vdd}
T {steers to idle_up when idle} 200 440 0 0 0.25 0.25 {}
T {dn sinks, normal and boost halves} -60 490 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M11 L=4 W=12 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l41 lab=dd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 20 630 0 1 {name=l43 lab=sn}
C {devices/lab_pin.sym} 20 600 0 1 {name=l44 lab=vss}
T {24 ua, long for rout} -60 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=M12 L=0.15 W=6 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 570 0 1 {name=l45 lab=sn}
C {devices/lab_pin.sym} 240 600 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 280 630 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 280 600 0 1 {name=l48 lab=vss}
T {enable} 200 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 1 {name=l49 lab=out}
C {devices/lab_pin.sym} 500 600 0 0 {name=l50 lab=dn_on}
C {devices/lab_pin.sym} 540 630 0 1 {name=l51 lab=dd}
C {devices/lab_pin.sym} 540 600 0 1 {name=l52 lab=vss}
T {steers from out} 460 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l53 lab=idle_dn}
C {devices/lab_pin.sym} 760 600 0 0 {name=l54 lab=dnb_on}
C {devices/lab_pin.sym} 800 630 0 1 {name=l55 lab=dd}
C {devices/lab_pin.sym} 800 600 0 1 {name=l56 lab=vss}
T {steers from idle_dn when idle} 720 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M15 L=4 W=12 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l57 lab=dd2}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l58 lab=vbn}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l59 lab=sn2}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l60 lab=vss}
T {second 24 ua} 980 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=M16 L=0.15 W=6 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l61 lab=sn2}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l62 lab=boosta}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l64 lab=vss}
T {boost enable} 1240 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 lab=out}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=dn_on}
C {devices/lab_pin.sym} 20 830 0 1 {name=l67 lab=dd2}
C {devices/lab_pin.sym} 20 800 0 1 {name=l68 lab=vss}
T {steers from out} -60 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 770 0 1 {name=l69 lab=idle_dn}
C {devices/lab_pin.sym} 240 800 0 0 {name=l70 lab=dnb_on}
C {devices/lab_pin.sym} 280 830 0 1 {name=l71 lab=dd2}
C {devices/lab_pin.sym} 280 800 0 1 {name=l72 lab=vss}
T {steers from idle_dn when idle} 200 840 0 0 0.25 0.25 {}
T {replica of one up and one dn path at 10 ua, sets vbn} -60 890 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M19 L=0.5 W=5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l73 lab=r1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 20 970 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l76 lab=vdd}
T {replica of enable switch} -60 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1000 0 0 {name=M20 L=2 W=20 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1030 0 1 {name=l77 lab=r2}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l78 lab=ibias}
C {devices/lab_pin.sym} 280 970 0 1 {name=l79 lab=r1}
C {devices/lab_pin.sym} 280 1000 0 1 {name=l80 lab=vdd}
T {replica of up source} 200 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=M21 L=0.15 W=1.67 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l81 lab=vbn}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 540 970 0 1 {name=l83 lab=r2}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l84 lab=vdd}
T {replica of up switch} 460 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=M22 L=0.15 W=0.83 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 1 {name=l85 lab=vbn}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l87 lab=r3}
C {devices/lab_pin.sym} 800 1000 0 1 {name=l88 lab=vss}
T {replica of dn switch} 720 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=M23 L=4 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l89 lab=r3}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l90 lab=vbn}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l91 lab=r4}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l92 lab=vss}
T {sets vbn, match at vbn} 980 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=M24 L=0.15 W=2.5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 970 0 1 {name=l93 lab=r4}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1320 1030 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1320 1000 0 1 {name=l96 lab=vss}
T {replica of enable switch} 1240 1040 0 0 0.25 0.25 {}
T {idle loads, one a side} -60 1090 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M25 L=1 W=2.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 lab=idle_up}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=idle_up}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 lab=vss}
T {diode: near 0.85 v at 24 ua} -60 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=M26 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l103 lab=idle_dn}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l104 lab=vss}
T {follower from vdd: near 0.9 v at 24 ua} 200 1240 0 0 0.25 0.25 {}
T {enable and boost control} -60 1290 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l105 lab=en_b}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l106 lab=en}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l108 lab=vdd}
T {min inverter} -60 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1400 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1370 0 1 {name=l109 lab=en_b}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l110 lab=en}
C {devices/lab_pin.sym} 280 1430 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 280 1400 0 1 {name=l112 lab=vss}
T {min inverter} 200 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1430 0 1 {name=l113 lab=boostn}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l114 lab=en}
C {devices/lab_pin.sym} 540 1370 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l116 lab=vdd}
T {nand of en, boost} 460 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1400 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1430 0 1 {name=l117 lab=boostn}
C {devices/lab_pin.sym} 760 1400 0 0 {name=l118 lab=boost}
C {devices/lab_pin.sym} 800 1370 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 800 1400 0 1 {name=l120 lab=vdd}
T {nand of en, boost} 720 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1370 0 1 {name=l121 lab=boostn}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l122 lab=en}
C {devices/lab_pin.sym} 1060 1430 0 1 {name=l123 lab=nb}
C {devices/lab_pin.sym} 1060 1400 0 1 {name=l124 lab=vss}
T {nand of en, boost} 980 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1400 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1370 0 1 {name=l125 lab=nb}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l126 lab=boost}
C {devices/lab_pin.sym} 1320 1430 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1320 1400 0 1 {name=l128 lab=vss}
T {nand of en, boost} 1240 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l129 lab=boosta}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l130 lab=boostn}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l132 lab=vdd}
T {min inverter} -60 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1600 0 0 {name=M34 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1570 0 1 {name=l133 lab=boosta}
C {devices/lab_pin.sym} 240 1600 0 0 {name=l134 lab=boostn}
C {devices/lab_pin.sym} 280 1630 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 280 1600 0 1 {name=l136 lab=vss}
T {min inverter} 200 1640 0 0 0.25 0.25 {}
T {switch drives gated by en} -60 1690 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M35 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l137 lab=upb_on}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l138 lab=up}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l140 lab=vdd}
T {nand of up, en} -60 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1800 0 0 {name=M36 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1830 0 1 {name=l141 lab=upb_on}
C {devices/lab_pin.sym} 240 1800 0 0 {name=l142 lab=en}
C {devices/lab_pin.sym} 280 1770 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 280 1800 0 1 {name=l144 lab=vdd}
T {nand of up, en} 200 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1800 0 0 {name=M37 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1770 0 1 {name=l145 lab=upb_on}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l146 lab=up}
C {devices/lab_pin.sym} 540 1830 0 1 {name=l147 lab=up_low}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l148 lab=vss}
T {fast fall: closes the up switch} 460 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1800 0 0 {name=M38 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1770 0 1 {name=l149 lab=up_low}
C {devices/lab_pin.sym} 760 1800 0 0 {name=l150 lab=en}
C {devices/lab_pin.sym} 800 1830 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 800 1800 0 1 {name=l152 lab=vss}
T {fast fall: closes the up switch} 720 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1800 0 0 {name=M39 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1830 0 1 {name=l153 lab=up_high}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l154 lab=upb}
C {devices/lab_pin.sym} 1060 1770 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1060 1800 0 1 {name=l156 lab=vdd}
T {nor of upb, en_b: series pair} 980 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1800 0 0 {name=M40 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1830 0 1 {name=l157 lab=up_on}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l158 lab=en_b}
C {devices/lab_pin.sym} 1320 1770 0 1 {name=l159 lab=up_high}
C {devices/lab_pin.sym} 1320 1800 0 1 {name=l160 lab=vdd}
T {nor of upb, en_b: series pair} 1240 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l161 lab=up_on}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l162 lab=upb}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l164 lab=vss}
T {nor of upb, en_b} -60 2040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2000 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1970 0 1 {name=l165 lab=up_on}
C {devices/lab_pin.sym} 240 2000 0 0 {name=l166 lab=en_b}
C {devices/lab_pin.sym} 280 2030 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 280 2000 0 1 {name=l168 lab=vss}
T {nor of upb, en_b} 200 2040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2000 0 0 {name=M43 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2030 0 1 {name=l169 lab=dn_high}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l170 lab=dnb}
C {devices/lab_pin.sym} 540 1970 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 540 2000 0 1 {name=l172 lab=vdd}
T {rise matched to the up nand fall} 460 2040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 2000 0 0 {name=M44 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2030 0 1 {name=l173 lab=dn_on}
C {devices/lab_pin.sym} 760 2000 0 0 {name=l174 lab=en_b}
C {devices/lab_pin.sym} 800 1970 0 1 {name=l175 lab=dn_high}
C {devices/lab_pin.sym} 800 2000 0 1 {name=l176 lab=vdd}
T {rise matched to the up nand fall} 720 2040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2000 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1970 0 1 {name=l177 lab=dn_on}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l178 lab=dnb}
C {devices/lab_pin.sym} 1060 2030 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1060 2000 0 1 {name=l180 lab=vss}
T {nor of dnb, en_b} 980 2040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2000 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1970 0 1 {name=l181 lab=dn_on}
C {devices/lab_pin.sym} 1280 2000 0 0 {name=l182 lab=en_b}
C {devices/lab_pin.sym} 1320 2030 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1320 2000 0 1 {name=l184 lab=vss}
T {nor of dnb, en_b} 1240 2040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l185 lab=dnb_on}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l186 lab=dn}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l188 lab=vdd}
T {nand of dn, en} -60 2240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2200 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2230 0 1 {name=l189 lab=dnb_on}
C {devices/lab_pin.sym} 240 2200 0 0 {name=l190 lab=en}
C {devices/lab_pin.sym} 280 2170 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 280 2200 0 1 {name=l192 lab=vdd}
T {nand of dn, en} 200 2240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2200 0 0 {name=M49 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2170 0 1 {name=l193 lab=dnb_on}
C {devices/lab_pin.sym} 500 2200 0 0 {name=l194 lab=dn}
C {devices/lab_pin.sym} 540 2230 0 1 {name=l195 lab=dn_low}
C {devices/lab_pin.sym} 540 2200 0 1 {name=l196 lab=vss}
T {nand of dn, en} 460 2240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2200 0 0 {name=M50 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2170 0 1 {name=l197 lab=dn_low}
C {devices/lab_pin.sym} 760 2200 0 0 {name=l198 lab=en}
C {devices/lab_pin.sym} 800 2230 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 800 2200 0 1 {name=l200 lab=vss}
T {nand of dn, en} 720 2240 0 0 0.25 0.25 {}
T {bias decoupling} -60 2290 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l201 lab=ibias}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l202 lab=vdd}
T {holds vbp against kicks} -60 2440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 2400 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 2370 0 1 {name=l203 lab=vbn}
C {devices/lab_pin.sym} 260 2430 0 1 {name=l204 lab=vss}
T {holds vbn against kicks} 200 2440 0 0 0.25 0.25 {}
C {devices/ipin.sym} 1660 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} 1660 30 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} 1660 60 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} 1660 90 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} 1660 120 0 0 {name=p5 lab=boost}
C {devices/ipin.sym} 1660 150 0 0 {name=p6 lab=en}
C {devices/iopin.sym} 1660 180 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} 1660 210 0 0 {name=p8 lab=out}
C {devices/iopin.sym} 1660 240 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 1660 270 0 0 {name=p10 lab=vss}
