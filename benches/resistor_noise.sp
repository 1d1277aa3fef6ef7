* res_high_po thermal noise against 4kTR

* supply, which the resistors do not use
vdd vdd 0 {vdd}
rsupply vdd 0 10k

* one load-sized resistor in each form that the rows simulate, fed from a noiseless current source
ischematic 0 top_schematic dc 100u ac 1
xschematic top_schematic 0 0 sky130_fd_pr__res_high_po W=2.85 L=5.5
iextracted 0 top_extracted dc 100u ac 1
xextracted top_extracted 0 0 sky130_fd_pr__res_high_po_2p85 l=5.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* impedance of each, from a unit AC current
ac dec 1 1e6 1e9
let impedance_schematic = real(v(top_schematic))
let impedance_extracted = real(v(top_extracted))

* noise of each, written beside its impedance
noise v(top_schematic) ischematic dec 1 1e6 1e9
setplot noise1
let impedance = ac1.impedance_schematic
let noise = onoise_spectrum
wrdata resistor_schematic.txt impedance noise
noise v(top_extracted) iextracted dec 1 1e6 1e9
* the first noise run left plots noise1 and noise2, so this spectrum is in noise3
setplot noise3
let impedance = ac1.impedance_extracted
let noise = onoise_spectrum
wrdata resistor_extracted.txt impedance noise
.endc
.end
