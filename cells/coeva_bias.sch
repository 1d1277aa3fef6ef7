v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coeva_bias: reference mirror and bias diodes} 160 -880 0 0 0.5 0.5 {}
T {reference diode,
20 uA from the testbench} 150 -265 0 1 0.22 0.22 {}
T {copies 20 uA into
the pfet diode} 610 -265 0 0 0.22 0.22 {}
T {pfet mirror diode} 445 -565 0 1 0.22 0.22 {}
T {20 uA into the
gm tail diode} 1050 -625 0 0 0.22 0.22 {}
T {600/1.5 tail over 18.5, not 20, because
the tails sit near 0.25 V against the diode's
0.7 V and M0 copies short, so each tail
runs near 600 uA, 30 times iref} 1050 -265 0 0 0.22 0.22 {}
T {20 uA into the
quad replica} 1450 -625 0 0 0.22 0.22 {}
T {lvt replica of one quad
device at its zero-drive
density, 72/0.7 at 300 uA
scaled to 20 uA} 1450 -285 0 0 0.22 0.22 {}
T {8 times the replica's W, so it runs
near weak inversion and the replica's
overdrive, less its own, falls across RB} 2180 -300 0 0 0.22 0.22 {}
T {5.3 kohm, res_high_po of the control
loads' width, so the drive that the loads
make from this current follows the quad's
overdrive and not the resistor corner} 2180 -170 0 0 0.22 0.22 {}
T {turns the tracking current
(about 17 uA at tt) up to vdd;
its gate leaves the cell as
bias_track for the DAC's string} 2180 -655 0 0 0.22 0.22 {}
T {1:1 copy of the
tracking current} 2580 -625 0 0 0.22 0.22 {}
T {1/8 of the control tail
(240/1), both lvt} 2580 -265 0 0 0.22 0.22 {}
T {20 uA into the
buffer sink diode} 1850 -625 0 0 0.22 0.22 {}
T {50/0.5 sink over 4.1, not 4, because
the 4 um finger carries less current per um
than the sinks' 25 um fingers, so each
sink runs near 250 uA} 1850 -265 0 0 0.22 0.22 {}
T {Mirror ratios follow the power budget (core 1.2 mA, control about 0.14 mA, buffers 2 x 0.25 mA, bias 0.1 mA).
Every diode has the L of the sinks it feeds, so the ratio is set by W alone. The control tail alone is set by the
quad replica branch, whose current times res_high_po tracks the quad's overdrive across process and temperature.} 160 -30 0 0 0.25 0.25 {}
N 320 -240 400 -240 {}
N 400 -240 460 -240 {}
N 400 -240 400 -320 {}
N 400 -320 280 -320 {}
N 280 -270 280 -320 {}
N 160 -320 280 -320 {}
N 280 -240 240 -240 {}
N 240 -240 240 -180 {}
N 240 -180 280 -180 {}
N 280 -210 280 -180 {}
N 500 -240 540 -240 {}
N 540 -240 540 -180 {}
N 540 -180 500 -180 {}
N 500 -210 500 -180 {}
N 540 -600 580 -600 {}
N 580 -600 580 -500 {}
N 580 -500 500 -500 {}
N 500 -570 500 -500 {}
N 500 -500 500 -420 {}
N 500 -420 500 -270 {}
N 500 -600 460 -600 {}
N 460 -600 460 -660 {}
N 460 -660 500 -660 {}
N 500 -630 500 -660 {}
N 880 -600 860 -600 {}
N 920 -600 960 -600 {}
N 960 -600 960 -660 {}
N 960 -660 920 -660 {}
N 920 -630 920 -660 {}
N 920 -570 920 -440 {}
N 920 -440 920 -340 {}
N 920 -340 920 -270 {}
N 880 -240 840 -240 {}
N 840 -240 840 -340 {}
N 840 -340 920 -340 {}
N 920 -440 1020 -440 {}
N 920 -240 960 -240 {}
N 960 -240 960 -180 {}
N 960 -180 920 -180 {}
N 920 -210 920 -180 {}
N 1280 -600 1260 -600 {}
N 1320 -600 1360 -600 {}
N 1360 -600 1360 -660 {}
N 1360 -660 1320 -660 {}
N 1320 -630 1320 -660 {}
N 1320 -570 1320 -440 {}
N 1320 -440 1320 -340 {}
N 1320 -340 1320 -270 {}
N 1280 -240 1240 -240 {}
N 1240 -240 1240 -340 {}
N 1240 -340 1320 -340 {}
N 1320 -440 1420 -440 {}
N 1320 -240 1360 -240 {}
N 1360 -240 1360 -180 {}
N 1360 -180 1320 -180 {}
N 1320 -210 1320 -180 {}
N 1680 -600 1660 -600 {}
N 1720 -600 1760 -600 {}
N 1760 -600 1760 -660 {}
N 1760 -660 1720 -660 {}
N 1720 -630 1720 -660 {}
N 1720 -570 1720 -440 {}
N 1720 -440 1720 -340 {}
N 1720 -340 1720 -270 {}
N 1680 -240 1640 -240 {}
N 1640 -240 1640 -340 {}
N 1640 -340 1720 -340 {}
N 1720 -440 1820 -440 {}
N 1720 -240 1760 -240 {}
N 1760 -240 1760 -180 {}
N 1760 -180 1720 -180 {}
N 1720 -210 1720 -180 {}
N 160 -720 500 -720 {}
N 500 -720 920 -720 {}
N 920 -720 1320 -720 {}
N 1320 -720 1720 -720 {}
N 500 -660 500 -720 {}
N 920 -660 920 -720 {}
N 1320 -660 1320 -720 {}
N 1720 -660 1720 -720 {}
N 160 -80 280 -80 {}
N 280 -80 500 -80 {}
N 500 -80 920 -80 {}
N 920 -80 1320 -80 {}
N 1320 -80 1720 -80 {}
N 280 -180 280 -80 {}
N 500 -180 500 -80 {}
N 920 -180 920 -80 {}
N 1320 -180 1320 -80 {}
N 1720 -180 1720 -80 {}
N 1720 -720 2120 -720 {}
N 2120 -720 2520 -720 {}
N 1720 -80 2120 -80 {}
N 2120 -80 2520 -80 {}
N 2120 -630 2120 -660 {}
N 2120 -660 2120 -720 {}
N 2120 -600 2160 -600 {}
N 2160 -600 2160 -660 {}
N 2160 -660 2120 -660 {}
N 2080 -600 2060 -600 {}
N 2060 -600 2060 -520 {}
N 2060 -520 2120 -520 {}
N 2120 -570 2120 -520 {}
N 2120 -520 2120 -270 {}
N 2120 -520 2200 -520 {}
N 2080 -240 2040 -240 {}
N 2120 -240 2160 -240 {}
N 2120 -210 2120 -180 {}
N 2100 -150 2080 -150 {}
N 2120 -120 2120 -80 {}
N 2520 -630 2520 -660 {}
N 2520 -660 2520 -720 {}
N 2520 -600 2560 -600 {}
N 2560 -600 2560 -660 {}
N 2560 -660 2520 -660 {}
N 2480 -600 2460 -600 {}
N 2520 -570 2520 -440 {}
N 2520 -440 2520 -340 {}
N 2520 -340 2520 -270 {}
N 2520 -440 2620 -440 {}
N 2480 -240 2440 -240 {}
N 2440 -240 2440 -340 {}
N 2440 -340 2520 -340 {}
N 2520 -240 2560 -240 {}
N 2560 -240 2560 -180 {}
N 2560 -180 2520 -180 {}
N 2520 -210 2520 -180 {}
N 2520 -180 2520 -80 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 1 {name=D0
L=1
W=4
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 480 -240 0 0 {name=M0
L=1
W=4
nf=1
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
C {sky130_fd_pr/pfet_01v8.sym} 520 -600 0 1 {name=P0
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/ipin.sym} 160 -320 0 0 {name=p1 lab=iref}
C {devices/lab_pin.sym} 500 -420 0 0 {name=l2 sig_type=std_logic lab=pmir}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=P1
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 -240 0 0 {name=DG
L=1.5
W=18.5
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
C {devices/lab_pin.sym} 860 -600 0 0 {name=l4 sig_type=std_logic lab=pmir}
C {devices/opin.sym} 1020 -440 0 0 {name=p5 lab=bias_gm}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=P2
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -240 0 0 {name=MR
L=0.7
W=4.8
nf=1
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
C {devices/lab_pin.sym} 1260 -600 0 0 {name=l6 sig_type=std_logic lab=pmir}
C {devices/lab_pin.sym} 1420 -440 0 1 {name=l7 sig_type=std_logic lab=replica}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=P3
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -240 0 0 {name=DB
L=0.5
W=4.1
nf=1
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
C {devices/lab_pin.sym} 1660 -600 0 0 {name=l8 sig_type=std_logic lab=pmir}
C {devices/opin.sym} 1820 -440 0 0 {name=p9 lab=bias_buffer}
C {devices/iopin.sym} 160 -720 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} 160 -80 0 1 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -600 0 0 {name=PT
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -240 0 0 {name=MX
L=0.7
W=38.4
nf=8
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
C {sky130_fd_pr/res_high_po.sym} 2120 -150 0 0 {name=RB
W=2.85
L=46
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2040 -240 0 0 {name=l12 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 2160 -240 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 -150 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/opin.sym} 2200 -520 0 0 {name=p15 lab=bias_track}
C {devices/lab_pin.sym} 2120 -195 0 1 {name=l16 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 2460 -600 0 0 {name=l17 sig_type=std_logic lab=bias_track}
C {devices/opin.sym} 2620 -440 0 0 {name=p7 lab=bias_control}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -600 0 0 {name=PC
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -240 0 0 {name=DC
L=1
W=30
nf=3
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
