* COEVA gain-code DAC, control output at every code

* supplies and the 20 uA reference, with the DAC on its own supply to read its current
vdd vdd 0 {vdd}
vdd_dac vdd_dac 0 {vdd}
iref vdd iref 20u

* selects at code 0, each through the logic's output resistance
vsel0 drive_0 0 {vdd}
vsel1 drive_1 0 0
vsel2 drive_2 0 0
vsel3 drive_3 0 0
vsel4 drive_4 0 0
vsel5 drive_5 0 0
vsel6 drive_6 0 0
vsel7 drive_7 0 0
vsel8 drive_8 0 0
vsel9 drive_9 0 0
vsel10 drive_10 0 0
vsel11 drive_11 0 0
vsel12 drive_12 0 0
vsel13 drive_13 0 0
vsel14 drive_14 0 0
vsel15 drive_15 0 0
vsel16 drive_16 0 0
vsel17 drive_17 0 0
vsel18 drive_18 0 0
vsel19 drive_19 0 0
vsel20 drive_20 0 0
vsel21 drive_21 0 0
vsel22 drive_22 0 0
vsel23 drive_23 0 0
vsel24 drive_24 0 0
vsel25 drive_25 0 0
vsel26 drive_26 0 0
vsel27 drive_27 0 0
vsel28 drive_28 0 0
vsel29 drive_29 0 0
vsel30 drive_30 0 0
vsel31 drive_31 0 0
vsel32 drive_32 0 0
vsel33 drive_33 0 0
rsel0 drive_0 select_0 1k
rsel1 drive_1 select_1 1k
rsel2 drive_2 select_2 1k
rsel3 drive_3 select_3 1k
rsel4 drive_4 select_4 1k
rsel5 drive_5 select_5 1k
rsel6 drive_6 select_6 1k
rsel7 drive_7 select_7 1k
rsel8 drive_8 select_8 1k
rsel9 drive_9 select_9 1k
rsel10 drive_10 select_10 1k
rsel11 drive_11 select_11 1k
rsel12 drive_12 select_12 1k
rsel13 drive_13 select_13 1k
rsel14 drive_14 select_14 1k
rsel15 drive_15 select_15 1k
rsel16 drive_16 select_16 1k
rsel17 drive_17 select_17 1k
rsel18 drive_18 select_18 1k
rsel19 drive_19 select_19 1k
rsel20 drive_20 select_20 1k
rsel21 drive_21 select_21 1k
rsel22 drive_22 select_22 1k
rsel23 drive_23 select_23 1k
rsel24 drive_24 select_24 1k
rsel25 drive_25 select_25 1k
rsel26 drive_26 select_26 1k
rsel27 drive_27 select_27 1k
rsel28 drive_28 select_28 1k
rsel29 drive_29 select_29 1k
rsel30 drive_30 select_30 1k
rsel31 drive_31 select_31 1k
rsel32 drive_32 select_32 1k
rsel33 drive_33 select_33 1k

* bias, DAC and the control interface as its load
xbias iref bias_gm bias_control bias_buffer bias_track vdd 0 coeva_bias
xdac select_0 select_1 select_2 select_3 select_4 select_5 select_6 select_7 select_8 select_9
+ select_10 select_11 select_12 select_13 select_14 select_15 select_16 select_17 select_18 select_19
+ select_20 select_21 select_22 select_23 select_24 select_25 select_26 select_27 select_28 select_29
+ select_30 select_31 select_32 select_33 control_p control_n bias_track vdd_dac 0 coeva_dac
xcontrol control_p control_n drive_p drive_n bias_control vdd 0 coeva_control

* load the drive like the quad gates and their wiring
cdrive_p drive_p 0 0.3p
cdrive_n drive_n 0 0.3p

* Read the string current from the drop across segment 33, which carries all of it on
* each side, over this copy's resistance, because the drawn DAC's devices can't be probed.
* It must stay the size of RP33 and RN33 in the schematic.
vsegment segment 0 1
xsegment segment 0 0 sky130_fd_pr__res_high_po w=2.85 l=7.25 mult=1

.control
set num_threads=1
save control_p control_n xcontrol.tail xdac.centre vdd vdd_dac#branch vsegment#branch
+ xdac.tap_p32 xdac.tap_p33 xdac.tap_n32 xdac.tap_n33

* make the results in the constant plot, before the first analysis
* Each starts at -1, so a figure that no analysis set can't pass for a reading.
let codes = 34
let code = vector(codes)
let differential = vector(codes)
let common_mode = vector(codes)
let high = -1
let dac_centre_v = -1
let dac_tail_vds_null_v = -1
let dac_tail_vds_top_v = -1
let dac_supply_ua = -1
let string_top = -1
let string_bottom = -1

* read the select level from the supply
op
let high = v(vdd)
destroy

* step through the codes, one select high at a time
let k = 0
while k < codes
  alter vsel$&k dc = $&high
  op
  let code[k] = k
  let differential[k] = v(control_p) - v(control_n)
  let common_mode[k] = (v(control_p) + v(control_n)) / 2
  let value = 1e3 * differential[k]
  echo "dac_code_{$&k}_mv = $&value"

  * keep the figures of the null and the top code
  if k = 0
    let dac_centre_v = v(xdac.centre)
    let dac_tail_vds_null_v = v(xcontrol.tail)
    let dac_supply_ua = -1e6 * i(vdd_dac)
    let conductance = abs(i(vsegment))
    let string_top = (v(xdac.tap_p33) - v(xdac.tap_p32)) * conductance
    let string_bottom = (v(xdac.tap_n32) - v(xdac.tap_n33)) * conductance
  end
  if k = codes - 1
    let dac_tail_vds_top_v = v(xcontrol.tail)
  end
  alter vsel$&k dc = 0
  destroy
  let k = k + 1
end

* take the string current as the smaller of its top and bottom
let dac_string_top_ua = 1e6 * string_top
let dac_string_bottom_ua = 1e6 * string_bottom
let dac_string_ua = 1e6 * min(string_top, string_bottom)

* find the smallest rise between neighbouring codes
let dac_step_min_mv = 1e3
let k = 1
while k < codes
  let rise = 1e3 * (differential[k] - differential[k - 1])
  if rise < dac_step_min_mv
    let dac_step_min_mv = rise
  end
  let k = k + 1
end
let dac_null_uv = 1e6 * abs(differential[0])
print dac_string_ua dac_string_top_ua dac_string_bottom_ua dac_centre_v dac_tail_vds_null_v dac_tail_vds_top_v dac_supply_ua dac_step_min_mv dac_null_uv

* write the output against code
setscale code
set wr_singlescale
set wr_vecnames
wrdata dac_output.txt differential common_mode
.endc
.end
