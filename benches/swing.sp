* COEVA output common mode and output swing
.include ../cells/coeva.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u

* EMF amplitude, peak differential, held five periods a level and stepped at zero crossings
* The steps narrow to 25 mV above 250 mV, where the 1 dB point lies at every corner.
venvelope envelope 0 pwl(0 0.02 49.975n 0.02 50.025n 0.05 99.975n 0.05 100.025n 0.1 149.975n
+ 0.1 150.025n 0.15 199.975n 0.15 200.025n 0.2 249.975n 0.2 250.025n 0.25 299.975n 0.25
+ 300.025n 0.275 349.975n 0.275 350.025n 0.3 399.975n 0.3 400.025n 0.325 449.975n 0.325
+ 450.025n 0.35 499.975n 0.35 500.025n 0.375 549.975n 0.375 550.025n 0.4 599.975n 0.4 600.025n
+ 0.425 649.975n 0.425 650.025n 0.45 699.975n 0.45 700.025n 0.475 749.975n 0.475 750.025n 0.5
+ 799.975n 0.5 800.025n 0.525 849.975n 0.525 850.025n 0.55 899.975n 0.55 900.025n 0.575
+ 949.975n 0.575 950.025n 0.6)

* input at 100 MHz, 100 ohm per side at 1.0 V
bemfp emf_p 0 v = 1.0 + 0.5 * v(envelope) * sin(2 * pi * 100e6 * time)
bemfn emf_n 0 v = 1.0 - 0.5 * v(envelope) * sin(2 * pi * 100e6 * time)
rsp emf_p in_p 100
rsn emf_n in_n 100

* control, 0.9 V common mode, null first
vctlp ctl_p 0 dc 0.9
vctln ctl_n 0 dc 0.9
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
save out_p out_n emf_p emf_n

* results live in the const plot, so they outlive each analysis
let cm_null_v = 0
let cm_full_v = 0

* output common mode at the null, then at full control
op
let cm_null_v = (v(out_p) + v(out_n)) / 2
destroy
alter vctlp dc = 1.2
alter vctln dc = 0.6
op
let cm_full_v = (v(out_p) + v(out_n)) / 2
destroy
print cm_null_v cm_full_v

* run the twenty levels at full control, the post finds the 1 dB point
tran 10p 1000n 0 10p

* resample on the 10 ps grid, since ngspice repeats its last time point
linearize v(out_p) v(out_n) v(emf_p) v(emf_n)
let vout = v(out_p) - v(out_n)
let vemf = v(emf_p) - v(emf_n)
wrdata swing.txt vout vemf
.endc
.end
