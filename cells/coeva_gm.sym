v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -120 40 -100 40 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 80 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=in_p dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=in_n dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=c_p dir=out}
B 5 117.5 17.5 122.5 22.5 {name=c_n dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=bias_gm dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {in_p} -95 -46 0 0 0.2 0.2 {}
T {in_n} -95 -6 0 0 0.2 0.2 {}
T {c_p} 95 -26 0 1 0.2 0.2 {}
T {c_n} 95 14 0 1 0.2 0.2 {}
T {bias_gm} -95 34 0 0 0.2 0.2 {}
T {vdd} 4 -78 0 0 0.2 0.2 {}
T {vss} 4 64 0 0 0.2 0.2 {}
T {@symname} -100 -110 0 0 0.25 0.25 {}
T {@name} 100 -105 0 1 0.2 0.2 {}
