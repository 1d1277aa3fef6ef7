* COEVA model fit, core steering, loads and gm pair

* supplies apart, to read the core's current
vdd_bias vdd_bias 0 {vdd}
vdd_core vdd_core 0 {vdd}
vdd_buffer vdd_buffer 0 {vdd}
iref vdd_bias iref 20u

* input at 1.0 V common mode, swept as one differential value, 100 ohm per side
* The tones act only in the transient, since their sines are zero at rest.
vinput isweep tone_high dc 0 ac 1
vtone_high tone_high tone_low dc 0 sin(0 {tone} 105e6)
vtone_low tone_low 0 dc 0 sin(0 {tone} 95e6)
vicm icm 0 dc 1.0
einp emf_p icm isweep 0 0.5
einn emf_n icm isweep 0 -0.5
rsp emf_p in_p 100
rsn emf_n in_n 100

* quad drive at the control interface's level, through its output resistance
vdrive dsweep 0 dc {drive_top}
vdcm dcm 0 dc {drive_cm}
edrvp drv_p dcm dsweep 0 0.5
edrvn drv_n dcm dsweep 0 -0.5
rdp drv_p drive_p {drive_source}
rdn drv_n drive_n {drive_source}

* the core drives the buffers, which drive the output loads
xbias iref bias_gm bias_control bias_buffer bias_track vdd_bias 0 coeva_bias
xcore in_p in_n drive_p drive_n load_p load_n bias_gm vdd_core 0 coeva_core
xbuffer load_p load_n out_p out_n bias_buffer vdd_buffer 0 coeva_buffer
cwire_load_p load_p 0 15f
cwire_load_n load_n 0 15f
clp out_p 0 0.5p
cln out_n 0 0.5p

* sweep settings for the control section
.csparam drive_top = {drive_top}
.csparam drive_points = {drive_points}
.csparam unbalance_input = {unbalance_input}

.control
set num_threads=1

* Go straight to gmin stepping, since direct Newton fails at this deck's operating points.
* Its tables move by at most 2e-7 relative, which the fits pass on to the fourth digit.
option noopiter
set wr_singlescale
set wr_vecnames

* sweep vectors live in the const plot, so they outlive each analysis
let count = drive_points
let drives = vector(count)
let gains = vector(count)
let half_count = (count + 1) / 2
let unbalanced_drives = vector(half_count)
let unbalanced = vector(half_count)
let k = 0
let d = 0

* load level and core current at rest
op
let load_cm = (v(load_p) + v(load_n)) / 2
let i_core = -i(vdd_core)
print load_cm i_core
destroy

* large-signal transfer at twice the full-scale drive
dc vinput -0.6 0.6 0.01
let load = v(load_p) - v(load_n)
wrdata core_dc.txt load
destroy

* response at twice the full-scale drive
ac dec 20 1e6 20e9
let load = v(load_p) - v(load_n)
wrdata core_ac.txt load
destroy

* small-signal steering against drive, at 1 MHz
while k < count
  let d = drive_top * k / (count - 1)
  alter vdrive dc = d
  ac lin 1 1e6 1e6
  let drives[k] = d
  let gains[k] = abs(v(load_p) - v(load_n))
  destroy
  let k = k + 1
end
setscale drives
wrdata core_steering.txt gains

* the same at every other drive, with the gm pair unbalanced by a DC input
alter vinput dc = unbalance_input
let k = 0
while k < half_count
  let d = drive_top * k / (half_count - 1)
  alter vdrive dc = d
  ac lin 1 1e6 1e6
  let unbalanced_drives[k] = d
  let unbalanced[k] = abs(v(load_p) - v(load_n))
  destroy
  let k = k + 1
end
setscale unbalanced_drives
wrdata core_unbalanced.txt unbalanced

* response at 1 and 100 MHz at 0.3 of full drive, unbalanced and at balance
alter vdrive dc = 0.15 * drive_top
ac lin 1 1e6 1e6
let unbalanced_low_real = real(v(load_p) - v(load_n))
let unbalanced_low_imag = imag(v(load_p) - v(load_n))
print unbalanced_low_real unbalanced_low_imag
destroy
ac lin 1 100e6 100e6
let unbalanced_high_real = real(v(load_p) - v(load_n))
let unbalanced_high_imag = imag(v(load_p) - v(load_n))
print unbalanced_high_real unbalanced_high_imag
destroy
alter vinput dc = 0
ac lin 1 1e6 1e6
let balanced_low_real = real(v(load_p) - v(load_n))
let balanced_low_imag = imag(v(load_p) - v(load_n))
print balanced_low_real balanced_low_imag
destroy
ac lin 1 100e6 100e6
let balanced_high_real = real(v(load_p) - v(load_n))
let balanced_high_imag = imag(v(load_p) - v(load_n))
print balanced_high_real balanced_high_imag
destroy

* two tones at the same drive, one period of the 5 MHz grid kept after 50 ns
save load_p load_n
tran 40p 250n 0 40p
linearize v(load_p) v(load_n)
let load = v(load_p) - v(load_n)
wrdata core_tones.txt load
destroy
.endc
.end
