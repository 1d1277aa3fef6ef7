* COEVA model fit, control interface drive against control

* supplies apart, to read each block's current
vdd_bias vdd_bias 0 {vdd}
vdd_control vdd_control 0 {vdd}
vdd_core vdd_core 0 {vdd}
vdd_buffer vdd_buffer 0 {vdd}
iref vdd_bias iref 20u

* input at rest, 100 ohm per side at 1.0 V
vemfp emf_p 0 dc 1.0
vemfn emf_n 0 dc 1.0
rsp emf_p in_p 100
rsn emf_n in_n 100

* control, 0.9 V common mode, swept as one differential value
vsweep sweep 0 dc 0
vcm cm 0 dc 0.9
ectlp ctl_p cm sweep 0 0.5
ectln ctl_n cm sweep 0 -0.5
rcp ctl_p control_p 100
rcn ctl_n control_n 100

* the control interface drives the core, which drives the buffers
xbias iref bias_gm bias_control bias_buffer bias_track vdd_bias 0 coeva_bias
xcontrol control_p control_n drive_p drive_n bias_control vdd_control 0 coeva_control
xcore in_p in_n drive_p drive_n load_p load_n bias_gm vdd_core 0 coeva_core
xbuffer load_p load_n out_p out_n bias_buffer vdd_buffer 0 coeva_buffer
cwire_drive_p drive_p 0 10f
cwire_drive_n drive_n 0 10f
clp out_p 0 0.5p
cln out_n 0 0.5p

.control
set num_threads=1

* Go straight to gmin stepping, since direct Newton fails at this deck's operating points.
* Its tables move by at most 2e-7 relative, which the fits pass on to the fourth digit.
option noopiter
set wr_singlescale
set wr_vecnames

* quiescent currents and reference level at null
op
let i_bias = -i(vdd_bias)
let i_control = -i(vdd_control)
let i_buffer = -i(vdd_buffer)
let v_iref = v(iref)
print i_bias i_control i_buffer v_iref

* drive against control, both signs and past full switching
dc vsweep -1.0 1.0 0.01
let drive = v(drive_p) - v(drive_n)
let drive_cm = (v(drive_p) + v(drive_n)) / 2
let supply = -i(vdd_control)
wrdata control_dc.txt drive drive_cm supply
.endc
.end
