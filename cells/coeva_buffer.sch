v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coeva_buffer: source followers} 300 -820 0 0 0.5 0.5 {}
T {own isolated p-well, body at the
source, 250 uA puts the output pole
near 1 GHz into 0.5 pF, below the
load and quad source poles} 650 -560 0 0 0.2 0.2 {}
T {250 uA sink} 650 -270 0 0 0.22 0.22 {}
T {own isolated p-well, body at the
source, 250 uA puts the output pole
near 1 GHz into 0.5 pF, below the
load and quad source poles} 1650 -560 0 0 0.2 0.2 {}
T {250 uA sink} 1650 -270 0 0 0.22 0.22 {}
N 380 -500 480 -500 {}
N 520 -530 520 -660 {}
N 520 -500 560 -500 {}
N 560 -500 560 -440 {}
N 560 -440 520 -440 {}
N 520 -470 520 -440 {}
N 520 -470 520 -440 {}
N 520 -440 520 -380 {}
N 520 -380 520 -280 {}
N 520 -380 900 -380 {}
N 380 -250 480 -250 {}
N 520 -250 560 -250 {}
N 560 -250 560 -190 {}
N 560 -190 520 -190 {}
N 520 -220 520 -190 {}
N 1380 -500 1480 -500 {}
N 1520 -530 1520 -660 {}
N 1520 -500 1560 -500 {}
N 1560 -500 1560 -440 {}
N 1560 -440 1520 -440 {}
N 1520 -470 1520 -440 {}
N 1520 -470 1520 -440 {}
N 1520 -440 1520 -380 {}
N 1520 -380 1520 -280 {}
N 1520 -380 1900 -380 {}
N 1480 -250 1460 -250 {}
N 1520 -250 1560 -250 {}
N 1560 -250 1560 -190 {}
N 1560 -190 1520 -190 {}
N 1520 -220 1520 -190 {}
N 300 -660 520 -660 {}
N 520 -660 1520 -660 {}
N 300 -100 520 -100 {}
N 520 -100 1520 -100 {}
N 520 -190 520 -100 {}
N 1520 -190 1520 -100 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -500 0 0 {name=F1
L=0.18
W=20
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=S1
L=0.5
W=50
nf=2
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
C {devices/ipin.sym} 380 -500 0 0 {name=p1 lab=load_p}
C {devices/opin.sym} 900 -380 0 0 {name=p2 lab=out_p}
C {devices/ipin.sym} 380 -250 0 0 {name=p3 lab=bias_buffer}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -500 0 0 {name=F2
L=0.18
W=20
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=S2
L=0.5
W=50
nf=2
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
C {devices/ipin.sym} 1380 -500 0 0 {name=p4 lab=load_n}
C {devices/opin.sym} 1900 -380 0 0 {name=p5 lab=out_n}
C {devices/lab_pin.sym} 1460 -250 0 0 {name=l6 sig_type=std_logic lab=bias_buffer}
C {devices/iopin.sym} 300 -660 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} 300 -100 0 1 {name=p8 lab=vss}
