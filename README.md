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

The figures below come from one CI run, `bash .ci/run` on a fresh clone on 2026-12-24, which ran `signoff run signoff/coeva.toml` and `signoff run signoff/coeva_core.toml`. Every row of the whole VGA runs with the core (gm pair, tails, degeneration, quad and loads) as its drawn layout, extracted with capacitance, and with the bias, control and buffer cells as schematics. The tt column is the typical corner (1.8 V, 27 C). The worst column is the worst of the five corners, or of 30 fixed-seed mismatch samples at tt where the row says so.

| Row | Limit | tt | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| function_typical, full-gain over null output | at least 30 dB | 92.5 dB | 92.5 dB | tt | extracted core | met |
| function, every corner | at least 30 dB | 92.5 dB | 91.4 dB | ff_hot | extracted core | met |
| gain_full, 100 MHz, 20 mV peak | at least 3 dB | 6.35 dB | 4.72 dB | ff_hot | extracted core | met |
| gain_monotonic, smallest rise per 25 mV step | at least 0 dB | 0.0053 dB | 0.0016 dB | ss_cold | extracted core | met |
| gain_range, full over zero control | at least 30 dB | 92.5 dB | 91.4 dB | ff_hot | extracted core | met |
| gain_range_mismatch, worst of 30 samples | at least 26 dB | 41.6 dB | 41.6 dB | tt sample 3 | extracted core | met |
| bandwidth_full | at least 300 MHz | 779 MHz | 654 MHz | ff_hot | extracted core | met |
| bandwidth_reduced, 20 dB below full | at least 300 MHz | 849 MHz | 696 MHz | ff_hot | extracted core | met |
| bandwidth_match | at most 15 % | 9.0 % | 10.3 % | ss_cold | extracted core | met |
| bandwidth_full_stretch | at least 500 MHz | 779 MHz | 654 MHz | ff_hot | extracted core | met (stretch) |
| output_cm_shift | at most 20 mV | 0.043 mV | 0.094 mV | ss_hot | extracted core | met |
| input_p1db, 100 MHz | at least 200 mV | 391 mV | 342 mV | ff_cold | extracted core | met |
| offset_shift, worst of 30 samples | at most 15 mV | 10.8 mV | 10.8 mV | tt sample 23 | extracted core | met |
| power, tt only | at most 14 mW | 3.40 mW | 3.40 mW | tt | extracted core | met |
| model_gain | at most 0.5 dB | none | none | | | open, no model yet |
| im3_stretch, on the model | at most -40 dBc | none | none | | | open, no model yet |
| core_bandwidth, core alone at full drive (the core's own row) | at least 1200 MHz | 1742 MHz | 1578 MHz | ff_hot | extracted core | met |

The core's own configuration also passes DRC (KLayout and Magic), LVS and extraction in that run, with an area of 5602 um2, and both of its planted faults are caught. Of the whole VGA's two planted faults, the one drawn in the layout is caught. The one in the quad schematic is a listed miss, because the rows no longer simulate that schematic. `doc/crossings.txt` holds the same rows at eight crossings of process, supply, temperature and passives outside the five corners, made by `make crossings` on the extracted core. Every row but model_gain, which has no bench yet, was met there.

A null deeper than 120 dB below full gain is printed as 120 dB, because a symmetric schematic gives a null that is only rounding noise. The extracted core gives a finite null, set by the small asymmetry of its wiring. Every row that is not met, and every part of the specification that is not built yet, is listed in `signoff/pending`, which CI prints.

![Gain against control at tt](doc/gain_control.png)

The curve above was made by `make gain-curve` at tt, with the extracted core.

![Drawn core](doc/coeva_core_layout.png)

The drawn core above was plotted by `make layout-plot`. From the bottom up it holds the tails in a two-dimensional common centroid, the degeneration resistor on the axis, the gm pair, the quad in two rows (ABBA over BAAB, with a dummy at each end of each row) and the loads between end dummies, all inside a ring of substrate taps.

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
