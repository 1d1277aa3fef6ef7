Design notes
============

Each note records a failure met while the first circuit was designed, with its cause and the fix now in the design. Figures named "prototype" come from plain ngspice runs of a hand-written SPICE prototype that preceded the schematics. Figures named "sign-off run" come from ``signoff run signoff/coeva.toml`` of 2026-12-24 on the schematic netlists. The prototype decks were scratch work and are not kept.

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

With a quad of 40/1 the bandwidth at 20 dB below full was 14.6 % higher than at full gain (prototype), against the 15 % limit. The quad source pole moves up by about the square root of 2 from full switching to balance, because two devices at half current have more transconductance than one at full current, and the gm stage has a zero from the capacitance at its sources that this pole partly cancels at full gain. A quad of 18/0.35 still gave 9.7 %, and removing the tails' junction capacitance did not help, so the spread is in the structure. The quad of 36/0.7 gives 12.1 % at tt and 13.3 % at ss_hot (sign-off run). Lowering the load pole until it dominates would narrow the spread, at the cost of bandwidth, and is the next lever.

Offset change with a short quad
-------------------------------

A quad of 24/0.5, chosen for bandwidth, gave an offset change of 17.3 mV in the worst of 30 samples (prototype), against 15 mV. At the null the quad pairs' threshold mismatch splits the load current, and at a fixed current the DC sensitivity falls with L alone. A control pair four times larger left the worst sample at 14.6 mV, while a quad four times larger brought it to 8.7 mV, so the quad dominates. The quad of 36/0.7 gives 14.5 mV (sign-off run), which is the tightest row of the first cut. Its 25 um2 is below the 40 um2 of the matching budget (COEVA architecture, section Matching budgets), because the 40/1 quad of the budget widened the bandwidth spread to 14.6 %. The gm pair (60 um2) and the tails (450 um2) are larger than their budgets, so the offset row is still met. Trials on the schematic with the quad at 41/0.8 and 46/0.9 gave 13.0 mV and 11.7 mV, with a spread of 14.2 % and 15.2 % at ss_hot, so the two rows trade against each other through the quad's length.

Transient gain error from the well junction diode
-------------------------------------------------

The gain bench read 6.54 dB with a 10 ps step and 7.27 dB with 2 ps, against 7.25 dB in AC, and the phase moved by 3 degrees with the step. The residual of the output against a fitted sine was a periodic staircase of about 2 mV. It came from the kit's parasitic p-well to deep n-well diode (``sky130_fd_pr__model__parasitic__diode_pw2dn``), placed to model each follower's isolated well, which ngspice reports with "IKR too small" and which steps in transient. Removing it made the residual 2 nV. The well junction is now an estimated 125 fF capacitor from each output to vdd, the value of that diode in AC at the 1.3 V reverse bias it sees. The transient gain now agrees with AC to 0.003 dB at tt.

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

``make operating-point`` was run once, ss_cold first, and its output is ``doc/operating_point.txt``. It gives every stacked device at ss_cold, tt, ss_hot and ff_hot, at the null and at full control, with the input held at its 200 mV peak. No conducting device leaves saturation at any of the four corners. The smallest margins are the gm pair's high side at ss_hot at the null (59 mV), the control tail at ss_hot at the null (58 mV) and the low-side gm tail at ss_cold (72 mV). The peak Vov of the fully-on quad device is 0.27 V at ss_hot, inside the 0.31 V that review item R4 sets. At ff_hot the full-scale drive is 0.244 V, only at the bound of 1.41 Vov_q times the square root of 1.5, and the off quad device (M4) still carries 24 uA at the input peak. No first-cut fix is made for these, because every row is met at every corner on the schematic. The corner work should start at ss_hot for the gm pair and at ff_hot for the drive.
