* COEVA core alone, load-node response at full drive

* supply and gm bias from the 20 uA reference
vdd vdd 0 {vdd}
iref vdd bias_gm 20u
xdg bias_gm bias_gm 0 0 sky130_fd_pr__nfet_01v8 L=1.5 W=18.5 nf=2 ad=2.6825 as=5.365 pd=19.08 ps=38.16 nrd=0.01568 nrs=0.01568 sa=0 sb=0 sd=0

* input, 100 ohm per side at 1.0 V
vemfp emf_p 0 dc 1.0 ac 0.5
vemfn emf_n 0 dc 1.0 ac 0.5 180
rsp emf_p in_p 100
rsn emf_n in_n 100

* drive at full control: the control cell's loads and shunt with its whole tail in one side
xrc1 drive_n vdd 0 sky130_fd_pr__res_high_po W=2.85 L=45.3
xrc2 drive_p vdd 0 sky130_fd_pr__res_high_po W=2.85 L=45.3
xrs drive_n drive_p 0 sky130_fd_pr__res_high_po W=2.85 L=47.2
itail drive_n 0 145u

* follower input capacitance (AC run of coeva_buffer, 6.3 fF at tt) and the top level's wire estimate
cfp load_p 0 6.3f
cfn load_n 0 6.3f
cwp load_p 0 15f
cwn load_n 0 15f

xdut in_p in_n drive_p drive_n load_p load_n bias_gm vdd 0 coeva_core

.control
set num_threads=1
save load_p load_n drive_p drive_n

* results live in the const plot, so they outlive each analysis
let core_drive_v = 0

* drive level at full control
op
let core_drive_v = v(drive_p) - v(drive_n)
destroy

* response at the load nodes
ac dec 40 1e6 30e9
let gain = db(abs(v(load_p) - v(load_n)))
meas ac core_gain_db find gain at=10e6
let edge = core_gain_db - 3
meas ac edge_freq when gain=edge fall=last
let core_bw_mhz = edge_freq / 1e6
print core_bw_mhz core_gain_db core_drive_v
.endc
.end
