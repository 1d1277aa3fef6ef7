* COEVA model check, gain-code mode on transistors at chosen codes

* supplies, the VGA's and the logic's, and reference
vdd vdd 0 {vdd}
vdvdd dvdd 0 {vdd}
iref vdd iref 20u

* input, 100 ohm per side at 1.0 V
vemfp emf_p 0 dc 1.0 ac 0.5
vemfn emf_n 0 dc 1.0 ac 0.5 180
rsp emf_p in_p 100
rsn emf_n in_n 100

* selects, held at 0 V or the supply through a logic output's resistance
vsel0 drive_0 0 dc 0
rsel0 drive_0 select_0 200
vsel1 drive_1 0 dc 0
rsel1 drive_1 select_1 200
vsel2 drive_2 0 dc 0
rsel2 drive_2 select_2 200
vsel3 drive_3 0 dc 0
rsel3 drive_3 select_3 200
vsel4 drive_4 0 dc 0
rsel4 drive_4 select_4 200
vsel5 drive_5 0 dc 0
rsel5 drive_5 select_5 200
vsel6 drive_6 0 dc 0
rsel6 drive_6 select_6 200
vsel7 drive_7 0 dc 0
rsel7 drive_7 select_7 200
vsel8 drive_8 0 dc 0
rsel8 drive_8 select_8 200
vsel9 drive_9 0 dc 0
rsel9 drive_9 select_9 200
vsel10 drive_10 0 dc 0
rsel10 drive_10 select_10 200
vsel11 drive_11 0 dc 0
rsel11 drive_11 select_11 200
vsel12 drive_12 0 dc 0
rsel12 drive_12 select_12 200
vsel13 drive_13 0 dc 0
rsel13 drive_13 select_13 200
vsel14 drive_14 0 dc 0
rsel14 drive_14 select_14 200
vsel15 drive_15 0 dc 0
rsel15 drive_15 select_15 200
vsel16 drive_16 0 dc 0
rsel16 drive_16 select_16 200
vsel17 drive_17 0 dc 0
rsel17 drive_17 select_17 200
vsel18 drive_18 0 dc 0
rsel18 drive_18 select_18 200
vsel19 drive_19 0 dc 0
rsel19 drive_19 select_19 200
vsel20 drive_20 0 dc 0
rsel20 drive_20 select_20 200
vsel21 drive_21 0 dc 0
rsel21 drive_21 select_21 200
vsel22 drive_22 0 dc 0
rsel22 drive_22 select_22 200
vsel23 drive_23 0 dc 0
rsel23 drive_23 select_23 200
vsel24 drive_24 0 dc 0
rsel24 drive_24 select_24 200
vsel25 drive_25 0 dc 0
rsel25 drive_25 select_25 200
vsel26 drive_26 0 dc 0
rsel26 drive_26 select_26 200
vsel27 drive_27 0 dc 0
rsel27 drive_27 select_27 200
vsel28 drive_28 0 dc 0
rsel28 drive_28 select_28 200
vsel29 drive_29 0 dc 0
rsel29 drive_29 select_29 200
vsel30 drive_30 0 dc 0
rsel30 drive_30 select_30 200
vsel31 drive_31 0 dc 0
rsel31 drive_31 select_31 200
vsel32 drive_32 0 dc 0
rsel32 drive_32 select_32 200
vsel33 drive_33 0 dc 0
rsel33 drive_33 select_33 200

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
set wr_singlescale
set wr_vecnames

* Go straight to gmin stepping, as the code bench does, because the direct Newton
* iteration fails on this circuit at every code.
option noopiter
save out_p out_n

* results live in the const plot, so they outlive each analysis
let level = @vdvdd[dc]
let count = held_count
let code = vector(count)
let gain = vector(count)

* take the 100 MHz gain at each code
* The AC analysis finds its own operating point, so the code bench's separate one,
* which only reads the control pins, is left out. The gains come out the same.
let n = 0
while n < count
  let k = held_code_$&n
  let code[n] = k
  alter vsel$&k dc = $&level
  ac lin 1 100e6 100e6
  let gain[n] = db(abs(v(out_p) - v(out_n)))
  destroy
  alter vsel$&k dc = 0
  let n = n + 1
end
setscale code
wrdata code_transistor_gain.txt gain
.endc
.end
