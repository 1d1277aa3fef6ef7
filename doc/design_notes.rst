Design notes
============

Each note records a failure met while the circuit was designed and its core drawn, with its cause and the fix now in the design. Figures named "prototype" come from plain ngspice runs of a hand-written SPICE prototype that preceded the schematics. Figures named "sign-off run" come from ``signoff run signoff/coeva.toml`` of 2026-12-24 on the schematic netlists, and figures named "CI run" from ``bash .ci/run`` on a fresh clone of 2026-12-24 with the extracted core. The prototype decks were scratch work and are not kept.

Gm tails close to triode
------------------------

The first sizing (gm pair 33/0.6, tails 160/1) put the gm sources at 0.17 V at tt, with the low-side tail 17 mV from triode at the 200 mV input peak, and 9 mV at ss_cold (prototype). The cause is the threshold of nfet_01v8 with body effect, which is 0.65 V at tt for L = 0.6 um instead of the 0.55 V estimated in the COEVA architecture (section Operating point and headroom), and which rises at short L. The fix is a gm pair of 100/0.6 at a Vov near 0.12 V and tails of 300/1.5 at a Vov near 0.07 V. The operating-point record now shows 72 mV of margin on the low-side tail at ss_cold and 93 mV at tt.

Gain reached full at half control
---------------------------------

With a full-scale drive of 0.35 V the gain was within 0.15 dB of full from 0.35 V of control upward (prototype), so most of the control range did nothing and the last steps rose by 0.001 dB. The cause is a drive far above the 1.41 Vov_q times the square root of 1.5 that the quad needs. The fix lowers the full-scale drive to about 0.27 V with a 5.4 kohm shunt and 5.2 kohm loads, keeping D minus A near 0.25 V. The smallest step is now 0.0054 dB at tt and 0.0016 dB at ss_cold (sign-off run). The drive still reaches full switching before 0.6 V of control (near 0.35 V at ss_cold, where the last steps rise by 0.002 dB each), so the aim of full switching at 0.6 V (COEVA architecture, section Gain, linearity and bandwidth budgets) is not met. The degenerated control pair cannot stay linear to 0.6 V at the 0.9 V control common mode (see the next note), and a control input shifted up in level is the lever for that. The residual rise comes from the control pair's weak-inversion tail and falls smoothly along the curve, so the row is met by a small margin that is not rounding noise.

Control tail in triode at ss_cold
---------------------------------

An attempt to keep the control pair linear to 0.6 V with 1.5 kohm of degeneration put the control tail at 0.111 V against a saturation voltage of 0.129 V at ss_cold at the null (prototype). The linear range of a degenerated pair is about twice the voltage it drops at balance, and at 0.9 V of control common mode and ss_cold only about 0.2 V is available, so the pair cannot stay linear to 0.6 V there. The fix takes 1.0 kohm of degeneration, lets the pair switch fully near 0.5 V (the shunt sets the drive), and makes the tail an nfet_01v8_lvt of 80/1 for a low saturation voltage. The record shows 75 mV of margin at ss_cold and 58 mV at ss_hot, both at the null.

Bandwidth spread between full and reduced gain
----------------------------------------------

With a quad of 40/1 the bandwidth at 20 dB below full was 14.6 % higher than at full gain (prototype), against the 15 % limit. The spread has two parts. The quad source pole moves up by about the square root of 2 from full switching to balance, because two devices at half current have more transconductance than one at full current. The quad's output resistance also changes with state: the fully-on device is cascoded by the gm pair, while at balance each load sees two conducting devices whose common source is held still by symmetry. A quad of 18/0.35 still gave 9.7 %, and removing the tails' junction capacitance did not help, so the spread is in the structure. The first cut's quad of 36/0.7 gave 12.1 % at tt and 13.3 % at ss_hot.

The following attempts were scratch runs on the schematic with 10 fF estimated wire loads at the gm drains and sources, at the five corners and in the 30 samples:

- A 100 fF capacitor on each load node, so that the load pole dominates, left the spread at 10.1 to 12.1 %, because the output-resistance part does not depend on which pole dominates.
- A quad of 36/1.4 or 72/1.4 brought the offset change down to 7 to 7.8 mV but raised the spread to 13 to 15 %, because the source pole scales with Vov over L squared.
- Twice the core current (1.2 mA) with the quad and loads scaled gave an offset change of 11.5 mV but a spread of 13.2 to 14.2 %.
- A follower sink of 250 uA, which puts the output pole near 1 GHz and makes it the dominant pole, gave a spread of 7.6 to 8.8 % with a full-gain bandwidth of at least 743 MHz, but left the offset change at 14.6 mV.
- The same follower with a quad of 26/0.5 gave a spread of at most 7.8 % and an offset change of 19.5 mV.

The fix combines the last three levers. The quad's offset at a fixed source pole improves with current, because its DC sensitivity falls with 1/L and with the square root of the current, while its source pole depends on Vov over L squared. So the core current is doubled to 1.2 mA (gm pair 200/0.6, tails 600/1.5, degeneration 300 ohm), the quad is 72/0.7 at twice the current, the loads are 0.7 kohm (L = 5.5 um, which also keeps the load drop near 0.4 V), and the followers run at 250 uA with a 20/0.18 follower and a 50/0.5 sink, so that the output pole dominates and hides most of the quad's movement. On the schematic this gives a spread of 8.8 % at ss_cold, a full-gain bandwidth of at least 676 MHz (ff_hot), an offset change of 10.75 mV in the worst of 30 samples and 3.40 mW at tt (sign-off run, schematic netlists without the wire estimates inside the core). Each of the four design aims for the schematic (spread at most 10 %, offset change at most 12 mV, full-gain bandwidth at least 600 MHz, power at most 8 mW) is met there. The output pole near 1 GHz departed on purpose from the buffer-pole budget of at least 2 GHz in the COEVA architecture (section Gain, linearity and bandwidth budgets), which the plan's review later revised to a window of 0.8 to 1.3 GHz (review item R13), and the core current departs from its 0.6 mA power budget, with the supply power still at a quarter of its limit.

Offset change with a short quad
-------------------------------

A quad of 24/0.5, chosen for bandwidth, gave an offset change of 17.3 mV in the worst of 30 samples (prototype), against 15 mV. At the null the quad pairs' threshold mismatch splits the load current, and at a fixed current the DC sensitivity falls with L alone. A control pair four times larger left the worst sample at 14.6 mV, while a quad four times larger brought it to 8.7 mV, so the quad dominates. The first cut's quad of 36/0.7 gave 14.5 mV, and trials with the quad at 41/0.8 and 46/0.9 gave 13.0 mV and 11.7 mV with a spread of 14.2 % and 15.2 % at ss_hot, so at 600 uA the two rows trade against each other through the quad's length. The note above gives the way out of that trade through the core current.

Transient gain error from the well junction diode
-------------------------------------------------

The gain bench read 6.54 dB with a 10 ps step and 7.27 dB with 2 ps, against 7.25 dB in AC, and the phase moved by 3 degrees with the step. The residual of the output against a fitted sine was a periodic staircase of about 2 mV. It came from the kit's parasitic p-well to deep n-well diode (``sky130_fd_pr__model__parasitic__diode_pw2dn``), placed to model each follower's isolated well, which ngspice reports with "IKR too small" and which steps in transient. Removing it made the residual 2 nV. The well junction then became an estimated 125 fF capacitor from each output to vdd, the value of that diode in AC at the 1.3 V reverse bias it sees, and the transient gain agreed with AC to 0.003 dB at tt. Once the buffers were drawn, the extracted junction took the capacitor's place (see Drawn control interface, buffers and bias).

Repeated last time point
------------------------

ngspice repeats its last time point in some transients, and the compression post refused the data because time did not increase. The transient benches now resample their vectors onto the 10 ps grid with ``linearize`` before they write them.

Results lost between analyses
-----------------------------

The first bandwidth bench lost its full-gain figures when it deleted the AC plot before the control search, and ngspice then reported invalid expressions. The results now live in the constant plot, set before the first analysis.

Junction capacitor named as a switch
------------------------------------

The first drawing named the well-junction capacitors W1 and W2, which ngspice reads as current-controlled switches. They are now CJ1 and CJ2. The netlist was read before any run used it.

Operating point at the corners
------------------------------

``make operating-point`` was run ss_cold first, on the schematic netlists of the 1.2 mA core, and its output is ``doc/operating_point.txt``. It gives every stacked device at ss_cold, tt, ss_hot and ff_hot, at the null and at full control, with the input held at its 200 mV peak. No conducting device leaves saturation at any of the four corners, and each is at least 50 mV from triode. The smallest margins are the control tail at ss_hot at the null (58 mV), the gm pair's high side at ss_hot at the null (62 mV) and the low-side gm tail at ss_cold (66 mV). The peak Vov of the fully-on quad device is 0.26 V at ss_hot, inside the 0.31 V that review item R4 sets. At ff_hot the full-scale drive is 0.244 V, and the off quad device (M4) still carries 43 uA of the 858 uA at the input peak. That leak lowers the full-gain figure at ff_hot only, where gain_full is 4.69 dB against 3 dB.

Drawn core
----------

The drawn core (``layout/coeva_core.tcl``, run by ``make layout``) adds 611 fF of wiring capacitance in all. Its extraction puts about 62 fF on each quad source node (c_p, c_n), 33 fF on each load node and 158 fF on each gm source node. About 17 fF of each load node's figure is coupling inside the kit's devices. With the extracted core in every row, the spread grows from 8.8 % to 10.3 % at ss_cold and the full-gain bandwidth falls from 676 MHz to 654 MHz at ff_hot, the null falls from the schematic's rounding noise to 91 dB below full gain, and the offset change is 10.8 mV in the worst of 30 samples (CI run of 2026-12-24 on a fresh clone, with the extracted core). The core's own row, its load-node bandwidth at full drive, is 1578 MHz at ff_hot against the 1200 MHz that the quad source-pole budget sets, and 1741 MHz at tt against 2069 MHz on the schematic.

Failures met while the core was drawn:

- Magic loaded a ``coeva_core.mag`` left by an earlier run and placed the new cell over it ("Can't place a cell on an exact copy of itself"). The script now writes only the GDS, and ``make layout`` empties ``build/layout`` first.
- ``writeall force`` tried to save Magic's unnamed start-up cell. It is not called.
- Magic exits 0 when the script stops on a Tcl error, so a broken script looked like a good build. The make recipe now fails unless it finds a fresh GDS.
- Source and drain tracks as wide as the devices gave 86 fF on c_p and c_n, 47 fF on the loads and 267 fF on the gm sources. Tracks of 0.5 um, which still carry 1.4 mA against a peak of 0.8 mA, gave 62, 33 and 158 fF.
- The first quad source risers were unequal in length and ran over load_p drain columns, which gave 63.0 and 61.2 fF on c_p and c_n and 34.4 and 32.9 fF on the loads. Equal risers in the gaps between the inner and outer quad units gave 62.1 and 62.2 fF and 32.9 and 32.1 fF.
- The load-pin labels were wider than the risers under them. Each pin now takes its riser's width.

Knee of the gain law across the corners
---------------------------------------

The control tail was a plain mirror of the 20 uA reference, so the full-scale drive followed the res_high_po corner, while the drive that the quad needs follows its overdrive, which rises with temperature. Block runs of the model bench at the five corners (``signoff sim signoff/coeva.toml model``, 2026-12-24, extracted core) put the drive at 0.6 V of control at 1.19, 1.46, 1.21, 0.96 and 1.19 times the drive that brings the quad's small-signal steering to 1 dB below full (tt, ss_cold, ss_hot, ff_hot, ff_cold). The control pair was also fully switched near 0.45 V, so the drive rose by only 2 to 8 mV over the last 0.1 V of control. The smallest gain rise per 25 mV step was 0.0016 dB at ss_cold, at the top of the range.

The aims for the fix were a smallest step of at least 0.02 dB and a full gain of at least 4.5 dB at ff_hot, with every row still met. The variants below are scratch runs, plain ngspice decks on the netlists with the extracted core at the five corners (not kept), which printed the gain at 100 MHz and the drive at every 25 mV of control:

- A replica branch with the control pair unchanged (1.0 kohm degeneration, 60/2 pair) brought the drive ratios to 0.98 to 1.13, but left the smallest step at 0.007 to 0.012 dB, because the pair still switched fully before 0.6 V.
- 1.8 kohm of degeneration with the 60/2 pair raised the smallest step to 0.0099 dB at the cold corners and put the control tail 13 mV from triode at ss_hot, because the degeneration's drop at balance comes off the tail's headroom.
- A replica at twice the quad's current density gave more temperature slope but about a third more tracking current, which put the control tail in triode at every corner.
- Tying the tracking device's body to its source (an isolated p-well) raised the current by about 10 % and did not improve the tracking, so the branch keeps its body at vss.

The design now takes the control tail from a branch of coeva_bias. A pfet copy of the reference feeds 20 uA into an nfet_01v8_lvt replica diode (MR, 4.8/0.7, the quad device's zero-drive current density). The replica's gate drives a device eight times wider (MX, 38.4/0.7) over a 5.3 kohm res_high_po (RB) of the control loads' width, so the current through RB is the replica's overdrive less MX's, over a resistor that tracks the loads. A pfet diode and a 1:1 copy turn it up into the control tail's diode, and the tail (240/1) runs at eight times it, 111 to 170 uA over the corners. The branch is fed from the reference and holds no loop, so it needs no start-up circuit. The control pair is now 240/1 with 2.7 kohm of degeneration in each source, so it is not fully switched at 0.6 V. The wide, short pair lowers its gate-source voltage and the tail is 240/1, which gives back the headroom that the degeneration takes.

This was the first recorded attempt, and it met both aims. On the schematic with the extracted core (``signoff sim signoff/coeva.toml`` on every bench, 2026-12-24) the smallest step is 0.027 dB (ff_cold) to 0.18 dB (ss_hot), the full gain is 4.77 dB at ff_hot, and every row is met at the five corners and in the 30 samples. The drive at 0.6 V is now 0.97 to 1.16 times the quad's need (scratch run of the same netlists). The cold corners still run about 16 % above it, because the degenerated pair is less switched at 0.6 V at hot corners, where the resistors are higher. The worst bandwidth spread rose from 10.3 to 11.2 % (ss_cold), since the quad is less saturated at full control there, and the worst offset change fell from 10.8 to 7.2 mV. The operating-point record (``make operating-point``, 2026-12-24) gives the control tail 56 mV from triode at ss_hot at the null, its smallest margin, and every other stacked device at least 66 mV.

The review of the change found two misses of the aims' intent, both minor. The drive follows temperature only in part: at -40 C the full-scale drive is 2.7 to 3.0 times the quad's zero-drive Vov and at 85 C 1.8 to 1.9 times, because the tracking device runs near threshold with about 20 mV of body effect, and because the degenerated pair is less switched at 0.6 V when hot. A tracking device 16 times the replica's width (scratch run) gave the same spread of drive against need and was not taken. Under mismatch, 30 samples at ff_cold give a smallest step of 0.0189 dB in sample 11, under the 0.02 dB aim, against 0.027 dB without mismatch (``signoff sim signoff/coeva.toml gain_control --corner ff_cold --samples 30``, 2026-12-24). The locked row holds in every sample, and the design was kept.

Control degeneration fault after the new model fit
--------------------------------------------------

The planted slip in the control interface (RE1 drawn shorter than RE2) patched the old 7.8 um length, so it was moved to the new 24 um resistor. Drawn at 18 um, the new control fit refused the curve outright, because an input offset of about 50 mV flipped the drive's sign next to the null, and a bench that stops is no catch. The fit now leaves out flipped points within 10 % of full control of the null and still refuses a flip further out. With RE1 at 22 um the model then misses the transistors by 2.4 to 3.4 dB at ss_cold, ss_hot and ff_cold, but at tt and ff_hot the control fit runs to a degenerate device law and the model's two-tone run gives no fundamental, so the bench stops there (``signoff run signoff/coeva.toml``, 2026-12-24). The fault was therefore not counted as caught.

The cause is the fit itself. It is least squares in relative drive, and an offset puts a small drive of the wrong size next to the null, where a relative error is large, so the device law runs away to fit those points. The model's interface is balanced, so the fit now takes the odd part of the block run, half the difference of the drive at plus and minus each control value, and leaves the offset to the comparison with the whole VGA. The flip rule is gone, and a flip in the odd part is still refused. The design's own curve is symmetric, so its fit is unchanged (model_gain 0.0148 dB at tt, as before). With RE1 at 22 um the model now misses the transistors by 1.15 dB at tt and 1.12 dB at ff_hot (``signoff sim signoff/coeva.toml model`` on a patched copy, 2026-12-24), and by 1.11 to 1.22 dB at every one of the five corners and eight crossings (``make crossings``, 2026-12-24), so the fault is caught.

Crossings without the model
---------------------------

The first rerun of ``make crossings`` gave no model_gain figure at any corner, because the model bench found no ``build/model/coeva.osdi`` in a fresh clone. The target built the netlists and the layout but not the model. It now builds the model too, and the rerun gives model_gain at every crossing.

Quad schematic fault no longer reaches the rows
-----------------------------------------------

The planted fault that labels M6's drain load_p in the quad schematic was caught by function_typical while the core was simulated from its schematic. Once the rows ran on the extracted core, the patched schematic no longer reached them, and the fault run reported that no item went from pass to fail. The schematic is now only the reference that LVS holds the layout to, so the same patch is also planted in the core's own configuration, where LVS refuses it, and the same slip drawn in the layout script fails function_typical. The schematic fault stays in the whole VGA's configuration as a listed miss in ``signoff/pending``.

Drawn control interface, buffers and bias
-----------------------------------------

The control interface, the buffers and the bias network are drawn by ``layout/coeva_control.tcl``, ``layout/coeva_buffer.tcl`` and ``layout/coeva_bias.tcl``, and each has a configuration of its own with one row. Figures named "block run" come from ``signoff run`` on that configuration, and figures named "whole run" from ``signoff run signoff/coeva.toml`` with all four cells extracted, both of 2026-12-24. Each cell lost its estimated capacitors when it was drawn: C1 to C3 of the control interface, C1 of the bias network, and the buffers' well junctions CJ1 and CJ2.

Bias mirrors off their budgeted ratios
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawn bias network missed its own row at ss_cold, with the worst output 11.31 % from its budgeted ratio (11.54 % on the schematic) against 10 %. The gm tails ran at 26.6 and 27.2 times the reference there, against 30, for three reasons. M0 copied only 0.95 of the reference, because its drain sits at 0.35 V while D0's sits at 0.82 V. P1 copied 0.94 of it. The tails' drains near 0.2 V, against the diode's 0.71 V, cost another 6 % through channel-length modulation. The buffer sinks ran 9 % high, because DB's 4 um finger carries less current per um than the sinks' 25 um fingers, which puts a sink at 1.11 to 1.20 times its share at equal drain voltage. The fix sizes the diodes against these errors: DG is 18.5/1.5 instead of 20/1.5, and DB 4.1/0.5 instead of 4/0.5. The worst output is now 5.9 % off at ss_cold, and 2.0 % at tt (block run). A trial with DB at 4.2 um gave 5.8 %, but took the buffer sinks 5.8 % low at ff_hot and the buffer pole there to 834 MHz, so 4.1 um was kept. In the whole run the core now draws its budgeted 1.2 mA, the power rose from 3.46 to 3.59 mW, the full gain at ff_hot from 4.80 to 4.82 dB and the worst input 1 dB compression point from 340 to 359 mV (ff_cold), while the worst bandwidth spread rose from 11.9 to 12.3 % (ss_cold). The figures before the change come from a whole run with the four drawn cells and the first bias sizes. The operating-point record (``make operating-point`` after the change) puts the low-side gm tail 58 mV from triode at ss_cold, against 66 mV before, and the control tail's 56 mV at ss_hot is still the smallest margin.

Well junction of the buffers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 125 fF estimate from each output to vdd was about five times the junction of the drawn well. Each follower's isolated p-well is 57.7 um2 with a perimeter of 35.1 um, for which the kit's p-well to deep n-well diode gives 35.2 fF at zero bias and 25.0 fF at the 1.23 V reverse bias of tt (28.7 fF at ss_cold and 20.2 fF at ff_hot). The extracted netlist holds the junction as capacitance only, with no diode, but Magic's sky130A technology file carries only an area term for it, so the extraction puts 9.5 fF between the p-well and the deep n-well, about 38 % of the kit's value, at every corner. No capacitor was added to make up the difference. With the kit's diode added in AC on top of the extraction (a one-off run, which counts the junction about twice), the output pole was 961, 1100 and 842 MHz at tt, ss_cold and ff_hot, against 999, 1152 and 868 MHz from the extraction alone with the first bias sizes, so the buffer row holds with either value. With the estimate gone, the whole VGA's full-gain bandwidth at ff_hot rose from 654 to 748 MHz, and the worst bandwidth spread from 11.2 to 11.9 % (ss_cold), before the bias change.

A slow ramp of load_p from 0.8 to 1.8 V over 10 us on the extracted buffer gave a largest second difference of the output of 0.03 uV at tt, ss_cold and ff_hot, with no "IKR too small" warning. The same ramp with the kit's diode added stepped by up to 1.6 mV, so the staircase of that diode does not reach the extracted cell.

Layout failures
~~~~~~~~~~~~~~~

- At L = 0.18 um the kit's transistor generator alternates the gate contacts between the top and the bottom of the fingers, whatever its topc and botc settings say. The follower's bottom pad ran its poly across the body tap ring and made a parasitic transistor, so LVS found six devices in the buffer. A metal1 loop now joins the top and bottom pads, clear of the ring.
- Two metal1 spacing errors in the buffer, at the load input's via and at the gate loop, were mended by moving the via above the pad row and the loop out to 1.1 um.
- The first drawn control interface put 0.6 fF (1.3 %) more on drive_n than on drive_p, because both pair rows placed drive_p next to the gate channel and the two vdd rails ran different spans. The two rows now take their tracks in opposite orders and the rails share one span, which gives 48.92 and 48.99 fF.
- The first bias script placed every row over the first, because the row procedure returned a variable that the unit loop had overwritten.
- RB's top head lay under the pfet row's full-width tracks, so LVS found degen shorted to vdd. RB now stands lower, with its top head under the degen track alone.

Control schematic fault no longer reaches the rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the control interface extracted, the planted slip in its schematic (RE1 at 22 um) no longer reached model_gain, and the fault run reported that no item went from pass to fail. As with the quad's schematic fault, it stays in the whole VGA's configuration as a listed miss in ``signoff/pending``, LVS in the control interface's own configuration refuses it, and the same slip drawn in the layout (control_layout_degeneration_length) goes beside it. The first draft of that drawn slip left RE1's shorter heads short of the riser columns, so e_p was open and LVS found unmatched nets rather than the resistor's length. The stretched head pads are now drawn as wires of their nets, so that the risers drop vias onto them, and LVS then reports only RE1's length. The drawn slip moves model_gain by 1.11 dB at tt (``signoff sim signoff/coeva.toml model`` on a patched copy), and by 1.08 to 1.14 dB at the five corners in the CI run (``bash .ci/run`` on a fresh clone, 2026-12-24).

Records on the drawn cells
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings``, ``make model-records`` and ``make datasheet-figures`` were rerun with all four cells drawn and extracted (2026-12-24). Every row, the whole VGA's and each block's own, is met at the eight crossings, and the thinnest block row there is the control interface's drive margin at 1.007 (fs, 1.71 V, 85 C). The model is within 0.079 dB of the transistors from 10 mV to 0.6 V of control at every corner. Its two-tone IM3 at 50 mV per tone is within 0.96 dB of the transistors at ss_hot (-55.79 against -56.75 dBc), against 0.17 dB on the earlier cells, which still meets the 1 dB aim of the records. The transistors' IM3 at ss_hot improved by 0.5 dB while the model's moved the other way by 0.3 dB. The cause was not looked into.

While these records were copied into the datasheet, its table of the gain law at tt turned out to hold the law from before the tracking control law (0.36 dB at 0.15 V of control and 5.49 dB at 0.3 V, against -4.90 and 1.55 dB in the records of that release). The table had been typed from an earlier record and was not retyped when the law changed. It now holds the law of this release's records.

Behavioural model
-----------------

The model bench fits the model from block runs of the control interface, the core and the buffers, and holds it to the whole VGA at the control setting 10 dB below full gain. Figures named "model run" come from ``signoff sim signoff/coeva.toml model`` at the five corners on 2026-12-24 with the extracted core, and figures named "records" from ``make model-records`` of the same day (``doc/model_records.txt``). Figures named "scratch" come from plain ngspice runs of modified decks in the run folders of a model run, with that corner's models and netlists, or from Python fits on its block data. The scratch decks are not kept.

The model's blocks are fitted as follows.

==================  ==============================================================  ==============================================================
Block               Law in ``model/coeva.va``                                       Fitted to
==================  ==============================================================  ==============================================================
Control interface   degenerated pair of EKV devices, drive = r_drive times the      drive against control, relative error, 6 mV to 0.6 V
                    steered tail
gm pair             degenerated pair of EKV devices                                 core's DC transfer at twice the drive of full control, below
                                                                                    60 % of full steering
Quad                steering_top tanh(A), A = (D / v_quad + (D / v_cubic)^3)        small-signal steering against drive D in dB, up to 1.05 times
                    r^-quad_exponent (1 + quad_curvature (r - 1)^2) for a pair      the drive of full control, then the same with the gm pair
                    whose tail is r times tail_gm, integrated between the two       unbalanced by 0.2 V of input
                    tails by Simpson's rule
Quad tails          a common part of both tails that follows the slope of the       the core's own two-tone IM3 at 0.3 of the full drive
                    share's square through tau_common
Loads               resistor with one pole                                          core's load level and its response at twice the full drive
Followers           square-law follower above a sink that leaves saturation as      output level, poles at 0.5 and 1 pF, DC sweep of one follower
                    1 - exp(-V / v_knee)
==================  ==============================================================  ==============================================================

The EKV device law gives an overdrive of 2 v_slope ln(exp(sqrt(I / i_specific)) - 1), so one pair law runs from the tanh pair of weak inversion (Analysis of a Balanced Analog Multiplier for an Arbitrary Number of Signed Inputs, section 3.4) to the square-law pair (section 3.2). The fits describe the curves, not the devices. The control pair fits in weak inversion (i_specific at its 1 A bound) with 2.7 to 4.0 kohm of degeneration, and the gm pair's fitted degeneration (116 to 541 ohm) is not the drawn 300 ohm.

Gain law over the control range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the quad's steering as tanh of the drive, scaled to the steering at full-scale drive, the model read up to 1.0 dB low between about 0.18 and 0.32 V of control and up to 0.9 dB high within 20 mV of the null (records, before this change). The blocks were separated on the block data of a model run (scratch). The fitted tanh, evaluated at the control interface's own drive, accounts for up to 0.90 dB (ss_cold, 0.225 V of control). The control fit, a degenerated square-law pair whose degeneration went to zero and which clamped near 0.48 V while the real drive kept rising, accounts for at most 0.15 dB (ff_hot).

The quad's steering rises faster than linearly at small drive before it saturates, so arctanh of the steering, over its top, grows from 3.2 to 4.8 per volt at small drive to 5.6 to 9.3 per volt at the full-scale drive, which no tanh of the drive follows. The argument D / v_quad + (D / v_cubic)^3 fits the steering within 0.019 to 0.040 dB at every corner (model run). It is the third-order form of the square-law pair's small-signal steering (the derivative of section 3.2, equation 8, with respect to the tail current), whose arctanh puts v_cubic at 1.06 times v_quad. The fitted ratio is 0.97 to 1.09. The control interface, fitted with EKV devices in relative drive over the control range in use, is within 0.15 to 0.68 % of its drive (model run).

From 10 mV to 0.6 V of control the model is now within 0.072 dB of the transistors at every corner, and within 0.031 dB at the control point 10 dB below full (records of 2026-12-24 on the tracking control law).

Two-tone IM3
~~~~~~~~~~~~

The records run the whole VGA on transistors (``benches/two_tone.sp``, extracted core) and the model with two tones at 95 and 105 MHz at full control. At 50 mV per tone they give:

=========  ================  =====================  ============  ========================
Corner     Transistors       Transistors, loads     Model         Model - transistors
=========  ================  =====================  ============  ========================
tt         -56.50 dBc        -56.86 dBc             -56.12 dBc    +0.38 dB
ss_cold    -57.15 dBc        -57.84 dBc             -56.46 dBc    +0.69 dB
ss_hot     -56.74 dBc        -57.76 dBc             -55.62 dBc    +1.12 dB
ff_hot     -54.91 dBc        -55.30 dBc             -54.98 dBc    -0.07 dB
ff_cold    -54.90 dBc        -55.10 dBc             -54.53 dBc    +0.37 dB
=========  ================  =====================  ============  ========================

These are the records of 2026-12-25, with the quad's own term of section Two-tone IM3 below full gain. The aim of 1 dB is met at every corner but ss_hot, where the model reads 1.12 dB worse than the transistors. Before the quad's term it read 0.95 dB worse there, and the other corners were within 0.23 dB (records of 2026-12-24 and a model run of 2026-12-25). Three attempts were made, and the miss is recorded.

Before the quad's term, the aim of 1 dB was met at every corner (records of 2026-12-24 on the tracking control law). On the earlier control law, with the fixed control tail, the same model read 1.12 dB better than the transistors at ss_cold and missed the aim by 0.12 dB, while the other corners were within 0.42 dB.

Before this change the model read 0.4 to 1.9 dB better than the transistors at 50 mV per tone (-57.4, -58.0, -58.8, -55.6 and -54.5 dBc at tt, ss_cold, ss_hot, ff_hot and ff_cold). That closeness came partly from two errors of opposite sign (scratch, from the DC transfers). The square-law gm fit overstated the gm pair's own IM3 by 1.9 to 3.0 dB (-57.4 dBc at tt against -59.6 dBc from the core's transfer at twice the full-scale drive), while the model left out the quad, which is not fully switched at full control and adds IM3 there (-57.0 dBc at tt from the whole VGA's DC transfer at the load nodes).

The gm pair was then fitted on the core's transfer at the drive of full control, so that its law carried the quad's compression at full gain, where the records were made. These notes then said that below full gain the model's IM3 would read better than the transistors'. The records below full gain showed the opposite (section Two-tone IM3 below full gain), and the quad now has a term of its own. With the points up to 90 % of full steering, the gm fit at ss_hot stopped at the weak-inversion bound and missed the static IM3 by 2.6 dB, because the top of the curve is compressed more than any pair law allows. Up to 60 % every corner's static IM3 is within 0.3 dB of the transistors' DC transfer (scratch). A model of the quad as a square-law pair whose switching voltage follows the square root of its own tail current, averaged over the two tails by Simpson's rule with a fitted exponent, was tried and dropped. Its static IM3 was 1.0 dB better to 1.6 dB worse than the transistors', and the fitted exponent (0.42 to 0.66) moved with the fit range.

A square-law follower that carries its sink current plus the output capacitors' current added only 0.1 to 0.15 dB of IM3 at tt, ss_cold and ss_hot (scratch, against a follower made linear by a 1000 times larger sink current). The transistors' followers add 0.3 to 1.35 dB (output against load nodes, records). The buffer's DC sweep shows the main cause. The sink sits only 0.43 V above ground at the ss corners, and at ss_hot the follower's gain falls from 0.958 to 0.934 as its input drops by 0.2 V. The sink now leaves saturation as 1 - exp(-V / v_knee), with v_knee fitted to one follower's DC transfer within 0.15 V of rest (55.6 to 67.1 mV, with the load level fitted within 0.06 mV). At ff_cold the follower's gain instead falls slightly as the output rises (from 0.9650 at 0.1 V below rest to 0.9637 at 0.2 V above), which no sink knee gives, so the fit leaves the knee at 2.5 mV, where it has no effect, and fits the load level within 0.16 mV.

The earlier miss at ss_cold was in the core. Its IM3 at the load nodes grows with frequency there, from -59.40 dBc in the DC transfer to -58.97 dBc with tones at 9.5 and 10.5 MHz and -58.21 dBc at 95 and 105 MHz (scratch and records). It stayed at -58.07 dBc with 20 pF on each drive node, at -58.23 dBc with the 100 ohm sources cut to 0.01 ohm, and at -58.18 dBc with the 60 extracted capacitors of the core removed (scratch). It therefore lies in the devices' own capacitances, which the model's static pair laws leave out. The same growth is 0.5 dB at ss_hot and 0.2 dB at tt.

Two-tone IM3 below full gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model was first recorded below full gain with two tones at the transistors' control point 10 dB below full gain, at 50 and 150 mV per tone, in scratch reruns in the run folders of a model run of 2026-12-25. The sentence in these notes that its IM3 there would read better than the transistors' did not hold. The model read 2.9 to 6.9 dB worse than the transistors at 50 mV per tone at four corners, and 0.42 dB better at ss_cold. At 150 mV it read 4.3 to 9.9 dB worse. Its gm law carried the quad's compression at full gain, while below full gain the transistors' quad expands instead. A MOS pair at a fixed drive steers a larger part of a smaller tail, so the two quad pairs steer different shares as the signal moves their tails. The core's steering with its gm pair unbalanced by 0.2 V of input puts the third-order coefficient of that term at +0.86 to +1.05 at small drive, through zero near 0.65 to 0.7 of the full drive, and at about -0.3 at full drive. Below that zero the quad's expansion nearly cancels the gm pair's compression.

The gm pair is now fitted at twice the full drive, where the quad is switched through, and each quad pair's tanh argument scales with its tail as r^-quad_exponent (1 + quad_curvature (r - 1)^2), both fitted from the unbalanced steering. The quad's output is the small-signal steering integrated from one tail to the other by Simpson's rule on five points. The earlier trial that was dropped had a single exponent, which cannot place the sign change, and was fitted on the same transfer as the gm law. With the new term the static IM3 at full drive is within 0.8 dB of the core's DC transfer at 50 mV per tone (attempt 1). Below full gain, however, the model then read 7 to 15 dB better than the transistors.

Near that cancellation the transistors are set by dynamics. At the control point the core's IM3 at 100 MHz is 3.0 to 4.2 dB worse than its own DC transfer. At tt the core alone gives -63.17 dBc from its DC transfer, -62.52 dBc with tones at 9.5 and 10.5 MHz and -60.00 dBc at 95 and 105 MHz. A stiff tail bias line recovers 1.05 dB of this, an ideal drive 0.78 dB, and extra capacitance on the gm or quad sources moves it by only 0.19 dB (scratch runs). The model carries these paths as one lumped time constant, tau_common, through which the slope of the share's square moves both quad tails alike. It does not separate them. Sized from the imaginary part of the unbalanced response at 100 MHz it came out at -81 to -98 ps, too small, and the model still read 4.0 to 5.7 dB better than the transistors (attempt 2). It is now sized so that the model core meets the core's own two-tone run at 0.3 of the full drive and 50 mV per tone (-164 to -277 ps, attempt 3). The block run adds about 4 s of CPU per corner to the model bench, and the core's DC transfer at full drive, which the gm law no longer needs, was removed from it.

The table gives the model minus the transistors at 50 mV per tone. The first four columns come from scratch reruns in the run folders of model runs of 2026-12-25, and the last two are attempt 3 as ``make model-records`` recorded it the same day (``doc/model_records.txt``).

=========  ==========  ==========  ==========  ==========  ===========  ===========
Corner     Before,     Before,     Attempt 1,  Attempt 2,  Attempt 3,   Attempt 3,
           full gain   10 dB       10 dB       10 dB       full gain    10 dB
                       below       below       below                    below
=========  ==========  ==========  ==========  ==========  ===========  ===========
tt         -0.08 dB    +3.24 dB    -7.18 dB    -4.67 dB    +0.38 dB     +0.85 dB
ss_cold    -0.23 dB    -0.42 dB    -8.22 dB    -5.70 dB    +0.69 dB     +0.80 dB
ss_hot     +0.95 dB    +2.89 dB    -9.03 dB    -5.35 dB    +1.12 dB     +0.98 dB
ff_hot     -0.03 dB    +6.90 dB    -10.70 dB   -4.04 dB    -0.07 dB     +0.89 dB
ff_cold    -0.12 dB    +5.90 dB    -14.77 dB   -5.14 dB    +0.37 dB     +0.38 dB
=========  ==========  ==========  ==========  ==========  ===========  ===========

At 50 mV per tone the model now follows the transistors within 1 dB 10 dB below full gain at every corner (+0.38 to +0.98 dB), and within 1 dB at full gain at every corner but ss_hot (+1.12 dB). The three attempts are used, and the ss_hot miss at full gain is recorded. Because the fit drive of 0.3 of the full drive lies within 0.04 of it from every corner's control point, the figure 10 dB below full gain is not an independent check of tau_common. The full-gain figures and those at 150 mV per tone are. At 150 mV per tone below full gain the model reads 2.7 to 4.4 dB worse than the transistors, so for large signals below full gain the transistors remain the reference. The gain at the control point and the whole control curve are unchanged, because none of the new terms reaches the small-signal gain at balance. The control curve's largest difference is still -0.0788 dB (ss_hot, 10 mV), and the model_gain row reads the same 0.0089 to 0.0336 dB.

Failures met on the way:

- The model bench reads each deck from ``benches/`` as it runs it, so an edit to ``benches/model_behaviour.sp`` made during a five-corner run could have reached its later corners. The deck was put back until the run had ended, and the tt deck of that run was the old one.
- ngspice takes the last ``.param`` of a name, so a deck cannot give a default for a parameter that the bench writes ahead of it. The two-tone decks therefore take their control from every caller, the model records included.
- A tanh argument scaled by one power of the tail, on the whole argument or on its linear and cubic terms apart, left the static IM3 at full drive 3 to 6 dB too good, because one exponent cannot place the coefficient's zero. The curvature term fixed it, with a residual of 0.03 to 0.05 in that coefficient.
- A signal-dependent quad source pole, tried with values set by hand, raised the IM3 at full control as much as below it, and was dropped.
- The fit's two-tone reading first took 1 / (f2 - f1), 100 ns, as its window, which the IM3 reader refuses. It now uses the 5 MHz grid of the record.
- The tail fit divided 0 by 0 at zero drive. It now takes the ratio on the fitted points only.
- The equations test first made the followers linear with a 1 A follower current, which put the follower's overdrive at 604 V and magnified the sink knee's curvature (-60.4 against -76.3 dBc). A sharp knee of 1 mV with a follower gain of 0.999 fixed it.
- The core's two-tone block run at a 40 ps step gives IM3 within 0.04 dB of a 20 ps step and cuts that run from 37.6 to 29.4 s, so 40 ps is taken.

Failures met
~~~~~~~~~~~~

- The first transistor two-tone deck gave -69.7 dBc at 50 mV at tt with a tone gain of -62.6 dB. Its sources were written as ``dc 1.0 sin(0 ...)``, and a transient takes a sine's offset and not its dc value, so the inputs fell to 0 V. The model's deck had the same slip and hid it, because the model reads only the differential input. Both decks now put the 1.0 V in the sine's offset, and the records refuse a level at which the model and the transistors pass the tones with gains more than 1 dB apart.
- The gm fit, a bounded trust-region least squares, crawled along the valley of nearly equal fits between a stronger device and more degeneration and stopped at its evaluation limit at tt, which failed the model bench there. Levenberg-Marquardt with the bounds folded into the values converges from every start in a few hundred evaluations.
- The knee fit took a 6.3 mV knee at ff_cold from one start and a 40 mV knee in a test from another, because the residual in volts was below the solver's tolerance. It now fits in millivolts from four starts.
- OpenVAF refuses ``output`` as a name. The failed build left the old ``build/model/coeva.osdi`` in place, and ngspice ran it with "unrecognized parameter (v_knee) - ignored", only a warning. The model bench now refuses any run that prints that line.
- The equation check of the compiled model against the Python equations differed by 0.13 %. The pair shares are internal nodes, which ngspice solves only to its default reltol of 1e-3. The model decks set reltol to 1e-7, which took the difference below 1e-5.
- The core's block deck lost its steering sweep because its vectors were made after an analysis had been deleted, so they did not live in the constant plot. They are now made before the first analysis.
- ``wrdata`` refuses single values under ``wr_singlescale``, so the block decks print their operating points and the bench reads the printed values.
- A trial of the planted control fault patched the schematic in the working tree, and other runs started in that tree at the time simulated the patched control interface. Fault trials now run in a copy, and the datasheet records script copies the netlists and the layout before it starts.
- ``signoff sim`` empties a bench's whole run folder at each call, so one corner's run removed the last one's. The records scripts give each bench and corner a folder of its own with ``--out``.

Gain-code mode
--------------

The gain-code mode adds ``coeva_dac``, a res_high_po string with 33 taps on each side of its centre, and ``coeva_coded``, the VGA with the DAC on its control pins. Figures named "block run" come from ``signoff sim signoff/coeva.toml dac`` at the five corners, and figures named "code run" from ``signoff sim signoff/coeva.toml code`` (and ``code_settle`` at tt), all of 2026-12-24 with the VGA's four cells extracted and the DAC from its schematic. Scratch runs are plain ngspice decks on the same netlists and are not kept.

Transmission gates too slow at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first switches were nfet_01v8 and pfet_01v8 transmission gates at L = 0.15 um. At ss_cold and 1.71 V both halves sit near threshold with the pin at 0.96 V, so a gate of 8 um had 55 kohm of on-resistance and the pin's time constant was 34 to 38 ns (41 to 45 ns at 4 um), against the 9 ns budget (scratch runs). A wider gate adds the same share of off-switch capacitance to every pin, so width does not help. The pfet half is now pfet_01v8_lvt 4/0.35 beside an nfet_01v8 of 4/0.15, which gives at most 4.5 kohm at the centre and 6.4 kohm on the low pin at ss_cold, and a worst time constant of 7.5 ns there, on the step from code 32 to 33. The pins behave as about 0.7 to 0.8 pF, above the 0.5 to 0.6 pF that the COEVA architecture (section Gain-code mode) estimated, because the 33 off gates on each pin add more than estimated.

Control tail at the edge of triode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the centre tap on the replica of the control input stack alone (an lvt diode of 60/1 over four units of the control degeneration), the centre came out at 0.77 V and the control tail 1 mV inside triode at tt (scratch run). The replica puts the pins exactly where the tail just saturates, so it needs the margin that the architecture names. A 9.8 kohm res_high_po (RM, 2.85/85) under the replica now puts the centre at 0.91 to 0.98 V, and the tail keeps at least 102 mV from triode at code 0 and 120 mV at the top code, both at ff_hot (``make operating-point`` on 2026-12-25, run through signoff). A margin resistor of 95 um gave 120 mV but left the string's top current source only 170 mV from triode at ss_hot, so 85 um was taken.

Taps sized on the schematic bias current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first tap table was sized for a string current of 38.8 uA, the bias cell's schematic figure, while the extracted bias cell gives 37.9 uA at tt, so every code read 1.4 % low. The taps were then fitted again by ``make dac-taps`` from each corner's own block run on the extracted bias and control cells.

Fixed voltage ratio per code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut spaced its taps by 1 dB in voltage (12.6 mV times 1.122 to the power k - 1), which gives 1 dB steps only where the gain is proportional to the control. Near the top the quad switches and the steps shrank to 0.61 dB at ss_cold and 0.62 dB at ff_cold, at code 33 (code run), inside the 0.5 dB floor by only 0.11 dB. The taps now come from the mean of the five corners' gain laws, each in the DAC's own scale from its block run (``make dac-taps``), and the code run gives steps of 0.848 dB (ss_cold) to 1.137 dB (ff_hot). The refit also pulls code 1 from 12.4 to 13.1 mV at tt.

Short resistor segments
~~~~~~~~~~~~~~~~~~~~~~~

In the kit's res_high_po model the head's temperature coefficient is about -4.3e-4 /K and the body's +5.14e-4 /K, so a short segment that is mostly head does not scale with the tracking resistor. The first cut used units down to 1 um, and its per-code scale departed from the corner's scale by up to 0.43 % at ff_cold (block run). Every unit is now at least 2 um long, with up to 18 units in parallel for the finest segment.

Null under mismatch
~~~~~~~~~~~~~~~~~~~

Code 1 sits about 32 dB below full gain, so the mode needs the worst of the 30 samples' nulls at least 42 dB below full gain, against 41.6 dB (sample 9) in the last release. Scratch runs of the 30 samples with one group's mismatch left out at a time showed that the quad sets the worst samples and that the control degeneration resistors were a larger term than the loads. In sample 9 the quad gave 6.1 of the residual's 8.3 thousandths of full gain, and the null stayed at 41.63 dB with every load's mismatch left out. The COEVA architecture (section Matching budgets) overstates the loads' term, because the shunt divides the load mismatch before it reaches the drive. The shunt, the gm pair and the gm tails add nothing. Two of three allowed attempts were used:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst of 30 at tt
   * - 1
     - RC1 and RC2 each built from four 2.85/45.3 units (two parallel pairs in series), four times the area at the same resistance
     - 44.25 dB (sample 19)
   * - 2, kept
     - Attempt 1, and RE1 and RE2 each from four 2.85/24 units in the same form
     - 44.51 dB (sample 1)

Each figure is ``signoff sim signoff/coeva.toml gain_control --corner tt --samples 30``. The drive margin of the control interface is unchanged (1.018 at ff_hot), its area grew from 4469 to 6843 um2, and its drive wiring from 48.9 to 53.2 fF per side. Note that the fixed seeds are drawn in the order of the devices, so any change in the number of devices draws every sample again. One added dummy resistor moved sample 9 from 41.6 to 63.7 dB, so part of the gain from 41.6 to 44.5 dB is a new draw and not the design. With the quad's term as it is, a fresh draw reaches 42 dB about two times in three (estimate from the attributed terms). The lasting lever is the quad's area in the core, which was not changed. Netgen merges parallel kit resistors and ignores the kit's mult, so the units are separate schematic instances.

Records of the mode
~~~~~~~~~~~~~~~~~~~

``make crossings`` was rerun with the mode's rows and the model bench (2026-12-24). Every row is met at the eight crossings. The mode's largest departure of a step from 1 dB there is 0.118 dB (fs, 1.71 V, -40 C), inside the 0.152 dB of ss_cold, and its smallest range from code 1 to code 33 is 31.59 dB (fs, 1.71 V, -40 C). The crossings record labels every figure of the whole VGA's configuration "on the configured" netlists, because signoff names them so for a hand-written top level. The VGA's four cells are still simulated from their extractions there.

``make model-records`` and ``make datasheet-figures`` were also rerun on the control interface built from units (2026-12-24). The model records moved by at most 0.01 dB, and the IM3 gap at ss_hot is now 0.95 dB (-55.79 against -56.74 dBc). The datasheet's offset record is a new draw of the 30 samples, with the worst change 9.59 mV in sample 5.

Model per gain code
~~~~~~~~~~~~~~~~~~~

The model bench takes each code's control from the DAC's block run (``benches/dac.sp``) and runs the model at all 34 codes in one deck (``benches/model_code_behaviour.sp``). It holds the model to ``coeva_coded`` on transistors at codes 1, 13 and 33 (``benches/model_code.sp``, the code bench's circuit), and the model_code_gain row allows 0.5 dB. The DAC's block run gives the coded VGA's control pins to within 1e-11 V at tt (13.145324221 against 13.145324223 mV at code 1). In the first model run at the five corners (2026-12-25) the worst difference was 0.142 dB, at code 1 at ss_hot, and 0.044 to 0.142 dB over the corners.

The code error is larger than the model's 0.08 dB on the analog curve because the DAC holds the control pins at 0.94 to 0.98 V, while the model was fitted at 0.9 V and reads only their difference. The whole VGA at the DAC's common mode gives the coded VGA's gain exactly, and at 0.9 V it gives 0.064 dB less at ss_hot and 0.038 dB less at tt (scratch runs). Of the 0.142 dB at code 1 at ss_hot, 0.064 dB is this common mode and 0.078 dB the model's own error near 15 mV of control. A common-mode term in the model would recover the first part and was not added.

The transistor deck leaves out the code bench's separate operating point, which only reads the control pins, and its gains equal the code bench's in every digit at tt. The three new decks add 5.6 to 10.1 s of CPU per corner, the most at ff_cold, where the DAC deck's direct Newton iteration fails at every code. The whole-VGA sweep of the model bench (``benches/model_vga.sp``) needed gmin stepping at every one of its 48 operating points, so it now sets ``option noopiter``, which saved 2.3 to 2.6 s per corner with every printed figure unchanged at the five corners. The same option on the control and core block decks saved more, but moved their tables by about 3e-8 relative, and the fits turned that into changes in printed figures (steering_top 1.00006 to 0.998434 at tt), so those decks kept direct Newton at first (section Simulation time of the model bench).

The first five-corner run of the new bench stopped at ff_cold with "unknown subckt: xdac". The bench's source was edited two seconds before signoff started that corner, which then ran the new code on a configuration whose model bench did not yet list the DAC. The fix was to finish edits before a run starts. It also showed that a missing DAC netlist fails the bench rather than passing.

Simulation time of the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the code decks and the quad's tail term, the model bench took 114 s of CPU at tt against 78 s before the tail term (runs of 2026-12-25), and the first CI run with both printed 5580 s of CPU, over the 75-minute budget. The model bench runs 15 times in CI, at five corners in the rows and again in two planted faults. Part of the rise was the host: the control interface's block deck, which did not change, took 34 to 36 s in the later runs against 28 s in the morning. The rest was the core's two-tone block run (about 11 s), the gm pair's fit on the transfer at twice the full drive, whose first two starts now take 480 to 660 evaluations (about 12 s), and the code decks (about 8 s). Every operating point of the control and core block decks also needed gmin stepping (320 and 414 notes of it in one run's logs). Both decks now set ``option noopiter``, which cut the bench at tt from 109 to 92 s of CPU. Their tables moved by at most 2e-7 relative, but the steering fit is poorly conditioned between v_quad, v_cubic and steering_top, so printed figures moved in the fourth digit: at tt steering_top went from 0.999922 to 0.998293 and v_quad from 282.95 to 282.53 mV, while model_gain went from 0.0134 to 0.0130 dB, model_code_gain from 0.0977 to 0.0990 dB and im3_stretch from -56.11 to -56.12 dBc. The time-constant fit also solved the gm pair for each trial value, which it now does once. The next CI run printed 5293 s of CPU (1215 s on eight cores). The model bench of the commit before the tail term, rerun at tt straight after it, took 106 s of CPU against 75 s that morning, so the host then ran about 41 % slower than when the last release's 3937 s was measured. Scaled by that, the run comes to about 3750 s, but the printed figure is the one that counts, and it is over the budget. The model records cited in these notes were made after this change (``make model-records`` of 2026-12-25, 1016 s), and only the figures at tt moved, in the last printed digit.

Gain logic
----------

The gain logic adds ``coeva_gain`` in ``rtl/coeva_gain.sv``, its testbench, its flow on sky130hd and the mixed-signal bench ``benches/code_logic.sp``. Figures named "testbench run" come from ``signoff sim signoff/coeva.toml logic_icarus`` and ``logic_verilator``, "flow run" from ``signoff sim signoff/coeva.toml logic_flow``, and "logic bench" from ``signoff sim signoff/coeva.toml code_logic`` at tt and ss_cold, all of 2026-12-25. The testbench found no fault in the first cut of the RTL. Six scratch mutants of the RTL (no reset of code, a gap of two periods, a step down that wraps at 0, no clamp, code changing at the break, and the live shift register read in place of the holding register) were each caught in Icarus.

Forty output bits in one d_cosim port
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first wrapper for d_cosim brought select[33:0] and code[5:0] out as one 40-bit output vector. Icarus's shim for d_cosim carries at most 32 bits per port, so the selects landed on the wrong nodes, and ngspice then ran at full load without progress at 432.5 ns of the transient until the scratch run was ended. The wrapper now has one 7-bit input and two 20-bit outputs, and the deck lists all 40 outputs in one bracket, in port order. ``tests/test_coded.py`` holds every port of the wrapper to 32 bits at most.

Command benches run once for each corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``no_corners`` on the testbench's command benches and no corners on their rows, ``signoff sim`` ran each command once for each of the five corners, five at a time in the same build folder. The runs collided there, with "vpi error: bad global property" and syntax errors from vvp. Each logic row now names ``corners = ["tt"]``, with the reason that no kit corner bears on the RTL or on the flow's own corners, so each command runs once. The testbench and flow figures are therefore listed at tt in the sign-off tables, although neither depends on a kit corner.

The flow's own findings
~~~~~~~~~~~~~~~~~~~~~~~

The routed block meets its rows with margin (flow run): 3.06 ns of setup slack at the slow corner, which is the Liberty of ss, 1.60 V and 100 C, below the specification's 1.71 V, and 0.124 ns of hold slack at the fast corner (ff, 1.95 V, -40 C), with no DRC or antenna violation. The worst setup path runs from the target register to the selects, and the worst hold check is the removal check from the reset synchroniser. A scratch copy of the constraints without sclk, slatch and sdata left the setup slack unchanged, and only check_setup showed 13 unclocked register pins and 14 unconstrained endpoints, so the row logic_timing_checks holds check_setup's warnings at zero. Both corners are timed with the one extraction of the routed block (6_final.spef), because the platform has one rule set for parasitics.

The padding of the tie cell that the flow's notes give against npc.2 changed nothing here, and a scratch Magic full DRC on the flow's GDS found no npc.2 error. That scratch check reported 85 licon.8a markers, each at a dfrtp_1 instance. They were not looked into further, and no row reads Magic's or KLayout's DRC of the flow's GDS.

The logic bench
~~~~~~~~~~~~~~~

The logic starts with every select open until select_0 closes after reset, so the operating point finds the DAC's control pins floating and ngspice needs gmin stepping. It completes, and code 0 has settled well before the first step. The step is capped at 200 ps. Against 50 ps every settling figure moved by at most 0.01 ns at tt and at ss_cold, for about half the CPU time.

Drawn DAC
---------

``layout/coeva_dac.tcl`` draws the DAC on the shared procedures, with the tap switch in ``layout/dac_switch.tcl`` and the current sources and the centre replica in ``layout/dac_sources.tcl``. The string is one array of 2.85 um res_high_po stripes, one column per segment from the centre out, with the plus units on even rows and the minus units on odd rows of the same column, and a dummy stripe at both ends of every column. Facing heads of two columns therefore always share a polarity and are bridged on metal1 row by row, and each tap's two bars on metal2 run down over the taller column's heads to its switch. Figures named "DAC run" come from ``signoff run signoff/coeva_dac.toml`` and figures named "mode run" from ``signoff run signoff/coeva.toml``, both of 2026-12-25 with every cell drawn and extracted.

Strap budget
~~~~~~~~~~~~

The extraction holds capacitance only, so the resistance outside the resistors was worked out from the script's geometry, with the cut counts read from ``build/layout/coeva_dac.gds`` and the kit's values in Magic's technology file (metal1 and metal2 0.125 ohm/sq, metal3 0.047 ohm/sq, mcon 9.3 ohm, via1 4.5 ohm and via2 3.41 ohm a cut). A tap is sensed where its switch meets the bar, and no DC current flows there, so each step counts the path from the sense point of the tap below to that of its own tap.

- The bridge between two facing heads is 0.6 um of metal1 between head metals 2.81 um wide and 2.045 um long. With the current spread over both heads it counts as 1.98 um, or 0.088 ohm a row.
- Each head's own contact array, which the kit's generator draws, holds 48 mcon cuts (0.194 ohm). The kit's res_high_po model has a head term, which is taken here to end at the head's local interconnect, so the two arrays of a unit are counted as well.
- From segment 3 out every unit of a segment faces a unit of the segment below, so a step adds (2 x 0.194 + 0.088) ohm over its units. The rows that only the taller column has reach their bar through 14 via1 cuts (0.32 ohm), which carries no current at the sense point and only a share of a unit's current elsewhere.
- Segment 1 has 3 units and segment 2 has 18, so the first gap is widened to 6 um and its two bars are 2.5 um of metal2 under metal3 (0.0137 ohm/um together), with 49 via1 cuts on each row and 36 via2 cuts on every other row. The current gathers from 120 um of bar into the three middle rows, so the bar's end, where switch 1 senses, sits above its middle by the string current times 0.205 ohm (r l / 4, with l = 60 um from the middle to each end). Step 1 takes that and its own heads and vias (0.40 ohm), and step 2 loses a third of it against the mean of its units.

.. list-table::
   :header-rows: 1

   * - Steps
     - Units
     - Segment (ohm)
     - Straps and vias drawn (ohm)
     - With the heads' contacts (ohm)
     - Share of the segment
   * - 1
     - 3
     - 171.2
     - 0.27
     - 0.40
     - 0.23 %
   * - 2
     - 18
     - 20.9
     - 0.013
     - 0.035
     - 0.17 %
   * - 3 to 21
     - 16 to 3
     - 23.4 to 176.2
     - 0.006 to 0.029
     - 0.030 to 0.159
     - 0.09 to 0.13 %
   * - 22 to 28
     - 2
     - 195.4 to 356.7
     - 0.044
     - 0.238
     - 0.07 to 0.12 %
   * - 29 to 33
     - 1
     - 399.5 to 969.1
     - 0.088
     - 0.476
     - 0.05 to 0.12 %

The straps and vias that the script draws stay within the budget of 0.4 ohm, 2 % of the smallest segment, at every step, with 0.013 ohm on that segment itself. Counted with the generator's own head contacts, the five single-unit steps come to 0.48 ohm. That is above 0.4 ohm but at most 0.12 % of their own segments, which moves a 1 dB step by about 0.001 dB. A unit's two contact arrays alone are 0.39 ohm, so only more units per segment would bring those steps under 0.4 ohm. The segment resistances are the schematic's figures at tt, and step 2's figures leave out the third of the first bar's rise that takes 0.068 ohm off that step.

Rail strap on a head
~~~~~~~~~~~~~~~~~~~~

A scratch LVS of the string alone, with a strap joining the two vss rails at the array's right end, found tap_p33 shorted to tap_n33 and to vss. The strap had been drawn against the outer heads' metal1. It now stands 1 um clear of the heads.

Second GDS write in one Magic session
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In Magic 8.3.629 a second ``gds write`` in one session dropped the resistor implant (86/20), so every res_high_po extracted as res_generic_po and LVS failed (scratch runs, on a bare resistor too). Each layout script writes its GDS once.

Generators under a lambda snap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Called under a lambda snap, the kit's generators drew other device shapes, and ``sky130::mcon_draw`` drew no contacts. The switch cell is drawn with internal units and snap and restores the caller's. The generator also staggers the gate contacts of a two-finger 0.15 um nfet, so the two fingers of NP and NN are joined by a poly bar.

Pin capacitance above the estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An AC run of the extracted control interface with the extracted bias cell (scratch configuration, 1 MHz, 0.9 V common mode) gave 538 to 549 fF on each control pin at the null, as the COEVA architecture (section Gain-code mode) estimates, but up to 1056 fF at tt, 1198 fF at ss_cold and 967 fF at ff_hot at full control. The pin of the device that is turning off grows, because its source follows the tail that the other pin moves the other way. The DAC's bench loads each pin with 1.198 pF and the 10 fF wire estimate.

Settling on the drawn DAC
~~~~~~~~~~~~~~~~~~~~~~~~~

On the schematic the DAC's own bench gave 31.8 ns out of code 0 and 32.8 ns for the slowest step (32 to 33) at ss_cold. The DAC run gives 35.0 ns and 37.7 ns there, against 50 ns, because the extraction adds 2284 fF of wiring, most of it on the control buses along the 250 um switch row and on the tap bars. In the mode run the settling from the logic's make edge moved from 19.8 to 23.1 ns out of code 0, from 20.4 to 24.6 ns for the steps, and from 26.0 to 31.4 ns for the serial jump, all at ss_cold.

Code rows on the drawn DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every level of the mode run came out about 0.5 % above the schematic's, because the drawn current sources give 0.5 % more current. The DAC's block run at tt gives a string current of 38.10 uA on the drawn DAC against 37.92 uA on its schematic, and code 1 at 13.145 against 13.079 mV. The schematic's devices carry source and drain series resistance (nrs and nrd of 0.29 um over W), and the extracted devices carry none. A scratch copy of the schematic without it gave 13.208 mV, so that resistance accounts for the change and more. The taps scale together, and the steps move only because the codes slide a little along the gain law. The least step at ss_cold fell from 0.848 to 0.837 dB, and the largest departure from 1 dB rose from 0.152 to 0.163 dB (``make code-records``). The taps were not fitted again, because every code row keeps its margin and a refit would change each segment by about 0.5 %, two grid steps of the layout.

Block run on the drawn DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC's block run (``benches/dac.sp``), which ``make dac-taps`` reads, took the string current from device probes of PS1, PS2 and MN, and ngspice refused them on the drawn DAC, whose devices are renumbered by the extraction. The bench now divides the drop across segment 33 on each side, which carries the whole string current, by the current of a copy of that segment in the bench. On the schematic the two readings agree to within 1e-8 (37.917938 uA at tt). ``tests/test_dac_layout.py`` holds the copy, and the layout's segment table, to the schematic's sizes, because LVS does not compare resistor bodies.

Centre under mismatch
~~~~~~~~~~~~~~~~~~~~~

At code 0 at ss_hot, in 30 mismatch samples on the schematic with the DAC driving the pins of the whole VGA, the control tail keeps at least 65.9 mV from triode (sample 13) and at most 166.0 mV, against 117.0 mV without mismatch (``python3 tools/operating_point.py --mismatch``, 2026-12-25, in ``doc/operating_point.txt``). In sample 13 the string's top copy gives 36.26 uA and its bottom sink 39.20 uA, and the centre sits at 0.933 V.

DAC schematic fault no longer reaches the rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the DAC drawn, every row simulates its extraction, so the planted schematic fault that gives switches 5 and 6 each other's taps no longer reaches code_monotonic. It stays as a listed miss. LVS in the DAC's configuration refuses that schematic, and the same slip drawn in the layout (the select pins of codes 5 and 6 exchanged) fails code_monotonic in the mode run and LVS in the DAC run.

Simulation time of the drawn DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted DAC holds 435 resistor stripes (70 of them dummies), 361 transistors (the switches' gates are split in two fingers) and 1055 capacitors, where the schematic holds 66 resistor instances with mult and 212 transistors. A code bench run at tt took 31 to 43 s of CPU on it against 21 to 29 s on the schematic (scratch runs of the same deck, which vary from run to run on this machine), and the first CI run on the drawn DAC took 5648 s of CPU, over the 75-minute budget, although the crossings ran beside it. Every code and every AC point of the code bench starts from a fresh operating point, and ngspice's direct Newton iteration failed at each of them before dynamic gmin stepping found it. The bench now sets ``option noopiter``, which goes straight to gmin stepping. It cut a run at tt from 31 to 39 s to 22 to 27 s, and every figure came out unchanged in all printed digits at tt and ss_cold. In the next CI run a few figures at other corners and in some samples moved in the fourth digit (code_monotonic at ss_hot from 0.99642 to 0.99646 dB), and CI took 4345 s of CPU, and 3937 to 4060 s in the three runs after it, which gave the same table of rows. Removing the 70 dummies from a scratch copy of the netlist saved little.

Records tools on the drawn DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``make code-records`` on the drawn DAC stopped at every corner with "there is no file build/records/code/layout/coeva_dac.gds", because the records script copied only the VGA's four layouts into its snapshot. It now copies the DAC's too. The datasheet records, given the DAC's layout as well, then named their netlist as a plain list of cells, because the check that gives the record's own netlist words compared the drawn cells with the cells that the run held, and the VGA's benches hold no DAC. The check now compares only the drawn cells that the run held.

Area
~~~~

The DAC is 48832 um2 (DAC run), of which the string array takes about 257 by 133 um. Its columns taper from 38 rows at segment 2 to 4 rows at segment 33, and the space above and below the short columns is left open, because the bars and the dummies' ties run through it. A string folded into two bands would roughly halve the array and was not tried in this release.

Records on the drawn DAC
~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` was rerun on 2026-12-25 with every cell drawn, the DAC's included, and its own configuration added to the record. Every row is met at the eight crossings. The mode's largest departure of a step from 1 dB there is 0.130 dB (fs, 1.71 V, -40 C), inside the 0.163 dB of ss_cold, and its smallest range from code 1 to code 33 is 31.57 dB (fs, 1.71 V, -40 C). The DAC alone settles out of code 0 in 38.1 ns at slow devices with fast passives and -40 C, the most of its eleven corners, against 50 ns. The whole record took 155 CPU minutes. ``make code-records`` and ``make datasheet-figures`` were rerun on the drawn DAC the same day. The datasheet's figures came out unchanged in every digit, because none of their benches holds the DAC.

Record tools
------------

The record scripts in ``tools/`` had grown to 2495 lines against the 2100 set for them when the DAC was added, more than any circuit of the project. Each script ran ``signoff sim`` in its own way, and kept its own text tables, readers and figure saving. The runs, checks, tables, readers and the small PNG writer now live once in ``tools/records.py``. The operating-point record wrote its decks and a kit header in Python and ran ngspice itself, and the DAC tap fit wrote its resistor deck, so both are now plain decks in ``benches/`` (``operating_point.sp``, ``operating_point_code.sp`` and ``resistor_law.sp``), run through ``signoff sim`` like every other record. ``tools/`` now holds 2098 lines with the model records' new tables. Every text record came out the same from the rewritten scripts (reruns of 2026-12-25), except for those below. The datasheet's figures and the gain-curve plot are now written with 64 colours and the corner colours of the other figures, which makes them three to four times smaller. The committed code records had been made before the code bench went straight to gmin stepping, and their rerun moved two figures at ss_hot in the last digit (the null from -85.169 to -85.168 dB), so ``make code-records`` was run again on 2026-12-25.

Operating point without the kit's compatibility mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The operating-point record, run through ``signoff sim`` for the first time, changed in 200 of its 224 device rows, mostly in the last printed digit. The old script ran ngspice on its own deck without the kit's ``set ngbehavior=hsa``, which every signoff run sets, and a rerun of the old deck with that setting gave the new record exactly. The control tail's least margin with the DAC on the pins is now 102 mV (ff_hot, code 0) instead of 103 mV. The smallest margin of all, the control tail at ss_hot at the null, stays at 56 mV. In the new decks ngspice read ``$device[vgs]`` as an index into a list variable, so they write ``@m.xdut.{$device}[vgs]``. ``make operating-point`` then exited 2, because the Makefile still passed the ``--output`` option that the shorter script no longer takes, and the Makefile was changed with it.
