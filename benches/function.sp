* COEVA whole-VGA function, full gain stepped to the null
.include ../cells/coeva.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u

* input, 20 mV peak differential at 100 MHz, 100 ohm per side at 1.0 V
vemfp emf_p 0 sin(1.0 0.01 100e6)
vemfn emf_n 0 sin(1.0 -0.01 100e6)
rsp emf_p in_p 100
rsn emf_n in_n 100

* control stepped from 0.6 V to 0 V at 60 ns with a 50 ps edge
vctlp ctl_p 0 pwl(0 1.2 60n 1.2 60.05n 0.9)
vctln ctl_n 0 pwl(0 0.6 60n 0.6 60.05n 0.9)
rcp ctl_p control_p 100
rcn ctl_n control_n 100

* loads
clp out_p 0 0.5p
cln out_n 0 0.5p

xdut in_p in_n control_p control_n out_p out_n iref vdd 0 coeva

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out_p out_n emf_p emf_n ctl_p ctl_n

* run 80 ns past the step, the post reads the last three periods of each state
tran 10p 140n 0 10p

* resample on the 10 ps grid, since ngspice repeats its last time point
linearize v(out_p) v(out_n) v(emf_p) v(emf_n) v(ctl_p) v(ctl_n)
let vout = v(out_p) - v(out_n)
let vemf = v(emf_p) - v(emf_n)
let vctl = v(ctl_p) - v(ctl_n)
wrdata function.txt vout vemf vctl
.endc
.end
