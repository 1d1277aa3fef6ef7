v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coeva_core: gm stage and quad} 280 -850 0 0 0.5 0.5 {}
N 280 -440 380 -440 {}
N 280 -400 380 -400 {}
N 280 -360 380 -360 {}
N 280 -200 840 -200 {}
N 840 -200 840 -380 {}
N 840 -380 880 -380 {}
N 280 -160 860 -160 {}
N 860 -160 860 -340 {}
N 860 -340 880 -340 {}
N 1120 -420 1220 -420 {}
N 1120 -380 1220 -380 {}
N 620 -420 720 -420 {}
N 720 -420 720 -460 {}
N 720 -460 880 -460 {}
N 620 -380 780 -380 {}
N 780 -380 780 -420 {}
N 780 -420 880 -420 {}
N 500 -500 500 -520 {}
N 500 -300 500 -280 {}
N 1000 -520 1000 -540 {}
N 1000 -280 1000 -260 {}
C {coeva_gm.sym} 500 -400 0 0 {name=X1}
C {coeva_quad.sym} 1000 -400 0 0 {name=X2}
C {devices/ipin.sym} 280 -440 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} 280 -400 0 0 {name=p2 lab=in_n}
C {devices/ipin.sym} 280 -360 0 0 {name=p3 lab=bias_gm}
C {devices/ipin.sym} 280 -200 0 0 {name=p4 lab=drive_p}
C {devices/ipin.sym} 280 -160 0 0 {name=p5 lab=drive_n}
C {devices/opin.sym} 1220 -420 0 0 {name=p6 lab=load_p}
C {devices/opin.sym} 1220 -380 0 0 {name=p7 lab=load_n}
C {devices/lab_pin.sym} 720 -460 1 0 {name=l8 sig_type=std_logic lab=c_p}
C {devices/lab_pin.sym} 780 -380 3 0 {name=l9 sig_type=std_logic lab=c_n}
C {devices/lab_pin.sym} 500 -520 1 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -280 3 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -540 1 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -260 3 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 280 -620 0 1 {name=p14 lab=vdd}
C {devices/iopin.sym} 280 -580 0 1 {name=p15 lab=vss}
