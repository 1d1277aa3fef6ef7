* COEVA supply power
.include ../cells/coeva.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u

* input at rest, 100 ohm per side at 1.0 V
vemfp emf_p 0 dc 1.0
vemfn emf_n 0 dc 1.0
rsp emf_p in_p 100
rsn emf_n in_n 100

* control at full gain, 0.9 V common mode
vctlp ctl_p 0 dc 1.2
vctln ctl_n 0 dc 0.6
rcp ctl_p control_p 100
rcn ctl_n control_n 100

* loads
clp out_p 0 0.5p
cln out_n 0 0.5p

xdut in_p in_n control_p control_n out_p out_n iref vdd 0 coeva

.control
set num_threads=1
save vdd vdd#branch

* average the supply power once settled
tran 0.1n 100n
let supply = -v(vdd) * i(vdd)
meas tran supply_w avg supply from=50n to=100n
let power_mw = supply_w * 1e3
print power_mw
.endc
.end
