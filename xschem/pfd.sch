v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_stdcells/dfrtp_1.sym} 100 100 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 10 80 0 0 {name=l1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 10 100 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 10 120 0 0 {name=l3 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 190 80 0 1 {name=l4 sig_type=std_logic lab=qu}
T {up flop, d tied high} 40 150 0 0 0.25 0.25 {}
C {sky130_stdcells/dfrtp_1.sym} 520 100 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 430 80 0 0 {name=l5 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 430 100 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 430 120 0 0 {name=l7 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 610 80 0 1 {name=l8 sig_type=std_logic lab=qd}
T {dn flop, d tied high} 460 150 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 940 100 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 880 80 0 0 {name=l9 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 880 120 0 0 {name=l10 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l11 sig_type=std_logic lab=rstb}
T {reset from driver outputs} 880 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 130 0 1 {name=l12 sig_type=std_logic lab=ua}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l13 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 1380 70 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {first stage of up} 1300 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 100 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 70 0 1 {name=l16 sig_type=std_logic lab=ua}
C {devices/lab_pin.sym} 1760 100 0 0 {name=l17 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 1800 130 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 100 0 1 {name=l19 sig_type=std_logic lab=vss}
T {first stage of up} 1720 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l20 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l21 sig_type=std_logic lab=ua}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {sized to align with upb} 2140 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 100 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 70 0 1 {name=l24 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2600 100 0 0 {name=l25 sig_type=std_logic lab=ua}
C {devices/lab_pin.sym} 2640 130 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 100 0 1 {name=l27 sig_type=std_logic lab=vss}
T {sized to align with upb} 2560 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 100 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 130 0 1 {name=l28 sig_type=std_logic lab=uc}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 70 0 1 {name=l30 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 3060 100 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {pass gate matches one stage} 2980 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 360 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 330 0 1 {name=l32 sig_type=std_logic lab=uc}
C {devices/lab_pin.sym} 80 360 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 390 0 1 {name=l34 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 120 360 0 1 {name=l35 sig_type=std_logic lab=vss}
T {pass gate matches one stage} 40 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 360 0 0 {name=M7 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 390 0 1 {name=l36 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 500 360 0 0 {name=l37 sig_type=std_logic lab=uc}
C {devices/lab_pin.sym} 540 330 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 360 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {drives two pump switches} 460 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 360 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 330 0 1 {name=l40 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 920 360 0 0 {name=l41 sig_type=std_logic lab=uc}
C {devices/lab_pin.sym} 960 390 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 360 0 1 {name=l43 sig_type=std_logic lab=vss}
T {drives two pump switches} 880 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 360 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 390 0 1 {name=l44 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1340 360 0 0 {name=l45 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 1380 330 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 360 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {first stage of dn} 1300 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 360 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l48 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1760 360 0 0 {name=l49 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 1800 390 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 360 0 1 {name=l51 sig_type=std_logic lab=vss}
T {first stage of dn} 1720 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 360 0 0 {name=M11 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 390 0 1 {name=l52 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l53 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 360 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {drives pump switches and rc} 2140 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 360 0 0 {name=M12 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 330 0 1 {name=l56 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2600 360 0 0 {name=l57 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 2640 390 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 360 0 1 {name=l59 sig_type=std_logic lab=vss}
T {drives pump switches and rc} 2560 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 360 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 390 0 1 {name=l60 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 3020 360 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 330 0 1 {name=l62 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 3060 360 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {pass gate matches one stage} 2980 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 590 0 1 {name=l64 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 80 620 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 650 0 1 {name=l66 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 120 620 0 1 {name=l67 sig_type=std_logic lab=vss}
T {pass gate matches one stage} 40 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 620 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 650 0 1 {name=l68 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 500 620 0 0 {name=l69 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 540 590 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 620 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {sized to align with dn} 460 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 620 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 590 0 1 {name=l72 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 920 620 0 0 {name=l73 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 960 650 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 620 0 1 {name=l75 sig_type=std_logic lab=vss}
T {sized to align with dn} 880 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 620 0 0 {name=R1
L=38
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 590 0 0 {name=l76 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1360 650 0 0 {name=l77 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 1340 620 0 0 {name=l78 sig_type=std_logic lab=vss}
T {window delay on ref} 1300 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 620 0 0 {name=C1 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 590 0 0 {name=l79 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l80 sig_type=std_logic lab=vss}
T {sets late window 2.8 ns} 1720 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 620 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 650 0 1 {name=l81 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 2180 620 0 0 {name=l82 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 2220 590 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 620 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {min inverter} 2140 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 620 0 0 {name=M48 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 590 0 1 {name=l85 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 2600 620 0 0 {name=l86 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 2640 650 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 620 0 1 {name=l88 sig_type=std_logic lab=vss}
T {min inverter} 2560 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 620 0 0 {name=M49 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 590 0 1 {name=l89 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 3020 620 0 0 {name=l90 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 3060 650 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 620 0 1 {name=l92 sig_type=std_logic lab=vss}
T {empties c1 while ref is low} 2980 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 880 0 0 {name=M17 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 910 0 1 {name=l93 sig_type=std_logic lab=lx}
C {devices/lab_pin.sym} 80 880 0 0 {name=l94 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 120 850 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 880 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {weak: threshold near nfet vt} 40 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 880 0 0 {name=M18 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 850 0 1 {name=l97 sig_type=std_logic lab=lx}
C {devices/lab_pin.sym} 500 880 0 0 {name=l98 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 540 910 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 880 0 1 {name=l100 sig_type=std_logic lab=vss}
T {threshold tracks the rc} 460 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 880 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 910 0 1 {name=l101 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 920 880 0 0 {name=l102 sig_type=std_logic lab=lx}
C {devices/lab_pin.sym} 960 850 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 880 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {sharpens the clock} 880 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 880 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 850 0 1 {name=l105 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1340 880 0 0 {name=l106 sig_type=std_logic lab=lx}
C {devices/lab_pin.sym} 1380 910 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 880 0 1 {name=l108 sig_type=std_logic lab=vss}
T {sharpens the clock} 1300 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 880 0 0 {name=M21 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 910 0 1 {name=l109 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 1760 880 0 0 {name=l110 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1800 850 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 880 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {wide: short setup when cold} 1720 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 880 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 910 0 1 {name=l113 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 2180 880 0 0 {name=l114 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2220 850 0 1 {name=l115 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 2220 880 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {nand of up, dnb} 2140 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2620 880 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 910 0 1 {name=l117 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 2600 880 0 0 {name=l118 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 2640 850 0 1 {name=l119 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 2640 880 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {nand of up, dnb} 2560 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 880 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 850 0 1 {name=l121 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 3020 880 0 0 {name=l122 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 3060 910 0 1 {name=l123 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 3060 880 0 1 {name=l124 sig_type=std_logic lab=vss}
T {nand of up, dnb} 2980 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1140 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1110 0 1 {name=l125 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 80 1140 0 0 {name=l126 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1140 0 1 {name=l128 sig_type=std_logic lab=vss}
T {nand of up, dnb} 40 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1140 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l129 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 500 1140 0 0 {name=l130 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 540 1110 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1140 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {precharge while ck low} 460 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1140 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1110 0 1 {name=l133 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 920 1140 0 0 {name=l134 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 960 1170 0 1 {name=l135 sig_type=std_logic lab=lc}
C {devices/lab_pin.sym} 960 1140 0 1 {name=l136 sig_type=std_logic lab=vss}
T {evaluates on ck rise} 880 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1140 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1110 0 1 {name=l137 sig_type=std_logic lab=lc}
C {devices/lab_pin.sym} 1340 1140 0 0 {name=l138 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1380 1170 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1140 0 1 {name=l140 sig_type=std_logic lab=vss}
T {evaluates on ck rise} 1300 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1140 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1170 0 1 {name=l141 sig_type=std_logic lab=lateb}
C {devices/lab_pin.sym} 1760 1140 0 0 {name=l142 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 1800 1110 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 1140 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {output latch} 1720 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1140 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1110 0 1 {name=l145 sig_type=std_logic lab=lateb}
C {devices/lab_pin.sym} 2180 1140 0 0 {name=l146 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2220 1170 0 1 {name=l147 sig_type=std_logic lab=ld}
C {devices/lab_pin.sym} 2220 1140 0 1 {name=l148 sig_type=std_logic lab=vss}
T {output latch} 2140 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 1140 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 1110 0 1 {name=l149 sig_type=std_logic lab=ld}
C {devices/lab_pin.sym} 2600 1140 0 0 {name=l150 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 2640 1170 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 1140 0 1 {name=l152 sig_type=std_logic lab=vss}
T {output latch} 2560 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3040 1140 0 0 {name=R2
L=38
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3040 1110 0 0 {name=l153 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 3040 1170 0 0 {name=l154 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 3020 1140 0 0 {name=l155 sig_type=std_logic lab=vss}
T {window delay on dn} 2980 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1400 0 0 {name=C2 model=cap_mim_m3_1 W=8.85 L=8.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1370 0 0 {name=l156 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 100 1430 0 0 {name=l157 sig_type=std_logic lab=vss}
T {sets early window 2.8 ns} 40 1450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=M30 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1430 0 1 {name=l158 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l159 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 540 1370 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l161 sig_type=std_logic lab=vdd}
T {weak: threshold near nfet vt} 460 1450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1400 0 0 {name=M31 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1430 0 1 {name=l162 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l163 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 960 1370 0 1 {name=l164 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 960 1400 0 1 {name=l165 sig_type=std_logic lab=vdd}
T {input latch, open while up low} 880 1450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1400 0 0 {name=M32 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1370 0 1 {name=l166 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1340 1400 0 0 {name=l167 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1380 1430 0 1 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1400 0 1 {name=l169 sig_type=std_logic lab=vss}
T {threshold tracks the rc} 1300 1450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1400 0 0 {name=M33 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1430 0 1 {name=l170 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1760 1400 0 0 {name=l171 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1800 1370 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 1400 0 1 {name=l173 sig_type=std_logic lab=vdd}
T {precharge while up low} 1720 1450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1400 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1370 0 1 {name=l174 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2180 1400 0 0 {name=l175 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 2220 1430 0 1 {name=l176 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 2220 1400 0 1 {name=l177 sig_type=std_logic lab=vss}
T {evaluates on up rise} 2140 1450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 1400 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 1370 0 1 {name=l178 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 2600 1400 0 0 {name=l179 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2640 1430 0 1 {name=l180 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 1400 0 1 {name=l181 sig_type=std_logic lab=vss}
T {evaluates on up rise} 2560 1450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 1400 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 1430 0 1 {name=l182 sig_type=std_logic lab=earlyb}
C {devices/lab_pin.sym} 3020 1400 0 0 {name=l183 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3060 1370 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3060 1400 0 1 {name=l185 sig_type=std_logic lab=vdd}
T {output latch} 2980 1450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1660 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1630 0 1 {name=l186 sig_type=std_logic lab=earlyb}
C {devices/lab_pin.sym} 80 1660 0 0 {name=l187 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 120 1690 0 1 {name=l188 sig_type=std_logic lab=ec}
C {devices/lab_pin.sym} 120 1660 0 1 {name=l189 sig_type=std_logic lab=vss}
T {output latch} 40 1710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1660 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1630 0 1 {name=l190 sig_type=std_logic lab=ec}
C {devices/lab_pin.sym} 500 1660 0 0 {name=l191 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 540 1690 0 1 {name=l192 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1660 0 1 {name=l193 sig_type=std_logic lab=vss}
T {output latch} 460 1710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1660 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1690 0 1 {name=l194 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 920 1660 0 0 {name=l195 sig_type=std_logic lab=lateb}
C {devices/lab_pin.sym} 960 1630 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 1660 0 1 {name=l197 sig_type=std_logic lab=vdd}
T {late flag} 880 1710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1660 0 0 {name=M40 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1630 0 1 {name=l198 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1340 1660 0 0 {name=l199 sig_type=std_logic lab=lateb}
C {devices/lab_pin.sym} 1380 1690 0 1 {name=l200 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1660 0 1 {name=l201 sig_type=std_logic lab=vss}
T {late flag} 1300 1710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1660 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1690 0 1 {name=l202 sig_type=std_logic lab=outside}
C {devices/lab_pin.sym} 1760 1660 0 0 {name=l203 sig_type=std_logic lab=lateb}
C {devices/lab_pin.sym} 1800 1630 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 1660 0 1 {name=l205 sig_type=std_logic lab=vdd}
T {either flag} 1720 1710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1660 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1690 0 1 {name=l206 sig_type=std_logic lab=outside}
C {devices/lab_pin.sym} 2180 1660 0 0 {name=l207 sig_type=std_logic lab=earlyb}
C {devices/lab_pin.sym} 2220 1630 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 1660 0 1 {name=l209 sig_type=std_logic lab=vdd}
T {either flag} 2140 1710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 1660 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 1630 0 1 {name=l210 sig_type=std_logic lab=outside}
C {devices/lab_pin.sym} 2600 1660 0 0 {name=l211 sig_type=std_logic lab=lateb}
C {devices/lab_pin.sym} 2640 1690 0 1 {name=l212 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 2640 1660 0 1 {name=l213 sig_type=std_logic lab=vss}
T {either flag} 2560 1710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1660 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 1630 0 1 {name=l214 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 3020 1660 0 0 {name=l215 sig_type=std_logic lab=earlyb}
C {devices/lab_pin.sym} 3060 1690 0 1 {name=l216 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 1660 0 1 {name=l217 sig_type=std_logic lab=vss}
T {either flag} 2980 1710 0 0 0.25 0.25 {}
C {devices/ipin.sym} 100 2020 0 0 {name=p0 lab=ref}
C {devices/ipin.sym} 100 2050 0 0 {name=p1 lab=fb}
C {devices/opin.sym} 100 2080 0 0 {name=p2 lab=up}
C {devices/opin.sym} 100 2110 0 0 {name=p3 lab=upb}
C {devices/opin.sym} 100 2140 0 0 {name=p4 lab=dn}
C {devices/opin.sym} 100 2170 0 0 {name=p5 lab=dnb}
C {devices/opin.sym} 100 2200 0 0 {name=p6 lab=outside}
C {devices/opin.sym} 100 2230 0 0 {name=p7 lab=late}
C {devices/iopin.sym} 100 2260 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 100 2290 0 0 {name=p9 lab=vss}
