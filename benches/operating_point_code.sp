* COEVA operating point with the DAC at one code
.include ../cells/coeva_coded.spice

* supplies, the VGA's and the logic's, and reference
vdd vdd 0 {vdd}
vdvdd dvdd 0 {vdd}
iref vdd iref 20u

* input at +200 mV, 100 ohm per side at 1.0 V
vemfp emf_p 0 1.1
vemfn emf_n 0 0.9
rsp emf_p in_p 100
rsn emf_n in_n 100

* the select of the code at the supply and the rest at 0 V
vsel0 select_0 0 {code == 0 ? vdd : 0}
vsel1 select_1 0 {code == 1 ? vdd : 0}
vsel2 select_2 0 {code == 2 ? vdd : 0}
vsel3 select_3 0 {code == 3 ? vdd : 0}
vsel4 select_4 0 {code == 4 ? vdd : 0}
vsel5 select_5 0 {code == 5 ? vdd : 0}
vsel6 select_6 0 {code == 6 ? vdd : 0}
vsel7 select_7 0 {code == 7 ? vdd : 0}
vsel8 select_8 0 {code == 8 ? vdd : 0}
vsel9 select_9 0 {code == 9 ? vdd : 0}
vsel10 select_10 0 {code == 10 ? vdd : 0}
vsel11 select_11 0 {code == 11 ? vdd : 0}
vsel12 select_12 0 {code == 12 ? vdd : 0}
vsel13 select_13 0 {code == 13 ? vdd : 0}
vsel14 select_14 0 {code == 14 ? vdd : 0}
vsel15 select_15 0 {code == 15 ? vdd : 0}
vsel16 select_16 0 {code == 16 ? vdd : 0}
vsel17 select_17 0 {code == 17 ? vdd : 0}
vsel18 select_18 0 {code == 18 ? vdd : 0}
vsel19 select_19 0 {code == 19 ? vdd : 0}
vsel20 select_20 0 {code == 20 ? vdd : 0}
vsel21 select_21 0 {code == 21 ? vdd : 0}
vsel22 select_22 0 {code == 22 ? vdd : 0}
vsel23 select_23 0 {code == 23 ? vdd : 0}
vsel24 select_24 0 {code == 24 ? vdd : 0}
vsel25 select_25 0 {code == 25 ? vdd : 0}
vsel26 select_26 0 {code == 26 ? vdd : 0}
vsel27 select_27 0 {code == 27 ? vdd : 0}
vsel28 select_28 0 {code == 28 ? vdd : 0}
vsel29 select_29 0 {code == 29 ? vdd : 0}
vsel30 select_30 0 {code == 30 ? vdd : 0}
vsel31 select_31 0 {code == 31 ? vdd : 0}
vsel32 select_32 0 {code == 32 ? vdd : 0}
vsel33 select_33 0 {code == 33 ? vdd : 0}

xdut in_p in_n
+ select_0 select_1 select_2 select_3 select_4 select_5 select_6 select_7 select_8
+ select_9 select_10 select_11 select_12 select_13 select_14 select_15 select_16 select_17
+ select_18 select_19 select_20 select_21 select_22 select_23 select_24 select_25 select_26
+ select_27 select_28 select_29 select_30 select_31 select_32 select_33 out_p out_n iref vdd 0 dvdd 0 coeva_coded

* loads
clp out_p 0 0.5p
cln out_n 0 0.5p

.control
set num_threads=1
op

* print the control stack and the DAC's mirrors, sink and replica
* The device names are the schematic's, so run this bench with --schematic.
* Brace the name, because ngspice reads $device[vgs] as an index into a list variable.
foreach device xcontrol.xm7.msky130_fd_pr__nfet_01v8_lvt xcontrol.xm8.msky130_fd_pr__nfet_01v8_lvt
+ xcontrol.xmt.msky130_fd_pr__nfet_01v8_lvt xdac.xps1.msky130_fd_pr__pfet_01v8
+ xdac.xpk1.msky130_fd_pr__pfet_01v8 xdac.xpr.msky130_fd_pr__pfet_01v8
+ xdac.xdn.msky130_fd_pr__nfet_01v8 xdac.xmn.msky130_fd_pr__nfet_01v8
+ xdac.xmr.msky130_fd_pr__nfet_01v8_lvt
  print @m.xdut.{$device}[vgs] @m.xdut.{$device}[vth] @m.xdut.{$device}[vds] @m.xdut.{$device}[vdsat]
  print @m.xdut.{$device}[id]
end

* loads, drive and control
let load_p_v = v(xdut.load_p)
let load_n_v = v(xdut.load_n)
let drive_p_v = v(xdut.drive_p)
let drive_n_v = v(xdut.drive_n)
let control_p_v = v(xdut.control_p)
let control_n_v = v(xdut.control_n)
print load_p_v load_n_v drive_p_v drive_n_v control_p_v control_n_v
.endc
.end
