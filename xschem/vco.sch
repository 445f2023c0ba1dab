v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {three-stage current-starved ring, graded mim bank decoded from band[3:0]} -300 -1000 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -900 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -300 -870 0 0 {name=p2 lab=band[3]}
C {devices/ipin.sym} -300 -840 0 0 {name=p3 lab=band[2]}
C {devices/ipin.sym} -300 -810 0 0 {name=p4 lab=band[1]}
C {devices/ipin.sym} -300 -780 0 0 {name=p5 lab=band[0]}
C {devices/ipin.sym} -300 -750 0 0 {name=p6 lab=en}
C {devices/opin.sym} -300 -720 0 0 {name=p7 lab=out}
C {devices/iopin.sym} -300 -690 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 -660 0 0 {name=p9 lab=vss}
T {reference current: fixed floor through rfloor plus vctrl through mtune} 0 -950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=Mpark L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l1 lab=pbias}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l4 lab=vdd}
T {holds pbias at vdd when off} 60 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -650 0 0 {name=Mref L=0.7 W=14 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l7 lab=pbias}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l8 lab=vdd}
T {mirror input, 2x lmin for flicker} 60 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -480 0 0 {name=Rfloor
L=5.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -510 0 1 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 0 -450 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l11 lab=vss}
T {floor current, runs with vctrl at 0} 40 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 -480 0 0 {name=Mtune L=0.3 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 370 -510 0 1 {name=l12 lab=pbias}
C {devices/lab_pin.sym} 370 -450 0 1 {name=l13 lab=vtune}
C {devices/lab_pin.sym} 330 -480 0 0 {name=l14 lab=vctrl}
C {devices/lab_pin.sym} 370 -480 0 1 {name=l15 lab=vss}
T {v-to-i, small gate load on vctrl} 410 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 350 -330 0 0 {name=Rtune
L=8.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 350 -360 0 1 {name=l16 lab=vtune}
C {devices/lab_pin.sym} 350 -300 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 330 -330 0 0 {name=l18 lab=vss}
T {degeneration sets kvco} 390 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -330 0 0 {name=Men L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} -20 -330 0 0 {name=l21 lab=en}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l22 lab=vss}
T {cuts the reference when off} 60 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -180 0 0 {name=Mcopy L=0.7 W=14 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l23 lab=nbias}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l25 lab=pbias}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l26 lab=vdd}
T {copies reference to nmos side} 60 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -30 0 0 {name=Mnref L=0.3 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l27 lab=nbias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} -20 -30 0 0 {name=l29 lab=nbias}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l30 lab=vss}
T {nmos mirror input, 2x lmin} 60 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 -30 0 0 {name=Mstop L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 0 0 1 {name=l31 lab=out}
C {devices/lab_pin.sym} 370 -60 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 330 -30 0 0 {name=l33 lab=en}
C {devices/lab_pin.sym} 370 -30 0 1 {name=l34 lab=vdd}
T {parks out high when off} 410 -50 0 0 0.25 0.25 {}
T {ring: stage k drives ring(k+1), out closes the loop} 800 -950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -800 0 0 {name=Mstarvep1 L=0.7 W=70 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -770 0 1 {name=l35 lab=top1}
C {devices/lab_pin.sym} 820 -830 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l37 lab=pbias}
C {devices/lab_pin.sym} 820 -800 0 1 {name=l38 lab=vdd}
T {5x mirror, 2x lmin for flicker} 860 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -650 0 0 {name=Mup1 L=0.35 W=30 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -620 0 1 {name=l39 lab=ring1}
C {devices/lab_pin.sym} 820 -680 0 1 {name=l40 lab=top1}
C {devices/lab_pin.sym} 780 -650 0 0 {name=l41 lab=out}
C {devices/lab_pin.sym} 820 -650 0 1 {name=l42 lab=vdd}
T {switch, min length for speed} 860 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -500 0 0 {name=Mdown1 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l43 lab=ring1}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l44 lab=bottom1}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l45 lab=out}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l46 lab=vss}
T {switch, min length for speed} 860 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -350 0 0 {name=Mstarven1 L=0.3 W=25 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l47 lab=bottom1}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l49 lab=nbias}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l50 lab=vss}
T {5x mirror, 2x lmin for flicker} 860 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -800 0 0 {name=Mstarvep2 L=0.7 W=70 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=l51 lab=top2}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l53 lab=pbias}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=l54 lab=vdd}
T {5x mirror, 2x lmin for flicker} 1260 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -650 0 0 {name=Mup2 L=0.35 W=30 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -620 0 1 {name=l55 lab=ring2}
C {devices/lab_pin.sym} 1220 -680 0 1 {name=l56 lab=top2}
C {devices/lab_pin.sym} 1180 -650 0 0 {name=l57 lab=ring1}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l58 lab=vdd}
T {switch, min length for speed} 1260 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -500 0 0 {name=Mdown2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l59 lab=ring2}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l60 lab=bottom2}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l61 lab=ring1}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l62 lab=vss}
T {switch, min length for speed} 1260 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -350 0 0 {name=Mstarven2 L=0.3 W=25 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=l63 lab=bottom2}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l65 lab=nbias}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l66 lab=vss}
T {5x mirror, 2x lmin for flicker} 1260 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -800 0 0 {name=Mstarvep3 L=0.7 W=70 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -770 0 1 {name=l67 lab=top3}
C {devices/lab_pin.sym} 1620 -830 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1580 -800 0 0 {name=l69 lab=pbias}
C {devices/lab_pin.sym} 1620 -800 0 1 {name=l70 lab=vdd}
T {5x mirror, 2x lmin for flicker} 1660 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -650 0 0 {name=Mup3 L=0.35 W=30 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -620 0 1 {name=l71 lab=out}
C {devices/lab_pin.sym} 1620 -680 0 1 {name=l72 lab=top3}
C {devices/lab_pin.sym} 1580 -650 0 0 {name=l73 lab=ring2}
C {devices/lab_pin.sym} 1620 -650 0 1 {name=l74 lab=vdd}
T {switch, min length for speed} 1660 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -500 0 0 {name=Mdown3 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l75 lab=out}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l76 lab=bottom3}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l77 lab=ring2}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l78 lab=vss}
T {switch, min length for speed} 1660 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -350 0 0 {name=Mstarven3 L=0.3 W=25 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -380 0 1 {name=l79 lab=bottom3}
C {devices/lab_pin.sym} 1620 -320 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1580 -350 0 0 {name=l81 lab=nbias}
C {devices/lab_pin.sym} 1620 -350 0 1 {name=l82 lab=vss}
T {5x mirror, 2x lmin for flicker} 1660 -370 0 0 0.25 0.25 {}
T {band complement: a segment is in when its bits are low} 800 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=Mbandp0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l83 lab=bandb0}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l85 lab=band[0]}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l86 lab=vdd}
T {inverter, static} 860 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=Mbandn0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 20 0 1 {name=l87 lab=bandb0}
C {devices/lab_pin.sym} 820 80 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 780 50 0 0 {name=l89 lab=band[0]}
C {devices/lab_pin.sym} 820 50 0 1 {name=l90 lab=vss}
T {inverter, static} 860 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=Mbandp1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l91 lab=bandb1}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l93 lab=band[1]}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l94 lab=vdd}
T {inverter, static} 1160 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 50 0 0 {name=Mbandn1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l95 lab=bandb1}
C {devices/lab_pin.sym} 1120 80 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 1080 50 0 0 {name=l97 lab=band[1]}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l98 lab=vss}
T {inverter, static} 1160 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=Mbandp2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l99 lab=bandb2}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l101 lab=band[2]}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l102 lab=vdd}
T {inverter, static} 1460 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 50 0 0 {name=Mbandn2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 20 0 1 {name=l103 lab=bandb2}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l105 lab=band[2]}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l106 lab=vss}
T {inverter, static} 1460 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=Mbandp3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l107 lab=bandb3}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l109 lab=band[3]}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l110 lab=vdd}
T {inverter, static} 1760 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 50 0 0 {name=Mbandn3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 20 0 1 {name=l111 lab=bandb3}
C {devices/lab_pin.sym} 1720 80 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1680 50 0 0 {name=l113 lab=band[3]}
C {devices/lab_pin.sym} 1720 50 0 1 {name=l114 lab=vss}
T {inverter, static} 1760 30 0 0 0.25 0.25 {}
T {bank on ring1} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=Cring1_fixed model=cap_mim_m3_1 W=1.905 L=1.905 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l115 lab=ring1}
C {devices/lab_pin.sym} 0 330 0 1 {name=l116 lab=vss}
T {fixed load, sets band 15} 40 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=Cring1_0 model=cap_mim_m3_1 W=1.66 L=1.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 1 {name=l117 lab=ring1}
C {devices/lab_pin.sym} 300 330 0 1 {name=l118 lab=ring1_b0}
T {bit 0, 6.5 fF} 340 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 420 0 0 {name=Mswring1_0 L=0.15 W=0.52 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 390 0 1 {name=l119 lab=ring1_b0}
C {devices/lab_pin.sym} 300 450 0 1 {name=l120 lab=vss}
C {devices/lab_pin.sym} 260 420 0 0 {name=l121 lab=bandb0}
C {devices/lab_pin.sym} 300 420 0 1 {name=l122 lab=vss}
T {ron*c near 10 ps} 340 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 560 0 0 {name=Mtiering1_0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 530 0 1 {name=l123 lab=ring1}
C {devices/lab_pin.sym} 300 590 0 1 {name=l124 lab=ring1_b0}
C {devices/lab_pin.sym} 260 560 0 0 {name=l125 lab=band[0]}
C {devices/lab_pin.sym} 300 560 0 1 {name=l126 lab=vss}
T {holds an open plate at its node} 340 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=Cring1_1 model=cap_mim_m3_1 W=2.36 L=2.36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 1 {name=l127 lab=ring1}
C {devices/lab_pin.sym} 600 330 0 1 {name=l128 lab=ring1_b1}
T {bit 1, 12.6 fF} 640 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 420 0 0 {name=Mswring1_1 L=0.15 W=1.27 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 390 0 1 {name=l129 lab=ring1_b1}
C {devices/lab_pin.sym} 600 450 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 560 420 0 0 {name=l131 lab=bandb1}
C {devices/lab_pin.sym} 600 420 0 1 {name=l132 lab=vss}
T {ron*c near 10 ps} 640 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 560 0 0 {name=Mtiering1_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 530 0 1 {name=l133 lab=ring1}
C {devices/lab_pin.sym} 600 590 0 1 {name=l134 lab=ring1_b1}
C {devices/lab_pin.sym} 560 560 0 0 {name=l135 lab=band[1]}
C {devices/lab_pin.sym} 600 560 0 1 {name=l136 lab=vss}
T {holds an open plate at its node} 640 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=Cring1_10 model=cap_mim_m3_1 W=1.12 L=1.12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 1 {name=l137 lab=ring1}
C {devices/lab_pin.sym} 900 330 0 1 {name=l138 lab=ring1_b10}
T {bit 1 and bit 0, 3.2 fF} 940 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 420 0 0 {name=Mswring1_10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 390 0 1 {name=l139 lab=ring1_b10}
C {devices/lab_pin.sym} 900 450 0 1 {name=l140 lab=ring1_b1}
C {devices/lab_pin.sym} 860 420 0 0 {name=l141 lab=bandb0}
C {devices/lab_pin.sym} 900 420 0 1 {name=l142 lab=vss}
T {and with bit 1 switch} 940 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 560 0 0 {name=Mtiering1_10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 530 0 1 {name=l143 lab=ring1}
C {devices/lab_pin.sym} 900 590 0 1 {name=l144 lab=ring1_b10}
C {devices/lab_pin.sym} 860 560 0 0 {name=l145 lab=band[0]}
C {devices/lab_pin.sym} 900 560 0 1 {name=l146 lab=vss}
T {holds an open plate at its node} 940 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=Cring1_2 model=cap_mim_m3_1 W=3.395 L=3.395 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l147 lab=ring1}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l148 lab=ring1_b2}
T {bit 2, 25.1 fF} 1240 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 420 0 0 {name=Mswring1_2 L=0.15 W=2.01 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 390 0 1 {name=l149 lab=ring1_b2}
C {devices/lab_pin.sym} 1200 450 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1160 420 0 0 {name=l151 lab=bandb2}
C {devices/lab_pin.sym} 1200 420 0 1 {name=l152 lab=vss}
T {ron*c near 10 ps} 1240 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 560 0 0 {name=Mtiering1_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l153 lab=ring1}
C {devices/lab_pin.sym} 1200 590 0 1 {name=l154 lab=ring1_b2}
C {devices/lab_pin.sym} 1160 560 0 0 {name=l155 lab=band[2]}
C {devices/lab_pin.sym} 1200 560 0 1 {name=l156 lab=vss}
T {holds an open plate at its node} 1240 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=Cring1_3 model=cap_mim_m3_1 W=5.18 L=5.18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l157 lab=ring1}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l158 lab=ring1_b3}
T {bit 3, 56.8 fF} 1540 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 420 0 0 {name=Mswring1_3 L=0.15 W=7.34 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 390 0 1 {name=l159 lab=ring1_b3}
C {devices/lab_pin.sym} 1500 450 0 1 {name=l160 lab=vss}
C {devices/lab_pin.sym} 1460 420 0 0 {name=l161 lab=bandb3}
C {devices/lab_pin.sym} 1500 420 0 1 {name=l162 lab=vss}
T {ron*c near 10 ps} 1540 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 560 0 0 {name=Mtiering1_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l163 lab=ring1}
C {devices/lab_pin.sym} 1500 590 0 1 {name=l164 lab=ring1_b3}
C {devices/lab_pin.sym} 1460 560 0 0 {name=l165 lab=band[3]}
C {devices/lab_pin.sym} 1500 560 0 1 {name=l166 lab=vss}
T {holds an open plate at its node} 1540 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=Cring1_30 model=cap_mim_m3_1 W=2.22 L=2.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l167 lab=ring1}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l168 lab=ring1_b30}
T {bit 3 and bit 0, 11.2 fF} 1840 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 420 0 0 {name=Mswring1_30 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 390 0 1 {name=l169 lab=ring1_b30}
C {devices/lab_pin.sym} 1800 450 0 1 {name=l170 lab=ring1_b3}
C {devices/lab_pin.sym} 1760 420 0 0 {name=l171 lab=bandb0}
C {devices/lab_pin.sym} 1800 420 0 1 {name=l172 lab=vss}
T {and with bit 3 switch} 1840 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 560 0 0 {name=Mtiering1_30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 530 0 1 {name=l173 lab=ring1}
C {devices/lab_pin.sym} 1800 590 0 1 {name=l174 lab=ring1_b30}
C {devices/lab_pin.sym} 1760 560 0 0 {name=l175 lab=band[0]}
C {devices/lab_pin.sym} 1800 560 0 1 {name=l176 lab=vss}
T {holds an open plate at its node} 1840 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 300 0 0 {name=Cring1_31 model=cap_mim_m3_1 W=1.8 L=1.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l177 lab=ring1}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l178 lab=ring1_b31}
T {bit 3 and bit 1, 7.6 fF} 2140 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 420 0 0 {name=Mswring1_31 L=0.15 W=0.61 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 390 0 1 {name=l179 lab=ring1_b31}
C {devices/lab_pin.sym} 2100 450 0 1 {name=l180 lab=ring1_b3}
C {devices/lab_pin.sym} 2060 420 0 0 {name=l181 lab=bandb1}
C {devices/lab_pin.sym} 2100 420 0 1 {name=l182 lab=vss}
T {and with bit 3 switch} 2140 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 560 0 0 {name=Mtiering1_31 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 530 0 1 {name=l183 lab=ring1}
C {devices/lab_pin.sym} 2100 590 0 1 {name=l184 lab=ring1_b31}
C {devices/lab_pin.sym} 2060 560 0 0 {name=l185 lab=band[1]}
C {devices/lab_pin.sym} 2100 560 0 1 {name=l186 lab=vss}
T {holds an open plate at its node} 2140 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=Cring1_32 model=cap_mim_m3_1 W=2.685 L=2.685 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 270 0 1 {name=l187 lab=ring1}
C {devices/lab_pin.sym} 2400 330 0 1 {name=l188 lab=ring1_b32}
T {bit 3 and bit 2, 16.1 fF} 2440 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 420 0 0 {name=Mswring1_32 L=0.15 W=1.29 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2400 390 0 1 {name=l189 lab=ring1_b32}
C {devices/lab_pin.sym} 2400 450 0 1 {name=l190 lab=ring1_b3}
C {devices/lab_pin.sym} 2360 420 0 0 {name=l191 lab=bandb2}
C {devices/lab_pin.sym} 2400 420 0 1 {name=l192 lab=vss}
T {and with bit 3 switch} 2440 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 560 0 0 {name=Mtiering1_32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 530 0 1 {name=l193 lab=ring1}
C {devices/lab_pin.sym} 2400 590 0 1 {name=l194 lab=ring1_b32}
C {devices/lab_pin.sym} 2360 560 0 0 {name=l195 lab=band[2]}
C {devices/lab_pin.sym} 2400 560 0 1 {name=l196 lab=vss}
T {holds an open plate at its node} 2440 540 0 0 0.25 0.25 {}
T {bank on ring2} 0 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=Cring2_fixed model=cap_mim_m3_1 W=1.905 L=1.905 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 1 {name=l197 lab=ring2}
C {devices/lab_pin.sym} 0 830 0 1 {name=l198 lab=vss}
T {fixed load, sets band 15} 40 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=Cring2_0 model=cap_mim_m3_1 W=1.66 L=1.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 1 {name=l199 lab=ring2}
C {devices/lab_pin.sym} 300 830 0 1 {name=l200 lab=ring2_b0}
T {bit 0, 6.5 fF} 340 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 920 0 0 {name=Mswring2_0 L=0.15 W=0.52 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 890 0 1 {name=l201 lab=ring2_b0}
C {devices/lab_pin.sym} 300 950 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 260 920 0 0 {name=l203 lab=bandb0}
C {devices/lab_pin.sym} 300 920 0 1 {name=l204 lab=vss}
T {ron*c near 10 ps} 340 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1060 0 0 {name=Mtiering2_0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 1030 0 1 {name=l205 lab=ring2}
C {devices/lab_pin.sym} 300 1090 0 1 {name=l206 lab=ring2_b0}
C {devices/lab_pin.sym} 260 1060 0 0 {name=l207 lab=band[0]}
C {devices/lab_pin.sym} 300 1060 0 1 {name=l208 lab=vss}
T {holds an open plate at its node} 340 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=Cring2_1 model=cap_mim_m3_1 W=2.36 L=2.36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 1 {name=l209 lab=ring2}
C {devices/lab_pin.sym} 600 830 0 1 {name=l210 lab=ring2_b1}
T {bit 1, 12.6 fF} 640 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 920 0 0 {name=Mswring2_1 L=0.15 W=1.01 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 890 0 1 {name=l211 lab=ring2_b1}
C {devices/lab_pin.sym} 600 950 0 1 {name=l212 lab=vss}
C {devices/lab_pin.sym} 560 920 0 0 {name=l213 lab=bandb1}
C {devices/lab_pin.sym} 600 920 0 1 {name=l214 lab=vss}
T {ron*c near 10 ps} 640 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1060 0 0 {name=Mtiering2_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l215 lab=ring2}
C {devices/lab_pin.sym} 600 1090 0 1 {name=l216 lab=ring2_b1}
C {devices/lab_pin.sym} 560 1060 0 0 {name=l217 lab=band[1]}
C {devices/lab_pin.sym} 600 1060 0 1 {name=l218 lab=vss}
T {holds an open plate at its node} 640 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=Cring2_2 model=cap_mim_m3_1 W=3.395 L=3.395 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 1 {name=l219 lab=ring2}
C {devices/lab_pin.sym} 900 830 0 1 {name=l220 lab=ring2_b2}
T {bit 2, 25.1 fF} 940 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 920 0 0 {name=Mswring2_2 L=0.15 W=2.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 890 0 1 {name=l221 lab=ring2_b2}
C {devices/lab_pin.sym} 900 950 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 860 920 0 0 {name=l223 lab=bandb2}
C {devices/lab_pin.sym} 900 920 0 1 {name=l224 lab=vss}
T {ron*c near 10 ps} 940 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1060 0 0 {name=Mtiering2_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1030 0 1 {name=l225 lab=ring2}
C {devices/lab_pin.sym} 900 1090 0 1 {name=l226 lab=ring2_b2}
C {devices/lab_pin.sym} 860 1060 0 0 {name=l227 lab=band[2]}
C {devices/lab_pin.sym} 900 1060 0 1 {name=l228 lab=vss}
T {holds an open plate at its node} 940 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=Cring2_21 model=cap_mim_m3_1 W=2.07 L=2.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l229 lab=ring2}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l230 lab=ring2_b21}
T {bit 2 and bit 1, 9.8 fF} 1240 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 920 0 0 {name=Mswring2_21 L=0.15 W=0.79 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 890 0 1 {name=l231 lab=ring2_b21}
C {devices/lab_pin.sym} 1200 950 0 1 {name=l232 lab=ring2_b2}
C {devices/lab_pin.sym} 1160 920 0 0 {name=l233 lab=bandb1}
C {devices/lab_pin.sym} 1200 920 0 1 {name=l234 lab=vss}
T {and with bit 2 switch} 1240 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1060 0 0 {name=Mtiering2_21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l235 lab=ring2}
C {devices/lab_pin.sym} 1200 1090 0 1 {name=l236 lab=ring2_b21}
C {devices/lab_pin.sym} 1160 1060 0 0 {name=l237 lab=band[1]}
C {devices/lab_pin.sym} 1200 1060 0 1 {name=l238 lab=vss}
T {holds an open plate at its node} 1240 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=Cring2_3 model=cap_mim_m3_1 W=5.18 L=5.18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l239 lab=ring2}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l240 lab=ring2_b3}
T {bit 3, 56.8 fF} 1540 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 920 0 0 {name=Mswring2_3 L=0.15 W=6.96 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 890 0 1 {name=l241 lab=ring2_b3}
C {devices/lab_pin.sym} 1500 950 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 1460 920 0 0 {name=l243 lab=bandb3}
C {devices/lab_pin.sym} 1500 920 0 1 {name=l244 lab=vss}
T {ron*c near 10 ps} 1540 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1060 0 0 {name=Mtiering2_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l245 lab=ring2}
C {devices/lab_pin.sym} 1500 1090 0 1 {name=l246 lab=ring2_b3}
C {devices/lab_pin.sym} 1460 1060 0 0 {name=l247 lab=band[3]}
C {devices/lab_pin.sym} 1500 1060 0 1 {name=l248 lab=vss}
T {holds an open plate at its node} 1540 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 800 0 0 {name=Cring2_31 model=cap_mim_m3_1 W=1.8 L=1.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 770 0 1 {name=l249 lab=ring2}
C {devices/lab_pin.sym} 1800 830 0 1 {name=l250 lab=ring2_b31}
T {bit 3 and bit 1, 7.6 fF} 1840 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 920 0 0 {name=Mswring2_31 L=0.15 W=0.61 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 890 0 1 {name=l251 lab=ring2_b31}
C {devices/lab_pin.sym} 1800 950 0 1 {name=l252 lab=ring2_b3}
C {devices/lab_pin.sym} 1760 920 0 0 {name=l253 lab=bandb1}
C {devices/lab_pin.sym} 1800 920 0 1 {name=l254 lab=vss}
T {and with bit 3 switch} 1840 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1060 0 0 {name=Mtiering2_31 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1030 0 1 {name=l255 lab=ring2}
C {devices/lab_pin.sym} 1800 1090 0 1 {name=l256 lab=ring2_b31}
C {devices/lab_pin.sym} 1760 1060 0 0 {name=l257 lab=band[1]}
C {devices/lab_pin.sym} 1800 1060 0 1 {name=l258 lab=vss}
T {holds an open plate at its node} 1840 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 800 0 0 {name=Cring2_32 model=cap_mim_m3_1 W=2.685 L=2.685 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 770 0 1 {name=l259 lab=ring2}
C {devices/lab_pin.sym} 2100 830 0 1 {name=l260 lab=ring2_b32}
T {bit 3 and bit 2, 16.1 fF} 2140 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 920 0 0 {name=Mswring2_32 L=0.15 W=1.81 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 890 0 1 {name=l261 lab=ring2_b32}
C {devices/lab_pin.sym} 2100 950 0 1 {name=l262 lab=ring2_b3}
C {devices/lab_pin.sym} 2060 920 0 0 {name=l263 lab=bandb2}
C {devices/lab_pin.sym} 2100 920 0 1 {name=l264 lab=vss}
T {and with bit 3 switch} 2140 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1060 0 0 {name=Mtiering2_32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1030 0 1 {name=l265 lab=ring2}
C {devices/lab_pin.sym} 2100 1090 0 1 {name=l266 lab=ring2_b32}
C {devices/lab_pin.sym} 2060 1060 0 0 {name=l267 lab=band[2]}
C {devices/lab_pin.sym} 2100 1060 0 1 {name=l268 lab=vss}
T {holds an open plate at its node} 2140 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 800 0 0 {name=Cring2_321 model=cap_mim_m3_1 W=1.655 L=1.655 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 770 0 1 {name=l269 lab=ring2}
C {devices/lab_pin.sym} 2400 830 0 1 {name=l270 lab=ring2_b321}
T {bit 3 and bit 2 and bit 1, 6.5 fF} 2440 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 920 0 0 {name=Mswring2_321 L=0.15 W=0.52 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2400 890 0 1 {name=l271 lab=ring2_b321}
C {devices/lab_pin.sym} 2400 950 0 1 {name=l272 lab=ring2_b32}
C {devices/lab_pin.sym} 2360 920 0 0 {name=l273 lab=bandb1}
C {devices/lab_pin.sym} 2400 920 0 1 {name=l274 lab=vss}
T {and with bit 2 switch} 2440 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 1060 0 0 {name=Mtiering2_321 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1030 0 1 {name=l275 lab=ring2}
C {devices/lab_pin.sym} 2400 1090 0 1 {name=l276 lab=ring2_b321}
C {devices/lab_pin.sym} 2360 1060 0 0 {name=l277 lab=band[1]}
C {devices/lab_pin.sym} 2400 1060 0 1 {name=l278 lab=vss}
T {holds an open plate at its node} 2440 1040 0 0 0.25 0.25 {}
T {bank on out} 0 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=Cout_fixed model=cap_mim_m3_1 W=1.905 L=1.905 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l279 lab=out}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l280 lab=vss}
T {fixed load, sets band 15} 40 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1300 0 0 {name=Cout_0 model=cap_mim_m3_1 W=1.66 L=1.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1270 0 1 {name=l281 lab=out}
C {devices/lab_pin.sym} 300 1330 0 1 {name=l282 lab=out_b0}
T {bit 0, 6.5 fF} 340 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 1420 0 0 {name=Mswout_0 L=0.15 W=0.52 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 1390 0 1 {name=l283 lab=out_b0}
C {devices/lab_pin.sym} 300 1450 0 1 {name=l284 lab=vss}
C {devices/lab_pin.sym} 260 1420 0 0 {name=l285 lab=bandb0}
C {devices/lab_pin.sym} 300 1420 0 1 {name=l286 lab=vss}
T {ron*c near 10 ps} 340 1400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1560 0 0 {name=Mtieout_0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l287 lab=out}
C {devices/lab_pin.sym} 300 1590 0 1 {name=l288 lab=out_b0}
C {devices/lab_pin.sym} 260 1560 0 0 {name=l289 lab=band[0]}
C {devices/lab_pin.sym} 300 1560 0 1 {name=l290 lab=vss}
T {holds an open plate at its node} 340 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1300 0 0 {name=Cout_1 model=cap_mim_m3_1 W=2.36 L=2.36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1270 0 1 {name=l291 lab=out}
C {devices/lab_pin.sym} 600 1330 0 1 {name=l292 lab=out_b1}
T {bit 1, 12.6 fF} 640 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 1420 0 0 {name=Mswout_1 L=0.15 W=1.01 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 1390 0 1 {name=l293 lab=out_b1}
C {devices/lab_pin.sym} 600 1450 0 1 {name=l294 lab=vss}
C {devices/lab_pin.sym} 560 1420 0 0 {name=l295 lab=bandb1}
C {devices/lab_pin.sym} 600 1420 0 1 {name=l296 lab=vss}
T {ron*c near 10 ps} 640 1400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1560 0 0 {name=Mtieout_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 1530 0 1 {name=l297 lab=out}
C {devices/lab_pin.sym} 600 1590 0 1 {name=l298 lab=out_b1}
C {devices/lab_pin.sym} 560 1560 0 0 {name=l299 lab=band[1]}
C {devices/lab_pin.sym} 600 1560 0 1 {name=l300 lab=vss}
T {holds an open plate at its node} 640 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1300 0 0 {name=Cout_2 model=cap_mim_m3_1 W=3.395 L=3.395 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1270 0 1 {name=l301 lab=out}
C {devices/lab_pin.sym} 900 1330 0 1 {name=l302 lab=out_b2}
T {bit 2, 25.1 fF} 940 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 1420 0 0 {name=Mswout_2 L=0.15 W=2.44 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 1390 0 1 {name=l303 lab=out_b2}
C {devices/lab_pin.sym} 900 1450 0 1 {name=l304 lab=vss}
C {devices/lab_pin.sym} 860 1420 0 0 {name=l305 lab=bandb2}
C {devices/lab_pin.sym} 900 1420 0 1 {name=l306 lab=vss}
T {ron*c near 10 ps} 940 1400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1560 0 0 {name=Mtieout_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l307 lab=out}
C {devices/lab_pin.sym} 900 1590 0 1 {name=l308 lab=out_b2}
C {devices/lab_pin.sym} 860 1560 0 0 {name=l309 lab=band[2]}
C {devices/lab_pin.sym} 900 1560 0 1 {name=l310 lab=vss}
T {holds an open plate at its node} 940 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1300 0 0 {name=Cout_20 model=cap_mim_m3_1 W=1.48 L=1.48 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1270 0 1 {name=l311 lab=out}
C {devices/lab_pin.sym} 1200 1330 0 1 {name=l312 lab=out_b20}
T {bit 2 and bit 0, 5.3 fF} 1240 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 1420 0 0 {name=Mswout_20 L=0.15 W=0.43 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 1390 0 1 {name=l313 lab=out_b20}
C {devices/lab_pin.sym} 1200 1450 0 1 {name=l314 lab=out_b2}
C {devices/lab_pin.sym} 1160 1420 0 0 {name=l315 lab=bandb0}
C {devices/lab_pin.sym} 1200 1420 0 1 {name=l316 lab=vss}
T {and with bit 2 switch} 1240 1400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1560 0 0 {name=Mtieout_20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l317 lab=out}
C {devices/lab_pin.sym} 1200 1590 0 1 {name=l318 lab=out_b20}
C {devices/lab_pin.sym} 1160 1560 0 0 {name=l319 lab=band[0]}
C {devices/lab_pin.sym} 1200 1560 0 1 {name=l320 lab=vss}
T {holds an open plate at its node} 1240 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1300 0 0 {name=Cout_3 model=cap_mim_m3_1 W=5.18 L=5.18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1270 0 1 {name=l321 lab=out}
C {devices/lab_pin.sym} 1500 1330 0 1 {name=l322 lab=out_b3}
T {bit 3, 56.8 fF} 1540 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 1420 0 0 {name=Mswout_3 L=0.15 W=6.69 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 1390 0 1 {name=l323 lab=out_b3}
C {devices/lab_pin.sym} 1500 1450 0 1 {name=l324 lab=vss}
C {devices/lab_pin.sym} 1460 1420 0 0 {name=l325 lab=bandb3}
C {devices/lab_pin.sym} 1500 1420 0 1 {name=l326 lab=vss}
T {ron*c near 10 ps} 1540 1400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1560 0 0 {name=Mtieout_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1530 0 1 {name=l327 lab=out}
C {devices/lab_pin.sym} 1500 1590 0 1 {name=l328 lab=out_b3}
C {devices/lab_pin.sym} 1460 1560 0 0 {name=l329 lab=band[3]}
C {devices/lab_pin.sym} 1500 1560 0 1 {name=l330 lab=vss}
T {holds an open plate at its node} 1540 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1300 0 0 {name=Cout_31 model=cap_mim_m3_1 W=1.8 L=1.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1270 0 1 {name=l331 lab=out}
C {devices/lab_pin.sym} 1800 1330 0 1 {name=l332 lab=out_b31}
T {bit 3 and bit 1, 7.6 fF} 1840 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 1420 0 0 {name=Mswout_31 L=0.15 W=0.61 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 1390 0 1 {name=l333 lab=out_b31}
C {devices/lab_pin.sym} 1800 1450 0 1 {name=l334 lab=out_b3}
C {devices/lab_pin.sym} 1760 1420 0 0 {name=l335 lab=bandb1}
C {devices/lab_pin.sym} 1800 1420 0 1 {name=l336 lab=vss}
T {and with bit 3 switch} 1840 1400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1560 0 0 {name=Mtieout_31 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1530 0 1 {name=l337 lab=out}
C {devices/lab_pin.sym} 1800 1590 0 1 {name=l338 lab=out_b31}
C {devices/lab_pin.sym} 1760 1560 0 0 {name=l339 lab=band[1]}
C {devices/lab_pin.sym} 1800 1560 0 1 {name=l340 lab=vss}
T {holds an open plate at its node} 1840 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1300 0 0 {name=Cout_32 model=cap_mim_m3_1 W=2.685 L=2.685 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1270 0 1 {name=l341 lab=out}
C {devices/lab_pin.sym} 2100 1330 0 1 {name=l342 lab=out_b32}
T {bit 3 and bit 2, 16.1 fF} 2140 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 1420 0 0 {name=Mswout_32 L=0.15 W=1.54 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 1390 0 1 {name=l343 lab=out_b32}
C {devices/lab_pin.sym} 2100 1450 0 1 {name=l344 lab=out_b3}
C {devices/lab_pin.sym} 2060 1420 0 0 {name=l345 lab=bandb2}
C {devices/lab_pin.sym} 2100 1420 0 1 {name=l346 lab=vss}
T {and with bit 3 switch} 2140 1400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1560 0 0 {name=Mtieout_32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1530 0 1 {name=l347 lab=out}
C {devices/lab_pin.sym} 2100 1590 0 1 {name=l348 lab=out_b32}
C {devices/lab_pin.sym} 2060 1560 0 0 {name=l349 lab=band[2]}
C {devices/lab_pin.sym} 2100 1560 0 1 {name=l350 lab=vss}
T {holds an open plate at its node} 2140 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1300 0 0 {name=Cout_320 model=cap_mim_m3_1 W=1.11 L=1.11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1270 0 1 {name=l351 lab=out}
C {devices/lab_pin.sym} 2400 1330 0 1 {name=l352 lab=out_b320}
T {bit 3 and bit 2 and bit 0, 3.2 fF} 2440 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 1420 0 0 {name=Mswout_320 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2400 1390 0 1 {name=l353 lab=out_b320}
C {devices/lab_pin.sym} 2400 1450 0 1 {name=l354 lab=out_b32}
C {devices/lab_pin.sym} 2360 1420 0 0 {name=l355 lab=bandb0}
C {devices/lab_pin.sym} 2400 1420 0 1 {name=l356 lab=vss}
T {and with bit 2 switch} 2440 1400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 1560 0 0 {name=Mtieout_320 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1530 0 1 {name=l357 lab=out}
C {devices/lab_pin.sym} 2400 1590 0 1 {name=l358 lab=out_b320}
C {devices/lab_pin.sym} 2360 1560 0 0 {name=l359 lab=band[0]}
C {devices/lab_pin.sym} 2400 1560 0 1 {name=l360 lab=vss}
T {holds an open plate at its node} 2440 1540 0 0 0.25 0.25 {}
