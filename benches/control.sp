* COEVA control interface alone, full-scale drive against the quad's need

* supply and the 20 uA reference, mirrored by a pfet diode
vdd vdd 0 {vdd}
xp0 pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
iref pmir 0 20u

* control tail bias: a copy of the bias cell's tracking branch
xp2 replica pmir vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xmr replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.7 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 nrd=0.0604 nrs=0.0604 sa=0 sb=0 sd=0
xmx track replica degen 0 sky130_fd_pr__nfet_01v8_lvt L=0.7 W=38.4 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9 nrd=0.00755 nrs=0.00755 sa=0 sb=0 sd=0
xrb 0 degen 0 sky130_fd_pr__res_high_po W=2.85 L=46
xpt track track vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xpc bias_control track vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xdc bias_control bias_control 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0

* control at full gain, 0.9 V common mode, 100 ohm per side
vctlp ctl_p 0 dc 1.2
vctln ctl_n 0 dc 0.6
rcp ctl_p control_p 100
rcn ctl_n control_n 100

* next stage: two quad pairs on ideal 600 uA tails, drains at the load level,
* and the top level's wire estimate
bload qdrain 0 v = v(vdd) - 0.4
xq3 qdrain drive_p c_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.7 W=72 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 nrd=0.00403 nrs=0.00403 sa=0 sb=0 sd=0
xq4 qdrain drive_n c_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.7 W=72 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 nrd=0.00403 nrs=0.00403 sa=0 sb=0 sd=0
xq5 qdrain drive_p c_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.7 W=72 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 nrd=0.00403 nrs=0.00403 sa=0 sb=0 sd=0
xq6 qdrain drive_n c_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.7 W=72 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 nrd=0.00403 nrs=0.00403 sa=0 sb=0 sd=0
itp c_p 0 600u
itn c_n 0 600u
cwp drive_p 0 10f
cwn drive_n 0 10f

* quad replica at zero drive: gate at the drive common mode, which the
* shunt leaves where it is at the null, and 300 uA, so its source settles
* at the quad's working level
bgate qgate 0 v = (v(drive_p) + v(drive_n)) / 2
xqr qdrain qgate qsource 0 sky130_fd_pr__nfet_01v8_lvt L=0.7 W=72 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 nrd=0.00403 nrs=0.00403 sa=0 sb=0 sd=0
iqr qsource 0 300u

xdut control_p control_n drive_p drive_n bias_control vdd 0 coeva_control

.control
set num_threads=1
save drive_p drive_n qsource @m.xqr.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xqr.msky130_fd_pr__nfet_01v8_lvt[vth]
op
let drive_full_v = v(drive_p) - v(drive_n)
let quad_overdrive_v = @m.xqr.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xqr.msky130_fd_pr__nfet_01v8_lvt[vth]
let drive_margin = drive_full_v / (1.41 * sqrt(1.5) * quad_overdrive_v)
let quad_source_v = v(qsource)
print drive_full_v quad_overdrive_v drive_margin quad_source_v
.endc
.end
