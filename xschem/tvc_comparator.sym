v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 150 60 150 {}
L 4 -60 -10 -60 150 {}
L 4 60 -10 60 150 {}
T {@symname} -40 155 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
B 5 -82.5 7.5 -77.5 12.5 {name=inp dir=in}
L 4 -80 10 -60 10 {}
T {inp} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=in}
L 4 -80 30 -60 30 {}
T {inn} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ref dir=in}
L 4 -80 50 -60 50 {}
T {ref} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=compare dir=in}
L 4 -80 70 -60 70 {}
T {compare} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=reset dir=in}
L 4 -80 90 -60 90 {}
T {reset} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=vdd dir=inout}
L 4 -80 110 -60 110 {}
T {vdd} -55 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=vss dir=inout}
L 4 -80 130 -60 130 {}
T {vss} -55 124 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=faster dir=out}
L 4 80 10 60 10 {}
T {faster} 55 4 0 1 0.2 0.2 {}
