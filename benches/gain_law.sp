* COEVA gain law at 100 MHz on a log control grid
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
vctlp ctl_p 0 dc 0.9
vctln ctl_n 0 dc 0.9
rcp ctl_p control_p 100
rcn ctl_n control_n 100

* loads
clp out_p 0 0.5p
cln out_n 0 0.5p

xdut in_p in_n control_p control_n out_p out_n iref vdd 0 coeva

.control
set num_threads=1
save out_p out_n

* null, then 120 log-spaced controls from 2 mV to 0.6 V
let logpoints = 120
let points = logpoints + 1
let lowest = 2e-3
let highest = 0.6
let gains = vector(points)
let controls = vector(points)
let k = 0
while k < points
  if k = 0
    let vc = 0
  else
    let vc = lowest * exp(ln(highest / lowest) * (k - 1) / (logpoints - 1))
  end
  alter vctlp dc = 0.9 + vc / 2
  alter vctln dc = 0.9 - vc / 2
  ac lin 1 100e6 100e6
  let gains[k] = db(abs(v(out_p) - v(out_n)))
  let controls[k] = vc
  destroy
  let k = k + 1
end

* floor the null at 120 dB below full, as the gain_control bench does
let full = gains[points - 1]
if gains[0] < full - 120
  let gains[0] = full - 120
end

* count the points that rise over the one before
let rising = 0
let k = 1
while k < points
  if gains[k] > gains[k - 1]
    let rising = rising + 1
  end
  let k = k + 1
end

let gain_law_points = points
let gain_law_rising = rising
let gain_law_full_db = full
let gain_law_lowest_db = gains[1]
let gain_law_null_db = gains[0]
let gain_law_top_v = controls[points - 1]
print gain_law_points gain_law_rising gain_law_full_db gain_law_lowest_db gain_law_null_db gain_law_top_v

* write the curve against control
setscale controls
set wr_singlescale
set wr_vecnames
wrdata gain_law.txt gains
.endc
.end
