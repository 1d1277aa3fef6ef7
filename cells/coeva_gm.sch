v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coeva_gm: degenerated input pair} 380 -820 0 0 0.5 0.5 {}
T {not used inside, kept for a uniform supply pair} 300 -720 0 0 0.22 0.22 {layer=4}
T {600 uA at Vov near 0.12 V, so the tails
stay saturated at ss_cold with the 1.0 V input,
120 um2 for the offset budget} 660 -600 0 0 0.22 0.22 {}
T {matched to M1} 1040 -575 0 1 0.22 0.22 {}
T {about 300 ohm, with 2/gm it gives
50 % of a tail at 200 mV peak} 720 -320 0 0 0.22 0.22 {}
T {600 uA tail, 900 um2 for the offset
budget, Vov near 0.07 V for headroom} 670 -260 0 0 0.22 0.22 {}
T {matched to T1} 1040 -290 0 1 0.22 0.22 {}
N 520 -570 520 -660 {}
N 1180 -570 1180 -660 {}
N 380 -540 480 -540 {}
N 1320 -540 1220 -540 {}
N 520 -540 560 -540 {}
N 1180 -540 1140 -540 {}
N 520 -510 520 -400 {}
N 520 -400 520 -270 {}
N 1180 -510 1180 -400 {}
N 1180 -400 1180 -270 {}
N 520 -400 820 -400 {}
N 880 -400 1180 -400 {}
N 850 -380 850 -360 {}
N 380 -240 480 -240 {}
N 1220 -240 1240 -240 {}
N 520 -240 560 -240 {}
N 560 -240 560 -180 {}
N 560 -180 520 -180 {}
N 520 -210 520 -180 {}
N 1180 -240 1140 -240 {}
N 1140 -240 1140 -180 {}
N 1140 -180 1180 -180 {}
N 1180 -210 1180 -180 {}
N 380 -80 520 -80 {}
N 520 -80 1180 -80 {}
N 520 -180 520 -80 {}
N 1180 -180 1180 -80 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -540 0 0 {name=M1
L=0.6
W=200
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -540 0 1 {name=M2
L=0.6
W=200
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 850 -400 3 0 {name=RD
W=2.85
L=2
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -240 0 0 {name=T1
L=1.5
W=600
nf=60
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -240 0 1 {name=T2
L=1.5
W=600
nf=60
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/opin.sym} 520 -660 3 0 {name=p1 lab=c_p}
C {devices/opin.sym} 1180 -660 3 0 {name=p2 lab=c_n}
C {devices/ipin.sym} 380 -540 0 0 {name=p3 lab=in_p}
C {devices/ipin.sym} 1320 -540 0 1 {name=p4 lab=in_n}
C {devices/lab_pin.sym} 560 -540 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -540 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l7 sig_type=std_logic lab=s_p}
C {devices/lab_pin.sym} 1180 -400 0 1 {name=l8 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 850 -360 3 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 380 -240 0 0 {name=p10 lab=bias_gm}
C {devices/lab_pin.sym} 1240 -240 0 1 {name=l11 sig_type=std_logic lab=bias_gm}
C {devices/iopin.sym} 380 -80 0 1 {name=p12 lab=vss}
C {devices/iopin.sym} 380 -760 0 1 {name=p13 lab=vdd}
