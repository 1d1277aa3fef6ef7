* COEVA buffer alone, output pole into 0.5 pF

* supply and buffer bias from the 20 uA reference
vdd vdd 0 {vdd}
iref vdd bias_buffer 20u
xdb bias_buffer bias_buffer 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4.1 nf=1 ad=1.189 as=1.189 pd=8.78 ps=8.78 nrd=0.0707 nrs=0.0707 sa=0 sb=0 sd=0

* inputs at the load-node level, through the core's load resistance
vsrcp src_p 0 dc {vdd - 0.43} ac 0.5
vsrcn src_n 0 dc {vdd - 0.43} ac 0.5 180
rlp src_p load_p 700
rln src_n load_n 700
cwp load_p 0 15f
cwn load_n 0 15f

* buffers into the output loads
xdut load_p load_n out_p out_n bias_buffer vdd 0 coeva_buffer
clp out_p 0 0.5p
cln out_n 0 0.5p

.control
set num_threads=1
save load_p load_n out_p out_n

* output response over the buffer's own input
ac dec 40 1e6 30e9
let gain = db(abs((v(out_p) - v(out_n)) / (v(load_p) - v(load_n))))
meas ac buffer_gain_db find gain at=10e6
let edge = buffer_gain_db - 3
meas ac pole_freq when gain=edge fall=1
let buffer_pole_mhz = pole_freq / 1e6
print buffer_pole_mhz buffer_gain_db
.endc
.end
