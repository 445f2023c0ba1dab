v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference diode behind a copy of an output switch} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.67 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=dref}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {switch copy at 10 ua: m2 drain sits where the sources' drains do} -60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M2 L=2 W=20 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 lab=dref}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {10 ua in, 2 ua a finger} 200 40 0 0 0.25 0.25 {}
T {up sources, always on, steered to out or idle} -60 90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M3 L=2 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 lab=du}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 20 170 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vdd}
T {24 ua, long for rout} -60 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=M4 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 240 200 0 0 {name=l14 lab=upb_on}
C {devices/lab_pin.sym} 280 170 0 1 {name=l15 lab=du}
C {devices/lab_pin.sym} 280 200 0 1 {name=l16 lab=vdd}
T {steers to out, a cascode when on} 200 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=M5 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l17 lab=idle}
C {devices/lab_pin.sym} 500 200 0 0 {name=l18 lab=up_on}
C {devices/lab_pin.sym} 540 170 0 1 {name=l19 lab=du}
C {devices/lab_pin.sym} 540 200 0 1 {name=l20 lab=vdd}
T {equal to m4, so du rests as in a pulse} 460 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=M6 L=2 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 1 {name=l21 lab=du2}
C {devices/lab_pin.sym} 760 200 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 800 170 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 800 200 0 1 {name=l24 lab=vdd}
T {second 24 ua, same as m3} 720 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=M7 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l26 lab=upb_on2}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l27 lab=du2}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l28 lab=vdd}
T {steers to out in boost} 980 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M8 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l29 lab=idle}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l30 lab=up_on2}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l31 lab=du2}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l32 lab=vdd}
T {equal to m7} 1240 240 0 0 0.25 0.25 {}
T {dn sinks, always on, steered from out or idle} -60 290 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 L=4 W=12 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=dd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
T {24 ua, long for rout} -60 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 370 0 1 {name=l37 lab=out}
C {devices/lab_pin.sym} 240 400 0 0 {name=l38 lab=dn_on}
C {devices/lab_pin.sym} 280 430 0 1 {name=l39 lab=dd}
C {devices/lab_pin.sym} 280 400 0 1 {name=l40 lab=vss}
T {steers from out} 200 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 1 {name=l41 lab=idle}
C {devices/lab_pin.sym} 500 400 0 0 {name=l42 lab=dnb_on}
C {devices/lab_pin.sym} 540 430 0 1 {name=l43 lab=dd}
C {devices/lab_pin.sym} 540 400 0 1 {name=l44 lab=vss}
T {equal to m10, so dd rests as in a pulse} 460 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=M12 L=4 W=12 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 1 {name=l45 lab=dd2}
C {devices/lab_pin.sym} 760 400 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 800 430 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 800 400 0 1 {name=l48 lab=vss}
T {second 24 ua, same as m9} 720 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l49 lab=out}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l50 lab=dn_on2}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l51 lab=dd2}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l52 lab=vss}
T {steers from out in boost} 980 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l53 lab=idle}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l54 lab=dnb_on2}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l55 lab=dd2}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l56 lab=vss}
T {equal to m13} 1240 440 0 0 0.25 0.25 {}
T {replica of one up and one dn path at 10 ua, its middle node x, and the vbn diode} -60 490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M15 L=2 W=20 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l57 lab=r1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l58 lab=ibias}
C {devices/lab_pin.sym} 20 570 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l60 lab=vdd}
T {copy of an up source at 10 ua} -60 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=M16 L=0.15 W=1.67 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 630 0 1 {name=l61 lab=x}
C {devices/lab_pin.sym} 240 600 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 280 570 0 1 {name=l63 lab=r1}
C {devices/lab_pin.sym} 280 600 0 1 {name=l64 lab=vdd}
T {copy of the up switch at 10 ua} 200 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M17 L=4 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 1 {name=l65 lab=x}
C {devices/lab_pin.sym} 500 600 0 0 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 540 630 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 540 600 0 1 {name=l68 lab=vss}
T {copy of a sink, drain held at out} 460 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=M18 L=4 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l69 lab=vbn}
C {devices/lab_pin.sym} 760 600 0 0 {name=l70 lab=vbn}
C {devices/lab_pin.sym} 800 630 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 800 600 0 1 {name=l72 lab=vss}
T {vbn diode, a sink's density} 720 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=M19 L=2 W=20 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l73 lab=vbn}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l74 lab=ibias}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l76 lab=vdd}
T {10 ua into the diode: vbn with the amplifier off} 980 640 0 0 0.25 0.25 {}
T {replica amplifier: holds x at out by trimming the vbn diode's current} -60 690 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M20 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l77 lab=ra}
C {devices/lab_pin.sym} -20 800 0 0 {name=l78 lab=x}
C {devices/lab_pin.sym} 20 770 0 1 {name=l79 lab=rt}
C {devices/lab_pin.sym} 20 800 0 1 {name=l80 lab=rt}
T {pfet pair: works from 0.5 v} -60 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=M21 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 830 0 1 {name=l81 lab=vbn}
C {devices/lab_pin.sym} 240 800 0 0 {name=l82 lab=out}
C {devices/lab_pin.sym} 280 770 0 1 {name=l83 lab=rt}
C {devices/lab_pin.sym} 280 800 0 1 {name=l84 lab=rt}
T {pfet pair} 200 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=M22 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 830 0 1 {name=l85 lab=rt}
C {devices/lab_pin.sym} 500 800 0 0 {name=l86 lab=ibias}
C {devices/lab_pin.sym} 540 770 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 540 800 0 1 {name=l88 lab=vdd}
T {0.5 ua: trims vbn by 5% at most} 460 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=M23 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l89 lab=ra}
C {devices/lab_pin.sym} 760 800 0 0 {name=l90 lab=ra}
C {devices/lab_pin.sym} 800 830 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 800 800 0 1 {name=l92 lab=vss}
T {mirror, long: ra near vbn} 720 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M24 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l93 lab=vbn}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l94 lab=ra}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l96 lab=vss}
T {mirror} 980 840 0 0 0.25 0.25 {}
T {idle buffer, pfet half: idle follows out from 0.5 v up} -60 890 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M25 L=0.15 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l97 lab=pa}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l98 lab=out}
C {devices/lab_pin.sym} 20 970 0 1 {name=l99 lab=pt}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l100 lab=pt}
T {pair, wide and short for headroom} -60 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1000 0 0 {name=M26 L=0.15 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1030 0 1 {name=l101 lab=idle}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l102 lab=idle}
C {devices/lab_pin.sym} 280 970 0 1 {name=l103 lab=pt}
C {devices/lab_pin.sym} 280 1000 0 1 {name=l104 lab=pt}
T {pair} 200 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=M27 L=2 W=20 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l105 lab=pt}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l106 lab=ibias}
C {devices/lab_pin.sym} 540 970 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l108 lab=vdd}
T {10 ua tail} 460 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=M28 L=1 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 1 {name=l109 lab=pa}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l110 lab=pa}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 800 1000 0 1 {name=l112 lab=vss}
T {mirror} 720 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=M29 L=1 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l113 lab=idle}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l114 lab=pa}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l116 lab=vss}
T {mirror} 980 1040 0 0 0.25 0.25 {}
T {idle buffer, nfet half: idle follows out up to 1.2 v} -60 1090 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M30 L=0.5 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l117 lab=na}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l118 lab=out}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l119 lab=nt}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l120 lab=vss}
T {pair, l 0.5 for offset} -60 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=M31 L=0.5 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l121 lab=idle}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l122 lab=idle}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l123 lab=nt}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l124 lab=vss}
T {pair} 200 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=M32 L=4 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l125 lab=nt}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l126 lab=vbn}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l128 lab=vss}
T {10 ua tail, copy of the vbn diode} 460 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=M33 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l129 lab=na}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l130 lab=na}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l132 lab=vdd}
T {mirror, short: low vsg keeps m30 saturated} 720 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=M34 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l133 lab=idle}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l134 lab=na}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l136 lab=vdd}
T {mirror} 980 1240 0 0 0.25 0.25 {}
T {switch drives: the normal half's outputs gated by en, the boost half's by boost} -60 1290 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l137 lab=en_b}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l138 lab=en}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l140 lab=vdd}
T {min inverter} -60 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1400 0 0 {name=M36 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1370 0 1 {name=l141 lab=en_b}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l142 lab=en}
C {devices/lab_pin.sym} 280 1430 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 280 1400 0 1 {name=l144 lab=vss}
T {min inverter} 200 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=M37 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1430 0 1 {name=l145 lab=upb_on}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l146 lab=up}
C {devices/lab_pin.sym} 540 1370 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l148 lab=vdd}
T {nand of up, en} 460 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1400 0 0 {name=M38 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1430 0 1 {name=l149 lab=upb_on}
C {devices/lab_pin.sym} 760 1400 0 0 {name=l150 lab=en}
C {devices/lab_pin.sym} 800 1370 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 800 1400 0 1 {name=l152 lab=vdd}
T {nand of up, en} 720 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1370 0 1 {name=l153 lab=upb_on}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l154 lab=up}
C {devices/lab_pin.sym} 1060 1430 0 1 {name=l155 lab=up_low}
C {devices/lab_pin.sym} 1060 1400 0 1 {name=l156 lab=vss}
T {fast fall: closes m4} 980 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1400 0 0 {name=M40 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1370 0 1 {name=l157 lab=up_low}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l158 lab=en}
C {devices/lab_pin.sym} 1320 1430 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1320 1400 0 1 {name=l160 lab=vss}
T {fast fall: closes m4} 1240 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M41 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l161 lab=up_on}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l162 lab=upb_on}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l164 lab=vdd}
T {inverter: m5 opens after m4 closes} -60 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1600 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1570 0 1 {name=l165 lab=up_on}
C {devices/lab_pin.sym} 240 1600 0 0 {name=l166 lab=upb_on}
C {devices/lab_pin.sym} 280 1630 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 280 1600 0 1 {name=l168 lab=vss}
T {inverter: m5 opens after m4 closes} 200 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1600 0 0 {name=M43 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1630 0 1 {name=l169 lab=upb_on2}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l170 lab=up_on}
C {devices/lab_pin.sym} 540 1570 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l172 lab=vdd}
T {nand of up_on, boost: fast rise, as m7 holds the boost pulse as long as m4's} 460 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1600 0 0 {name=M44 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1630 0 1 {name=l173 lab=upb_on2}
C {devices/lab_pin.sym} 760 1600 0 0 {name=l174 lab=boost}
C {devices/lab_pin.sym} 800 1570 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 800 1600 0 1 {name=l176 lab=vdd}
T {nand of up_on, boost} 720 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=M45 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1570 0 1 {name=l177 lab=upb_on2}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l178 lab=up_on}
C {devices/lab_pin.sym} 1060 1630 0 1 {name=l179 lab=up2_low}
C {devices/lab_pin.sym} 1060 1600 0 1 {name=l180 lab=vss}
T {slower fall than m39} 980 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1600 0 0 {name=M46 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=l181 lab=up2_low}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l182 lab=boost}
C {devices/lab_pin.sym} 1320 1630 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=l184 lab=vss}
T {slower fall than m40} 1240 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M47 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l185 lab=up_on2}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l186 lab=upb_on2}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l188 lab=vdd}
T {inverter: m8 opens after m7 closes, and stays closed out of boost} -60 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1800 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1770 0 1 {name=l189 lab=up_on2}
C {devices/lab_pin.sym} 240 1800 0 0 {name=l190 lab=upb_on2}
C {devices/lab_pin.sym} 280 1830 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 280 1800 0 1 {name=l192 lab=vss}
T {inverter} 200 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1800 0 0 {name=M49 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1830 0 1 {name=l193 lab=dn_high}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l194 lab=dnb}
C {devices/lab_pin.sym} 540 1770 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l196 lab=vdd}
T {nor of dnb, en_b: rise matched to m39's fall} 460 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1800 0 0 {name=M50 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1830 0 1 {name=l197 lab=dn_on}
C {devices/lab_pin.sym} 760 1800 0 0 {name=l198 lab=en_b}
C {devices/lab_pin.sym} 800 1770 0 1 {name=l199 lab=dn_high}
C {devices/lab_pin.sym} 800 1800 0 1 {name=l200 lab=vdd}
T {rise matched to m39's fall} 720 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1800 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1770 0 1 {name=l201 lab=dn_on}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l202 lab=dnb}
C {devices/lab_pin.sym} 1060 1830 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 1060 1800 0 1 {name=l204 lab=vss}
T {nor of dnb, en_b} 980 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1800 0 0 {name=M52 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1770 0 1 {name=l205 lab=dn_on}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l206 lab=en_b}
C {devices/lab_pin.sym} 1320 1830 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1320 1800 0 1 {name=l208 lab=vss}
T {nor of dnb, en_b} 1240 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M53 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l209 lab=dnb_on}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l210 lab=dn_on}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l212 lab=vdd}
T {inverter: m11 opens after m10 closes} -60 2040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2000 0 0 {name=M54 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1970 0 1 {name=l213 lab=dnb_on}
C {devices/lab_pin.sym} 240 2000 0 0 {name=l214 lab=dn_on}
C {devices/lab_pin.sym} 280 2030 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 280 2000 0 1 {name=l216 lab=vss}
T {inverter} 200 2040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2000 0 0 {name=M55 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2030 0 1 {name=l217 lab=boost_b}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l218 lab=boost}
C {devices/lab_pin.sym} 540 1970 0 1 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 540 2000 0 1 {name=l220 lab=vdd}
T {min inverter} 460 2040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2000 0 0 {name=M56 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1970 0 1 {name=l221 lab=boost_b}
C {devices/lab_pin.sym} 760 2000 0 0 {name=l222 lab=boost}
C {devices/lab_pin.sym} 800 2030 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 800 2000 0 1 {name=l224 lab=vss}
T {min inverter} 720 2040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2000 0 0 {name=M57 L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2030 0 1 {name=l225 lab=dn2_high}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l226 lab=dnb_on}
C {devices/lab_pin.sym} 1060 1970 0 1 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 1060 2000 0 1 {name=l228 lab=vdd}
T {nor of dnb_on, boost_b: fast rise, as m13 holds the boost pulse as long as m10's} 980 2040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2000 0 0 {name=M58 L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2030 0 1 {name=l229 lab=dn_on2}
C {devices/lab_pin.sym} 1280 2000 0 0 {name=l230 lab=boost_b}
C {devices/lab_pin.sym} 1320 1970 0 1 {name=l231 lab=dn2_high}
C {devices/lab_pin.sym} 1320 2000 0 1 {name=l232 lab=vdd}
T {fast rise} 1240 2040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M59 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l233 lab=dn_on2}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l234 lab=dnb_on}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l236 lab=vss}
T {slow fall} -60 2240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2200 0 0 {name=M60 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2170 0 1 {name=l237 lab=dn_on2}
C {devices/lab_pin.sym} 240 2200 0 0 {name=l238 lab=boost_b}
C {devices/lab_pin.sym} 280 2230 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 280 2200 0 1 {name=l240 lab=vss}
T {slow fall} 200 2240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2200 0 0 {name=M61 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2230 0 1 {name=l241 lab=dnb_on2}
C {devices/lab_pin.sym} 500 2200 0 0 {name=l242 lab=dn_on2}
C {devices/lab_pin.sym} 540 2170 0 1 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 540 2200 0 1 {name=l244 lab=vdd}
T {inverter: m14 opens after m13 closes, and stays closed out of boost} 460 2240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2200 0 0 {name=M62 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2170 0 1 {name=l245 lab=dnb_on2}
C {devices/lab_pin.sym} 760 2200 0 0 {name=l246 lab=dn_on2}
C {devices/lab_pin.sym} 800 2230 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 800 2200 0 1 {name=l248 lab=vss}
T {inverter} 720 2240 0 0 0.25 0.25 {}
T {decoupling} -60 2290 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l249 lab=ibias}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l250 lab=vdd}
T {holds ibias against kicks} -60 2440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 2400 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 2370 0 1 {name=l251 lab=vbn}
C {devices/lab_pin.sym} 260 2430 0 1 {name=l252 lab=vss}
T {holds vbn against kicks} 200 2440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2400 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2370 0 1 {name=l253 lab=x}
C {devices/lab_pin.sym} 520 2430 0 1 {name=l254 lab=vss}
T {dominant pole of the replica loop} 460 2440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2400 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 2370 0 1 {name=l255 lab=idle}
C {devices/lab_pin.sym} 780 2430 0 1 {name=l256 lab=vss}
T {holds idle through a pulse, the buffer's load} 720 2440 0 0 0.25 0.25 {}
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
T {upb and dn are not used: each switch is driven from up or dnb through one gate, or two for the boost half} 1560 320 0 0 0.25 0.25 {}
