* COEVA bias network alone, mirror ratios into the next stages

* supply and the 20 uA reference
vdd vdd 0 {vdd}
iref vdd iref 20u

* gm tails at the gm pair's sources, 0.2 and 0.3 V at the 200 mV input peak
vgp gm_p 0 0.3
vgn gm_n 0 0.2
xtp gm_p bias_gm 0 0 sky130_fd_pr__nfet_01v8 L=1.5 W=600 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98 nrd=0.000483 nrs=0.000483 sa=0 sb=0 sd=0
xtn gm_n bias_gm 0 0 sky130_fd_pr__nfet_01v8 L=1.5 W=600 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98 nrd=0.000483 nrs=0.000483 sa=0 sb=0 sd=0

* buffer sinks at the output common mode, 0.58 V at tt
vbp buffer_p 0 0.58
vbn buffer_n 0 0.58
xsp buffer_p bias_buffer 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=50 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0
xsn buffer_n bias_buffer 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=50 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0

* control tail at the control pair's common source
vct control 0 0.2
xct control bias_control 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 nrd=0.00121 nrs=0.00121 sa=0 sb=0 sd=0

xdut iref bias_gm bias_control bias_buffer bias_track vdd 0 coeva_bias

.control
set num_threads=1
save vgp#branch vgn#branch vbp#branch vbn#branch vct#branch
op

* currents into each sink over the reference
let gm_ratio_p = -vgp#branch / 20u
let gm_ratio_n = -vgn#branch / 20u
let buffer_ratio_p = -vbp#branch / 20u
let buffer_ratio_n = -vbn#branch / 20u
let control_ratio = -vct#branch / 20u

* worst deviation from the budgeted 30 and 12.5
let gm_error_p = abs(gm_ratio_p / 30 - 1)
let gm_error_n = abs(gm_ratio_n / 30 - 1)
let buffer_error_p = abs(buffer_ratio_p / 12.5 - 1)
let buffer_error_n = abs(buffer_ratio_n / 12.5 - 1)
compose errors values gm_error_p gm_error_n buffer_error_p buffer_error_n
let ratio_error_pct = 100 * maximum(errors)
print gm_ratio_p gm_ratio_n buffer_ratio_p buffer_ratio_n control_ratio ratio_error_pct
.endc
.end
