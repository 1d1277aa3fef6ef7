* COEVA code settling at tt
.include ../cells/coeva_coded.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u

* input at rest, 100 ohm per side at 1.0 V
vemfp emf_p 0 dc 1.0
vemfn emf_n 0 dc 1.0
rsp emf_p in_p 100
rsn emf_n in_n 100

* Step the code 0, 1, 2, 32, 33 with 10 ns of break before make, so that
* 0 to 1, 1 to 2 and 32 to 33 are measured. The jump from 2 to 32 is not.
vsel0 drive_0 0 pwl(0 {vdd} 200n {vdd} 200.05n 0)
vsel1 drive_1 0 pwl(0 0 210n 0 210.05n {vdd} 460n {vdd} 460.05n 0)
vsel2 drive_2 0 pwl(0 0 470n 0 470.05n {vdd} 710n {vdd} 710.05n 0)
vsel32 drive_32 0 pwl(0 0 720n 0 720.05n {vdd} 960n {vdd} 960.05n 0)
vsel33 drive_33 0 pwl(0 0 970n 0 970.05n {vdd})
rsel0 drive_0 select_0 200
rsel1 drive_1 select_1 200
rsel2 drive_2 select_2 200
rsel32 drive_32 select_32 200
rsel33 drive_33 select_33 200

* other selects held low
rsel3 select_3 0 200
rsel4 select_4 0 200
rsel5 select_5 0 200
rsel6 select_6 0 200
rsel7 select_7 0 200
rsel8 select_8 0 200
rsel9 select_9 0 200
rsel10 select_10 0 200
rsel11 select_11 0 200
rsel12 select_12 0 200
rsel13 select_13 0 200
rsel14 select_14 0 200
rsel15 select_15 0 200
rsel16 select_16 0 200
rsel17 select_17 0 200
rsel18 select_18 0 200
rsel19 select_19 0 200
rsel20 select_20 0 200
rsel21 select_21 0 200
rsel22 select_22 0 200
rsel23 select_23 0 200
rsel24 select_24 0 200
rsel25 select_25 0 200
rsel26 select_26 0 200
rsel27 select_27 0 200
rsel28 select_28 0 200
rsel29 select_29 0 200
rsel30 select_30 0 200
rsel31 select_31 0 200

* loads
clp out_p 0 0.5p
cln out_n 0 0.5p

xdut in_p in_n
+ select_0 select_1 select_2 select_3 select_4 select_5 select_6 select_7 select_8
+ select_9 select_10 select_11 select_12 select_13 select_14 select_15 select_16
+ select_17 select_18 select_19 select_20 select_21 select_22 select_23 select_24
+ select_25 select_26 select_27 select_28 select_29 select_30 select_31 select_32
+ select_33 out_p out_n iref vdd 0 coeva_coded

.control
set num_threads=1
save xdut.drive_p xdut.drive_n
tran 20p 1200n 0 50p

* Hold the drive to 0.1 dB of gain, which is 1.16 % of the drive where the gain
* follows the drive (the low codes) and more than enough at the top code.
let band_share = 10^(0.1/20) - 1
let drive = v(xdut.drive_p) - v(xdut.drive_n)

* settle of 0 to 1, from the make edge at 210 ns
meas tran final_one find drive at=455n
let error_one = abs(drive - final_one) / abs(final_one)
meas tran settled_one when error_one=band_share cross=last from=210n to=455n

* settle of 1 to 2, from 470 ns
meas tran final_two find drive at=705n
let error_two = abs(drive - final_two) / abs(final_two)
meas tran settled_two when error_two=band_share cross=last from=470n to=705n

* settle of 32 to 33, from 970 ns
meas tran final_top find drive at=1195n
let error_top = abs(drive - final_top) / abs(final_top)
meas tran settled_top when error_top=band_share cross=last from=970n to=1195n

let code_settle_zero_ns = (settled_one - 210e-9) * 1e9
let settle_low_ns = (settled_two - 470e-9) * 1e9
let settle_top_ns = (settled_top - 970e-9) * 1e9
let code_settle_step_ns = settle_low_ns
if settle_top_ns > code_settle_step_ns
  let code_settle_step_ns = settle_top_ns
end
let drive_one_mv = 1e3 * final_one
let drive_top_mv = 1e3 * final_top
print code_settle_zero_ns code_settle_step_ns settle_low_ns settle_top_ns
print drive_one_mv drive_top_mv
.endc
.end
