* COEVA model fit, followers into the output load

* supplies apart, to read the buffers' current
vdd_bias vdd_bias 0 {vdd}
vdd_buffer vdd_buffer 0 {vdd}
iref vdd_bias iref 20u

* input at the load level, through the load resistance
vinput isweep 0 dc 0 ac 1
vlcm lcm 0 dc {load_cm}
elp src_p lcm isweep 0 0.5
eln src_n lcm isweep 0 -0.5
rlp src_p load_p {load_source}
rln src_n load_n {load_source}
cwire_load_p load_p 0 15f
cwire_load_n load_n 0 15f

* buffers into the output loads
xbias iref bias_gm bias_control bias_buffer bias_track vdd_bias 0 coeva_bias
xbuffer load_p load_n out_p out_n bias_buffer vdd_buffer 0 coeva_buffer
clp out_p 0 0.5p
cln out_n 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output level and current at rest
op
let out_cm = (v(out_p) + v(out_n)) / 2
let i_buffer = -i(vdd_buffer)
print out_cm i_buffer
destroy

* one follower's output against its load level
dc vinput -0.8 0.8 0.005
let load = v(load_p)
let output = v(out_p)
wrdata buffer_dc.txt load output
destroy

* gain from the buffer's own input, with 0.5 pF and then 1 pF per output
ac dec 20 1e6 20e9
let gain = (v(out_p) - v(out_n)) / (v(load_p) - v(load_n))
wrdata buffer_ac_half.txt gain
destroy
alter clp 1p
alter cln 1p
ac dec 20 1e6 20e9
let gain = (v(out_p) - v(out_n)) / (v(load_p) - v(load_n))
wrdata buffer_ac_one.txt gain
.endc
.end
