v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -350 120 -350 {}
L 4 120 -350 120 350 {}
L 4 120 350 -120 350 {}
L 4 -120 350 -120 -350 {}
L 4 -140 -330 -120 -330 {}
L 4 -140 -310 -120 -310 {}
L 4 -140 -290 -120 -290 {}
L 4 -140 -270 -120 -270 {}
L 4 -140 -250 -120 -250 {}
L 4 -140 -230 -120 -230 {}
L 4 -140 -210 -120 -210 {}
L 4 -140 -190 -120 -190 {}
L 4 -140 -170 -120 -170 {}
L 4 -140 -150 -120 -150 {}
L 4 -140 -130 -120 -130 {}
L 4 -140 -110 -120 -110 {}
L 4 -140 -90 -120 -90 {}
L 4 -140 -70 -120 -70 {}
L 4 -140 -50 -120 -50 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 10 -120 10 {}
L 4 -140 30 -120 30 {}
L 4 -140 50 -120 50 {}
L 4 -140 70 -120 70 {}
L 4 -140 90 -120 90 {}
L 4 -140 110 -120 110 {}
L 4 -140 130 -120 130 {}
L 4 -140 150 -120 150 {}
L 4 -140 170 -120 170 {}
L 4 -140 190 -120 190 {}
L 4 -140 210 -120 210 {}
L 4 -140 230 -120 230 {}
L 4 -140 250 -120 250 {}
L 4 -140 270 -120 270 {}
L 4 -140 290 -120 290 {}
L 4 -140 310 -120 310 {}
L 4 -140 330 -120 330 {}
L 4 120 -40 140 -40 {}
L 4 120 40 140 40 {}
L 4 120 200 140 200 {}
L 4 0 -370 0 -350 {}
L 4 0 370 0 350 {}
B 5 -142.5 -332.5 -137.5 -327.5 {name=select_0 dir=in}
B 5 -142.5 -312.5 -137.5 -307.5 {name=select_1 dir=in}
B 5 -142.5 -292.5 -137.5 -287.5 {name=select_2 dir=in}
B 5 -142.5 -272.5 -137.5 -267.5 {name=select_3 dir=in}
B 5 -142.5 -252.5 -137.5 -247.5 {name=select_4 dir=in}
B 5 -142.5 -232.5 -137.5 -227.5 {name=select_5 dir=in}
B 5 -142.5 -212.5 -137.5 -207.5 {name=select_6 dir=in}
B 5 -142.5 -192.5 -137.5 -187.5 {name=select_7 dir=in}
B 5 -142.5 -172.5 -137.5 -167.5 {name=select_8 dir=in}
B 5 -142.5 -152.5 -137.5 -147.5 {name=select_9 dir=in}
B 5 -142.5 -132.5 -137.5 -127.5 {name=select_10 dir=in}
B 5 -142.5 -112.5 -137.5 -107.5 {name=select_11 dir=in}
B 5 -142.5 -92.5 -137.5 -87.5 {name=select_12 dir=in}
B 5 -142.5 -72.5 -137.5 -67.5 {name=select_13 dir=in}
B 5 -142.5 -52.5 -137.5 -47.5 {name=select_14 dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=select_15 dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=select_16 dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=select_17 dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=select_18 dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=select_19 dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=select_20 dir=in}
B 5 -142.5 87.5 -137.5 92.5 {name=select_21 dir=in}
B 5 -142.5 107.5 -137.5 112.5 {name=select_22 dir=in}
B 5 -142.5 127.5 -137.5 132.5 {name=select_23 dir=in}
B 5 -142.5 147.5 -137.5 152.5 {name=select_24 dir=in}
B 5 -142.5 167.5 -137.5 172.5 {name=select_25 dir=in}
B 5 -142.5 187.5 -137.5 192.5 {name=select_26 dir=in}
B 5 -142.5 207.5 -137.5 212.5 {name=select_27 dir=in}
B 5 -142.5 227.5 -137.5 232.5 {name=select_28 dir=in}
B 5 -142.5 247.5 -137.5 252.5 {name=select_29 dir=in}
B 5 -142.5 267.5 -137.5 272.5 {name=select_30 dir=in}
B 5 -142.5 287.5 -137.5 292.5 {name=select_31 dir=in}
B 5 -142.5 307.5 -137.5 312.5 {name=select_32 dir=in}
B 5 -142.5 327.5 -137.5 332.5 {name=select_33 dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=control_p dir=out}
B 5 137.5 37.5 142.5 42.5 {name=control_n dir=out}
B 5 137.5 197.5 142.5 202.5 {name=bias_track dir=in}
B 5 -2.5 -372.5 2.5 -367.5 {name=vdd dir=inout}
B 5 -2.5 367.5 2.5 372.5 {name=vss dir=inout}
T {select_0} -115 -336 0 0 0.15 0.15 {}
T {select_1} -115 -316 0 0 0.15 0.15 {}
T {select_2} -115 -296 0 0 0.15 0.15 {}
T {select_3} -115 -276 0 0 0.15 0.15 {}
T {select_4} -115 -256 0 0 0.15 0.15 {}
T {select_5} -115 -236 0 0 0.15 0.15 {}
T {select_6} -115 -216 0 0 0.15 0.15 {}
T {select_7} -115 -196 0 0 0.15 0.15 {}
T {select_8} -115 -176 0 0 0.15 0.15 {}
T {select_9} -115 -156 0 0 0.15 0.15 {}
T {select_10} -115 -136 0 0 0.15 0.15 {}
T {select_11} -115 -116 0 0 0.15 0.15 {}
T {select_12} -115 -96 0 0 0.15 0.15 {}
T {select_13} -115 -76 0 0 0.15 0.15 {}
T {select_14} -115 -56 0 0 0.15 0.15 {}
T {select_15} -115 -36 0 0 0.15 0.15 {}
T {select_16} -115 -16 0 0 0.15 0.15 {}
T {select_17} -115 4 0 0 0.15 0.15 {}
T {select_18} -115 24 0 0 0.15 0.15 {}
T {select_19} -115 44 0 0 0.15 0.15 {}
T {select_20} -115 64 0 0 0.15 0.15 {}
T {select_21} -115 84 0 0 0.15 0.15 {}
T {select_22} -115 104 0 0 0.15 0.15 {}
T {select_23} -115 124 0 0 0.15 0.15 {}
T {select_24} -115 144 0 0 0.15 0.15 {}
T {select_25} -115 164 0 0 0.15 0.15 {}
T {select_26} -115 184 0 0 0.15 0.15 {}
T {select_27} -115 204 0 0 0.15 0.15 {}
T {select_28} -115 224 0 0 0.15 0.15 {}
T {select_29} -115 244 0 0 0.15 0.15 {}
T {select_30} -115 264 0 0 0.15 0.15 {}
T {select_31} -115 284 0 0 0.15 0.15 {}
T {select_32} -115 304 0 0 0.15 0.15 {}
T {select_33} -115 324 0 0 0.15 0.15 {}
T {control_p} 115 -46 0 1 0.2 0.2 {}
T {control_n} 115 34 0 1 0.2 0.2 {}
T {bias_track} 115 194 0 1 0.2 0.2 {}
T {vdd} 4 -348 0 0 0.2 0.2 {}
T {vss} 4 334 0 0 0.2 0.2 {}
T {@symname} -120 -380 0 0 0.25 0.25 {}
T {@name} 120 -375 0 1 0.2 0.2 {}
