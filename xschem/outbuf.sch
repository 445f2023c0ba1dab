v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {restores the ring swing: one small input stage, then a divider branch and a tapered output branch} -300 -500 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -370 0 0 {name=p2 lab=clk_div}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=clk_out}
C {devices/iopin.sym} -300 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=Minp L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l1 lab=mid1}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l4 lab=vdd}
T {small gate load on the ring} 60 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=Minn L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=mid1}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss}
T {sets the duty: trip point near vdd/2} 60 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=Mmidp L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l9 lab=mid2}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l11 lab=mid1}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l12 lab=vdd}
T {fanout of three} 360 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=Mmidn L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l13 lab=mid2}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l15 lab=mid1}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l16 lab=vss}
T {fanout of three} 360 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=Mdivp L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l17 lab=clk_div}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l19 lab=mid2}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l20 lab=vdd}
T {drives the tspc clock} 660 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=Mdivn L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l21 lab=clk_div}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l23 lab=mid2}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l24 lab=vss}
T {drives the tspc clock} 660 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=Mprep L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l25 lab=drive}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l27 lab=mid2}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l28 lab=vdd}
T {predriver} 960 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=Mpren L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l29 lab=drive}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l31 lab=mid2}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l32 lab=vss}
T {predriver} 960 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=Moutp L=0.15 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l33 lab=clk_out}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l35 lab=drive}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l36 lab=vdd}
T {200 fF at 960 MHz} 1260 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=Moutn L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l37 lab=clk_out}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l39 lab=drive}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l40 lab=vss}
T {200 fF at 960 MHz} 1260 -120 0 0 0.25 0.25 {}
