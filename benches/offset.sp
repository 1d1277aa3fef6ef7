* COEVA output offset across the control range
.include ../cells/coeva.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u

* input shorted through its source resistance
vemfp emf_p 0 dc 1.0
vemfn emf_n 0 dc 1.0
rsp emf_p in_p 100
rsn emf_n in_n 100

* control, 0.9 V common mode, set by vctl
vctl ctl 0 dc 0
ectlp ctl_p 0 vol='0.9 + v(ctl) / 2'
ectln ctl_n 0 vol='0.9 - v(ctl) / 2'
rcp ctl_p control_p 100
rcn ctl_n control_n 100

* loads
clp out_p 0 0.5p
cln out_n 0 0.5p

xdut in_p in_n control_p control_n out_p out_n iref vdd 0 coeva

.control
set num_threads=1
save out_p out_n

* sweep control from null to full
dc vctl 0 0.6 0.025
let offset = v(out_p) - v(out_n)
meas dc offset_max max offset
meas dc offset_min min offset
meas dc offset_null find offset at=0
meas dc offset_full find offset at=0.6
let offset_shift_mv = 1e3 * (offset_max - offset_min)
let offset_null_mv = 1e3 * offset_null
let offset_full_mv = 1e3 * offset_full
print offset_shift_mv offset_null_mv offset_full_mv
.endc
.end
