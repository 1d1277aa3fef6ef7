v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coeva_dac_switch: one tap pair onto the control pins} 160 -560 0 0 0.5 0.5 {}
T {inverter for the pfet gates,
shortest length, it drives
only the two pfet gates} 130 -420 0 0 0.22 0.22 {}
T {nfet half of each gate, 4/0.15, conducts
well at the low pin (0.65 V at the top code)
and leaves the high pins to the pfet} 640 -450 0 0 0.22 0.22 {}
T {pfet_01v8_lvt, not pfet_01v8, because with pfet_01v8 both
halves sit near threshold at the 0.96 V centre at ss_cold
(55 kohm at 8 um each) and the time constant stays near 35 ns
at any width. 4/0.35 (the shortest lvt pfet) gives 4.5 kohm there
and 7.6 ns at the top code, against the budget of 9 ns} 980 -450 0 0 0.22 0.22 {}
C {devices/ipin.sym} 160 -300 0 0 {name=p1 lab=select}
C {devices/iopin.sym} 160 -220 0 1 {name=p2 lab=tap_p}
C {devices/iopin.sym} 160 -180 0 1 {name=p3 lab=tap_n}
C {devices/opin.sym} 1300 -220 0 0 {name=p4 lab=control_p}
C {devices/opin.sym} 1300 -180 0 0 {name=p5 lab=control_n}
C {devices/iopin.sym} 160 -60 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} 160 -20 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=PI
L=0.15
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=MI
L=0.15
W=1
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
C {devices/lab_pin.sym} 280 -300 0 0 {name=l1 sig_type=std_logic lab=select}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l4 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l5 sig_type=std_logic lab=select}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l6 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=NP
L=0.15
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=PP
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 -120 0 0 {name=NN
L=0.15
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -120 0 0 {name=PN
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l9 sig_type=std_logic lab=select}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l10 sig_type=std_logic lab=tap_p}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l12 sig_type=std_logic lab=control_p}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l13 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l14 sig_type=std_logic lab=tap_p}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l16 sig_type=std_logic lab=control_p}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l17 sig_type=std_logic lab=select}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l18 sig_type=std_logic lab=tap_n}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l20 sig_type=std_logic lab=control_n}
C {devices/lab_pin.sym} 980 -120 0 0 {name=l21 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l22 sig_type=std_logic lab=tap_n}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l24 sig_type=std_logic lab=control_n}
