* COEVA bandwidth at full gain and 20 dB below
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

* results live in the const plot, so they outlive each analysis
let gain_ref = 0
let gain_red = 0
let gain_top = 0
let bw_full_mhz = 0
let bw_reduced_mhz = 0
let peaking_full_db = 0
let peaking_reduced_db = 0
let target = 0
let low = 0
let high = 0.6
let k = 0
let vc = 0
let control_reduced_v = 0

* response at full control
ac dec 40 1e6 30e9
let gain = db(abs(v(out_p) - v(out_n)))
meas ac reference find gain at=10e6
meas ac top max gain
let edge = reference - 3
meas ac edge_freq when gain=edge fall=last
let gain_ref = reference
let bw_full_mhz = edge_freq / 1e6
let peaking_full_db = top - reference
let target = reference - 20
destroy

* bisect control for the gain 20 dB below full
while k < 20
  let vc = (low + high) / 2
  alter vctlp dc = 0.9 + vc / 2
  alter vctln dc = 0.9 - vc / 2
  ac lin 1 10e6 10e6
  let g = db(abs(v(out_p) - v(out_n)))
  if g > target
    let high = vc
  else
    let low = vc
  end
  destroy
  let k = k + 1
end
let control_reduced_v = (low + high) / 2
alter vctlp dc = 0.9 + control_reduced_v / 2
alter vctln dc = 0.9 - control_reduced_v / 2

* response 20 dB below full
ac dec 40 1e6 30e9
let gain = db(abs(v(out_p) - v(out_n)))
meas ac reference find gain at=10e6
meas ac top max gain
let edge = reference - 3
meas ac edge_freq when gain=edge fall=last
let gain_red = reference
let bw_reduced_mhz = edge_freq / 1e6
let peaking_reduced_db = top - reference
destroy
let depth_db = gain_ref - gain_red

* spread over the smaller bandwidth
let spread = abs(bw_full_mhz - bw_reduced_mhz)
let smaller = bw_full_mhz
if bw_reduced_mhz < smaller
  let smaller = bw_reduced_mhz
end
let bw_spread_pct = 100 * spread / smaller
print bw_full_mhz bw_reduced_mhz bw_spread_pct
print peaking_full_db peaking_reduced_db control_reduced_v depth_db
.endc
.end
