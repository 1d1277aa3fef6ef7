COEVA datasheet
===============

COEVA is a constant-bandwidth IF variable-gain amplifier for a radio receiver, built on the SKY130 PDK (sky130A, 1.8 V devices). A degenerated nfet_01v8 pair turns the differential input voltage into a signal current. An nfet_01v8_lvt Gilbert quad with cross-coupled drains splits that current between two fixed res_high_po loads, and nfet source followers drive the outputs. The quad is steered by a degenerated control pair, so the gain follows the quad's steering and passes through a null at zero control. Because the current in each load does not depend on gain, the load drop and the output common mode stay put while the gain moves over more than 30 dB. The impedance of the load nodes does move, because the quad's output resistance changes with its state. From full gain to the null it falls by 4 to 7 % and its pole rises by 8 to 12 %. This movement, with that of the quad source pole, puts the bandwidth at 20 dB below full gain up to 11.2 % above the bandwidth at full gain (section Frequency response).

At typical conditions you get 6.3 dB of differential gain at full control, a -3 dB bandwidth of 779 MHz at full gain and 849 MHz at 20 dB below it, and a null more than 80 dB below full gain, for 3.4 mW from 1.8 V.

Every figure in this datasheet comes from a simulation that is named beside it. "Extracted core" means the whole VGA with the core (gm pair, tails, degeneration, quad and loads) as its drawn layout, extracted with capacitance, and with the bias, control and buffer cells as schematics. "Model" means the Verilog-A behavioural model, with its parameters fitted at the same corner.

Block diagram
-------------

::

                         iref (20 uA)
                           |
                      +----------+ bias_control +---------------+
                      |  coeva_  |------------->| coeva_control |<-- control_p/n
                      |  bias    |              +---------------+
                      +----------+                     | drive_p/n
                bias_gm |      | bias_buffer           v
    in_p/n   +------------------------------------------------+  load_p/n  +--------------+
    -------->|  coeva_core: coeva_gm  ->  coeva_quad and loads |----------->| coeva_buffer |--> out_p/n
             +------------------------------------------------+            +--------------+

Pins
----

The subcircuit ``coeva`` (``cells/coeva.spice``) has its pins in the order of this table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
   * - in_p, in_n
     - input
     - 1.0 V common mode, driven through 100 ohm per side
   * - control_p, control_n
     - input
     - 0.9 V common mode, 0 V (null) to 0.6 V (full gain) differential
   * - out_p, out_n
     - output
     - source followers, 0.5 pF each
   * - iref
     - input
     - 20 uA sunk into a diode-connected nfet
   * - vdd
     - supply
     - 1.71 to 1.89 V
   * - vss
     - supply
     - 0 V

out_p minus out_n is in phase with in_p minus in_n when control_p is above control_n.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 85 C
   * - Input common mode
     - 1.0 V, with 100 ohm source resistance per side and edges of 50 ps
   * - Control common mode
     - 0.9 V
   * - Control, differential
     - 0 to 0.6 V
   * - Load
     - 0.5 pF on each output
   * - Reference current
     - 20 uA into iref

The five corners of the sign-off are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C, slow passives), ss_hot (1.71 V, 85 C, slow passives), ff_hot (1.71 V, 85 C, fast passives) and ff_cold (1.89 V, -40 C, fast passives).

Every row was also run at eight crossings that these corners leave out: slow devices with fast passives when cold, fast devices with slow passives when hot, fast and slow devices at 1.89 V and 85 C, and the skewed sf and fs processes at 1.71 V and both temperature ends. Every row is met there too. The least full gain is still that of ff_hot, the least gain step is 0.025 dB (slow devices, fast passives, -40 C) and the least full-gain bandwidth is 652 MHz (sf, 1.71 V, 85 C). The record is ``doc/crossings.txt``, made by ``make crossings`` on 2026-12-24.

Controlling the gain
--------------------

Drive control_p and control_n differentially about 0.9 V. Zero difference is the null and 0.6 V is full gain. A negative difference gives the same gain with the output inverted, so keep the control at or above zero when the output phase matters. The control pins draw no DC current and need no particular source, but they were simulated behind 100 ohm per side.

Near the null the gain in V/V rises in proportion to the control, so the gain in dB rises steeply over the first 0.1 V. It then flattens as the quad switches, and keeps rising up to 0.6 V at every corner, by at least 0.027 dB over the last 25 mV step (ff_cold) and by 0.11 dB at tt (``signoff run signoff/coeva.toml``, 2026-12-24). The control pair is degenerated enough that it is still steering at 0.6 V, and its tail current comes from a replica branch in the bias cell that tracks the quad's overdrive, so the quad reaches full switching near 0.6 V at every corner instead of near 0.35 V at the cold ones. An AGC loop that steps the gain in dB must therefore follow the inverse of this law. The table gives the law on the extracted core at tt, at 100 MHz, from ``make model-records`` on 2026-12-24 (``doc/model_records.txt``).

.. list-table::
   :header-rows: 1

   * - Control (V)
     - Gain (dB)
     - Below full (dB)
   * - 0.00
     - -86.1
     - 92.5
   * - 0.01
     - -23.7
     - 30.0
   * - 0.03
     - -14.1
     - 20.5
   * - 0.05
     - -9.6
     - 16.0
   * - 0.10
     - -3.4
     - 9.7
   * - 0.15
     - 0.36
     - 6.0
   * - 0.20
     - 2.90
     - 3.4
   * - 0.30
     - 5.49
     - 0.86
   * - 0.40
     - 6.19
     - 0.16
   * - 0.60
     - 6.35
     - 0

.. figure:: model_gain_control.png

   Gain against control at the five corners, extracted core (solid) and model (dashed), and the model's error. Made by ``make model-records`` on 2026-12-24.

Specification rows
------------------

The table gives every row of the specification with its limit and its least, typical and greatest figure. The typical figure is the one at tt, or the median where the row runs 30 fixed-seed mismatch samples at tt. Each figure comes from ``signoff run signoff/coeva.toml`` and ``signoff run signoff/coeva_core.toml``, run on 2026-12-24 on the project as released here, as the table's generator states. Every row is met. The stretch rows are printed and gate nothing.

.. include:: datasheet_rows.rst

Frequency response
------------------

The output pole of the followers into 0.5 pF, near 1 GHz, dominates the response. The next poles are those of the load nodes and the quad sources, and both move with gain. At full gain each load sees one fully-on quad device, cascoded by the gm pair, while at the null it sees two devices at half current, whose output resistance is lower. The load-node impedance therefore falls and its pole rises as the gain is turned down. The bandwidth at 20 dB below full gain is the higher of the two at every corner, by 8.9 % at tt and by at most 11.2 % at ss_cold (bandwidth_match in the table above), and the corners fall in the same order by this spread as by the rise of the load-node pole.

The table gives the differential impedance of the load nodes at 1 MHz and its -3 dB pole, from an AC test current between load_p and load_n with the input at rest. It was made by ``python3 tools/datasheet_figures.py --simulations 3`` on 2026-12-24 on the extracted core, and ``doc/datasheet_figures.txt`` also gives the control setting 20 dB below full gain, whose figures are within 0.2 % of the null's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Full gain (ohm)
     - Null (ohm)
     - Change (%)
     - Pole at full gain (MHz)
     - Pole at the null (MHz)
     - Change (%)
   * - tt
     - 1527
     - 1442
     - -5.6
     - 1509
     - 1663
     - +10.2
   * - ss_cold
     - 1690
     - 1570
     - -7.1
     - 1351
     - 1516
     - +12.2
   * - ss_hot
     - 1770
     - 1674
     - -5.4
     - 1258
     - 1388
     - +10.4
   * - ff_hot
     - 1346
     - 1290
     - -4.2
     - 1721
     - 1863
     - +8.2
   * - ff_cold
     - 1283
     - 1211
     - -5.7
     - 1859
     - 2046
     - +10.0

At ss_hot the load-node pole at full gain is 1.26 GHz, not far above the output pole. The behavioural model holds one load pole that does not move with gain, so use the transistors for the bandwidth at reduced gain.

.. figure:: frequency_response.png

   Gain from the differential source EMF to the differential output, at full gain and at 20 dB below, at the five corners, on the extracted core. Made by ``make datasheet-figures`` on 2026-12-24.

Linearity
---------

The input 1 dB compression point at 100 MHz and full gain is 383 mV peak differential at tt and 341 mV at ff_cold, the lowest of the corners (input_p1db in the table above). The plot below comes from a finer amplitude sweep, which puts the tt point at 385 mV. On the extracted core, two tones of 50 mV peak each (95 and 105 MHz) at full gain give third-order products 54.0 to 56.4 dB below each tone over the corners. The model gives 54.1 to 56.8 dB, within 0.41 dB of the transistors at every corner (``make model-records`` on 2026-12-24).

.. figure:: compression.png

   Output against input amplitude at 100 MHz and full gain, at tt and ff_cold, on the extracted core. Made by ``make datasheet-figures`` on 2026-12-24.

.. figure:: model_im3.png

   IM3 at full gain against the level of each tone, at the five corners, extracted core (solid) and model (dashed). Made by ``make model-records`` on 2026-12-24.

Output level, swing and noise
-----------------------------

The rows do not cover the following figures, which a user of an IF VGA needs. They come from ``make datasheet-figures`` on 2026-12-24, on the extracted core, and ``doc/datasheet_figures.txt`` gives each of them at every corner.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - Least
     - Greatest
   * - Output common mode (V)
     - 0.576
     - 0.429 (ss_hot)
     - 0.734 (ff_cold)
   * - Output swing at 1 dB compression, peak differential (mV)
     - 687
     - 561 (ff_hot)
     - 742 (ss_cold)
   * - Input noise density at 100 MHz, full gain (nV/sqrt(Hz))
     - 8.3
     - 6.7 (ff_cold)
     - 10.1 (ss_hot)
   * - Noise figure at 100 MHz, full gain, 200 ohm source (dB)
     - 13.6
     - 11.7 (ff_cold)
     - 15.2 (ss_hot)
   * - Input noise density at 100 MHz, 20 dB below full (nV/sqrt(Hz))
     - 84
     - 67 (ff_cold)
     - 104 (ss_hot)
   * - Noise figure at 100 MHz, 20 dB below full (dB)
     - 33.4
     - 31.4 (ff_cold)
     - 35.3 (ss_hot)

The output common mode does not move with gain (at most 0.065 mV over the control range, sign-off run), but it follows the followers' gate-source voltage from corner to corner, so a following stage should be AC coupled or accept 0.43 to 0.73 V.

The noise figures are an estimate from ngspice ``.noise``, referred to the differential source EMF with the 200 ohm source held noiseless and its own noise at 290 K added for the noise figure. Before these figures were taken, a lone res_high_po of the load size was checked in the same run against 4kTR at every corner, in both the schematic and the extracted form, and agreed to four digits, so the kit's poly resistors do make noise in these simulations. Below full gain the input noise rises about as fast as the gain falls, because the loads and the followers stay the same while less of the signal current reaches them.

Offset
------

The untrimmed differential output offset is set mainly by the quad's mismatch. Its change from the null to full control is at most 7.2 mV in 30 fixed-seed mismatch samples at tt, against the limit of 15 mV.

.. figure:: offset_samples.png

   Change of the untrimmed output offset over the control range in 30 mismatch samples at tt, on the extracted core. Made by ``make datasheet-figures`` on 2026-12-24.

Stability and start-up
----------------------

COEVA contains no feedback amplifier and no self-biased block. Every bias comes from the 20 uA reference through mirrors. The control tail's branch (a replica of a quad device at its zero-drive density, and a wider device over a res_high_po that turns the difference of their gate-source voltages into current) is fed from that reference and holds no loop, so it has no second operating point and no start-up row applies. A later change that adds a loop, such as a common-mode feedback or a digitally stepped AGC, must add those rows with it. This release contains no logic.

Behavioural model
-----------------

``model/coeva.va`` is a Verilog-A model of the whole VGA for OpenVAF, with the same pins as the subcircuit. ``make model`` compiles it into ``build/model/coeva.osdi``. In ngspice you load it with ``pre_osdi`` and instance it with an N line and a ``.model`` card of type ``coeva``. Its parameters, which the model bench fits at each corner from block runs of the same netlists, are listed in ``doc/model_records.txt``.

The model holds these equations:

- the gm pair and the control pair as degenerated pairs of EKV devices, which run from the tanh of weak inversion to the square law;
- the control interface's drive as its steered current times a drive resistance;
- the quad's small-signal steering as tanh of the drive over one voltage plus the cube of the drive over another;
- the fixed loads with one pole;
- the followers as square-law devices above sinks that leave saturation at low output, each carrying its sink current and the current of its output capacitance, into your load.

From 10 mV to 0.6 V of control the model is within 0.075 dB of the extracted core at every corner, and within 0.029 dB at the control setting 10 dB below full gain, which is what the model_gain row holds (``make model-records`` on 2026-12-24). The gm pair's law is fitted at full control, so it carries the quad's own compression there. Below full gain the quad adds more intermodulation than the model shows, so use the transistors for linearity at reduced gain. The model also has no offset, no mismatch and no noise, and gives the inputs no capacitance. Its control interface is fitted to the odd part of the block run, so an input offset of the control pair is not carried into it.

Layout
------

.. figure:: coeva_core_layout.png

   The drawn core, 5602 um2, plotted by ``make layout-plot``. From the bottom up: the tails in a two-dimensional common centroid with the degeneration resistor on the axis, the gm pair, the quad in two rows (ABBA over BAAB, with a dummy at each end of each row) and the loads between end dummies, inside a ring of substrate taps.

Open items
----------

The planted fault that mislabels a quad drain in the quad schematic is not caught by the whole VGA's rows, because they simulate the extracted core. LVS of the drawn core refuses the same schematic, and the same slip drawn in the layout is caught. The case is listed in ``signoff/pending``, so ``signoff run signoff/coeva.toml`` ends in SIGNOFF OPEN rather than SIGNOFF PASS.
