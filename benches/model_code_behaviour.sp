* COEVA model check, behavioural model at every code's DAC output

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u

* input, 100 ohm per side at 1.0 V
vemfp emf_p 0 dc 1.0 ac 0.5
vemfn emf_n 0 dc 1.0 ac 0.5 180
rsp emf_p in_p 100
rsn emf_n in_n 100

* control, 0.9 V common mode
* The model reads only the difference of its control pins, so the DAC's own common
* mode (0.94 to 0.98 V) is not carried over. The transistors gain a few hundredths
* of a dB from that level, which the model can't follow.
vctlp ctl_p 0 dc 0.9
vctln ctl_n 0 dc 0.9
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

* Solve the model's pair shares as tightly as the two-tone deck does.
.option reltol=1e-7 vntol=1e-10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi coeva.osdi

* results live in the const plot, so they outlive each analysis
let count = codes
let code = vector(count)
let control = vector(count)
let gain = vector(count)
let vc = 0

* gain at 100 MHz with each code's control from the DAC's block run
* The model's null is exact, so its gain is floored 180 dB below 1 V/V.
let k = 0
while k < count
  let vc = code_control_$&k
  alter vctlp dc = 0.9 + vc / 2
  alter vctln dc = 0.9 - vc / 2
  ac lin 1 100e6 100e6
  let code[k] = k
  let control[k] = vc
  let gain[k] = db(abs(v(out_p) - v(out_n)) + 1e-9)
  destroy
  let k = k + 1
end
setscale code
wrdata model_code_gain.txt control gain
.endc
.end
