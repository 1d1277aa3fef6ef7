v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 0 -100 0 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 0 -120 0 -100 {}
L 4 0 120 0 100 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=iref dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=bias_gm dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=bias_control dir=out}
B 5 117.5 17.5 122.5 22.5 {name=bias_buffer dir=out}
B 5 117.5 57.5 122.5 62.5 {name=bias_track dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {iref} -95 -6 0 0 0.2 0.2 {}
T {bias_gm} 95 -66 0 1 0.2 0.2 {}
T {bias_control} 95 -26 0 1 0.2 0.2 {}
T {bias_buffer} 95 14 0 1 0.2 0.2 {}
T {bias_track} 95 54 0 1 0.2 0.2 {}
T {vdd} 4 -98 0 0 0.2 0.2 {}
T {vss} 4 84 0 0 0.2 0.2 {}
T {@symname} -100 -130 0 0 0.25 0.25 {}
T {@name} 100 -125 0 1 0.2 0.2 {}
