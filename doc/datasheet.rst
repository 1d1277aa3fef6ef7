COEVA datasheet
===============

COEVA is a constant-bandwidth IF variable-gain amplifier for a radio receiver, built on the SKY130 PDK (sky130A, 1.8 V devices). A degenerated nfet_01v8 pair turns the differential input voltage into a signal current. An nfet_01v8_lvt Gilbert quad with cross-coupled drains splits that current between two fixed res_high_po loads, and nfet source followers drive the outputs. The quad is steered by a degenerated control pair, so the gain follows the quad's steering and passes through a null at zero control. Because the current in each load does not depend on gain, the load drop and the output common mode stay put while the gain moves over more than 30 dB. The impedance of the load nodes does move, because the quad's output resistance changes with its state. From full gain to the null it falls by 4 to 7.5 % and its pole rises by 8 to 13 %. This movement, with that of the quad source pole, puts the bandwidth at 20 dB below full gain up to 12.3 % above the bandwidth at full gain (section Frequency response).

At typical conditions you get 6.1 dB of differential gain at full control, a -3 dB bandwidth of 901 MHz at full gain and 996 MHz at 20 dB below it, and a null more than 80 dB below full gain, for 3.6 mW from 1.8 V.

Every figure in this datasheet comes from a simulation that is named beside it. "Extracted" means the whole VGA with all four leaf cells (bias, control interface, core and buffers) as their drawn layouts, extracted with capacitance. "Model" means the Verilog-A behavioural model, with its parameters fitted at the same corner.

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

Every row was also run at eight crossings that these corners leave out: slow devices with fast passives when cold, fast devices with slow passives when hot, fast and slow devices at 1.89 V and 85 C, and the skewed sf and fs processes at 1.71 V and both temperature ends. Every row is met there too. The least full gain is still that of ff_hot, the least gain step is 0.028 dB (slow devices, fast passives, -40 C) and the least full-gain bandwidth is 745 MHz (sf, 1.71 V, 85 C). Each drawn block's own row is met there as well, the control interface's drive margin by the least, at 1.007 (fs, 1.71 V, 85 C). The gain-code mode's largest departure of a step from 1 dB there is 0.130 dB (fs, 1.71 V, -40 C), inside the 0.163 dB of ss_cold, and the DAC alone settles out of code 0 in at most 38.1 ns (slow devices, fast passives, -40 C). The record is ``doc/crossings.txt``, made by ``make crossings`` on 2026-12-25 with every cell drawn, the DAC's included. The gain logic's rows and the mixed-signal bench run only at their own corners, so the crossings add nothing to them.

Controlling the gain
--------------------

Drive control_p and control_n differentially about 0.9 V. Zero difference is the null and 0.6 V is full gain. A negative difference gives the same gain with the output inverted, so keep the control at or above zero when the output phase matters. The control pins draw no DC current and need no particular source, but they were simulated behind 100 ohm per side.

Near the null the gain in V/V rises in proportion to the control, so the gain in dB rises steeply over the first 0.1 V. It then flattens as the quad switches, and keeps rising up to 0.6 V at every corner, by at least 0.031 dB over the last 25 mV step (ff_cold) and by 0.12 dB at tt (``signoff run signoff/coeva.toml``, 2026-12-24). The control pair is degenerated enough that it is still steering at 0.6 V, and its tail current comes from a replica branch in the bias cell that tracks the quad's overdrive, so the quad reaches full switching near 0.6 V at every corner instead of near 0.35 V at the cold ones. An AGC loop that steps the gain in dB must therefore follow the inverse of this law. The table gives the law on the extracted cells at tt, at 100 MHz, from ``make model-records`` on 2026-12-24 (``doc/model_records.txt``).

.. list-table::
   :header-rows: 1

   * - Control (V)
     - Gain (dB)
     - Below full (dB)
   * - 0.00
     - -86.3
     - 92.4
   * - 0.01
     - -29.0
     - 35.1
   * - 0.03
     - -19.4
     - 25.5
   * - 0.05
     - -15.0
     - 21.1
   * - 0.10
     - -8.9
     - 15.0
   * - 0.15
     - -5.2
     - 11.3
   * - 0.20
     - -2.52
     - 8.6
   * - 0.30
     - 1.33
     - 4.8
   * - 0.40
     - 3.89
     - 2.2
   * - 0.60
     - 6.11
     - 0

.. figure:: model_gain_control.png

   Gain against control at the five corners, extracted cells (solid) and model (dashed), and the model's error. Made by ``make model-records`` on 2026-12-24.

Gain-code mode
--------------

``coeva_coded`` (``cells/coeva_coded.spice``) sets the gain from a code in 1 dB steps. It holds the VGA's four cells, wired exactly as in ``coeva``, and the control DAC ``coeva_dac``, which drives control_p and control_n from one of 34 selects. The gain logic ``coeva_gain`` (section Gain logic) makes the selects from a serial port and two step inputs. The mode adds these cells to the four of the VGA.

::

                          dvdd, dvss                             vdd, vss
                              |                                      |
   sclk, sdata, slatch --+  +------------+  select_0 to 33  +-----------+  control_p/n  +-------+
   step_up, step_down ---+->| coeva_gain |----------------->| coeva_dac |-------------->| coeva |--> out_p/n
   clk, reset_n ---------+  +------------+                  +-----------+               +-------+
                                  |                               ^
                                  +--> code[5:0]                  bias_track from coeva_bias

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Drawn
   * - coeva_dac
     - a differential res_high_po string on two copies of the bias cell's tracking current, 33 taps on each side of a centre that stands on an lvt replica of the control input stack with a margin resistor, and 34 switch cells
     - yes, 48832 um2
   * - coeva_dac_switch
     - one inverter and two transmission gates (nfet_01v8 4/0.15 with pfet_01v8_lvt 4/0.35), which join tap +k to control_p and tap -k to control_n while its select is high
     - yes, 6.6 by 10.3 um, inside coeva_dac
   * - coeva_coded
     - hand-written SPICE: the VGA's four cells as in ``coeva``, the DAC on the control pins, and 10 fF of estimated wiring on each control pin
     - no

The bias cell brings out its tracking gate as a fifth output, bias_track, which only the DAC uses. ``coeva_dac`` has its pins in the order select_0 to select_33, control_p, control_n, bias_track, vdd, vss, and ``coeva_coded`` in the order of this table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
   * - in_p, in_n
     - input
     - as for ``coeva``
   * - select_0 to select_33
     - input
     - one-hot, 0 V or vdd, code 0 (null) to code 33 (top)
   * - out_p, out_n
     - output
     - as for ``coeva``
   * - iref
     - input
     - 20 uA, as for ``coeva``
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V, 0 V
   * - dvdd, dvss
     - supply
     - the gain logic's own pair, 1.71 to 1.89 V and 0 V, at which the selects swing

No device inside ``coeva_coded`` sits on dvdd or dvss. They are the supply of the gain logic, whose cells come from the digital flow and which the benches place beside the subcircuit, so the logic's switching current stays off the VGA's vdd and vss.

Hold exactly one select high. Select_0 puts both control pins on the centre of a res_high_po string, which is the null, and select_k puts control_p on tap +k and control_n on tap -k through transmission gates, each driven by an inverter of the DAC's own. When you change the code, take the old select low and then the new one high after a gap (10 ns was simulated), so that two taps are never joined. During the gap the pins hold their charge. The gain logic makes the one-hot selects and this gap for you.

The string runs on two copies of the bias cell's tracking current (31 to 44 uA over the corners), through res_high_po of the tracking resistor's width, so every tap follows the knee of the gain law across the corners. Its centre stands on a replica of the control input stack with a margin, which keeps the control tail at least 102 mV from triode (``make operating-point`` on 2026-12-25). The DAC draws 96 uA at tt. Its taps were fitted by ``make dac-taps`` to the mean of the five corners' gain laws (``doc/dac_taps.txt``), with code 33 at 0.5 V differential at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 1 (mV)
     - Code 33 (mV)
     - Gain at code 33 (dB)
     - Code 1 to 33 (dB)
     - Smallest step (dB)
     - Largest step (dB)
   * - tt
     - 13.15
     - 506.3
     - 5.50
     - 32.05
     - 0.983
     - 1.009
   * - ss_cold
     - 11.75
     - 452.3
     - 6.31
     - 31.61
     - 0.837
     - 1.003
   * - ss_hot
     - 14.66
     - 564.7
     - 5.42
     - 32.40
     - 0.996
     - 1.056
   * - ff_hot
     - 13.60
     - 523.9
     - 4.13
     - 32.27
     - 0.996
     - 1.128
   * - ff_cold
     - 11.36
     - 437.4
     - 5.53
     - 31.46
     - 0.850
     - 1.004

The table comes from ``make code-records`` on 2026-12-25 (``doc/code_records.txt``), with the VGA's four cells and the DAC extracted. The steps shrink near code 33 at the cold corners and grow at the hot ones, because the quad's switching there departs from the mean law that the taps follow. The settling from the logic's own make edge is given in section Gain logic.

.. figure:: code_gain.png

   Gain at 100 MHz against code at the five corners, and the step from each code to the next, with the mode's 1.0 +/- 0.5 dB. Made by ``make code-records`` on 2026-12-25.

The drawn DAC (``layout/coeva_dac.tcl``) is 326 by 150 um (48832 um2). Its string is one array of res_high_po stripes, a column for each segment, with the plus and minus units of each segment interleaved in the same column and a dummy at both ends of every column. The 34 switch cells stand in a row under the string, each under its tap's pair of bars, and control_p and control_n run along that row as a pair of metal3 buses of equal length to the pins on the left edge. The replica stands left of the centre, and the current sources and the sink mirror stand right of the top taps. The selects and bias_track leave at the bottom edge.

.. list-table::
   :header-rows: 1

   * - DAC pin
     - Capacitance
   * - select_0 to select_33
     - 12.4 fF each, the switch's inverter and gate (AC at 10 MHz at tt)
   * - control_p, control_n
     - 156 fF each of extracted wiring, beside the junctions of the 34 switches

On its own, with the bias cell and 1.198 pF on each pin for the control pair, the extracted DAC settles to 0.1 dB in at most 35.0 ns out of code 0 and 37.7 ns on its slowest step (code 32 to 33), both at ss_cold, against 50 ns (``signoff run signoff/coeva_dac.toml``, 2026-12-25). The pin load is the largest that the extracted control interface presents, at full control. At the null it is 0.55 pF.

Gain logic
----------

``coeva_gain`` (``rtl/coeva_gain.sv``, synthesisable SystemVerilog) holds a six-bit code register and turns it into the DAC's 34 selects. A three-wire serial port writes the code, and two step inputs move it by one. The selects and code[] come straight from flops, clocked by clk.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - the logic's clock, 10 to 100 MHz
   * - reset_n
     - input
     - low asserts reset at once, and its release is synchronised to clk. Reset gives code 0 with every select open, and select_0 closes one clk period after the release
   * - sclk, sdata
     - input
     - serial data, six bits with the most significant first, shifted on the rising edge of sclk (up to 25 MHz, independent of clk)
   * - slatch
     - input
     - its rising edge copies the six shifted bits into a holding register, in the serial port's own clocking, and asks for that code
   * - step_up, step_down
     - input
     - each rising edge moves the code up or down by one
   * - select[33:0]
     - output
     - one-hot to ``coeva_coded``'s select_0 to select_33, or none during a change
   * - code[5:0]
     - output
     - the code in force, for your AGC and for test
   * - dvdd, dvss
     - supply
     - 1.71 to 1.89 V and 0 V, apart from the VGA's vdd and vss (pins of the RTL only when USE_POWER_PINS is defined)

The codes run from 0 (the null) to 33 (full gain).

.. list-table::
   :header-rows: 1

   * - Event
     - New code
   * - serial write of 0 to 33
     - the code written. A write of the code in force changes nothing
   * - serial write of 34 to 63
     - 33, clamped as the holding register is loaded
   * - step_up
     - one up, and 33 stays 33. From code 0 it gives code 1
   * - step_down
     - one down, and 1 stays 1. Code 0 stays 0, so a step down never raises the gain from the null
   * - a step while a word is shifted in
     - the step acts on the code in force, and the latched word then overrides it

Each slatch, step_up and step_down edge toggles a flop of its own, and only those toggles, and the holding register once its toggle has been seen, cross into the clk domain, through two-stage synchronisers. Every select opens on the third rising clk edge after the event (the break), and the new select closes on the fourth (the make), when code[] changes too. The gap of one clk period (10 ns at 100 MHz, 100 ns at 10 MHz) keeps two taps from ever being joined, and the control pins hold their charge through it. Keep events on one input at least four clk periods apart (400 ns at 10 MHz), and keep clk running for five periods after the last event. You may then stop clk, and the state holds with exactly one select closed. With clk stopped and the inputs idle, nothing in the logic toggles.

The serial write was timed and simulated with these figures. The flow's constraints take sdata as changing within 10 ns of the falling edge of sclk, and slatch as rising half an sclk period after the last rising edge of sclk. The next word may be shifted in at once, because the holding register keeps the last one.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - sclk period
     - at least 40 ns (25 MHz)
   * - sdata change after the falling edge of sclk
     - 0 to 10 ns
   * - slatch rise after the last rising edge of sclk
     - at least 20 ns
   * - slatch high
     - 40 ns in the testbench and the mixed-signal bench
   * - step_up or step_down high
     - 20 ns in the testbench and the mixed-signal bench
   * - one slatch, step_up or step_down rise to the next on the same pin
     - at least four clk periods

A self-checking testbench (``tb/coeva_gain_tb.sv``, ``make logic-icarus`` and ``make logic-verilator``) holds a reference model of the code and checks every clk cycle, over the cases above, clk stopped and restarted, resets at 10 and 100 MHz, and 2400 steps and writes from a seeded random sequence. The logic went through the kit's stock OpenROAD flow on sky130hd (``make flow``, ``flow/config.mk``) at a 100 MHz clk, with sclk, slatch, step_up and step_down declared as clocks of their own and a 5 % derate. The block has 424 standard cells (99 of them taps) on a core of 7370 um2, with 3.06 ns of setup slack at the slow corner (ss, 1.60 V, 100 C) and 0.124 ns of hold slack at the fast corner (ff, 1.95 V, -40 C), and no DRC or antenna violation after routing (``signoff run signoff/coeva.toml`` of 2026-12-25, the run behind the table of rows).

Settling from the logic
~~~~~~~~~~~~~~~~~~~~~~~

The mixed-signal bench (``benches/code_logic.sp``) runs the RTL in ngspice through d_cosim with Icarus at a 100 MHz clk. Its selects reach the DAC through bridges at dvdd with 50 ps edges and 200 ohm of output resistance, with the VGA's four cells and the DAC extracted. The bench resets the logic, steps it, writes it through the serial port and reads code[] back after each of ten operations. Settling is the time from the make edge, where the closing select crosses dvdd/2, until the differential drive stays within 0.1 dB of gain of its final value.

.. list-table::
   :header-rows: 1

   * - Change
     - tt (ns)
     - ss_cold (ns)
     - Limit (ns)
   * - code 0 to 1 (code_settle_zero)
     - 11.5
     - 23.1
     - 50
   * - code 1 to 2
     - 6.9
     - 12.7
     - 50
   * - code 32 to 33
     - 20.5
     - 24.6
     - 50
   * - code 2 to 22, serial write (code_settle_jump)
     - 18.6
     - 31.4
     - 100

The larger of the two single steps is the code_settle_step row. Every code read back (0, 1, 2, 22, 32, 33, 33, 32, 0, 1) matched the code written or stepped to at both corners (code_readback). The figures come from ``signoff run signoff/coeva.toml`` of 2026-12-25, the run behind the table of rows.

Gain at each code
~~~~~~~~~~~~~~~~~

The table gives the differential control and the gain at 100 MHz at every code and at the five corners, as ``make code-records`` wrote it on 2026-12-25 (``doc/code_records.txt``), with the VGA's four cells and the DAC extracted. Each column pair is the control in mV and the gain in dB.

.. include:: code_records.txt
   :literal:
   :start-after: Differential control and gain at each code

Specification rows
------------------

The table gives every row of the specification with its limit and its least, typical and greatest figure. The typical figure is the one at tt, or the median where the row runs 30 fixed-seed mismatch samples at tt. Each figure comes from ``signoff run`` on ``signoff/coeva.toml`` and on the five block configurations, run on 2026-12-25 on the project as released here, as the table's generator states. Every row is met. The stretch rows are printed and gate nothing.

.. include:: datasheet_rows.rst

Frequency response
------------------

The output pole of the followers into 0.5 pF, near 1 GHz, dominates the response. The next poles are those of the load nodes and the quad sources, and both move with gain. At full gain each load sees one fully-on quad device, cascoded by the gm pair, while at the null it sees two devices at half current, whose output resistance is lower. The load-node impedance therefore falls and its pole rises as the gain is turned down. The bandwidth at 20 dB below full gain is the higher of the two at every corner, by 10.6 % at tt and by at most 12.3 % at ss_cold (bandwidth_match in the table above), and the corners fall in the same order by this spread as by the rise of the load-node pole.

The table gives the differential impedance of the load nodes at 1 MHz and its -3 dB pole, from an AC test current between load_p and load_n with the input at rest. It was made by ``make datasheet-figures`` on 2026-12-25 on the extracted cells, and ``doc/datasheet_figures.txt`` also gives the control setting 20 dB below full gain, whose figures are within 0.2 % of the null's.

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
     - 1525
     - 1435
     - -5.9
     - 1500
     - 1659
     - +10.6
   * - ss_cold
     - 1687
     - 1560
     - -7.5
     - 1346
     - 1518
     - +12.8
   * - ss_hot
     - 1764
     - 1663
     - -5.7
     - 1248
     - 1385
     - +11.0
   * - ff_hot
     - 1343
     - 1285
     - -4.4
     - 1706
     - 1850
     - +8.4
   * - ff_cold
     - 1282
     - 1206
     - -5.9
     - 1851
     - 2042
     - +10.3

At ss_hot the load-node pole at full gain is 1.25 GHz, not far above the output pole. The behavioural model holds one load pole that does not move with gain, so use the transistors for the bandwidth at reduced gain.

.. figure:: frequency_response.png

   Gain from the differential source EMF to the differential output, at full gain and at 20 dB below, at the five corners, on the extracted cells. Made by ``make datasheet-figures`` on 2026-12-25.

Linearity
---------

The input 1 dB compression point at 100 MHz and full gain is 400 mV peak differential at tt and 359 mV at ff_cold, the lowest of the corners (input_p1db in the table above). The plot below comes from a finer amplitude sweep, which gives the same points within 1 mV. On the extracted cells, two tones of 50 mV peak each (95 and 105 MHz) at full gain give third-order products 54.9 to 57.2 dB below each tone over the corners. At the control setting 10 dB below full gain the products fall to 57.9 to 62.0 dB below each tone, because the quad's expansion there partly cancels the gm pair's compression. With 150 mV per tone they are 41.8 to 44.9 dB below each tone there. The model gives 54.5 to 56.5 dB at full gain, within 1 dB of the transistors at every corner but ss_hot (1.12 dB), and 57.0 to 61.1 dB at 10 dB below full gain, within 0.98 dB at every corner. At 150 mV per tone below full gain the model reads 2.7 to 4.4 dB worse than the transistors (``make model-records`` on 2026-12-25).

.. figure:: compression.png

   Output against input amplitude at 100 MHz and full gain, at tt and ff_cold, on the extracted cells. Made by ``make datasheet-figures`` on 2026-12-25.

.. figure:: model_im3.png

   IM3 at full gain against the level of each tone, at the five corners, extracted cells (solid) and model (dashed). Made by ``make model-records`` on 2026-12-25.

Output level, swing and noise
-----------------------------

The rows do not cover the following figures, which a user of an IF VGA needs. They come from ``make datasheet-figures`` on 2026-12-25, on the extracted cells, and ``doc/datasheet_figures.txt`` gives each of them at every corner.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - Least
     - Greatest
   * - Output common mode (V)
     - 0.546
     - 0.392 (ss_hot)
     - 0.712 (ff_cold)
   * - Output swing at 1 dB compression, peak differential (mV)
     - 720
     - 588 (ff_hot)
     - 753 (ss_cold)
   * - Input noise density at 100 MHz, full gain (nV/sqrt(Hz))
     - 8.4
     - 6.7 (ff_cold)
     - 10.3 (ss_hot)
   * - Noise figure at 100 MHz, full gain, 200 ohm source (dB)
     - 13.7
     - 11.8 (ff_cold)
     - 15.4 (ss_hot)
   * - Input noise density at 100 MHz, 20 dB below full (nV/sqrt(Hz))
     - 84
     - 67 (ff_cold)
     - 105 (ss_hot)
   * - Noise figure at 100 MHz, 20 dB below full (dB)
     - 33.5
     - 31.4 (ff_cold)
     - 35.4 (ss_hot)

The output common mode does not move with gain (at most 0.076 mV over the control range, sign-off run), but it follows the followers' gate-source voltage from corner to corner, so a following stage should be AC coupled or accept 0.39 to 0.71 V.

The noise figures are an estimate from ngspice ``.noise``, referred to the differential source EMF with the 200 ohm source held noiseless and its own noise at 290 K added for the noise figure. Before these figures were taken, a lone res_high_po of the load size was checked in the same run against 4kTR at every corner, in both the schematic and the extracted form, and agreed to four digits, so the kit's poly resistors do make noise in these simulations. Below full gain the input noise rises about as fast as the gain falls, because the loads and the followers stay the same while less of the signal current reaches them.

Offset
------

The untrimmed differential output offset is set mainly by the quad's mismatch. Its change from the null to full control is at most 9.6 mV in 30 fixed-seed mismatch samples at tt (sample 5), against the limit of 15 mV.

.. figure:: offset_samples.png

   Change of the untrimmed output offset over the control range in 30 mismatch samples at tt, on the extracted cells. Made by ``make datasheet-figures`` on 2026-12-25.

Stability and start-up
----------------------

COEVA contains no feedback amplifier and no self-biased block. Every bias comes from the 20 uA reference through mirrors. The control tail's branch (a replica of a quad device at its zero-drive density, and a wider device over a res_high_po that turns the difference of their gate-source voltages into current) is fed from that reference and holds no loop, so it has no second operating point and no start-up row applies. A later change that adds a loop, such as a common-mode feedback or a digitally stepped AGC, must add those rows with it. The gain logic holds no loop either. It starts from its reset, which the testbench checks for unknown outputs in Icarus.

Behavioural model
-----------------

``model/coeva.va`` is a Verilog-A model of the whole VGA for OpenVAF, with the same pins as the subcircuit. ``make model`` compiles it into ``build/model/coeva.osdi``. In ngspice you load it with ``pre_osdi`` and instance it with an N line and a ``.model`` card of type ``coeva``. Its parameters, which the model bench fits at each corner from block runs of the same netlists, are listed in ``doc/model_records.txt``.

The model holds these equations:

- the gm pair and the control pair as degenerated pairs of EKV devices, which run from the tanh of weak inversion to the square law;
- the control interface's drive as its steered current times a drive resistance;
- the quad's small-signal steering as tanh of the drive over one voltage plus the cube of the drive over another, scaled for each quad pair by a fitted function of its own tail current, and integrated from one tail to the other;
- a common part of the two quad tails that follows the rate of change of the gm pair's steered share squared, through one fitted time constant that stands for the core's capacitances and bias lines;
- the fixed loads with one pole;
- the followers as square-law devices above sinks that leave saturation at low output, each carrying its sink current and the current of its output capacitance, into your load.

From 10 mV to 0.6 V of control the model is within 0.079 dB of the extracted cells at every corner, and within 0.034 dB at the control setting 10 dB below full gain, which is what the model_gain row holds (``make model-records`` on 2026-12-25).

In the gain-code mode you drive the model's control pins with each code's differential output from the DAC's block run (``benches/dac.sp``). The model bench does this at every corner, and the model_code_gain row holds its gain within 0.5 dB of ``coeva_coded`` on transistors at codes 1, 13 and 33. At every code from 1 to 33 the model reads 0.01 to 0.14 dB below the transistors, the most at code 1 at ss_hot (``make model-records`` on 2026-12-25). About half of that comes from the DAC's common mode of 0.94 to 0.98 V, which raises the transistors' gain slightly, while the model reads only the difference of its control pins. At code 0 the model's null is exact.

The model's two-tone IM3 with 50 mV per tone is within 1 dB of the transistors at full gain and at 10 dB below it at every corner, except at full gain at ss_hot, where it reads 1.12 dB worse (section Linearity). The quad's dependence on its own tail current is fitted from block runs, but its time constant is sized on the core's own two-tone run at 0.3 of the full drive, close to the control setting 10 dB below full gain, so the agreement there is partly by construction. With 150 mV per tone below full gain the model reads 2.7 to 4.4 dB worse than the transistors, so use the transistors for large signals at reduced gain. The model also has no offset, no mismatch and no noise, and gives the inputs no capacitance. Its control interface is fitted to the odd part of the block run, so an input offset of the control pair is not carried into it.

Layout
------

Every leaf cell is drawn by a short Magic script (``make layout``) and passes DRC in KLayout and Magic, LVS and extraction in its own configuration, with one row on that cell alone. The whole VGA's rows run on the four extracted cells, joined by the wire estimates of ``cells/coeva.spice`` (15 fF on each load node and 10 fF on each drive node).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring
     - Own row
     - tt
     - Worst of tt, ss_cold and ff_hot
   * - coeva_bias
     - 2841 um2
     - 188 fF
     - output current off its budgeted ratio, at most 10 %
     - 2.03 %
     - 5.90 % (ss_cold)
   * - coeva_control
     - 6843 um2
     - 295 fF
     - full-scale drive over 1.41 times the square root of 1.5 times the quad's zero-drive overdrive, at least 1.0
     - 1.24
     - 1.02 (ff_hot)
   * - coeva_core
     - 5602 um2
     - 611 fF
     - load-node bandwidth at full drive, at least 1200 MHz
     - 1818 MHz
     - 1650 MHz (ff_hot)
   * - coeva_buffer
     - 1152 um2
     - 92 fF
     - output pole into 0.5 pF, 800 to 1300 MHz
     - 980 MHz
     - 851 MHz (ff_hot) and 1131 MHz (ss_cold)
   * - coeva_dac
     - 48832 um2
     - 2284 fF
     - settling to 0.1 dB out of code 0, and of the slowest step, on 1.198 pF per pin, at most 50 ns
     - 14.6 and 31.7 ns
     - 35.0 and 37.7 ns (ss_cold)

The figures come from ``signoff run`` on each block's configuration, 2026-12-24, and on the DAC's, 2026-12-25. The control interface's margin is thin at ff_hot, where the quad's overdrive is highest, and the whole VGA's full gain there (gain_full) is where it shows.

Each follower sits in its own p-well, isolated by a deep n-well whose ring is tied to vdd, with its body strapped to its source. Magic extracts that well's junction to the deep n-well as capacitance only, about 9.5 fF from each output to vdd, while the kit's diode model gives 25 fF at the working reverse bias at tt (20 to 29 fF over the corners). With the kit's value the output pole is about 4 % lower (961 against 999 MHz at tt, on the buffers' own bench), so expect the full-gain bandwidth to be a few percent below the figures here.

.. figure:: coeva_core_layout.png

   The drawn core, plotted by ``make layout-plot``. From the bottom up: the tails in a two-dimensional common centroid with the degeneration resistor on the axis, the gm pair, the quad in two rows (ABBA over BAAB, with a dummy at each end of each row) and the loads between end dummies, inside a ring of substrate taps.

.. figure:: coeva_control_layout.png

   The drawn control interface. From the bottom up: the degeneration resistors between end dummies, the tail, the control pair in two rows about the gate channel (ABBA over BAAB, with dummies) and the two loads with the shunt centred between them, inside a ring of substrate taps. drive_p and drive_n rise on two mirrored risers and carry 48.9 and 49.0 fF.

.. figure:: coeva_bias_layout.png

   The drawn bias network. At the top the pfet mirrors, interdigitated with dummies in one n-well. Below them, each nfet diode between dummies, the reference pair, and the tracking branch with its replica between the two halves of the tracking device. The tracking resistor stands on the left.

.. figure:: coeva_buffer_layout.png

   The drawn buffers. Each follower sits at the top in its own isolated p-well, above its sink, and the two halves mirror about the axis.

.. figure:: coeva_dac_layout.png

   The drawn DAC. The string array tapers from segment 2 (38 rows) on the left to segment 33 on the right, with the centre replica to its left, the current sources and sink mirror to its right and the row of 34 switch cells under it, inside a ring of substrate taps.

Open items
----------

Three planted faults patch a schematic that the whole VGA's rows no longer simulate, because the rows run on the extracted cells: a quad drain labelled with the wrong load in the quad schematic, a control degeneration resistor drawn short in the control schematic, and two DAC switches given each other's taps in the DAC schematic. LVS in each block's configuration refuses the patched schematic, and the same slips drawn in the layouts are caught by the rows (function_typical, model_gain and code_monotonic). The three cases are listed in ``signoff/pending``, so ``signoff run signoff/coeva.toml`` ends in SIGNOFF OPEN rather than SIGNOFF PASS.

The null under mismatch that the mode needs (at least 42 dB below full gain in the worst of 30 samples) is met with 44.5 dB, but the quad sets the worst samples, so the margin rests partly on the fixed draw. A larger quad is the lasting fix.

The model's two-tone IM3 at full gain at ss_hot reads 1.12 dB worse than the transistors with 50 mV per tone, against the model's aim of 1 dB, after three recorded attempts (section Behavioural model). Below full gain its agreement at 50 mV per tone rests on a time constant sized near that control setting, and at 150 mV per tone it reads up to 4.4 dB worse than the transistors.
