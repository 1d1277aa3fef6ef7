v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coeva_control: control pair and drive loads} 380 -940 0 0 0.5 0.5 {}
T {5.2 kohm load, common-mode
drop D of about 0.38 V; two
parallel pairs of 45.3 um units
in series, four times one unit's
area at its resistance, for a
small null offset} 640 -760 0 0 0.22 0.22 {}
T {5.2 kohm load, matches RC1A to RC1D} 1060 -760 0 1 0.22 0.22 {}
T {5.4 kohm shunt, full-scale drive
2A near 0.27 V, D - A about 0.25 V} 880 -520 0 0 0.22 0.22 {}
T {lvt, wide and short for a low
Vgs at the 0.9 V control common
mode, which leaves room for RE;
240 um2 for a small null offset} 650 -470 0 0 0.22 0.22 {}
T {matched to M7} 1040 -440 0 1 0.22 0.22 {}
T {2.7 kohm degeneration, so the pair
is not fully switched at 0.6 V
and the drive still rises there;
two parallel pairs of 24 um units
in series, four times one unit's
area at its resistance, for a
small null offset} 640 -330 0 0 0.22 0.22 {}
T {matches RE1A to RE1D} 1060 -330 0 1 0.22 0.22 {}
T {one common tail, 8 times the bias
branch's tracking current (110 to 170 uA
over the corners), lvt and wide for a low Vdsat} 1000 -150 0 0 0.22 0.22 {}
N 460 -740 460 -780 {}
N 580 -740 580 -780 {}
N 460 -680 460 -660 {}
N 460 -660 460 -640 {}
N 580 -680 580 -660 {}
N 580 -660 580 -640 {}
N 460 -660 520 -660 {}
N 520 -660 580 -660 {}
N 460 -580 460 -560 {}
N 580 -580 580 -560 {}
N 1240 -740 1240 -780 {}
N 1120 -740 1120 -780 {}
N 1240 -680 1240 -660 {}
N 1240 -660 1240 -640 {}
N 1120 -680 1120 -660 {}
N 1120 -660 1120 -640 {}
N 1240 -660 1180 -660 {}
N 1180 -660 1120 -660 {}
N 1240 -580 1240 -560 {}
N 1120 -580 1120 -560 {}
N 520 -560 520 -450 {}
N 1180 -560 1180 -450 {}
N 520 -560 580 -560 {}
N 580 -560 820 -560 {}
N 880 -560 1120 -560 {}
N 1120 -560 1180 -560 {}
N 850 -540 850 -520 {}
N 520 -560 460 -560 {}
N 460 -560 380 -560 {}
N 1180 -560 1240 -560 {}
N 1240 -560 1320 -560 {}
N 380 -420 480 -420 {}
N 1320 -420 1220 -420 {}
N 520 -420 560 -420 {}
N 1180 -420 1140 -420 {}
N 520 -390 520 -340 {}
N 460 -340 520 -340 {}
N 520 -340 580 -340 {}
N 460 -330 460 -340 {}
N 580 -330 580 -340 {}
N 460 -270 520 -270 {}
N 520 -270 580 -270 {}
N 460 -210 460 -200 {}
N 580 -210 580 -200 {}
N 1180 -390 1180 -340 {}
N 1120 -340 1180 -340 {}
N 1180 -340 1240 -340 {}
N 1120 -330 1120 -340 {}
N 1240 -330 1240 -340 {}
N 1120 -270 1180 -270 {}
N 1180 -270 1240 -270 {}
N 1120 -210 1120 -200 {}
N 1240 -210 1240 -200 {}
N 460 -200 580 -200 {}
N 580 -200 850 -200 {}
N 850 -200 1120 -200 {}
N 1120 -200 1240 -200 {}
N 850 -200 850 -160 {}
N 380 -130 810 -130 {}
N 850 -130 890 -130 {}
N 890 -130 890 -70 {}
N 890 -70 850 -70 {}
N 850 -100 850 -70 {}
N 380 -780 460 -780 {}
N 460 -780 580 -780 {}
N 580 -780 1120 -780 {}
N 1120 -780 1240 -780 {}
N 380 -40 850 -40 {}
N 850 -70 850 -40 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -420 0 0 {name=M7
L=1
W=240
nf=24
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -420 0 1 {name=M8
L=1
W=240
nf=24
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
C {sky130_fd_pr/res_high_po.sym} 460 -710 0 0 {name=RC1A
W=2.85
L=45.3
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 580 -710 0 0 {name=RC1B
W=2.85
L=45.3
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 460 -610 0 0 {name=RC1C
W=2.85
L=45.3
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 580 -610 0 0 {name=RC1D
W=2.85
L=45.3
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1240 -710 0 1 {name=RC2A
W=2.85
L=45.3
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1120 -710 0 1 {name=RC2B
W=2.85
L=45.3
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1240 -610 0 1 {name=RC2C
W=2.85
L=45.3
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1120 -610 0 1 {name=RC2D
W=2.85
L=45.3
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 850 -560 1 1 {name=RS
W=2.85
L=47.2
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 460 -300 0 0 {name=RE1A
W=2.85
L=24
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 580 -300 0 0 {name=RE1B
W=2.85
L=24
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 460 -240 0 0 {name=RE1C
W=2.85
L=24
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 580 -240 0 0 {name=RE1D
W=2.85
L=24
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1240 -300 0 1 {name=RE2A
W=2.85
L=24
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1120 -300 0 1 {name=RE2B
W=2.85
L=24
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1240 -240 0 1 {name=RE2C
W=2.85
L=24
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1120 -240 0 1 {name=RE2D
W=2.85
L=24
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 830 -130 0 0 {name=MT
L=1
W=240
nf=24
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
C {devices/lab_pin.sym} 440 -710 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 -710 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -710 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -710 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -610 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 -610 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -610 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -610 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -660 3 0 {name=l24 sig_type=std_logic lab=rc1_mid}
C {devices/lab_pin.sym} 1180 -660 3 0 {name=l25 sig_type=std_logic lab=rc2_mid}
C {devices/lab_pin.sym} 850 -520 3 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/opin.sym} 380 -560 0 1 {name=p4 lab=drive_n}
C {devices/opin.sym} 1320 -560 0 0 {name=p5 lab=drive_p}
C {devices/ipin.sym} 380 -420 0 0 {name=p6 lab=control_p}
C {devices/ipin.sym} 1320 -420 0 1 {name=p7 lab=control_n}
C {devices/lab_pin.sym} 560 -420 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -420 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -340 0 0 {name=l10 sig_type=std_logic lab=e_p}
C {devices/lab_pin.sym} 1180 -340 0 1 {name=l11 sig_type=std_logic lab=e_n}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 -300 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -300 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -300 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -240 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 -240 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -240 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -240 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -270 1 0 {name=l32 sig_type=std_logic lab=re1_mid}
C {devices/lab_pin.sym} 1180 -270 1 0 {name=l33 sig_type=std_logic lab=re2_mid}
C {devices/lab_pin.sym} 850 -200 1 0 {name=l14 sig_type=std_logic lab=tail}
C {devices/ipin.sym} 380 -130 0 0 {name=p15 lab=bias_control}
C {devices/iopin.sym} 380 -780 0 1 {name=p16 lab=vdd}
C {devices/iopin.sym} 380 -40 0 1 {name=p17 lab=vss}
