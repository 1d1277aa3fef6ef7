# COEVA

COEVA is a constant-bandwidth IF variable-gain amplifier for a radio receiver on the SKY130 PDK (sky130A, 1.8 V devices). A degenerated nfet_01v8 pair turns the input voltage into a signal current. An nfet_01v8_lvt Gilbert quad with cross-coupled drains splits that current between two fixed res_high_po loads, so the gain follows the quad's steering and passes through a null at zero drive. The load current and the output common mode do not move with gain, and control feedthrough cancels by balance. The load-node impedance does move, because the quad's output resistance changes with its state. From full control to the null it falls by 4.4 to 7.5 % and its pole rises by 8.4 to 12.8 % over the five corners (`make datasheet-figures` on 2026-12-25, all cells extracted), which adds to the bandwidth spread between full gain and 20 dB below. Source followers in isolated p-wells drive the 0.5 pF outputs. The control interface's tail current comes from a branch of the bias cell in which the overdrive of a replica quad device falls across a res_high_po, so the full-scale drive follows what the quad needs to switch, and the gain keeps rising up to full control at every corner.

A gain-code mode, `coeva_coded`, places the same VGA behind a control DAC, `coeva_dac`, which sets the gain from a one-hot code in 1 dB steps over 32 dB. The DAC is a res_high_po string with 33 taps on each side of a centre that stands on a replica of the control input stack. Its current is a copy of the bias cell's tracking current, so the taps follow the knee of the gain law across the corners. The gain logic `coeva_gain` (`rtl/coeva_gain.sv`) writes the code from a three-wire serial port or moves it by one from two step inputs, and makes the one-hot selects with a break before make of one clock period. It is taken through the kit's stock OpenROAD flow on sky130hd. The DAC is drawn, with its string's plus and minus units interleaved in one array of res_high_po stripes and its 34 switches in a row under it.

```
                         iref (20 uA)
                           |
                      +----------+ bias_control +---------------+
                      |  coeva_  |------------->| coeva_control |<-- control_p/n (0.9 V CM, 0 to 0.6 V)
                      |  bias    |              +---------------+
                      +----------+                     | drive_p/n
                bias_gm |      | bias_buffer           v
 in_p/n   +------------------------------------------------+  load_p/n  +--------------+
 -------->|  coeva_core: coeva_gm  ->  coeva_quad and loads |----------->| coeva_buffer |--> out_p/n
 1.0 V CM +------------------------------------------------+            +--------------+    0.5 pF each
```

The gain-code mode, `coeva_coded`, puts the VGA behind the DAC and the logic:

```
                        dvdd, dvss                             vdd, vss
                            |                                      |
 sclk, sdata, slatch --+  +------------+  select_0 to 33  +-----------+  control_p/n  +-------+
 step_up, step_down ---+->| coeva_gain |----------------->| coeva_dac |-------------->| coeva |--> out_p/n
 clk, reset_n ---------+  +------------+                  +-----------+               +-------+
                                |                               ^
                                +--> code[5:0]                  bias_track from coeva_bias
```

## Results

The figures below come from `signoff run` on `signoff/coeva.toml` and on the five block configurations (`signoff/coeva_bias.toml`, `coeva_control.toml`, `coeva_core.toml`, `coeva_buffer.toml` and `coeva_dac.toml`), run on 2026-12-25 by `.ci/run` on a fresh clone of the project as released here, with the behavioural model in place. They are the same run as the table of `doc/datasheet.rst`, the datasheet, which is the user guide to COEVA. Every row of the whole VGA runs with all four leaf cells (bias, control interface, core and buffers) as their drawn layouts, extracted with capacitance, and only the wire estimates between the cells in `cells/coeva.spice`. The rows of the gain-code mode run on `coeva_coded`, with the same four extracted cells and the drawn DAC, extracted with capacitance too. The settling and readback rows run the gain logic's RTL in Icarus through d_cosim in front of those cells. The logic's rows come from its testbench in Icarus and Verilator and from its flow on sky130hd, which times the routed block at its own slow and fast corners, so they run once and signoff lists them at tt. Each block's own row runs on that cell alone, extracted. The tt column is the typical corner (1.8 V, 27 C). The worst column is the worst of the five corners (three for a block's own row and for the DAC's), or of 30 fixed-seed mismatch samples at tt where the row says so.

| Row | Limit | tt | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| function_typical, full-gain over null output | at least 30 dB | 92.4 dB | 92.4 dB | tt | whole VGA, all four cells extracted | met |
| function, every corner | at least 30 dB | 92.4 dB | 90.8 dB | ss_hot | whole VGA, all four cells extracted | met |
| gain_full, 100 MHz, 20 mV peak | at least 3 dB | 6.11 dB | 4.82 dB | ff_hot | whole VGA, all four cells extracted | met |
| gain_monotonic, smallest rise per 25 mV step | at least 0 dB | 0.122 dB | 0.031 dB | ff_cold | whole VGA, all four cells extracted | met |
| gain_range, full over zero control | at least 30 dB | 92.4 dB | 90.8 dB | ss_hot | whole VGA, all four cells extracted | met |
| gain_range_mismatch, worst of 30 samples | at least 26 dB | 44.5 dB | 44.5 dB | tt sample 1 | whole VGA, all four cells extracted | met |
| bandwidth_full | at least 300 MHz | 901 MHz | 749 MHz | ff_hot | whole VGA, all four cells extracted | met |
| bandwidth_reduced, 20 dB below full | at least 300 MHz | 996 MHz | 806 MHz | ff_hot | whole VGA, all four cells extracted | met |
| bandwidth_match | at most 15 % | 10.6 % | 12.3 % | ss_cold | whole VGA, all four cells extracted | met |
| bandwidth_full_stretch | at least 500 MHz | 901 MHz | 749 MHz | ff_hot | whole VGA, all four cells extracted | met (stretch) |
| output_cm_shift | at most 20 mV | 0.042 mV | 0.076 mV | ss_hot | whole VGA, all four cells extracted | met |
| input_p1db, 100 MHz | at least 200 mV | 400 mV | 359 mV | ff_cold | whole VGA, all four cells extracted | met |
| offset_shift, worst of 30 samples | at most 15 mV | 9.59 mV | 9.59 mV | tt sample 5 | whole VGA, all four cells extracted | met |
| power, tt only | at most 14 mW | 3.59 mW | 3.59 mW | tt | whole VGA, all four cells extracted | met |
| model_gain, model against the transistors 10 dB below full | at most 0.5 dB | 0.013 dB | 0.034 dB | ss_cold | model against the whole VGA, all four cells extracted | met |
| im3_stretch, on the model, 50 mV per tone | at most -40 dBc | -56.1 dBc | -54.5 dBc | ff_cold | model | met (stretch) |
| model_code_gain, model against the transistors at codes 1, 13 and 33, controls from the DAC's block run | at most 0.5 dB | 0.099 dB | 0.142 dB | ss_hot | model at the DAC's outputs against coeva_coded, all five cells extracted | met |
| bias_ratio, worst output current off its budgeted ratio (the bias network's own row) | at most 10 % | 2.03 % | 5.90 % | ss_cold | bias alone, extracted | met |
| drive_margin, full-scale drive over the quad's need (the control interface's own row) | at least 1.0 | 1.24 | 1.02 | ff_hot | control interface alone, extracted | met |
| core_bandwidth, core alone at full drive (the core's own row) | at least 1200 MHz | 1818 MHz | 1650 MHz | ff_hot | core alone, extracted | met |
| buffer_pole, output pole into 0.5 pF (the buffers' own row) | 800 to 1300 MHz | 980 MHz | 851 and 1131 MHz | ff_hot, ss_cold | buffers alone, extracted | met |
| dac_settle_zero and dac_settle_step, to 0.1 dB out of code 0 and on the slowest step, 1.198 pF per pin (the DAC's own rows) | at most 50 ns | 14.6 and 31.7 ns | 35.0 and 37.7 ns | ss_cold | DAC alone on the bias cell, extracted | met |
| code_step, largest departure of a step from 1 dB, code 1 to 33 | at most 0.5 dB | 0.017 dB | 0.163 dB | ss_cold | coeva_coded, all five cells extracted | met |
| code_step_mismatch, worst of 30 samples | at most 0.5 dB | 0.342 dB | 0.342 dB | tt sample 1 | coeva_coded, all five cells extracted | met |
| code_monotonic, smallest rise per code, code 0 to 33 | at least 0 dB | 0.983 dB | 0.837 dB | ss_cold | coeva_coded, all five cells extracted | met |
| code_monotonic_mismatch, worst of 30 samples | at least 0 dB | 0.801 dB | 0.801 dB | tt sample 6 | coeva_coded, all five cells extracted | met |
| code_range, code 33 over code 1 | at least 30 dB | 32.1 dB | 31.5 dB | ff_cold | coeva_coded, all five cells extracted | met |
| code_range_null, code 33 over code 0 | at least 30 dB | 91.8 dB | 90.6 dB | ss_hot | coeva_coded, all five cells extracted | met |
| code_bandwidth_top, at code 33 | at least 300 MHz | 908 MHz | 755 MHz | ff_hot | coeva_coded, all five cells extracted | met |
| code_bandwidth_reduced, at code 13 (20 dB below code 33) | at least 300 MHz | 997 MHz | 806 MHz | ff_hot | coeva_coded, all five cells extracted | met |
| code_bandwidth_match | at most 15 % | 9.70 % | 11.3 % | ss_cold | coeva_coded, all five cells extracted | met |
| code_settle_step, larger of steps 1 to 2 and 32 to 33 to 0.1 dB from the logic's make edge | at most 50 ns | 20.5 ns | 24.6 ns | ss_cold | coeva_coded driven by the gain logic, all five cells extracted | met |
| code_settle_zero, out of code 0 to 0.1 dB from the make edge | at most 50 ns | 11.5 ns | 23.1 ns | ss_cold | coeva_coded driven by the gain logic, all five cells extracted | met |
| code_settle_jump, serial write of code 2 to 22 | at most 100 ns | 18.6 ns | 31.4 ns | ss_cold | coeva_coded driven by the gain logic, all five cells extracted | met |
| code_readback, codes read back from code[] that differ from those written, of 10 | at most 0 | 0 | 0 | tt, ss_cold | coeva_coded driven by the gain logic, all five cells extracted | met |
| logic_icarus_failures and logic_icarus_checks, logic testbench | at most 0; at least 2000 | 0 of 97462 | | RTL | gain logic RTL, Icarus | met |
| logic_verilator_failures and logic_verilator_checks, logic testbench | at most 0; at least 2000 | 0 of 97459 | | RTL | gain logic RTL, Verilator | met |
| logic_setup_slack, 100 MHz, 5 % derate | at least 0 ns | | 3.06 ns | slow (ss, 1.60 V, 100 C) | gain logic routed on sky130hd | met |
| logic_hold_slack | at least 0 ns | | 0.124 ns | fast (ff, 1.95 V, -40 C) | gain logic routed on sky130hd | met |
| logic_route_drc and logic_antenna, violations after routing | at most 0 | | 0 and 0 | | gain logic routed on sky130hd | met |
| logic_timing_checks, check_setup warnings (unclocked registers, unconstrained endpoints) | at most 0 | | 0 | slow and fast | gain logic routed on sky130hd | met |

Each block's configuration also passes DRC (KLayout and Magic), LVS and extraction in that run, catches its planted layout fault, and ends in SIGNOFF PASS. The drawn areas are 2841 um2 (bias), 6843 um2 (control interface), 5602 um2 (core), 1152 um2 (buffers) and 48832 um2 (DAC). Of the whole VGA's eight planted faults, five are caught: a quad drain strapped to the wrong load, the control interface's degeneration slip and the select pins of two adjacent DAC codes exchanged, all three drawn in the layouts, and two slips in the gain logic, a dropped break before make and a step_up synchroniser bypassed, which the logic testbench catches in Icarus (logic_icarus_failures). The gain logic on sky130hd has 424 standard cells (99 of them taps) on a core of 7370 um2. The three slips made in the schematics (the quad's, the control interface's and two DAC switches given each other's taps) are listed misses, because the rows no longer simulate those schematics, and LVS in each block's configuration refuses them. `signoff run signoff/coeva.toml` therefore ends in SIGNOFF OPEN and not SIGNOFF PASS. `doc/crossings.txt` holds every row at eight crossings outside the five corners, on this release with every cell drawn, the DAC's included (`make crossings` on 2026-12-25). Every row is met there. The logic's rows and the mixed-signal bench run only at their own corners, so the crossings repeat them without adding any.

A null deeper than 120 dB below full gain is printed as 120 dB, because a symmetric schematic gives a null that is only rounding noise. The extracted cells give a finite null, set by the small asymmetry of their wiring. Every row that is not met, and every part of the specification that is not built yet, is listed in `signoff/pending`, which CI prints.

![Gain against code, coeva_coded at the five corners](doc/code_gain.png)

The gain at 100 MHz against code above, and the step from each code to the next, were made by `make code-records` at the five corners on 2026-12-25 (`doc/code_records.txt`), with the VGA's four cells and the DAC extracted. The DAC's taps were fitted by `make dac-taps` to the mean of the five corners' gain laws, each in the DAC's own scale from its block run (`doc/dac_taps.txt`).

![Gain against control, transistors and model](doc/model_gain_control.png)

The curves above were made by `make model-records` at the five corners on 2026-12-25. The solid lines are the whole VGA with all four cells extracted and the dashed lines the behavioural model. `doc/model_records.txt` gives the largest difference between the two from 10 mV to 0.6 V of control at each corner, the model against `coeva_coded` at every gain code, and the two-tone IM3 of both at full gain and 10 dB below it.

| Core | Control interface | Bias | Buffers |
|---|---|---|---|
| ![Drawn core](doc/coeva_core_layout.png) | ![Drawn control interface](doc/coeva_control_layout.png) | ![Drawn bias network](doc/coeva_bias_layout.png) | ![Drawn buffers](doc/coeva_buffer_layout.png) |

![Drawn gain-code DAC](doc/coeva_dac_layout.png)

The drawn cells above were plotted by `make layout-plot`, each on its own scale (the core is 46 by 121 um, the DAC 326 by 150 um). From the bottom up, the core holds the tails in a two-dimensional common centroid, the degeneration resistor on the axis, the gm pair, the quad in two rows (ABBA over BAAB, with a dummy at each end of each row) and the loads between end dummies. The control interface holds its degeneration resistors (four units each) between end dummies, the tail, the control pair in two rows about the gate channel (ABBA over BAAB, with dummies) and the loads (four units each) with the shunt centred between them, and drive_p and drive_n rise on two mirrored risers. The bias network holds its pfet mirrors interdigitated in one n-well, then each nfet diode between dummies, the reference pair and the tracking branch with the replica between the two halves of the tracking device, and the tracking resistor on the left. The buffers hold each follower in its own isolated p-well, inside a deep n-well whose ring is at vdd, above its sink, and the two halves mirror about the axis. The DAC holds its string as one array of res_high_po stripes, one column for each segment from the centre out, with the plus units on even rows and the minus units on odd rows of the same column and a dummy at both ends of every column, so a gradient moves both halves alike. Its centre replica stands to the left, its current sources and sink mirror to the right, and its 34 switch cells in a row under the string, with control_p and control_n as a pair of buses along that row. Every cell sits inside a ring of substrate taps.

## Getting started

You need the SKY130 PDK in `$PDK_ROOT`, ngspice (with d_cosim and the Icarus library that it loads), OpenVAF, xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, GNU make and Python 3.11 with pip. The sign-off command `signoff` must also be on your `PATH`, because the project needs it to judge every figure. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in `signoff/pending`.

Install the Python packages and run the whole VGA at typical, which prints and plots its gain against control into `doc/gain_control.png` (transistors, all cells extracted, tt):

```
python3 -m pip install -r requirements.txt && make gain-curve
```

Run the tests, which build the netlists from the schematics, draw every cell, run pytest and then `signoff run` on each configuration in `signoff/`:

```
make test
```

`bash .ci/run` does both the installation and the tests, as CI does, and prints its wall time and its CPU time (user plus system). On a fresh clone of this release on 2026-12-25 it took 1215 s on eight cores and 5293 s of CPU time, on a host that ran the same model bench at tt 41 % slower than it had that morning (106 s of CPU against 75 s), when the last release's run took 3937 s.

## Working on the design

| Command | What it does |
|---|---|
| `make netlists` | netlists the leaf cells from `cells/*.sch` into `build/xschem/` |
| `make gain` (or any bench name) | runs one bench at `CORNER=tt` (or another corner) through `signoff sim` |
| `make operating-point` | records the headroom of every stacked device at ss_cold, tt, ss_hot and ff_hot into `doc/operating_point.txt` |
| `make layout` | draws every cell with Magic from `layout/coeva_*.tcl` into `build/layout/CELL.gds` |
| `make layout-plot` | draws each GDS into `doc/CELL_layout.png` with the klayout module of `$PYTHON_EXE` |
| `make crossings` | runs `signoff run` on every configuration at the crossings that the five corners leave out, on the extracted cells, into `doc/crossings.txt` (not part of CI) |
| `make model` | compiles the behavioural model `model/coeva.va` with OpenVAF into `build/model/coeva.osdi` |
| `make model-bench` | fits the model from the block runs at `CORNER` and holds it to the whole VGA, as the model_gain row does, and to `coeva_coded` at codes 1, 13 and 33 with each code's control from the DAC's block run, as the model_code_gain row does |
| `make model-records` | runs the model bench at the five corners, then in each corner's run folder the gain at 100 MHz of the whole VGA (all cells extracted) and of the fitted model at 61 control points, the two-tone IM3 at full control (95 and 105 MHz, 10 to 200 mV per tone) and at the control point 10 dB below full gain (50 and 150 mV per tone) of the whole VGA on transistors (`benches/two_tone.sp`, at most 3 at once) and of the model, and `coeva_coded` on transistors at every code against the model at each code's DAC output, into `doc/model_records.txt`, `doc/model_gain_control.png` and `doc/model_im3.png` (not part of CI, about 17 minutes) |
| `make datasheet-figures` | runs the noise, swing, frequency-response, compression, offset and load-node records of the datasheet into `doc/datasheet_figures.txt` and its plots (not part of CI) |
| `make dac-taps` | runs the gain law (`benches/gain_law.sp`) and the DAC's block run at the five corners and one res_high_po at tt (at most 3 at once), copies them into `doc/dac_taps/`, and fits the DAC's taps, segment resistors and predicted steps into `doc/dac_taps.txt` (not part of CI). `make dac-taps-table` refits from the committed inputs alone |
| `make code-records` | runs the code bench on `coeva_coded` at the five corners and writes the gain and control at every code into `doc/code_records.txt` and the plot `doc/code_gain.png` (not part of CI, about a minute) |
| `make logic-icarus`, `make logic-verilator` | compile the gain logic and its testbench afresh and run them, printing `logic_failures` and `logic_checks` |
| `make flow` | takes the gain logic from its RTL through the OpenROAD flow on sky130hd into `build/flow/` (about 2 minutes), then times the routed block at the slow and fast corners one at a time; `make flow-figures` prints its figures |
| `make logic-cosim` | compiles the gain logic with its d_cosim wrapper for the mixed-signal bench into `build/cosim/`; `make code-logic` runs that bench at `CORNER` |
| `make datasheet-rows RUN="..."` | writes the datasheet's table of rows, `doc/datasheet_rows.rst`, from the last sign-off run in `build/signoff/`, naming the run as given |
| `make signoff` | runs `signoff run` on each configuration and prints `signoff/pending` |

The xschem schematics in `cells/` are the design source. You change a size by editing the schematic (in xschem, or in its text), and each device carries the reason for its size beside it. `cells/coeva.spice` is the hand-written top level, and `cells/coeva_coded.spice` the hand-written top level of the gain-code mode. The DAC's tap resistors are typed into `cells/coeva_dac.sch` from the segment table of `doc/dac_taps.txt`. Every leaf cell is also drawn, by its own script in `layout/` (`coeva_bias.tcl`, `coeva_control.tcl`, `coeva_core.tcl`, `coeva_buffer.tcl` and `coeva_dac.tcl`, which share the drawing procedures of `draw.tcl`: wires, vias, tap rings, risers and the transistor rows of the core and the control interface). The DAC's script places the tap switch of `dac_switch.tcl` and the current sources and replica of `dac_sources.tcl`. LVS in each block's configuration holds the layout to the schematic, so a size changed in one must be changed in the other.

| Folder | Contents |
|---|---|
| `cells/` | leaf schematics and symbols, the two top levels |
| `layout/` | the Magic scripts that draw each cell, and their shared drawing procedures |
| `rtl/` | the gain logic in SystemVerilog |
| `tb/` | the gain logic's self-checking testbench |
| `flow/` | the gain logic's OpenROAD flow configuration, constraints and timing script |
| `benches/` | one ngspice testbench for each bench (with the mixed-signal bench's d_cosim wrapper), the model bench's block and model decks (`model_*.sp`), the transistors' two-tone deck of the model records (`two_tone.sp`), and the decks of the datasheet's, operating-point and DAC tap records |
| `model/` | the Verilog-A model, its fit and the model bench |
| `measure/` | measurements that the transient benches, the flow bench and the datasheet's records run |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, self-made inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `tools/` | netlisting, the operating-point, crossings, model and datasheet records, and plots |
| `doc/` | the datasheet, design review, design notes, the records and plots |

## Behavioural model

`model/coeva.va` models the whole VGA in Verilog-A, with the degenerated-pair law (EKV devices) for the gm pair and the control interface, tanh steering for the quad whose argument is the drive plus its cube and follows each quad pair's own tail current, the loads with their pole, and square-law followers above sinks that leave saturation, driving your load. The `model` bench (`python3 -m model.bench`, run by signoff at every corner) simulates the control interface, the core and the buffers alone through the same netlists as the rows, fits every parameter from those runs, and holds the model to the whole VGA at the control setting 10 dB below full gain. In the gain-code mode it runs the DAC's block deck, drives the model's control pins with each code's differential output, and holds the model's gain at codes 1, 13 and 33 to `coeva_coded` on transistors. It prints each fitted parameter with the three figures, and writes the model's gain at every code to `model_code_gain.txt` in its run folder. `doc/datasheet.rst` says how to use the model and where it departs from the transistors.

## Logic

The gain logic `coeva_gain` is synthesisable SystemVerilog in `rtl/coeva_gain.sv`. Its self-checking testbench, `tb/coeva_gain_tb.sv`, holds a reference model of the code and checks every clk cycle, and runs in Icarus (`make logic-icarus`) and in Verilator (`make logic-verilator`) from a fixed seed. It prints the number of failed checks and of checks made. `make flow` takes the logic through the OpenROAD flow scripts under `$FLOW_HOME` on sky130hd (`flow/config.mk`, `flow/constraints.sdc`) into `build/flow/`, and `make flow-figures` prints the routed block's slack at the slow and fast corners, its DRC and antenna counts, its cell count and its core area. The mixed-signal bench `benches/code_logic.sp` runs the same RTL in ngspice through d_cosim with Icarus (`make logic-cosim` compiles it) in front of the DAC and the extracted VGA cells. The datasheet's section Gain logic gives the ports, the serial write's timing and the figures. A digitally stepped AGC loop around the cell is left to a later release.
