v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector: kit flops reset from the driver outputs, held reset while en is low} -60 -110 0 0 0.4 0.4 {}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 lab=rstb}
C {devices/lab_pin.sym} 90 -20 0 1 {name=l4 lab=qu}
T {up flop, d tied high} -60 70 0 0 0.25 0.25 {}
C {sky130_stdcells/dfrtp_1.sym} 260 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 170 -20 0 0 {name=l5 lab=fb}
C {devices/lab_pin.sym} 170 0 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 170 20 0 0 {name=l7 lab=rstb}
C {devices/lab_pin.sym} 350 -20 0 1 {name=l8 lab=qd}
T {dn flop, d tied high} 200 70 0 0 0.25 0.25 {}
C {sky130_stdcells/a21oi_1.sym} 540 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 460 -40 0 0 {name=l9 lab=up}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=dn}
C {devices/lab_pin.sym} 460 40 0 0 {name=l234 lab=enb}
C {devices/lab_pin.sym} 620 0 0 1 {name=l11 lab=rstb}
T {reset from driver outputs or enb. a21oi_1: the nand2_1 stack on up and dn, one more input} 460 70 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 800 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 760 0 0 0 {name=l235 lab=en}
C {devices/lab_pin.sym} 840 0 0 1 {name=l236 lab=enb}
T {smallest kit inverter: en is static} 720 70 0 0 0.25 0.25 {}
T {up and upb drivers} -60 90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l12 lab=ua}
C {devices/lab_pin.sym} -20 200 0 0 {name=l13 lab=qu}
C {devices/lab_pin.sym} 20 170 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l15 lab=vdd}
T {first stage of up} -60 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 170 0 1 {name=l16 lab=ua}
C {devices/lab_pin.sym} 240 200 0 0 {name=l17 lab=qu}
C {devices/lab_pin.sym} 280 230 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 280 200 0 1 {name=l19 lab=vss}
T {first stage of up} 200 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l20 lab=up}
C {devices/lab_pin.sym} 500 200 0 0 {name=l21 lab=ua}
C {devices/lab_pin.sym} 540 170 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 540 200 0 1 {name=l23 lab=vdd}
T {sized to align with upb} 460 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l24 lab=up}
C {devices/lab_pin.sym} 760 200 0 0 {name=l25 lab=ua}
C {devices/lab_pin.sym} 800 230 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 800 200 0 1 {name=l27 lab=vss}
T {sized to align with upb} 720 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l28 lab=uc}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l30 lab=qu}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l31 lab=vdd}
T {pass gate matches one stage} 980 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l32 lab=uc}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l34 lab=qu}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l35 lab=vss}
T {pass gate matches one stage} 1240 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=M7 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l36 lab=upb}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l37 lab=uc}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l39 lab=vdd}
T {drives two pump switches} 1500 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 200 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 170 0 1 {name=l40 lab=upb}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l41 lab=uc}
C {devices/lab_pin.sym} 1840 230 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1840 200 0 1 {name=l43 lab=vss}
T {drives two pump switches} 1760 240 0 0 0.25 0.25 {}
T {dn and dnb drivers} -60 290 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l44 lab=da}
C {devices/lab_pin.sym} -20 400 0 0 {name=l45 lab=qd}
C {devices/lab_pin.sym} 20 370 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l47 lab=vdd}
T {first stage of dn} -60 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 370 0 1 {name=l48 lab=da}
C {devices/lab_pin.sym} 240 400 0 0 {name=l49 lab=qd}
C {devices/lab_pin.sym} 280 430 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 280 400 0 1 {name=l51 lab=vss}
T {first stage of dn} 200 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=M11 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 430 0 1 {name=l52 lab=dn}
C {devices/lab_pin.sym} 500 400 0 0 {name=l53 lab=da}
C {devices/lab_pin.sym} 540 370 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 540 400 0 1 {name=l55 lab=vdd}
T {drives pump switches and rc} 460 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=M12 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 1 {name=l56 lab=dn}
C {devices/lab_pin.sym} 760 400 0 0 {name=l57 lab=da}
C {devices/lab_pin.sym} 800 430 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 800 400 0 1 {name=l59 lab=vss}
T {drives pump switches and rc} 720 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l60 lab=dc}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l62 lab=qd}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l63 lab=vdd}
T {pass gate matches one stage} 980 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l64 lab=dc}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l66 lab=qd}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l67 lab=vss}
T {pass gate matches one stage} 1240 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l68 lab=dnb}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l69 lab=dc}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l71 lab=vdd}
T {sized to align with dn} 1500 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 400 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 370 0 1 {name=l72 lab=dnb}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l73 lab=dc}
C {devices/lab_pin.sym} 1840 430 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1840 400 0 1 {name=l75 lab=vss}
T {sized to align with dn} 1760 440 0 0 0.25 0.25 {}
T {late window: ref delayed, samples up and not dn} -60 490 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=R1
L=38
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l76 lab=ref}
C {devices/lab_pin.sym} 0 630 0 1 {name=l77 lab=rl}
C {devices/lab_pin.sym} -20 600 0 0 {name=l78 lab=vss}
T {window delay on ref} -60 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 600 0 0 {name=C1 model=cap_mim_m3_1 W=9.1 L=9.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 1 {name=l79 lab=rl}
C {devices/lab_pin.sym} 260 630 0 1 {name=l80 lab=vss}
T {sets late window: 2.15 ns at fast, extracted flops} 200 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 630 0 1 {name=l81 lab=refb}
C {devices/lab_pin.sym} 500 600 0 0 {name=l82 lab=ref}
C {devices/lab_pin.sym} 540 570 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 540 600 0 1 {name=l84 lab=vdd}
T {min inverter} 460 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=M48 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l85 lab=refb}
C {devices/lab_pin.sym} 760 600 0 0 {name=l86 lab=ref}
C {devices/lab_pin.sym} 800 630 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 800 600 0 1 {name=l88 lab=vss}
T {min inverter} 720 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M49 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l89 lab=rl}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l90 lab=refb}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l92 lab=vss}
T {empties c1 while ref is low} 980 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=M17 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l93 lab=lx}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l94 lab=rl}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l96 lab=vdd}
T {weak: threshold near nfet vt} 1240 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=M18 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l97 lab=lx}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l98 lab=rl}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l100 lab=vss}
T {threshold tracks the rc} 1500 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 600 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 630 0 1 {name=l101 lab=ka}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l102 lab=lx}
C {devices/lab_pin.sym} 1840 570 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1840 600 0 1 {name=l104 lab=vdd}
T {first of three clock stages} 1760 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l105 lab=ka}
C {devices/lab_pin.sym} -20 800 0 0 {name=l106 lab=lx}
C {devices/lab_pin.sym} 20 830 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l108 lab=vss}
T {first of three clock stages} -60 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=M21 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 830 0 1 {name=l109 lab=l1}
C {devices/lab_pin.sym} 240 800 0 0 {name=l110 lab=ck}
C {devices/lab_pin.sym} 280 770 0 1 {name=l111 lab=la}
C {devices/lab_pin.sym} 280 800 0 1 {name=l112 lab=vdd}
T {wide: short setup when cold. on the l1 side, so la cannot pull l1 up once ck is high} 200 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 830 0 1 {name=l113 lab=la}
C {devices/lab_pin.sym} 500 800 0 0 {name=l114 lab=up}
C {devices/lab_pin.sym} 540 770 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 540 800 0 1 {name=l116 lab=vdd}
T {nand of up, dnb} 460 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 830 0 1 {name=l117 lab=la}
C {devices/lab_pin.sym} 760 800 0 0 {name=l118 lab=dnb}
C {devices/lab_pin.sym} 800 770 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 800 800 0 1 {name=l120 lab=vdd}
T {nand of up, dnb} 720 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l121 lab=l1}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l122 lab=up}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l123 lab=lb}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l124 lab=vss}
T {nand of up, dnb} 980 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l125 lab=lb}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l126 lab=dnb}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l128 lab=vss}
T {nand of up, dnb} 1240 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 800 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l129 lab=l2}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l130 lab=ck}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l132 lab=vdd}
T {precharge while ck low} 1500 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 800 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 770 0 1 {name=l133 lab=l2}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l134 lab=l1}
C {devices/lab_pin.sym} 1840 830 0 1 {name=l135 lab=lc}
C {devices/lab_pin.sym} 1840 800 0 1 {name=l136 lab=vss}
T {evaluates on ck rise} 1760 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l137 lab=lc}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l138 lab=ck}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l140 lab=vss}
T {evaluates on ck rise} -60 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1000 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1030 0 1 {name=l141 lab=lateb}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l142 lab=l2}
C {devices/lab_pin.sym} 280 970 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 280 1000 0 1 {name=l144 lab=vdd}
T {output latch} 200 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 970 0 1 {name=l145 lab=lateb}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l146 lab=ck}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l147 lab=ld}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l148 lab=vss}
T {output latch} 460 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 1 {name=l149 lab=ld}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l150 lab=l2}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 800 1000 0 1 {name=l152 lab=vss}
T {output latch} 720 1040 0 0 0.25 0.25 {}
T {early window: dn delayed, sampled on up, which cancels the flop delay} -60 1090 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1200 0 0 {name=R2
L=38
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l153 lab=dn}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l154 lab=dr}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l155 lab=vss}
T {window delay on dn} -60 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1200 0 0 {name=C2 model=cap_mim_m3_1 W=8.85 L=8.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 1170 0 1 {name=l156 lab=dr}
C {devices/lab_pin.sym} 260 1230 0 1 {name=l157 lab=vss}
T {sets early window 2.8 ns} 200 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=M30 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l158 lab=ea}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l159 lab=dr}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l161 lab=vdd}
T {weak: threshold near nfet vt} 460 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=M31 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l162 lab=e1}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l163 lab=up}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l164 lab=ea}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l165 lab=vdd}
T {input latch, open while up low} 720 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=M32 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l166 lab=e1}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l167 lab=dr}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l168 lab=vss}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l169 lab=vss}
T {threshold tracks the rc} 980 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=M33 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l170 lab=e2}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l171 lab=up}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l173 lab=vdd}
T {precharge while up low} 1240 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1200 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1170 0 1 {name=l174 lab=e2}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l175 lab=e1}
C {devices/lab_pin.sym} 1580 1230 0 1 {name=l176 lab=eb}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l177 lab=vss}
T {evaluates on up rise} 1500 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1200 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1170 0 1 {name=l178 lab=eb}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=l179 lab=up}
C {devices/lab_pin.sym} 1840 1230 0 1 {name=l180 lab=vss}
C {devices/lab_pin.sym} 1840 1200 0 1 {name=l181 lab=vss}
T {evaluates on up rise} 1760 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l182 lab=earlyb}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l183 lab=e2}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l185 lab=vdd}
T {output latch} -60 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1400 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1370 0 1 {name=l186 lab=earlyb}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l187 lab=up}
C {devices/lab_pin.sym} 280 1430 0 1 {name=l188 lab=ec}
C {devices/lab_pin.sym} 280 1400 0 1 {name=l189 lab=vss}
T {output latch} 200 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1400 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1370 0 1 {name=l190 lab=ec}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l191 lab=e2}
C {devices/lab_pin.sym} 540 1430 0 1 {name=l192 lab=vss}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l193 lab=vss}
T {output latch} 460 1440 0 0 0.25 0.25 {}
T {flags} -60 1490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l194 lab=late}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l195 lab=lateb}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l197 lab=vdd}
T {late flag} -60 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1600 0 0 {name=M40 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1570 0 1 {name=l198 lab=late}
C {devices/lab_pin.sym} 240 1600 0 0 {name=l199 lab=lateb}
C {devices/lab_pin.sym} 280 1630 0 1 {name=l200 lab=vss}
C {devices/lab_pin.sym} 280 1600 0 1 {name=l201 lab=vss}
T {late flag} 200 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1600 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1630 0 1 {name=l202 lab=outside}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l203 lab=lateb}
C {devices/lab_pin.sym} 540 1570 0 1 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l205 lab=vdd}
T {either flag} 460 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1600 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1630 0 1 {name=l206 lab=outside}
C {devices/lab_pin.sym} 760 1600 0 0 {name=l207 lab=earlyb}
C {devices/lab_pin.sym} 800 1570 0 1 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 800 1600 0 1 {name=l209 lab=vdd}
T {either flag} 720 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1570 0 1 {name=l210 lab=outside}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l211 lab=lateb}
C {devices/lab_pin.sym} 1060 1630 0 1 {name=l212 lab=oa}
C {devices/lab_pin.sym} 1060 1600 0 1 {name=l213 lab=vss}
T {either flag} 980 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1600 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=l214 lab=oa}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l215 lab=earlyb}
C {devices/lab_pin.sym} 1320 1630 0 1 {name=l216 lab=vss}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=l217 lab=vss}
T {either flag} 1240 1640 0 0 0.25 0.25 {}
T {late clock: lx follows the slow rc ramp, so two more stages give ck a sharp edge} -60 1690 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l218 lab=kb}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l219 lab=ka}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l220 lab=vdd}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l221 lab=vdd}
T {second clock stage} -60 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1800 0 0 {name=M51 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1770 0 1 {name=l222 lab=kb}
C {devices/lab_pin.sym} 240 1800 0 0 {name=l223 lab=ka}
C {devices/lab_pin.sym} 280 1830 0 1 {name=l224 lab=vss}
C {devices/lab_pin.sym} 280 1800 0 1 {name=l225 lab=vss}
T {second clock stage} 200 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1800 0 0 {name=M52 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1830 0 1 {name=l226 lab=ck}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l227 lab=kb}
C {devices/lab_pin.sym} 540 1770 0 1 {name=l228 lab=vdd}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l229 lab=vdd}
T {drives ck: 5 um of gates in the sampler} 460 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1800 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1770 0 1 {name=l230 lab=ck}
C {devices/lab_pin.sym} 760 1800 0 0 {name=l231 lab=kb}
C {devices/lab_pin.sym} 800 1830 0 1 {name=l232 lab=vss}
C {devices/lab_pin.sym} 800 1800 0 1 {name=l233 lab=vss}
T {drives ck: 5 um of gates in the sampler} 720 1840 0 0 0.25 0.25 {}
C {devices/ipin.sym} 2180 0 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} 2180 30 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} 2180 60 0 0 {name=p3 lab=en}
C {devices/opin.sym} 2180 90 0 0 {name=p4 lab=up}
C {devices/opin.sym} 2180 120 0 0 {name=p5 lab=upb}
C {devices/opin.sym} 2180 150 0 0 {name=p6 lab=dn}
C {devices/opin.sym} 2180 180 0 0 {name=p7 lab=dnb}
C {devices/opin.sym} 2180 210 0 0 {name=p8 lab=outside}
C {devices/opin.sym} 2180 240 0 0 {name=p9 lab=late}
C {devices/iopin.sym} 2180 270 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 2180 300 0 0 {name=p11 lab=vss}
