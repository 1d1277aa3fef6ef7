* COEVA gain-code DAC, settling of the control pins from code to code

* supply and the 20 uA reference
vdd vdd 0 {vdd}
iref vdd iref 20u

* selects at the supply with 50 ps edges, through a logic output's resistance
* Code 0 holds for 20 ns, then every 70 ns one select opens and the next
* closes 10 ns later, from code 0 to code 1 and on up to code 33.
vsel0 drive_0 0 dc {vdd} pwl(0 {vdd} 19.975n {vdd} 20.025n 0)
rsel0 drive_0 select_0 200
vsel1 drive_1 0 dc 0 pwl(0 0 29.975n 0 30.025n {vdd} 89.975n {vdd} 90.025n 0)
rsel1 drive_1 select_1 200
vsel2 drive_2 0 dc 0 pwl(0 0 99.975n 0 100.025n {vdd} 159.975n {vdd} 160.025n 0)
rsel2 drive_2 select_2 200
vsel3 drive_3 0 dc 0 pwl(0 0 169.975n 0 170.025n {vdd} 229.975n {vdd} 230.025n 0)
rsel3 drive_3 select_3 200
vsel4 drive_4 0 dc 0 pwl(0 0 239.975n 0 240.025n {vdd} 299.975n {vdd} 300.025n 0)
rsel4 drive_4 select_4 200
vsel5 drive_5 0 dc 0 pwl(0 0 309.975n 0 310.025n {vdd} 369.975n {vdd} 370.025n 0)
rsel5 drive_5 select_5 200
vsel6 drive_6 0 dc 0 pwl(0 0 379.975n 0 380.025n {vdd} 439.975n {vdd} 440.025n 0)
rsel6 drive_6 select_6 200
vsel7 drive_7 0 dc 0 pwl(0 0 449.975n 0 450.025n {vdd} 509.975n {vdd} 510.025n 0)
rsel7 drive_7 select_7 200
vsel8 drive_8 0 dc 0 pwl(0 0 519.975n 0 520.025n {vdd} 579.975n {vdd} 580.025n 0)
rsel8 drive_8 select_8 200
vsel9 drive_9 0 dc 0 pwl(0 0 589.975n 0 590.025n {vdd} 649.975n {vdd} 650.025n 0)
rsel9 drive_9 select_9 200
vsel10 drive_10 0 dc 0 pwl(0 0 659.975n 0 660.025n {vdd} 719.975n {vdd} 720.025n 0)
rsel10 drive_10 select_10 200
vsel11 drive_11 0 dc 0 pwl(0 0 729.975n 0 730.025n {vdd} 789.975n {vdd} 790.025n 0)
rsel11 drive_11 select_11 200
vsel12 drive_12 0 dc 0 pwl(0 0 799.975n 0 800.025n {vdd} 859.975n {vdd} 860.025n 0)
rsel12 drive_12 select_12 200
vsel13 drive_13 0 dc 0 pwl(0 0 869.975n 0 870.025n {vdd} 929.975n {vdd} 930.025n 0)
rsel13 drive_13 select_13 200
vsel14 drive_14 0 dc 0 pwl(0 0 939.975n 0 940.025n {vdd} 999.975n {vdd} 1000.025n 0)
rsel14 drive_14 select_14 200
vsel15 drive_15 0 dc 0 pwl(0 0 1009.975n 0 1010.025n {vdd} 1069.975n {vdd} 1070.025n 0)
rsel15 drive_15 select_15 200
vsel16 drive_16 0 dc 0 pwl(0 0 1079.975n 0 1080.025n {vdd} 1139.975n {vdd} 1140.025n 0)
rsel16 drive_16 select_16 200
vsel17 drive_17 0 dc 0 pwl(0 0 1149.975n 0 1150.025n {vdd} 1209.975n {vdd} 1210.025n 0)
rsel17 drive_17 select_17 200
vsel18 drive_18 0 dc 0 pwl(0 0 1219.975n 0 1220.025n {vdd} 1279.975n {vdd} 1280.025n 0)
rsel18 drive_18 select_18 200
vsel19 drive_19 0 dc 0 pwl(0 0 1289.975n 0 1290.025n {vdd} 1349.975n {vdd} 1350.025n 0)
rsel19 drive_19 select_19 200
vsel20 drive_20 0 dc 0 pwl(0 0 1359.975n 0 1360.025n {vdd} 1419.975n {vdd} 1420.025n 0)
rsel20 drive_20 select_20 200
vsel21 drive_21 0 dc 0 pwl(0 0 1429.975n 0 1430.025n {vdd} 1489.975n {vdd} 1490.025n 0)
rsel21 drive_21 select_21 200
vsel22 drive_22 0 dc 0 pwl(0 0 1499.975n 0 1500.025n {vdd} 1559.975n {vdd} 1560.025n 0)
rsel22 drive_22 select_22 200
vsel23 drive_23 0 dc 0 pwl(0 0 1569.975n 0 1570.025n {vdd} 1629.975n {vdd} 1630.025n 0)
rsel23 drive_23 select_23 200
vsel24 drive_24 0 dc 0 pwl(0 0 1639.975n 0 1640.025n {vdd} 1699.975n {vdd} 1700.025n 0)
rsel24 drive_24 select_24 200
vsel25 drive_25 0 dc 0 pwl(0 0 1709.975n 0 1710.025n {vdd} 1769.975n {vdd} 1770.025n 0)
rsel25 drive_25 select_25 200
vsel26 drive_26 0 dc 0 pwl(0 0 1779.975n 0 1780.025n {vdd} 1839.975n {vdd} 1840.025n 0)
rsel26 drive_26 select_26 200
vsel27 drive_27 0 dc 0 pwl(0 0 1849.975n 0 1850.025n {vdd} 1909.975n {vdd} 1910.025n 0)
rsel27 drive_27 select_27 200
vsel28 drive_28 0 dc 0 pwl(0 0 1919.975n 0 1920.025n {vdd} 1979.975n {vdd} 1980.025n 0)
rsel28 drive_28 select_28 200
vsel29 drive_29 0 dc 0 pwl(0 0 1989.975n 0 1990.025n {vdd} 2049.975n {vdd} 2050.025n 0)
rsel29 drive_29 select_29 200
vsel30 drive_30 0 dc 0 pwl(0 0 2059.975n 0 2060.025n {vdd} 2119.975n {vdd} 2120.025n 0)
rsel30 drive_30 select_30 200
vsel31 drive_31 0 dc 0 pwl(0 0 2129.975n 0 2130.025n {vdd} 2189.975n {vdd} 2190.025n 0)
rsel31 drive_31 select_31 200
vsel32 drive_32 0 dc 0 pwl(0 0 2199.975n 0 2200.025n {vdd} 2259.975n {vdd} 2260.025n 0)
rsel32 drive_32 select_32 200
vsel33 drive_33 0 dc 0 pwl(0 0 2269.975n 0 2270.025n {vdd})
rsel33 drive_33 select_33 200

* bias cell for the tracking gate, and the DAC
xbias iref bias_gm bias_control bias_buffer bias_track vdd 0 coeva_bias
xdac select_0 select_1 select_2 select_3 select_4 select_5 select_6 select_7 select_8 select_9
+ select_10 select_11 select_12 select_13 select_14 select_15 select_16 select_17 select_18 select_19
+ select_20 select_21 select_22 select_23 select_24 select_25 select_26 select_27 select_28 select_29
+ select_30 select_31 select_32 select_33 control_p control_n bias_track vdd 0 coeva_dac

* control pair's input capacitance per pin, and the top level's wire estimate
* 1.198 pF is the largest pin capacitance of the extracted control interface on the
* extracted bias cell, driven differentially at 1 MHz, 0.9 V common mode and 0 to 0.6 V
* of control, at tt, ss_cold and ff_hot. It is the off pin at 0.6 V at ss_cold, twice the
* null's 0.55 pF, because that pin's source follows the tail, which the on pin drives the
* other way.
cpin_p control_p 0 1.198p
cpin_n control_n 0 1.198p
cwire_p control_p 0 10f
cwire_n control_n 0 10f

.control
set num_threads=1
save vdd control_p control_n select_1 select_2 select_3 select_4 select_5 select_6 select_7
+ select_8 select_9 select_10 select_11 select_12 select_13 select_14 select_15 select_16
+ select_17 select_18 select_19 select_20 select_21 select_22 select_23 select_24 select_25
+ select_26 select_27 select_28 select_29 select_30 select_31 select_32 select_33

* keep the results in the constant plot
let codes = 34
let finals = vector(codes)
let settle_ns = vector(codes)
let high = -1

* read the select level from the supply
op
let high = v(vdd)
destroy

* take each code's final level from its operating point
alter vsel0 dc = 0
let k = 0
while k lt codes
  alter vsel$&k dc = $&high
  op
  let finals[k] = v(control_p) - v(control_n)
  alter vsel$&k dc = 0
  destroy
  let k = k + 1
end
alter vsel0 dc = $&high

* Cap the step at 1 ns, which moved both settling figures by less than 0.06 ns
* against 200 ps at tt, for a third of the CPU time.
tran 20p 2330n 0 1n

let half = high / 2
let band_share = 10^(0.1/20) - 1
let drive = v(control_p) - v(control_n)

* count each step from the closing select's crossing of half supply to the
* last entry into 0.1 dB of the code's final level
* The window ends 1 ns ahead of the next break, because the opening switch's
* charge moves the pins by about 0.1 % as its select crosses half supply.
let missing = 0
let k = 1
while k lt codes
  let final = finals[k]
  let window_end = 19e-9 + k * 70e-9
  let make = -1
  meas tran make when v(select_$&k)=half rise=1
  if final le 0
    echo "dac_settle: code $&k has no positive final level"
    let missing = missing + 1
  end
  if make lt 0
    echo "dac_settle: select_$&k never closed"
    let missing = missing + 1
  end
  if final gt 0 and make ge 0
    let error = abs(drive - final) / abs(final)
    let error_end = -1
    meas tran error_end find error at=$&window_end
    let settled = -1
    meas tran settled when error=band_share cross=last from=$&make to=$&window_end
    if settled lt make
      echo "dac_settle: code $&k never came within 0.1 dB of its final level"
      let missing = missing + 1
    else
      if error_end lt 0 or error_end gt band_share
        echo "dac_settle: code $&k left 0.1 dB of its final level before the next break"
        let missing = missing + 1
      else
        let settle_ns[k] = (settled - make) * 1e9
      end
    end
  end
  let k = k + 1
end

* print the settling only when every step was found
if missing eq 0
  let dac_settle_zero_ns = settle_ns[1]
  let dac_settle_step_ns = 0
  let slowest = 0
  let k = 2
  while k lt codes
    if settle_ns[k] gt dac_settle_step_ns
      let dac_settle_step_ns = settle_ns[k]
      let slowest = k
    end
    let k = k + 1
  end
  let previous = slowest - 1
  echo "dac_settle: the slowest step between adjacent codes is from code $&previous to code $&slowest"
  print dac_settle_zero_ns dac_settle_step_ns
  let code_one_mv = 1e3 * finals[1]
  let code_top_mv = 1e3 * finals[codes - 1]
  echo "dac_settle: code 1 at $&code_one_mv mV, code 33 at $&code_top_mv mV"
end
.endc
.end
