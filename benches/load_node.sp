* COEVA load-node impedance against gain
.include ../cells/coeva.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u

* input, 100 ohm per side at 1.0 V, AC only while the control is searched
vemfp emf_p 0 dc 1.0 ac 0
vemfn emf_n 0 dc 1.0 ac 0 180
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

* test current, 1 A into load_p and out of load_n
itest xdut.load_n xdut.load_p dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out_p out_n xdut.load_p xdut.load_n

* results live in the const plot, so they outlive each analysis
let target = 0
let low = 0
let high = 0.6
let k = 0
let vc = 0
let control_reduced_v = 0
let gain_full_db = 0
let gain_reduced_db = 0

* impedance at full control
ac dec 40 1e6 30e9
let impedance = abs(v(xdut.load_p) - v(xdut.load_n))
wrdata load_full.txt impedance
destroy all

* swap the test current for the input to find the gain
alter itest acmag = 0
alter vemfp acmag = 0.5
alter vemfn acmag = 0.5
ac lin 1 10e6 10e6
let gain_full_db = db(abs(v(out_p) - v(out_n)))
let target = gain_full_db - 20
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
  destroy all
  let k = k + 1
end
let control_reduced_v = (low + high) / 2
alter vctlp dc = 0.9 + control_reduced_v / 2
alter vctln dc = 0.9 - control_reduced_v / 2
ac lin 1 10e6 10e6
let gain_reduced_db = db(abs(v(out_p) - v(out_n)))
destroy all

* impedance 20 dB below full
alter vemfp acmag = 0
alter vemfn acmag = 0
alter itest acmag = 1
ac dec 40 1e6 30e9
let impedance = abs(v(xdut.load_p) - v(xdut.load_n))
wrdata load_reduced.txt impedance
destroy all

* impedance at the null
alter vctlp dc = 0.9
alter vctln dc = 0.9
ac dec 40 1e6 30e9
let impedance = abs(v(xdut.load_p) - v(xdut.load_n))
wrdata load_null.txt impedance
destroy all

let depth_db = gain_full_db - gain_reduced_db
print gain_full_db control_reduced_v depth_db
.endc
.end
