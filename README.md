# COEVA

COEVA is a constant-bandwidth IF variable-gain amplifier for a radio receiver on the SKY130 PDK (sky130A, 1.8 V devices). A degenerated nfet_01v8 pair turns the input voltage into a signal current. An nfet_01v8_lvt Gilbert quad with cross-coupled drains splits that current between two fixed res_high_po loads, so the gain follows the quad's steering and passes through a null at zero drive. The load current, the output pole and the output common mode do not move with gain, and control feedthrough cancels by balance. Source followers in isolated p-wells drive the 0.5 pF outputs.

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

The figures below come from one run of `signoff run signoff/coeva.toml` (2026-12-24, the run that CI repeats), on the schematic netlists with estimated wire loads. No layout is drawn yet, so no figure is extracted. The tt column is the typical corner (1.8 V, 27 C); the worst column is the worst of the five corners, or of 30 fixed-seed mismatch samples at tt where the row says so.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| function_typical, full-gain over null output | at least 30 dB | 120 dB | 120 dB | tt | met |
| function, every corner | at least 30 dB | 120 dB | 120 dB | all | met |
| gain_full, 100 MHz, 20 mV peak | at least 3 dB | 7.34 dB | 5.64 dB | ff_hot | met |
| gain_monotonic, smallest rise per 25 mV step | at least 0 dB | 0.0054 dB | 0.0016 dB | ss_cold | met |
| gain_range, full over zero control | at least 30 dB | 120 dB | 120 dB | all | met |
| gain_range_mismatch, worst of 30 samples | at least 26 dB | 38.8 dB | 38.8 dB | tt sample 21 | met |
| bandwidth_full | at least 300 MHz | 1277 MHz | 1107 MHz | ss_hot | met |
| bandwidth_reduced, 20 dB below full | at least 300 MHz | 1432 MHz | 1253 MHz | ss_hot | met |
| bandwidth_match | at most 15 % | 12.1 % | 13.3 % | ss_hot | met |
| bandwidth_full_stretch | at least 500 MHz | 1277 MHz | 1107 MHz | ss_hot | met (stretch) |
| output_cm_shift | at most 20 mV | 0.042 mV | 0.093 mV | ss_hot | met |
| input_p1db, 100 MHz | at least 200 mV | 335 mV | 289 mV | ff_cold | met |
| offset_shift, worst of 30 samples | at most 15 mV | 14.5 mV | 14.5 mV | tt sample 26 | met |
| power, tt only | at most 14 mW | 5.22 mW | 5.22 mW | tt | met |
| model_gain | at most 0.5 dB | none | none | | open, no model yet |
| im3_stretch, on the model | at most -40 dBc | none | none | | open, no model yet |

A null deeper than 120 dB below full gain is printed as 120 dB, because a symmetric schematic gives a null that is only rounding noise. Every row that is not met, and every part of the specification that is not built yet, is listed in `signoff/pending`, which CI prints.

![Gain against control at tt](doc/gain_control.png)

The curve above was made by `make gain-curve` on the schematic at tt.

## Getting started

You need the SKY130 PDK in `$PDK_ROOT`, ngspice, xschem, Magic, Netgen, KLayout, GNU make and Python 3.11 with pip. The sign-off command `signoff` must also be on your `PATH`, because the project needs it to judge every figure. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in `signoff/pending`.

Install the Python packages and run the whole VGA at typical, which prints and plots its gain against control into `doc/gain_control.png`:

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
| `make signoff` | runs `signoff run` on each configuration and prints `signoff/pending` |

The xschem schematics in `cells/` are the design source. You change a size by editing the schematic (in xschem, or in its text), and each device carries the reason for its size beside it. `cells/coeva.spice` is the hand-written top level. The core (gm pair, tails, degeneration, quad and loads) is also drawn, by `layout/coeva_core.tcl`, and LVS in `signoff/coeva_core.toml` holds that layout to the schematics, so a size changed in one must be changed in the other.

| Folder | Contents |
|---|---|
| `cells/` | leaf schematics and symbols, the top level |
| `layout/` | the Magic script that draws the core |
| `benches/` | one ngspice testbench for each bench |
| `measure/` | measurements that the transient benches run as their post |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, self-made inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `tools/` | netlisting, the operating-point and crossings records, and plots |
| `doc/` | design review, design notes, the operating-point and crossings records, and plots |
