* COEVA operating point on ideal control sources
.include ../cells/coeva.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u

* input at +200 mV, 100 ohm per side at 1.0 V
vemfp emf_p 0 1.1
vemfn emf_n 0 0.9
rsp emf_p in_p 100
rsn emf_n in_n 100

* control at 0.9 V common mode
vctlp control_p 0 {0.9 + control / 2}
vctln control_n 0 {0.9 - control / 2}
xdut in_p in_n control_p control_n out_p out_n iref vdd 0 coeva

* loads
clp out_p 0 0.5p
cln out_n 0 0.5p

.control
set num_threads=1
op

* print each stacked device, top of each stack first
* The device names are the schematic's, so run this bench with --schematic.
* Brace the name, because ngspice reads $device[vgs] as an index into a list variable.
foreach device xbuffer.xf1.msky130_fd_pr__nfet_01v8 xbuffer.xs1.msky130_fd_pr__nfet_01v8
+ xcore.x2.xm3.msky130_fd_pr__nfet_01v8_lvt xcore.x2.xm4.msky130_fd_pr__nfet_01v8_lvt
+ xcore.x2.xm5.msky130_fd_pr__nfet_01v8_lvt xcore.x2.xm6.msky130_fd_pr__nfet_01v8_lvt
+ xcore.x1.xm1.msky130_fd_pr__nfet_01v8 xcore.x1.xm2.msky130_fd_pr__nfet_01v8
+ xcore.x1.xt1.msky130_fd_pr__nfet_01v8 xcore.x1.xt2.msky130_fd_pr__nfet_01v8
+ xcontrol.xm7.msky130_fd_pr__nfet_01v8_lvt xcontrol.xm8.msky130_fd_pr__nfet_01v8_lvt
+ xcontrol.xmt.msky130_fd_pr__nfet_01v8_lvt
+ xbias.xp2.msky130_fd_pr__pfet_01v8 xbias.xmr.msky130_fd_pr__nfet_01v8_lvt
+ xbias.xmx.msky130_fd_pr__nfet_01v8_lvt xbias.xpt.msky130_fd_pr__pfet_01v8
+ xbias.xpc.msky130_fd_pr__pfet_01v8 xbias.xdc.msky130_fd_pr__nfet_01v8_lvt
  print @m.xdut.{$device}[vgs] @m.xdut.{$device}[vth] @m.xdut.{$device}[vds] @m.xdut.{$device}[vdsat]
  print @m.xdut.{$device}[id]
end

* loads and drive
let load_p_v = v(xdut.load_p)
let load_n_v = v(xdut.load_n)
let drive_p_v = v(xdut.drive_p)
let drive_n_v = v(xdut.drive_n)
print load_p_v load_n_v drive_p_v drive_n_v
.endc
.end
