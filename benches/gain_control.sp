* COEVA gain against control at 100 MHz
.include ../cells/coeva.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u

* input, 100 ohm per side at 1.0 V
vemfp emf_p 0 dc 1.0 ac 0.5
vemfn emf_n 0 dc 1.0 ac 0.5 180
rsp emf_p in_p 100
rsn emf_n in_n 100

* control, 0.9 V common mode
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
save out_p out_n

* sweep control from null to full in 25 mV steps
let steps = 25
let gains = vector(steps)
let controls = vector(steps)
let k = 0
while k < steps
  let vc = 0.6 * k / (steps - 1)
  alter vctlp dc = 0.9 + vc / 2
  alter vctln dc = 0.9 - vc / 2
  ac lin 1 100e6 100e6
  let gains[k] = db(abs(v(out_p) - v(out_n)))
  let controls[k] = vc
  destroy
  let k = k + 1
end

* range and smallest rise, null floored at 120 dB below full
let full = gains[steps - 1]
let floor_db = full - 120
let k = 0
while k < steps
  if gains[k] < floor_db
    let gains[k] = floor_db
  end
  let k = k + 1
end
let gain_range_db = full - gains[0]
let gain_step_min_db = 1e3
let k = 1
while k < steps
  let rise = gains[k] - gains[k - 1]
  if rise < gain_step_min_db
    let gain_step_min_db = rise
  end
  let k = k + 1
end
let gain_full_db = full
print gain_full_db gain_range_db gain_step_min_db

* write the curve for plots, against control
setscale controls
set wr_singlescale
set wr_vecnames
wrdata gain_control.txt gains
.endc
.end
