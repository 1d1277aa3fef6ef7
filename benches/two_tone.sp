* COEVA two-tone intermodulation on transistors

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u

* input, two tones on 1.0 V, 100 ohm per side
* The first source of each side carries the 1.0 V in its sine's offset, because a
* transient takes a sine's offset and not its dc value.
vemfp1 emf_p mid_p dc 1.0 sin(1.0 {tone / 2} 95e6)
vemfp2 mid_p 0 dc 0 sin(0 {tone / 2} 105e6)
vemfn1 emf_n mid_n dc 1.0 sin(1.0 {-tone / 2} 95e6)
vemfn2 mid_n 0 dc 0 sin(0 {-tone / 2} 105e6)
rsp emf_p in_p 100
rsn emf_n in_n 100

* control of the tones, 0.9 V common mode
vctlp ctl_p 0 dc {0.9 + tone_control / 2}
vctln ctl_n 0 dc {0.9 - tone_control / 2}
rcp ctl_p control_p 100
rcn ctl_n control_n 100

* loads
clp out_p 0 0.5p
cln out_n 0 0.5p

xdut in_p in_n control_p control_n out_p out_n iref vdd 0 coeva

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out_p out_n xdut.load_p xdut.load_n

* settle for 50 ns, then one period of the 5 MHz grid, which the records keep
tran 10p 250n 0 10p

* resample on the 10 ps grid, since ngspice repeats its last time point
linearize v(out_p) v(out_n) v(xdut.load_p) v(xdut.load_n)
let output = v(out_p) - v(out_n)
let load = v(xdut.load_p) - v(xdut.load_n)
wrdata two_tone.txt output load
.endc
.end
