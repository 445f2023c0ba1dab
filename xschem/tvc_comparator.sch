v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm latch, fires while ref and compare are both high} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1.5 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=p1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {large pair for a 1 mV offset} -60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2 L=1.5 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=p2}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {large pair for a 1 mV offset} 200 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=compare}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=tail2}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {tail gated by compare} 460 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=tail2}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=ref}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {tail fired by ref} 720 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=o1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=o2}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=p1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {latch pair, sized for offset} -60 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=M6 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 170 0 1 {name=l21 lab=o2}
C {devices/lab_pin.sym} 240 200 0 0 {name=l22 lab=o1}
C {devices/lab_pin.sym} 280 230 0 1 {name=l23 lab=p2}
C {devices/lab_pin.sym} 280 200 0 1 {name=l24 lab=vss}
T {latch pair, sized for offset} 200 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=M7 L=1 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l25 lab=o1}
C {devices/lab_pin.sym} 500 200 0 0 {name=l26 lab=o2}
C {devices/lab_pin.sym} 540 170 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 540 200 0 1 {name=l28 lab=vdd}
T {latch pair, sized for offset} 460 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=M8 L=1 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 1 {name=l29 lab=o2}
C {devices/lab_pin.sym} 760 200 0 0 {name=l30 lab=o1}
C {devices/lab_pin.sym} 800 170 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 800 200 0 1 {name=l32 lab=vdd}
T {latch pair, sized for offset} 720 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l33 lab=o1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=ref}
C {devices/lab_pin.sym} 20 370 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=vdd}
T {precharge while ref low} -60 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 430 0 1 {name=l37 lab=o1}
C {devices/lab_pin.sym} 240 400 0 0 {name=l38 lab=compare}
C {devices/lab_pin.sym} 280 370 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 280 400 0 1 {name=l40 lab=vdd}
T {precharge while compare low} 200 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 430 0 1 {name=l41 lab=o2}
C {devices/lab_pin.sym} 500 400 0 0 {name=l42 lab=ref}
C {devices/lab_pin.sym} 540 370 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 540 400 0 1 {name=l44 lab=vdd}
T {precharge while ref low} 460 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 430 0 1 {name=l45 lab=o2}
C {devices/lab_pin.sym} 760 400 0 0 {name=l46 lab=compare}
C {devices/lab_pin.sym} 800 370 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 800 400 0 1 {name=l48 lab=vdd}
T {precharge while compare low} 720 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l105 lab=p1}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l106 lab=ref}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l108 lab=vdd}
T {clears p1 while ref low, or the frame's history sets the decision} 980 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l109 lab=p2}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l110 lab=ref}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l112 lab=vdd}
T {clears p2 while ref low, as p1} 1240 440 0 0 0.25 0.25 {}
T {output buffers: equal loads, low threshold} -60 490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l49 lab=set}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=o1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {weak pull-up, low threshold} -60 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 570 0 1 {name=l53 lab=set}
C {devices/lab_pin.sym} 240 600 0 0 {name=l54 lab=o1}
C {devices/lab_pin.sym} 280 630 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 280 600 0 1 {name=l56 lab=vss}
T {strong pull-down, low threshold} 200 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 630 0 1 {name=l57 lab=clear}
C {devices/lab_pin.sym} 500 600 0 0 {name=l58 lab=o2}
C {devices/lab_pin.sym} 540 570 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 540 600 0 1 {name=l60 lab=vdd}
T {weak pull-up, low threshold} 460 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l61 lab=clear}
C {devices/lab_pin.sym} 760 600 0 0 {name=l62 lab=o2}
C {devices/lab_pin.sym} 800 630 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 800 600 0 1 {name=l64 lab=vss}
T {strong pull-down, low threshold} 720 640 0 0 0.25 0.25 {}
T {decision held until reset} -60 690 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M17 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l65 lab=faster_p1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=clear}
C {devices/lab_pin.sym} 20 770 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l68 lab=vdd}
T {nor3 of clear, reset, held} -60 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=M18 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 830 0 1 {name=l69 lab=faster_p2}
C {devices/lab_pin.sym} 240 800 0 0 {name=l70 lab=reset}
C {devices/lab_pin.sym} 280 770 0 1 {name=l71 lab=faster_p1}
C {devices/lab_pin.sym} 280 800 0 1 {name=l72 lab=vdd}
T {nor3 of clear, reset, held} 200 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=M19 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 830 0 1 {name=l73 lab=faster}
C {devices/lab_pin.sym} 500 800 0 0 {name=l74 lab=held}
C {devices/lab_pin.sym} 540 770 0 1 {name=l75 lab=faster_p2}
C {devices/lab_pin.sym} 540 800 0 1 {name=l76 lab=vdd}
T {nor3 of clear, reset, held} 460 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l77 lab=faster}
C {devices/lab_pin.sym} 760 800 0 0 {name=l78 lab=clear}
C {devices/lab_pin.sym} 800 830 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 800 800 0 1 {name=l80 lab=vss}
T {nor3 of clear, reset, held} 720 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l81 lab=faster}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 lab=reset}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l84 lab=vss}
T {nor3 of clear, reset, held} -60 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 970 0 1 {name=l85 lab=faster}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l86 lab=held}
C {devices/lab_pin.sym} 280 1030 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 280 1000 0 1 {name=l88 lab=vss}
T {nor3 of clear, reset, held} 200 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=M23 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l89 lab=held_p}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l90 lab=set}
C {devices/lab_pin.sym} 540 970 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l92 lab=vdd}
T {nor2 of set, faster} 460 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1000 0 0 {name=M24 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l93 lab=held}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l94 lab=faster}
C {devices/lab_pin.sym} 800 970 0 1 {name=l95 lab=held_p}
C {devices/lab_pin.sym} 800 1000 0 1 {name=l96 lab=vdd}
T {nor2 of set, faster} 720 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 lab=held}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=set}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 lab=vss}
T {nor2 of set, faster} -60 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l101 lab=held}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l102 lab=faster}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l104 lab=vss}
T {nor2 of set, faster} 200 1240 0 0 0.25 0.25 {}
C {devices/ipin.sym} 1140 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 1140 30 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 1140 60 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} 1140 90 0 0 {name=p4 lab=compare}
C {devices/ipin.sym} 1140 120 0 0 {name=p5 lab=reset}
C {devices/iopin.sym} 1140 150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 1140 180 0 0 {name=p7 lab=vss}
C {devices/opin.sym} 1140 210 0 0 {name=p8 lab=faster}
