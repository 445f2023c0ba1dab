v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ref dir=in}
L 4 -80 -40 -60 -40 {}
T {ref} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=fb dir=in}
L 4 -80 0 -60 0 {}
T {fb} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=en dir=in}
L 4 -80 40 -60 40 {}
T {en} -55 34 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=up dir=out}
L 4 60 -60 80 -60 {}
T {up} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -38.5 82.5 -33.5 {name=upb dir=out}
L 4 60 -36 80 -36 {}
T {upb} 55 -42 0 1 0.2 0.2 {}
B 5 77.5 -14.5 82.5 -9.5 {name=dn dir=out}
L 4 60 -12 80 -12 {}
T {dn} 55 -18 0 1 0.2 0.2 {}
B 5 77.5 9.5 82.5 14.5 {name=dnb dir=out}
L 4 60 12 80 12 {}
T {dnb} 55 6 0 1 0.2 0.2 {}
B 5 77.5 33.5 82.5 38.5 {name=outside dir=out}
L 4 60 36 80 36 {}
T {outside} 55 30 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=late dir=out}
L 4 60 60 80 60 {}
T {late} 55 54 0 1 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=vdd dir=inout}
L 4 -20 80 -20 100 {}
T {vdd} -24 64 0 0 0.2 0.2 {}
B 5 17.5 97.5 22.5 102.5 {name=vss dir=inout}
L 4 20 80 20 100 {}
T {vss} 16 64 0 0 0.2 0.2 {}
T {@symname} -30 -100 0 0 0.25 0.25 {}
T {@name} -30 -120 0 0 0.25 0.25 {}
