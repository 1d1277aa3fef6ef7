# COEVA

COEVA is a constant-bandwidth IF variable-gain amplifier for a radio receiver on the SKY130 PDK (sky130A, 1.8 V devices). A degenerated nfet_01v8 pair turns the input voltage into a signal current. An nfet_01v8_lvt Gilbert quad with cross-coupled drains splits that current between two fixed res_high_po loads, so the gain follows the quad's steering and passes through a null at zero drive. The load current and the output common mode do not move with gain, and control feedthrough cancels by balance. The load-node impedance does move, because the quad's output resistance changes with its state. From full control to the null it falls by 4.2 to 7.1 % and its pole rises by 8.2 to 12.2 % over the five corners (`python3 tools/datasheet_figures.py --simulations 3` on 2026-12-24, extracted core), which adds to the bandwidth spread between full gain and 20 dB below. Source followers in isolated p-wells drive the 0.5 pF outputs. The control interface's tail current comes from a branch of the bias cell in which the overdrive of a replica quad device falls across a res_high_po, so the full-scale drive follows what the quad needs to switch, and the gain keeps rising up to full control at every corner.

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

## Results

The figures below come from `signoff run signoff/coeva.toml` and `signoff run signoff/coeva_core.toml`, run on 2026-12-24 on the project as released here, with the behavioural model in place. They are the same run as the table of `doc/datasheet.rst`, the datasheet, which is the user guide to COEVA. Every row of the whole VGA runs with the core (gm pair, tails, degeneration, quad and loads) as its drawn layout, extracted with capacitance, and with the bias, control and buffer cells as schematics. The tt column is the typical corner (1.8 V, 27 C). The worst column is the worst of the five corners, or of 30 fixed-seed mismatch samples at tt where the row says so.

| Row | Limit | tt | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| function_typical, full-gain over null output | at least 30 dB | 92.2 dB | 92.2 dB | tt | extracted core | met |
| function, every corner | at least 30 dB | 92.2 dB | 90.7 dB | ss_hot | extracted core | met |
| gain_full, 100 MHz, 20 mV peak | at least 3 dB | 6.03 dB | 4.77 dB | ff_hot | extracted core | met |
| gain_monotonic, smallest rise per 25 mV step | at least 0 dB | 0.108 dB | 0.027 dB | ff_cold | extracted core | met |
| gain_range, full over zero control | at least 30 dB | 92.2 dB | 90.7 dB | ss_hot | extracted core | met |
| gain_range_mismatch, worst of 30 samples | at least 26 dB | 40.4 dB | 40.4 dB | tt sample 3 | extracted core | met |
| bandwidth_full | at least 300 MHz | 780 MHz | 654 MHz | ff_hot | extracted core | met |
| bandwidth_reduced, 20 dB below full | at least 300 MHz | 850 MHz | 694 MHz | ff_hot | extracted core | met |
| bandwidth_match | at most 15 % | 8.9 % | 11.2 % | ss_cold | extracted core | met |
| bandwidth_full_stretch | at least 500 MHz | 780 MHz | 654 MHz | ff_hot | extracted core | met (stretch) |
| output_cm_shift | at most 20 mV | 0.037 mV | 0.065 mV | ss_hot | extracted core | met |
| input_p1db, 100 MHz | at least 200 mV | 383 mV | 341 mV | ff_cold | extracted core | met |
| offset_shift, worst of 30 samples | at most 15 mV | 7.17 mV | 7.17 mV | tt sample 7 | extracted core | met |
| power, tt only | at most 14 mW | 3.46 mW | 3.46 mW | tt | extracted core | met |
| model_gain, model against the transistors 10 dB below full | at most 0.5 dB | 0.015 dB | 0.034 dB | ss_cold | model against extracted core | met |
| im3_stretch, on the model, 50 mV per tone | at most -40 dBc | -55.9 dBc | -54.1 dBc | ff_cold | model | met (stretch) |
| core_bandwidth, core alone at full drive (the core's own row) | at least 1200 MHz | 1742 MHz | 1578 MHz | ff_hot | extracted core | met |

The core's own configuration also passes DRC (KLayout and Magic), LVS and extraction in that run, with an area of 5602 um2, and ends in SIGNOFF PASS with both of its planted faults caught. Of the whole VGA's three planted faults, two are caught: the one drawn in the layout, and the control interface's degeneration slip, which moves model_gain by 1.1 to 1.2 dB at every corner. The one in the quad schematic is a listed miss, because the rows no longer simulate that schematic. `signoff run signoff/coeva.toml` therefore ends in SIGNOFF OPEN and not SIGNOFF PASS. `doc/crossings.txt` holds every row at eight crossings outside the five corners, on this release with the model bench (`make crossings` on 2026-12-24), and every row is met there.

A null deeper than 120 dB below full gain is printed as 120 dB, because a symmetric schematic gives a null that is only rounding noise. The extracted core gives a finite null, set by the small asymmetry of its wiring. Every row that is not met, and every part of the specification that is not built yet, is listed in `signoff/pending`, which CI prints.

![Gain against control, transistors and model](doc/model_gain_control.png)

The curves above were made by `make model-records` at the five corners. The solid lines are the whole VGA with the extracted core and the dashed lines the behavioural model. `doc/model_records.txt` gives the largest difference between the two from 10 mV to 0.6 V of control at each corner, and the two-tone IM3 of both.

![Drawn core](doc/coeva_core_layout.png)

The drawn core above was plotted by `make layout-plot`. From the bottom up it holds the tails in a two-dimensional common centroid, the degeneration resistor on the axis, the gm pair, the quad in two rows (ABBA over BAAB, with a dummy at each end of each row) and the loads between end dummies, all inside a ring of substrate taps.

## Getting started

You need the SKY130 PDK in `$PDK_ROOT`, ngspice, OpenVAF, xschem, Magic, Netgen, KLayout, GNU make and Python 3.11 with pip. The sign-off command `signoff` must also be on your `PATH`, because the project needs it to judge every figure. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in `signoff/pending`.

Install the Python packages and run the whole VGA at typical, which prints and plots its gain against control into `doc/gain_control.png` (transistors, extracted core, tt):

```
python3 -m pip install -r requirements.txt && make gain-curve
```

Run the tests, which build the netlists from the schematics, draw the core, run pytest and then `signoff run` on each configuration in `signoff/`:

```
make test
```

`bash .ci/run` does both the installation and the tests, as CI does.

## Working on the design

| Command | What it does |
|---|---|
| `make netlists` | netlists the leaf cells from `cells/*.sch` into `build/xschem/` |
| `make gain` (or any bench name) | runs one bench at `CORNER=tt` (or another corner) through `signoff sim` |
| `make operating-point` | records the headroom of every stacked device at ss_cold, tt, ss_hot and ff_hot into `doc/operating_point.txt` |
| `make layout` | draws the core with Magic from `layout/coeva_core.tcl` into `build/layout/coeva_core.gds` |
| `make layout-plot` | draws that GDS into `doc/coeva_core_layout.png` with the klayout module of `$PYTHON_EXE` |
| `make crossings` | runs every bench once at the crossings that the five corners leave out, on the extracted core, into `doc/crossings.txt` (not part of CI) |
| `make model` | compiles the behavioural model `model/coeva.va` with OpenVAF into `build/model/coeva.osdi` |
| `make model-bench` | fits the model from the block runs at `CORNER` and holds it to the whole VGA, as the model_gain row does |
| `make model-records` | runs the model bench at the five corners, then in each corner's run folder the gain at 100 MHz of the whole VGA (extracted core) and of the fitted model at 61 control points, and the two-tone IM3 at full control (95 and 105 MHz, 10 to 200 mV per tone) of the whole VGA on transistors (`benches/two_tone.sp`, at most 3 at once) and of the model, into `doc/model_records.txt`, `doc/model_gain_control.png` and `doc/model_im3.png` (not part of CI, about 9 minutes) |
| `make datasheet-figures` | runs the noise, swing, frequency-response, compression, offset and load-node records of the datasheet into `doc/datasheet_figures.txt` and its plots (not part of CI) |
| `make datasheet-rows RUN="..."` | writes the datasheet's table of rows, `doc/datasheet_rows.rst`, from the last sign-off run in `build/signoff/`, naming the run as given |
| `make signoff` | runs `signoff run` on each configuration and prints `signoff/pending` |

The xschem schematics in `cells/` are the design source. You change a size by editing the schematic (in xschem, or in its text), and each device carries the reason for its size beside it. `cells/coeva.spice` is the hand-written top level. The core (gm pair, tails, degeneration, quad and loads) is also drawn, by `layout/coeva_core.tcl`, and LVS in `signoff/coeva_core.toml` holds that layout to the schematics, so a size changed in one must be changed in the other.

| Folder | Contents |
|---|---|
| `cells/` | leaf schematics and symbols, the top level |
| `layout/` | the Magic script that draws the core |
| `benches/` | one ngspice testbench for each bench, the model bench's block and model decks (`model_*.sp`), the transistors' two-tone deck of the model records (`two_tone.sp`) and the datasheet's records |
| `model/` | the Verilog-A model, its fit and the model bench |
| `measure/` | measurements that the transient benches and the datasheet's records run |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, self-made inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `tools/` | netlisting, the operating-point, crossings, model and datasheet records, and plots |
| `doc/` | the datasheet, design review, design notes, the records and plots |

## Behavioural model

`model/coeva.va` models the whole VGA in Verilog-A, with the degenerated-pair law (EKV devices) for the gm pair and the control interface, tanh steering for the quad whose argument is the drive plus its cube, the loads with their pole, and square-law followers above sinks that leave saturation, driving your load. The `model` bench (`python3 -m model.bench`, run by signoff at every corner) simulates the control interface, the core and the buffers alone through the same netlists as the rows, fits every parameter from those runs, and holds the model to the whole VGA at the control setting 10 dB below full gain. It prints each fitted parameter with the two figures. `doc/datasheet.rst` says how to use the model and where it departs from the transistors.

## Logic

COEVA has no logic in this release, so no logic bench, reset test or digital flow is built. A digitally stepped AGC loop around the cell is left to a later release.
