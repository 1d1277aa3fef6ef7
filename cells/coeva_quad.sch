v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coeva_quad: current-steering quad and loads} 180 -920 0 0 0.5 0.5 {}
T {0.7 kohm, 0.4 V drop at 550 uA,
low against the quad's output resistance} 460 -630 0 0 0.22 0.22 {}
T {matched to RL2} 1060 -630 0 0 0.22 0.22 {}
T {L=0.7 sets the source pole,
2 x 550 uA for the offset,
W/L 103: Vov 0.3 V at ss_hot} 340 -470 0 0 0.2 0.2 {}
T {L=0.7 sets the source pole,
2 x 550 uA for the offset,
W/L 103: Vov 0.3 V at ss_hot} 740 -470 0 0 0.2 0.2 {}
T {L=0.7 sets the source pole,
2 x 550 uA for the offset,
W/L 103: Vov 0.3 V at ss_hot} 1140 -470 0 0 0.2 0.2 {}
T {L=0.7 sets the source pole,
2 x 550 uA for the offset,
W/L 103: Vov 0.3 V at ss_hot} 1540 -470 0 0 0.2 0.2 {}
T {Drains are cross-coupled: load_n takes M3 and M6, load_p takes M4 and M5.} 180 -60 0 0 0.25 0.25 {}
N 180 -400 280 -400 {}
N 680 -400 660 -400 {}
N 1080 -400 1060 -400 {}
N 1420 -400 1480 -400 {}
N 320 -400 360 -400 {}
N 720 -400 760 -400 {}
N 1120 -400 1160 -400 {}
N 1520 -400 1560 -400 {}
N 320 -370 320 -320 {}
N 320 -320 520 -320 {}
N 520 -320 720 -320 {}
N 720 -320 720 -370 {}
N 1120 -370 1120 -320 {}
N 1120 -320 1320 -320 {}
N 1320 -320 1520 -320 {}
N 1520 -320 1520 -370 {}
N 520 -320 520 -220 {}
N 1320 -320 1320 -220 {}
N 720 -430 720 -500 {}
N 720 -500 920 -500 {}
N 920 -500 1120 -500 {}
N 1120 -500 1120 -430 {}
N 920 -570 920 -530 {}
N 920 -530 920 -500 {}
N 920 -530 1020 -530 {}
N 320 -570 320 -530 {}
N 320 -530 320 -430 {}
N 320 -530 180 -530 {}
N 1520 -430 1520 -490 {}
N 900 -600 880 -600 {}
N 300 -600 280 -600 {}
N 920 -630 920 -760 {}
N 320 -630 320 -760 {}
N 180 -760 320 -760 {}
N 320 -760 920 -760 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 0 0 {name=M3
L=0.7
W=72
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -400 0 0 {name=M4
L=0.7
W=72
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -400 0 0 {name=M5
L=0.7
W=72
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -400 0 0 {name=M6
L=0.7
W=72
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/ipin.sym} 180 -400 0 0 {name=p1 lab=drive_p}
C {devices/lab_pin.sym} 660 -400 0 0 {name=l2 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l3 sig_type=std_logic lab=drive_p}
C {devices/ipin.sym} 1420 -400 0 0 {name=p4 lab=drive_n}
C {devices/lab_pin.sym} 360 -400 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 -400 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -400 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 -400 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 520 -220 3 0 {name=p9 lab=c_p}
C {devices/ipin.sym} 1320 -220 3 0 {name=p10 lab=c_n}
C {sky130_fd_pr/res_high_po.sym} 920 -600 0 0 {name=RL1
W=2.85
L=5.5
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 320 -600 0 0 {name=RL2
W=2.85
L=5.5
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/opin.sym} 1020 -530 0 0 {name=p11 lab=load_p}
C {devices/opin.sym} 180 -530 0 1 {name=p12 lab=load_n}
C {devices/lab_pin.sym} 1520 -490 1 0 {name=l13 sig_type=std_logic lab=load_n}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 180 -760 0 1 {name=p16 lab=vdd}
C {devices/iopin.sym} 180 -160 0 1 {name=p17 lab=vss}
