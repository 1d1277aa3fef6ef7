* COEVA gain-code settling and readback from the gain logic
.include ../cells/coeva_coded.spice

* supplies, the VGA's and the logic's, and reference
vdd vdd 0 {vdd}
vdvdd dvdd 0 {vdd}
iref vdd iref 20u

* input at rest, 100 ohm per side at 1.0 V
vemfp emf_p 0 dc 1.0
vemfn emf_n 0 dc 1.0
rsp emf_p in_p 100
rsn emf_n in_n 100

* clk at 100 MHz, rising at 2.5 ns and every 10 ns after
* Every other input moves on a 10 ns boundary, 2.5 ns ahead of a clk edge,
* so the break lands 22.5 ns and the make 32.5 ns after the event.
vclk clk 0 pwl(0 0 2.45n 0 2.55n {vdd} 7.45n {vdd} 7.55n 0 10n 0) r=0

* reset pulse, 5 to 20 ns
vreset reset_n 0 pwl(0 {vdd} 4.95n {vdd} 5.05n 0 19.95n 0 20.05n {vdd})

* step_up at 200, 400, 1000 and 1150 ns, step_down at 1250 ns
vup step_up 0 pwl(0 0
+ 199.95n 0 200.05n {vdd} 219.95n {vdd} 220.05n 0
+ 399.95n 0 400.05n {vdd} 419.95n {vdd} 420.05n 0
+ 999.95n 0 1000.05n {vdd} 1019.95n {vdd} 1020.05n 0
+ 1149.95n 0 1150.05n {vdd} 1169.95n {vdd} 1170.05n 0)
vdown step_down 0 pwl(0 0 1249.95n 0 1250.05n {vdd} 1269.95n {vdd} 1270.05n 0)

* serial words 22, 32, 0 and 1 at 25 MHz, latched at 600, 850, 1350 and 1600 ns
vsclk sclk 0 pwl(0 0
+ 369.95n 0 370.05n {vdd} 389.95n {vdd} 390.05n 0
+ 409.95n 0 410.05n {vdd} 429.95n {vdd} 430.05n 0
+ 449.95n 0 450.05n {vdd} 469.95n {vdd} 470.05n 0
+ 489.95n 0 490.05n {vdd} 509.95n {vdd} 510.05n 0
+ 529.95n 0 530.05n {vdd} 549.95n {vdd} 550.05n 0
+ 569.95n 0 570.05n {vdd} 589.95n {vdd} 590.05n 0
+ 619.95n 0 620.05n {vdd} 639.95n {vdd} 640.05n 0
+ 659.95n 0 660.05n {vdd} 679.95n {vdd} 680.05n 0
+ 699.95n 0 700.05n {vdd} 719.95n {vdd} 720.05n 0
+ 739.95n 0 740.05n {vdd} 759.95n {vdd} 760.05n 0
+ 779.95n 0 780.05n {vdd} 799.95n {vdd} 800.05n 0
+ 819.95n 0 820.05n {vdd} 839.95n {vdd} 840.05n 0
+ 1119.95n 0 1120.05n {vdd} 1139.95n {vdd} 1140.05n 0
+ 1159.95n 0 1160.05n {vdd} 1179.95n {vdd} 1180.05n 0
+ 1199.95n 0 1200.05n {vdd} 1219.95n {vdd} 1220.05n 0
+ 1239.95n 0 1240.05n {vdd} 1259.95n {vdd} 1260.05n 0
+ 1279.95n 0 1280.05n {vdd} 1299.95n {vdd} 1300.05n 0
+ 1319.95n 0 1320.05n {vdd} 1339.95n {vdd} 1340.05n 0
+ 1369.95n 0 1370.05n {vdd} 1389.95n {vdd} 1390.05n 0
+ 1409.95n 0 1410.05n {vdd} 1429.95n {vdd} 1430.05n 0
+ 1449.95n 0 1450.05n {vdd} 1469.95n {vdd} 1470.05n 0
+ 1489.95n 0 1490.05n {vdd} 1509.95n {vdd} 1510.05n 0
+ 1529.95n 0 1530.05n {vdd} 1549.95n {vdd} 1550.05n 0
+ 1569.95n 0 1570.05n {vdd} 1589.95n {vdd} 1590.05n 0)
vsdata sdata 0 pwl(0 0
+ 389.95n 0 390.05n {vdd} 429.95n {vdd} 430.05n 0
+ 469.95n 0 470.05n {vdd} 549.95n {vdd} 550.05n 0
+ 599.95n 0 600.05n {vdd} 639.95n {vdd} 640.05n 0
+ 1549.95n 0 1550.05n {vdd})
vslatch slatch 0 pwl(0 0
+ 599.95n 0 600.05n {vdd} 639.95n {vdd} 640.05n 0
+ 849.95n 0 850.05n {vdd} 889.95n {vdd} 890.05n 0
+ 1349.95n 0 1350.05n {vdd} 1389.95n {vdd} 1390.05n 0
+ 1599.95n 0 1600.05n {vdd} 1639.95n {vdd} 1640.05n 0)

* gain logic in Icarus, its inputs taken at dvdd/2
.model logic_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
ainputs [clk reset_n sclk sdata slatch step_up step_down]
+ [logic_clk logic_reset_n logic_sclk logic_sdata logic_slatch logic_step_up logic_step_down]
+ logic_input
.model gain_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/coeva_gain_cosim"]
+ delay=100p
alogic [logic_clk logic_reset_n logic_sclk logic_sdata logic_slatch logic_step_up logic_step_down]
+ [logic_select_33 logic_select_32 logic_select_31 logic_select_30 logic_select_29
+ logic_select_28 logic_select_27 logic_select_26 logic_select_25 logic_select_24
+ logic_select_23 logic_select_22 logic_select_21 logic_select_20 logic_select_19
+ logic_select_18 logic_select_17 logic_select_16 logic_select_15 logic_select_14
+ logic_select_13 logic_select_12 logic_select_11 logic_select_10 logic_select_9
+ logic_select_8 logic_select_7 logic_select_6 logic_select_5 logic_select_4
+ logic_select_3 logic_select_2 logic_select_1 logic_select_0 logic_code_5
+ logic_code_4 logic_code_3 logic_code_2 logic_code_1 logic_code_0] gain_logic

* selects at dvdd with 50 ps edges, through a logic output's resistance
.model logic_output dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
aout0 [logic_select_0] [drive_0] logic_output
rsel0 drive_0 select_0 200
aout1 [logic_select_1] [drive_1] logic_output
rsel1 drive_1 select_1 200
aout2 [logic_select_2] [drive_2] logic_output
rsel2 drive_2 select_2 200
aout3 [logic_select_3] [drive_3] logic_output
rsel3 drive_3 select_3 200
aout4 [logic_select_4] [drive_4] logic_output
rsel4 drive_4 select_4 200
aout5 [logic_select_5] [drive_5] logic_output
rsel5 drive_5 select_5 200
aout6 [logic_select_6] [drive_6] logic_output
rsel6 drive_6 select_6 200
aout7 [logic_select_7] [drive_7] logic_output
rsel7 drive_7 select_7 200
aout8 [logic_select_8] [drive_8] logic_output
rsel8 drive_8 select_8 200
aout9 [logic_select_9] [drive_9] logic_output
rsel9 drive_9 select_9 200
aout10 [logic_select_10] [drive_10] logic_output
rsel10 drive_10 select_10 200
aout11 [logic_select_11] [drive_11] logic_output
rsel11 drive_11 select_11 200
aout12 [logic_select_12] [drive_12] logic_output
rsel12 drive_12 select_12 200
aout13 [logic_select_13] [drive_13] logic_output
rsel13 drive_13 select_13 200
aout14 [logic_select_14] [drive_14] logic_output
rsel14 drive_14 select_14 200
aout15 [logic_select_15] [drive_15] logic_output
rsel15 drive_15 select_15 200
aout16 [logic_select_16] [drive_16] logic_output
rsel16 drive_16 select_16 200
aout17 [logic_select_17] [drive_17] logic_output
rsel17 drive_17 select_17 200
aout18 [logic_select_18] [drive_18] logic_output
rsel18 drive_18 select_18 200
aout19 [logic_select_19] [drive_19] logic_output
rsel19 drive_19 select_19 200
aout20 [logic_select_20] [drive_20] logic_output
rsel20 drive_20 select_20 200
aout21 [logic_select_21] [drive_21] logic_output
rsel21 drive_21 select_21 200
aout22 [logic_select_22] [drive_22] logic_output
rsel22 drive_22 select_22 200
aout23 [logic_select_23] [drive_23] logic_output
rsel23 drive_23 select_23 200
aout24 [logic_select_24] [drive_24] logic_output
rsel24 drive_24 select_24 200
aout25 [logic_select_25] [drive_25] logic_output
rsel25 drive_25 select_25 200
aout26 [logic_select_26] [drive_26] logic_output
rsel26 drive_26 select_26 200
aout27 [logic_select_27] [drive_27] logic_output
rsel27 drive_27 select_27 200
aout28 [logic_select_28] [drive_28] logic_output
rsel28 drive_28 select_28 200
aout29 [logic_select_29] [drive_29] logic_output
rsel29 drive_29 select_29 200
aout30 [logic_select_30] [drive_30] logic_output
rsel30 drive_30 select_30 200
aout31 [logic_select_31] [drive_31] logic_output
rsel31 drive_31 select_31 200
aout32 [logic_select_32] [drive_32] logic_output
rsel32 drive_32 select_32 200
aout33 [logic_select_33] [drive_33] logic_output
rsel33 drive_33 select_33 200

* code[] for readback
* An unknown bit sits at dvdd/2, where the readback counts it as an error.
.model code_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
acode [logic_code_0 logic_code_1 logic_code_2 logic_code_3 logic_code_4 logic_code_5]
+ [code_0 code_1 code_2 code_3 code_4 code_5] code_output

* loads
clp out_p 0 0.5p
cln out_n 0 0.5p

xdut in_p in_n
+ select_0 select_1 select_2 select_3 select_4 select_5 select_6 select_7 select_8
+ select_9 select_10 select_11 select_12 select_13 select_14 select_15 select_16
+ select_17 select_18 select_19 select_20 select_21 select_22 select_23 select_24
+ select_25 select_26 select_27 select_28 select_29 select_30 select_31 select_32
+ select_33 out_p out_n iref vdd 0 dvdd 0 coeva_coded

.control
set num_threads=1
save xdut.drive_p xdut.drive_n select_1 select_2 select_22 select_33
save code_0 code_1 code_2 code_3 code_4 code_5
* Cap the step at 200 ps, which moved no settling figure by more than 0.01 ns
* against 50 ps at tt and at ss_cold, for under half the CPU time.
tran 20p 1700n 0 200p

let half = @vdvdd[dc] / 2
let quarter = @vdvdd[dc] / 4

* Hold the drive to 0.1 dB of gain, which is 1.16 % of the drive where the gain
* follows the drive (the low codes) and more than enough at the top code.
let band_share = 10^(0.1/20) - 1
let drive = v(xdut.drive_p) - v(xdut.drive_n)

* settle 0 to 1, 1 to 2, 2 to 22 and 32 to 33
* Each count starts where the closing select crosses dvdd/2 and ends at the
* event that leads to the next break, where the final drive is taken.
compose closing values 1 2 22 33
compose window_ends values 395e-9 595e-9 845e-9 1245e-9
let settle_ns = vector(4)
let finals = vector(4)
let missing = 0
let k = 0
while k lt 4
  let closing_select = closing[k]
  let window_end = window_ends[k]
  let make = -1
  meas tran make when v(select_$&closing_select)=half rise=1
  if make lt 0
    echo "code_logic: select_$&closing_select never closed"
    let missing = missing + 1
  else
    let final = 0
    meas tran final find drive at=$&window_end
    let settled = -1
    if final ne 0
      let error = abs(drive - final) / abs(final)
      meas tran settled when error=band_share cross=last from=$&make to=$&window_end
    end
    if settled lt make
      echo "code_logic: no settling found after select_$&closing_select closed"
      let missing = missing + 1
    else
      let settle_ns[k] = (settled - make) * 1e9
      let finals[k] = final
    end
  end
  let k = k + 1
end

* print the settling only when every count was found
if missing eq 0
  let code_settle_zero_ns = settle_ns[0]
  let settle_low_ns = settle_ns[1]
  let code_settle_jump_ns = settle_ns[2]
  let settle_top_ns = settle_ns[3]
  let code_settle_step_ns = settle_low_ns
  if settle_top_ns gt code_settle_step_ns
    let code_settle_step_ns = settle_top_ns
  end
  let drive_one_mv = 1e3 * finals[0]
  let drive_jump_mv = 1e3 * finals[2]
  let drive_top_mv = 1e3 * finals[3]
  print code_settle_zero_ns code_settle_step_ns code_settle_jump_ns
  print settle_low_ns settle_top_ns drive_one_mv drive_jump_mv drive_top_mv
end

* decode code[], adding 64 for a bit at neither level
let code_read = 0 * v(code_0)
let bit = 0
while bit lt 6
  let level = v(code_$&bit)
  let code_read = code_read + 2^bit * (level gt half) + 64 * (abs(level - half) lt quarter)
  let bit = bit + 1
end

* read the code back after each operation, ahead of the next event
compose read_times values 190e-9 390e-9 590e-9 840e-9 990e-9 1140e-9 1240e-9 1340e-9 1590e-9 1690e-9
compose written values 0 1 2 22 32 33 33 32 0 1
let code_readback_errors = 0
let k = 0
foreach operation reset up_from_zero up_from_one write_22 write_32 up_to_top up_at_top down_from_top write_0 write_1
  let read_time = read_times[k]
  let wanted = written[k]
  let code_$operation = -1
  meas tran code_$operation find code_read at=$&read_time
  let read_code = code_$operation
  if read_code ne wanted
    echo "code_logic: code $&read_code read after $operation, $&wanted expected"
    let code_readback_errors = code_readback_errors + 1
  end
  let k = k + 1
end
print code_readback_errors
.endc
.end
