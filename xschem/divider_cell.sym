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
B 5 -82.5 -42.5 -77.5 -37.5 {name=c dir=in}
L 4 -80 -40 -60 -40 {}
T {c} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=mi dir=in}
L 4 -80 0 -60 0 {}
T {mi} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=p dir=in}
L 4 -80 40 -60 40 {}
T {p} -55 34 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=qa dir=out}
L 4 60 -20 80 -20 {}
T {qa} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=mo dir=out}
L 4 60 20 80 20 {}
T {mo} 55 14 0 1 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=vdd dir=inout}
L 4 -20 80 -20 100 {}
T {vdd} -30 60 0 0 0.2 0.2 {}
B 5 17.5 97.5 22.5 102.5 {name=vss dir=inout}
L 4 20 80 20 100 {}
T {vss} 10 60 0 0 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.2 0.2 {}
