* COEVA model check, behavioural model against control and two tones

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u

* input, two tones on 1.0 V, 100 ohm per side
* The first source of each side carries the 1.0 V in its sine's offset, because a
* transient takes a sine's offset and not its dc value.
vemfp1 emf_p mid_p dc 1.0 ac 0.5 sin(1.0 {tone / 2} 95e6)
vemfp2 mid_p 0 dc 0 sin(0 {tone / 2} 105e6)
vemfn1 emf_n mid_n dc 1.0 ac 0.5 180 sin(1.0 {-tone / 2} 95e6)
vemfn2 mid_n 0 dc 0 sin(0 {-tone / 2} 105e6)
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

ndut in_p in_n control_p control_n out_p out_n iref vdd 0 coeva_fitted
.model coeva_fitted coeva
+ tail_gm={tail_gm} i_specific_gm={i_specific_gm} v_slope_gm={v_slope_gm} r_degeneration={r_degeneration}
+ tail_control={tail_control} i_specific_control={i_specific_control} v_slope_control={v_slope_control}
+ r_control_degeneration={r_control_degeneration} r_drive={r_drive}
+ v_quad={v_quad} v_cubic={v_cubic} steering_top={steering_top} quad_exponent={quad_exponent}
+ quad_curvature={quad_curvature} tau_common={tau_common} r_load={r_load} c_load={c_load}
+ gain_follower={gain_follower} v_follower={v_follower} r_follower={r_follower} c_follower={c_follower}
+ v_output={v_output} i_follower={i_follower} v_knee={v_knee} r_iref={r_iref} i_quiescent={i_quiescent}

* The model's pair shares are internal nodes solved to reltol, so a tight reltol
* keeps the solver's error far below the smallest intermodulation product.
.option reltol=1e-7 vntol=1e-10

* sweep settings for the control section
.csparam control_points = {control_points}
.csparam control_point = {control_point}
.csparam tone_control = {tone_control}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi coeva.osdi

* results live in the const plot, so they outlive each analysis
let count = control_points
let controls = vector(count)
let gains = vector(count)
let phases = vector(count)
let k = 0
let vc = 0

* gain and phase at 100 MHz against control
* The model's null is exact, so its gain is floored 180 dB below 1 V/V.
while k < count
  let vc = 0.6 * k / (count - 1)
  alter vctlp dc = 0.9 + vc / 2
  alter vctln dc = 0.9 - vc / 2
  ac lin 1 100e6 100e6
  let controls[k] = vc
  let gains[k] = db(abs(v(out_p) - v(out_n)) + 1e-9)
  let phases[k] = cph(v(out_p) - v(out_n))
  destroy
  let k = k + 1
end
setscale controls
wrdata model_curve.txt gains phases

* gain at the transistors' control point
alter vctlp dc = 0.9 + control_point / 2
alter vctln dc = 0.9 - control_point / 2
ac lin 1 100e6 100e6
let gain_point = db(abs(v(out_p) - v(out_n)))
let phase_point = cph(v(out_p) - v(out_n))
print gain_point phase_point
destroy

* two tones at their own control, two periods of 5 MHz, the last one kept
alter vctlp dc = 0.9 + tone_control / 2
alter vctln dc = 0.9 - tone_control / 2
tran 10p 400n 0 10p
linearize v(out_p) v(out_n)
let output = v(out_p) - v(out_n)
wrdata model_tones.txt output
.endc
.end
