* COEVA output noise at full gain and 20 dB below
.include ../cells/coeva.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u

* input, 100 ohm per side at 1.0 V
* The source resistors are noiseless, so that the output noise is the VGA's own. The post adds
* the source's noise at 290 K for the noise figure.
vemfp emf_p 0 dc 1.0 ac 0.5
vemfn emf_n 0 dc 1.0 ac 0.5 180
rsp emf_p in_p 100 noisy=0
rsn emf_n in_n 100 noisy=0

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
set wr_singlescale
set wr_vecnames

* results live in the const plot, so they outlive each analysis
let target = 0
let low = 0
let high = 0.6
let k = 0
let vc = 0
let control_reduced_v = 0
let gain_full_db = 0
let gain_reduced_db = 0

* response and output noise at full control
* The post refers the output noise to the differential EMF through this response, so ngspice's own
* input noise, which is referred to vemfp alone, is not used.
ac dec 20 1e6 30e9
let response = abs(v(out_p) - v(out_n))
meas ac reference find response at=10e6
let gain_full_db = db(reference)
let target = gain_full_db - 20
wrdata response_full.txt response
noise v(out_p, out_n) vemfp dec 20 1e6 1e9
setplot noise1
let density = onoise_spectrum
wrdata noise_full.txt density
destroy all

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

* response and output noise 20 dB below full
ac dec 20 1e6 30e9
let response = abs(v(out_p) - v(out_n))
meas ac reference find response at=10e6
let gain_reduced_db = db(reference)
wrdata response_reduced.txt response
noise v(out_p, out_n) vemfp dec 20 1e6 1e9
setplot noise1
let density = onoise_spectrum
wrdata noise_reduced.txt density
destroy all

let depth_db = gain_full_db - gain_reduced_db
print control_reduced_v depth_db
.endc
.end
