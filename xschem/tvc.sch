v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=resetb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=reset}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {precharge gate drive} -60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=resetb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=reset}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {precharge gate drive} 200 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 1 {name=l9 lab=refb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=ref}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {c2mos clock, 3 flops} 460 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=refb}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=ref}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {c2mos clock, 3 flops} 720 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M5 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l17 lab=divb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=div}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {c2mos clock, 3 flops} 980 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=divb}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=div}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {c2mos clock, 3 flops} 1240 40 0 0 0.25 0.25 {}
T {release flop and reference counter} -60 90 0 0 0.4 0.4 {}
C {tvc_flop.sym} 0 200 0 0 {name=x1}
C {devices/lab_pin.sym} -80 210 0 0 {name=l25 lab=start}
C {devices/lab_pin.sym} -80 230 0 0 {name=l26 lab=ref}
C {devices/lab_pin.sym} -80 250 0 0 {name=l27 lab=refb}
C {devices/lab_pin.sym} -80 270 0 0 {name=l28 lab=reset}
C {devices/lab_pin.sym} -80 290 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -80 310 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 80 210 0 1 {name=l31 lab=release}
T {c2mos flop, 9 fets} -60 270 0 0 0.25 0.25 {}
C {tvc_flop.sym} 260 200 0 0 {name=x2}
C {devices/lab_pin.sym} 180 210 0 0 {name=l32 lab=release}
C {devices/lab_pin.sym} 180 230 0 0 {name=l33 lab=ref}
C {devices/lab_pin.sym} 180 250 0 0 {name=l34 lab=refb}
C {devices/lab_pin.sym} 180 270 0 0 {name=l35 lab=reset}
C {devices/lab_pin.sym} 180 290 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 180 310 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 340 210 0 1 {name=l38 lab=ref1}
T {c2mos flop, 9 fets} 200 270 0 0 0.25 0.25 {}
C {tvc_flop.sym} 520 200 0 0 {name=x3}
C {devices/lab_pin.sym} 440 210 0 0 {name=l39 lab=ref1}
C {devices/lab_pin.sym} 440 230 0 0 {name=l40 lab=ref}
C {devices/lab_pin.sym} 440 250 0 0 {name=l41 lab=refb}
C {devices/lab_pin.sym} 440 270 0 0 {name=l42 lab=reset}
C {devices/lab_pin.sym} 440 290 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 440 310 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 600 210 0 1 {name=l45 lab=ref2}
T {c2mos flop, 9 fets} 460 270 0 0 0.25 0.25 {}
T {divided counter, first stage takes the release} -60 290 0 0 0.4 0.4 {}
C {tvc_flop.sym} 0 400 0 0 {name=x4}
C {devices/lab_pin.sym} -80 410 0 0 {name=l46 lab=release}
C {devices/lab_pin.sym} -80 430 0 0 {name=l47 lab=div}
C {devices/lab_pin.sym} -80 450 0 0 {name=l48 lab=divb}
C {devices/lab_pin.sym} -80 470 0 0 {name=l49 lab=reset}
C {devices/lab_pin.sym} -80 490 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} -80 510 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 80 410 0 1 {name=l52 lab=div0}
T {c2mos flop, 9 fets} -60 470 0 0 0.25 0.25 {}
C {tvc_flop.sym} 260 400 0 0 {name=x5}
C {devices/lab_pin.sym} 180 410 0 0 {name=l53 lab=div0}
C {devices/lab_pin.sym} 180 430 0 0 {name=l54 lab=div}
C {devices/lab_pin.sym} 180 450 0 0 {name=l55 lab=divb}
C {devices/lab_pin.sym} 180 470 0 0 {name=l56 lab=reset}
C {devices/lab_pin.sym} 180 490 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 180 510 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 340 410 0 1 {name=l59 lab=div1}
T {c2mos flop, 9 fets} 200 470 0 0 0.25 0.25 {}
C {tvc_flop.sym} 520 400 0 0 {name=x6}
C {devices/lab_pin.sym} 440 410 0 0 {name=l60 lab=div1}
C {devices/lab_pin.sym} 440 430 0 0 {name=l61 lab=div}
C {devices/lab_pin.sym} 440 450 0 0 {name=l62 lab=divb}
C {devices/lab_pin.sym} 440 470 0 0 {name=l63 lab=reset}
C {devices/lab_pin.sym} 440 490 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 440 510 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 600 410 0 1 {name=l66 lab=done}
T {c2mos flop, 9 fets} 460 470 0 0 0.25 0.25 {}
T {windows: first stage high and third stage low} -60 490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l67 lab=ref2_b}
C {devices/lab_pin.sym} -20 600 0 0 {name=l68 lab=ref2}
C {devices/lab_pin.sym} 20 570 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l70 lab=vdd}
T {window end} -60 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 570 0 1 {name=l71 lab=ref2_b}
C {devices/lab_pin.sym} 240 600 0 0 {name=l72 lab=ref2}
C {devices/lab_pin.sym} 280 630 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 280 600 0 1 {name=l74 lab=vss}
T {window end} 200 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 630 0 1 {name=l75 lab=dump_ref}
C {devices/lab_pin.sym} 500 600 0 0 {name=l76 lab=release}
C {devices/lab_pin.sym} 540 570 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 540 600 0 1 {name=l78 lab=vdd}
T {steers the sink to vdd} 460 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 630 0 1 {name=l79 lab=dump_ref}
C {devices/lab_pin.sym} 760 600 0 0 {name=l80 lab=ref2_b}
C {devices/lab_pin.sym} 800 570 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 800 600 0 1 {name=l82 lab=vdd}
T {steers the sink to vdd} 720 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l83 lab=dump_ref}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l84 lab=release}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l85 lab=dump_ref_n}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l86 lab=vss}
T {steers the sink to vdd} 980 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l87 lab=dump_ref_n}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l88 lab=ref2_b}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l90 lab=vss}
T {steers the sink to vdd} 1240 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l91 lab=charge_ref}
C {devices/lab_pin.sym} -20 800 0 0 {name=l92 lab=dump_ref}
C {devices/lab_pin.sym} 20 770 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l94 lab=vdd}
T {steers to the capacitor} -60 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 770 0 1 {name=l95 lab=charge_ref}
C {devices/lab_pin.sym} 240 800 0 0 {name=l96 lab=dump_ref}
C {devices/lab_pin.sym} 280 830 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 280 800 0 1 {name=l98 lab=vss}
T {steers to the capacitor} 200 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 830 0 1 {name=l99 lab=done_b}
C {devices/lab_pin.sym} 500 800 0 0 {name=l100 lab=done}
C {devices/lab_pin.sym} 540 770 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 540 800 0 1 {name=l102 lab=vdd}
T {window end} 460 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l103 lab=done_b}
C {devices/lab_pin.sym} 760 800 0 0 {name=l104 lab=done}
C {devices/lab_pin.sym} 800 830 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 800 800 0 1 {name=l106 lab=vss}
T {window end} 720 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l107 lab=dump_div}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l108 lab=div0}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l110 lab=vdd}
T {steers the sink to vdd} 980 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l111 lab=dump_div}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l112 lab=done_b}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l114 lab=vdd}
T {steers the sink to vdd} 1240 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l115 lab=dump_div}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l116 lab=div0}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l117 lab=dump_div_n}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l118 lab=vss}
T {steers the sink to vdd} -60 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 970 0 1 {name=l119 lab=dump_div_n}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l120 lab=done_b}
C {devices/lab_pin.sym} 280 1030 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 280 1000 0 1 {name=l122 lab=vss}
T {steers the sink to vdd} 200 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l123 lab=charge_div}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l124 lab=dump_div}
C {devices/lab_pin.sym} 540 970 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l126 lab=vdd}
T {steers to the capacitor} 460 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 1 {name=l127 lab=charge_div}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l128 lab=dump_div}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 800 1000 0 1 {name=l130 lab=vss}
T {steers to the capacitor} 720 1040 0 0 0.25 0.25 {}
T {dummy loads: release also drives the divided counter, done also leaves the cell} -60 1090 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l131 lab=spare_div0}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l132 lab=div0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l134 lab=vdd}
T {matches release's extra flop input} -60 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l135 lab=spare_div0}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l136 lab=div0}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l138 lab=vss}
T {matches release's extra flop input} 200 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=M25 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l139 lab=spare_ref2}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l140 lab=ref2}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l142 lab=vdd}
T {matches a kit buffer on done} 460 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l143 lab=spare_ref2}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l144 lab=ref2}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l146 lab=vss}
T {matches a kit buffer on done} 720 1240 0 0 0.25 0.25 {}
T {current sinks: 10 uA in, 32 uA into a diode equal to each sink} -60 1290 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M27 L=1 W=20 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l147 lab=ibias}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l148 lab=ibias}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l150 lab=vdd}
T {diode for the bias cell's 10 uA} -60 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1400 0 0 {name=M28 L=1 W=64 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1430 0 1 {name=l151 lab=nbias}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l152 lab=ibias}
C {devices/lab_pin.sym} 280 1370 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 280 1400 0 1 {name=l154 lab=vdd}
T {32 uA copy, so the diode matches a sink} 200 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1400 0 0 {name=M29 L=16 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1370 0 1 {name=l155 lab=nbias}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l156 lab=nbias}
C {devices/lab_pin.sym} 540 1430 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l158 lab=vss}
T {1:1 diode, 4.3 pF of gates settle in 0.3 us} 460 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1400 0 0 {name=M30 L=16 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1370 0 1 {name=l159 lab=sink_ref}
C {devices/lab_pin.sym} 760 1400 0 0 {name=l160 lab=nbias}
C {devices/lab_pin.sym} 800 1430 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 800 1400 0 1 {name=l162 lab=vss}
T {32 uA, 256 um2 for 0.1% match} 720 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=M31 L=16 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1370 0 1 {name=l163 lab=sink_div}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l164 lab=nbias}
C {devices/lab_pin.sym} 1060 1430 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 1060 1400 0 1 {name=l166 lab=vss}
T {32 uA, 256 um2 for 0.1% match} 980 1440 0 0 0.25 0.25 {}
T {steering: the sinks never stop, a window only changes their direction} -60 1490 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l167 lab=cap_ref}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l168 lab=charge_ref}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l169 lab=sink_ref}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l170 lab=vss}
T {steering switch} -60 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1600 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1570 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 240 1600 0 0 {name=l172 lab=dump_ref}
C {devices/lab_pin.sym} 280 1630 0 1 {name=l173 lab=sink_ref}
C {devices/lab_pin.sym} 280 1600 0 1 {name=l174 lab=vss}
T {steering switch, dumps to vdd} 200 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1600 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1570 0 1 {name=l175 lab=cap_div}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l176 lab=charge_div}
C {devices/lab_pin.sym} 540 1630 0 1 {name=l177 lab=sink_div}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l178 lab=vss}
T {steering switch} 460 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1600 0 0 {name=M35 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1570 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 760 1600 0 0 {name=l180 lab=dump_div}
C {devices/lab_pin.sym} 800 1630 0 1 {name=l181 lab=sink_div}
C {devices/lab_pin.sym} 800 1600 0 1 {name=l182 lab=vss}
T {steering switch, dumps to vdd} 720 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1600 0 0 {name=M36 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1630 0 1 {name=l183 lab=cap_ref}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l184 lab=resetb}
C {devices/lab_pin.sym} 1060 1570 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1060 1600 0 1 {name=l186 lab=vdd}
T {precharge, 3 ns into 2 pF} 980 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1600 0 0 {name=M37 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1630 0 1 {name=l187 lab=cap_div}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l188 lab=resetb}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=l190 lab=vdd}
T {precharge, 3 ns into 2 pF} 1240 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=C1 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l191 lab=cap_ref}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l192 lab=vss}
T {2 pF: 0.8 V in 50 ns at 32 uA} -60 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1800 0 0 {name=C2 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 1770 0 1 {name=l193 lab=cap_div}
C {devices/lab_pin.sym} 260 1830 0 1 {name=l194 lab=vss}
T {2 pF: 0.8 V in 50 ns at 32 uA} 200 1840 0 0 0.25 0.25 {}
T {comparator} -60 1890 0 0 0.4 0.4 {}
C {tvc_comparator.sym} 0 2000 0 0 {name=x7}
C {devices/lab_pin.sym} -80 2010 0 0 {name=l195 lab=cap_div}
C {devices/lab_pin.sym} -80 2030 0 0 {name=l196 lab=cap_ref}
C {devices/lab_pin.sym} -80 2050 0 0 {name=l197 lab=ref}
C {devices/lab_pin.sym} -80 2070 0 0 {name=l198 lab=compare}
C {devices/lab_pin.sym} -80 2090 0 0 {name=l199 lab=reset}
C {devices/lab_pin.sym} -80 2110 0 0 {name=l200 lab=vdd}
C {devices/lab_pin.sym} -80 2130 0 0 {name=l201 lab=vss}
C {devices/lab_pin.sym} 80 2010 0 1 {name=l202 lab=faster}
T {strongarm and hold latch, 28 fets} -60 2070 0 0 0.25 0.25 {}
C {devices/ipin.sym} 1660 0 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} 1660 30 0 0 {name=p2 lab=div}
C {devices/ipin.sym} 1660 60 0 0 {name=p3 lab=start}
C {devices/ipin.sym} 1660 90 0 0 {name=p4 lab=reset}
C {devices/ipin.sym} 1660 120 0 0 {name=p5 lab=compare}
C {devices/opin.sym} 1660 150 0 0 {name=p6 lab=faster}
C {devices/opin.sym} 1660 180 0 0 {name=p7 lab=done}
C {devices/iopin.sym} 1660 210 0 0 {name=p8 lab=ibias}
C {devices/iopin.sym} 1660 240 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 1660 270 0 0 {name=p10 lab=vss}
