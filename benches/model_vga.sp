* COEVA model check, whole VGA on transistors against control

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

* sweep settings for the control section
.csparam control_points = {control_points}
.csparam below_full_db = {below_full_db}

.control
set num_threads=1

* Go straight to gmin stepping, since direct Newton fails at every operating point
* of this deck. The printed figures came out the same in every digit at the five corners.
option noopiter
set wr_singlescale
set wr_vecnames

* results live in the const plot, so they outlive each analysis
let count = control_points
let controls = vector(count)
let gains = vector(count)
let phases = vector(count)
let k = 0
let vc = 0
let low = 0
let high = 0.6
let target = 0
let control_point = 0

* gain and phase at 100 MHz against control
while k < count
  let vc = 0.6 * k / (count - 1)
  alter vctlp dc = 0.9 + vc / 2
  alter vctln dc = 0.9 - vc / 2
  ac lin 1 100e6 100e6
  let controls[k] = vc
  let gains[k] = db(abs(v(out_p) - v(out_n)))
  let phases[k] = cph(v(out_p) - v(out_n))
  destroy
  let k = k + 1
end
setscale controls
wrdata vga_curve.txt gains phases

* bisect control for the gain below full
let target = gains[count - 1] - below_full_db
let k = 0
while k < 24
  let vc = (low + high) / 2
  alter vctlp dc = 0.9 + vc / 2
  alter vctln dc = 0.9 - vc / 2
  ac lin 1 100e6 100e6
  let g = db(abs(v(out_p) - v(out_n)))
  if g > target
    let high = vc
  else
    let low = vc
  end
  destroy
  let k = k + 1
end
let control_point = (low + high) / 2
alter vctlp dc = 0.9 + control_point / 2
alter vctln dc = 0.9 - control_point / 2
ac lin 1 100e6 100e6
let gain_point = db(abs(v(out_p) - v(out_n)))
let phase_point = cph(v(out_p) - v(out_n))
print control_point gain_point phase_point
.endc
.end
