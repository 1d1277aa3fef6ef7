* COEVA res_high_po resistance against length

* supply, which the resistors do not use
vdd vdd 0 {vdd}
rsupply vdd 0 10k

* 10 uA through each length in both forms, from the string's common mode
* Keep the current at 10 uA, which tools/dac_taps.py gives in its record.
vcm cm 0 0.9
ischematic0 0 schematic0 dc 10u
ischematic1 0 schematic1 dc 10u
ischematic2 0 schematic2 dc 10u
ischematic3 0 schematic3 dc 10u
ischematic4 0 schematic4 dc 10u
ischematic5 0 schematic5 dc 10u
xschematic0 schematic0 cm 0 sky130_fd_pr__res_high_po W=2.85 L=1
xschematic1 schematic1 cm 0 sky130_fd_pr__res_high_po W=2.85 L=2
xschematic2 schematic2 cm 0 sky130_fd_pr__res_high_po W=2.85 L=4
xschematic3 schematic3 cm 0 sky130_fd_pr__res_high_po W=2.85 L=8
xschematic4 schematic4 cm 0 sky130_fd_pr__res_high_po W=2.85 L=16
xschematic5 schematic5 cm 0 sky130_fd_pr__res_high_po W=2.85 L=32
iextracted0 0 extracted0 dc 10u
iextracted1 0 extracted1 dc 10u
iextracted2 0 extracted2 dc 10u
iextracted3 0 extracted3 dc 10u
iextracted4 0 extracted4 dc 10u
iextracted5 0 extracted5 dc 10u
xextracted0 extracted0 cm 0 sky130_fd_pr__res_high_po_2p85 l=1
xextracted1 extracted1 cm 0 sky130_fd_pr__res_high_po_2p85 l=2
xextracted2 extracted2 cm 0 sky130_fd_pr__res_high_po_2p85 l=4
xextracted3 extracted3 cm 0 sky130_fd_pr__res_high_po_2p85 l=8
xextracted4 extracted4 cm 0 sky130_fd_pr__res_high_po_2p85 l=16
xextracted5 extracted5 cm 0 sky130_fd_pr__res_high_po_2p85 l=32

.control
set num_threads=1
op

* resistance of each length from its drop
compose lengths values 1 2 4 8 16 32
let schematic = vector(6)
let extracted = vector(6)
let k = 0
while k < 6
  let schematic[k] = (v(schematic$&k) - v(cm)) / 10u
  let extracted[k] = (v(extracted$&k) - v(cm)) / 10u
  let k = k + 1
end
let resistor_law_lengths = 6
print resistor_law_lengths

* write the resistances against length
setscale lengths
set wr_singlescale
set wr_vecnames
wrdata resistor_law.txt schematic extracted
.endc
.end
