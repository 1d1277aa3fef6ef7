v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=select dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=tap_p dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=tap_n dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=control_p dir=out}
B 5 97.5 17.5 102.5 22.5 {name=control_n dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {select} -75 -46 0 0 0.2 0.2 {}
T {tap_p} -75 -6 0 0 0.2 0.2 {}
T {tap_n} -75 34 0 0 0.2 0.2 {}
T {control_p} 75 -26 0 1 0.2 0.2 {}
T {control_n} 75 14 0 1 0.2 0.2 {}
T {vdd} 4 -58 0 0 0.2 0.2 {}
T {vss} 4 44 0 0 0.2 0.2 {}
T {@symname} -80 -90 0 0 0.2 0.2 {}
T {@name} 80 -85 0 1 0.2 0.2 {}
