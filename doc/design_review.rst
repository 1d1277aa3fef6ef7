Design review
=============

The plan of COEVA was reviewed before any circuit was drawn, by working concrete failing cases through it by hand: headroom and range at the worst corner, the gain, matching and bandwidth budgets, and the sign of the gain. A second review of the plan, with the built design's figures in hand, covered the control law, the model and the buffer-pole budget (R11 to R13). The second review also found R14 and R15 in the plan of the gain-code mode, and a third review, of that mode from the specification and the architecture alone, found R16 to R20. A fourth review, of the plan of the gain logic and the drawn DAC, found R21 to R27. R20 to R23, R25 and R26 concern the gain logic, which this release adds. R24 and R27 concern the drawn DAC, which this release also adds. The change of the control law was then reviewed once more, from the specification and the architecture alone, with scratch simulations of the bias and control cells at the corners and the supply ends (B1 to B3). Each finding gives the case that failed, its severity, the fix now in the design and the test or run that covers it.

The figures quoted as covered come from ``signoff run signoff/coeva.toml`` with every cell drawn and extracted, unless another run is named. The rows of the gain logic, its mixed-signal bench and the drawn DAC (R14, R19 to R27) are quoted from the runs of 2026-12-25 with the DAC drawn, the others from the run of 2026-12-24, whose figures the runs of 2026-12-25 repeated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - offset_shift at tt, worst of 30 samples, near 17 mV, because the offset budget took half the quad's DC slope.
     - serious
     - The quad term is budgeted with the full DC slope. The core runs at 1.2 mA with a quad of 72/0.7 (50 um2), a gm pair of 200/0.6 and tails of 600/1.5.
     - offset_shift row, 30 fixed-seed samples at tt, in CI (9.59 mV, sample 5)
   * - R2
     - gain_range_mismatch at tt near 22 to 25 dB, because split control tails put their mismatch into the drive.
     - serious
     - One control tail and a 2.7 kohm res_high_po in each source, each made of four units since R16. The control devices are 240/1 (240 um2).
     - gain_range_mismatch row, 30 samples at tt, in CI (44.5 dB, sample 1)
   * - R3
     - Control at 0.6 V switches the control pair fully, so resistor loads alone give twice the common-mode drop as drive and move the drive common mode.
     - serious
     - nfet_01v8_lvt control pair and a res_high_po shunt between drive_p and drive_n that sets the full-scale drive.
     - gain_monotonic and output_cm_shift at every corner, in CI (0.031 dB at ff_cold, 0.076 mV at ss_hot)
   * - R4
     - ss_hot at 1.71 V with 200 mV peak input leaves the gm pair and the fully-on quad device a window of about 25 mV.
     - serious
     - The quad is sized for a peak Vov under 0.31 V at ss_hot (0.257 V in the record), and D minus A is set near 0.25 V.
     - input_p1db and gain_full at every corner in CI (359 mV at ff_cold), and the operating-point record (``make operating-point``, 2026-12-24)
   * - R5
     - gain_full at ff_hot near 2.4 to 3.0 dB with the followers' bodies at vss.
     - serious
     - Each follower sits in its own isolated p-well with its body tied to its source.
     - gain_full at every corner, in CI (4.82 dB at ff_hot)
   * - R6
     - gain_full at ff_hot loses 2.5 dB when the drive is set from the quad's DC split rather than its small-signal steering.
     - serious
     - The full-scale drive tracks the quad's overdrive (R11), at 0.97 to 1.16 times the drive that brings the quad's small-signal steering to 1 dB below full. The control pair is not fully switched at 0.6 V, so the gain still rises over the last control step at every corner.
     - gain_full and gain_monotonic at every corner, in CI, and model_gain
   * - R7
     - The gm tail sinks sit near 0.15 V on the low side at ss_cold with 200 mV of input.
     - minor
     - Tails of 600/1.5 at a Vov near 0.07 V.
     - input_p1db at ss_cold, in CI, and the operating-point record (58 mV of margin at ss_cold, ``make operating-point`` after the bias change, 2026-12-24)
   * - R8
     - The quad source pole falls with the larger quad, which narrows the bandwidth and widens the spread between full and reduced gain.
     - minor
     - Quad length 0.7 um, and a follower pole near 1 GHz that dominates and hides most of the quad's movement.
     - bandwidth_full and bandwidth_match at every corner, in CI (749 MHz at ff_hot, 12.3 % at ss_cold)
   * - R9
     - A swapped pin pair passes every magnitude row.
     - minor
     - The gain bench prints the phase of the output fundamental against the EMF, and the model bench compares the model's sign with the transistors'.
     - ``tests/test_polarity.py`` and the model bench, in CI
   * - R10
     - A symmetric schematic's null prints as 300 dB, inf or nan.
     - minor
     - A null deeper than 120 dB below full gain is printed as 120 dB, and no figure is printed as inf or nan.
     - gain_range and function at every corner, in CI, and the measurement tests
   * - R11
     - The knee of the gain law moved by about two times across the corners. The full-scale drive followed the resistor corner while the quad's need followed its overdrive, so the smallest gain step was 0.0016 dB at ss_cold and the off quad device still carried 43 uA at ff_hot.
     - serious
     - The control tail comes from a bias branch in which the overdrive of an lvt replica at the quad's density, less that of a device eight times wider, falls across a res_high_po of the control loads' width. The control pair has 2.7 kohm of degeneration, so it is still steering at 0.6 V.
     - gain_monotonic and gain_full at every corner, in CI (smallest step 0.031 dB at ff_cold, gain_full 4.82 dB at ff_hot)
   * - R12
     - A tanh of the drive read up to 1.0 dB low between 0.18 and 0.32 V of control and 0.9 dB high next to the null, so a model row per gain code would miss.
     - serious
     - The quad's steering is tanh of the drive over v_quad plus the cube of the drive over v_cubic, the third-order form of the square-law pair's small-signal steering (Analysis of a Balanced Analog Multiplier for an Arbitrary Number of Signed Inputs, section 3.2), fitted in dB to the core's block run at every corner.
     - model_gain in CI, and the model records over the whole control range at every corner (``make model-records``, 2026-12-24: within 0.072 dB from 10 mV to 0.6 V at every corner)
   * - R13
     - The buffer-pole budget asked for at least 2 GHz into 0.5 pF, while the design sits near 1 GHz so that the output pole dominates. A buffer row of 2 GHz fails at every corner, and meeting it exposes a bandwidth spread of 13 to 16 %.
     - serious
     - The budget is a window of 0.8 to 1.3 GHz, with the extracted well junction. The floor protects bandwidth_full and the ceiling keeps the output pole dominant over the quad's movement. The followers run at about 250 uA into 0.5 pF.
     - buffer_pole row of the buffers' own configuration at tt, ss_cold and ff_hot (``signoff run signoff/coeva_buffer.toml``, 2026-12-24: 980, 1131 and 851 MHz)
   * - R14
     - A single log-spaced string at about 7 uA gives a tap resistance near 136 kohm at the low codes, and about 100 ns to settle to 0.1 dB.
     - serious
     - The string runs at 31 to 44 uA, and its fine segments are up to 18 kit units in parallel.
     - code_settle_step, code_settle_zero and code_settle_jump at tt and ss_cold, from the logic's make edge in the mixed-signal bench, in CI (see R19)
   * - R15
     - A DAC common mode made as a current through res_high_po, or as vdd/2, puts the control tail in triode at a 1.71 V corner.
     - serious
     - The centre tap stands on a replica of the control input stack (an lvt device of 60/1 at the control pair's density over four units of its degeneration) with a 9.8 kohm margin resistor.
     - the operating-point record (``make operating-point``, 2026-12-25: the control tail at least 102 mV from triode with the DAC at code 0 and at code 33 at ss_cold, tt, ss_hot and ff_hot), and every code row at the five corners
   * - R16
     - Code 1 sits about 32 dB below full gain, and the worst of the 30 samples put the null 41.6 dB below full at tt, so a feedthrough of opposite sign would stretch the steps from code 1 to 2 and 2 to 3 to about 1.6 and 1.5 dB.
     - serious
     - The control loads and degeneration resistors are each four units at the same resistance, four times the area (two attempts, recorded in the design notes). The worst sample's null is 44.5 dB below full (sample 1). The quad, not the loads, sets the worst samples, so the margin rests partly on the draw.
     - code_step_mismatch and code_monotonic_mismatch, 30 samples at tt, in CI (largest departure from 1 dB 0.342 dB in sample 1, smallest step 0.801 dB in sample 6, on the drawn DAC), and gain_range_mismatch (44.5 dB, sample 1)
   * - R17
     - A string fed from the fixed reference scales its taps with the resistor corner, which spreads the steps to 0.43 to 1.49 dB and takes the gain at the top code to 3.0 dB at ff_hot.
     - serious
     - The string runs on two copies of the bias cell's tracking current through res_high_po of the tracking resistor's width. The DAC's block run gives scales of 0.895 (ss_cold) to 1.111 (ss_hot) against tt, and the taps are fitted by ``make dac-taps`` to the mean of the five corners' gain laws in that scale.
     - code_step and code_range at the five corners, in CI (steps 0.837 dB at ss_cold to 1.128 dB at ff_hot, range at least 31.5 dB at ff_cold, on the drawn DAC)
   * - R18
     - Checking 32 steps to 0.1 dB in one transient would take 17 to 34 CPU minutes a run, 1.2 to 2.5 hours for the five corners and 30 samples on 8 cores.
     - serious
     - The code bench holds the selects static through the DAC's own inverters and takes an operating point and one 100 MHz AC point per code, plus two AC sweeps for the bandwidth. Only the settling rows use a transient, 1.2 us long, at tt.
     - CI's run time (the code bench takes 30 to 50 s a run)
   * - R19
     - A step out of code 0 must settle to 1.15 % of code 1's level, 4.5 time constants, and the off switches on each pin add to the pin's capacitance.
     - minor
     - The budget of at most 9 ns for the tap's Thevenin resistance and the switch's on-resistance into the pin counts the off switches. The transmission gates pair an nfet_01v8 of 4/0.15 with a pfet_01v8_lvt of 4/0.35, and the worst time constant is 7.5 ns at ss_cold (scratch transient).
     - code_settle_step and code_settle_zero at tt and ss_cold, from the logic's make edge in the mixed-signal bench, in CI, on the drawn DAC (20.5 and 24.6 ns for the steps, 11.5 and 23.1 ns out of code 0, against 50 ns; 18.6 and 31.4 ns for the 20-code jump, against 100 ns)
   * - R20
     - A six-bit register holds codes 34 to 63, which have no tap, so a serial write of 63 would leave both control pins floating.
     - minor
     - A written code above 33 is clamped to 33 as the holding register is loaded.
     - the logic testbench, which writes 34 and 63 and steps both ways after 63 (logic_icarus_failures and logic_verilator_failures, in CI: no failure in 97462 checks in Icarus and 97459 in Verilator)
   * - R21
     - With clk at 10 MHz and sclk at 25 MHz the synchroniser acts 200 to 300 ns after slatch rises, when a shift register on sclk may already hold the next word, so code 33 arrives as 2 or 3. A latch or step pulse shorter than one clk period could be missed, and two steps within two periods counted as one.
     - serious
     - slatch loads a holding register in the serial port's own clocking. slatch, step_up and step_down each toggle a flop on their own rising edge, and only those toggles cross into the clk domain, through two-stage synchronisers. Events on one input are at least four clk periods apart.
     - the logic testbench, with back-to-back words at 25 MHz and 40 ns latch pulses against clk at 10 and 100 MHz, and 2400 seeded random events (logic_icarus_failures and logic_verilator_failures, in CI)
   * - R22
     - If code[] changed at the break, a receiver that stops clk once code[] shows the new code would stop it with every select open, and the control pins would drift on leakage.
     - serious
     - code[] changes at the make edge, and clk must run for five periods after the last input event.
     - the logic testbench, which stops clk in the step in which code[] changes and checks for 1 us that exactly one select is closed and that it is the one for code[] (in CI)
   * - R23
     - A step down at code 0 that saturated at code 1 would raise the gain from the null to about 32 dB below full, and in six-bit arithmetic 0 minus 1 is 63, which the clamp would make full gain.
     - serious
     - A step down at code 0 keeps code 0, and a step up from code 0 gives code 1.
     - the logic testbench, which steps down at code 0 and steps both ways after writing 63 (in CI), and the mixed-signal bench, which steps out of code 0 and reads the code back (code_readback_errors at tt and ss_cold, in CI)
   * - R24
     - With capacitance-only extraction and LVS holding the drawn resistors to the schematic's, the drawn DAC's DC taps equal the schematic's at every corner, so a row of DC taps could not fail on the layout. Near the centre a 1 dB step is about 20 ohm of string, so 1 ohm of strap or via is 5 % of a step, which no run sees.
     - serious
     - The string's current runs on metal1 bridges between facing heads of the same polarity, and its straps and vias are worked out from the layout script's geometry against 2 % of the smallest segment (0.4 ohm). The DAC's own row is a transient on the extracted DAC, loaded by the control pair's input capacitance, which the drawn wiring moves.
     - the strap budget in the design notes (section Drawn DAC: at most 0.27 ohm of drawn straps and vias at any step, 0.013 ohm on the smallest segment), and dac_settle_zero and dac_settle_step of ``signoff/coeva_dac.toml`` at tt, ss_cold and ff_hot, in CI (35.0 and 37.7 ns at ss_cold on the extracted DAC, against 31.8 and 32.8 ns on its schematic and 50 ns)
   * - R25
     - If only clk is declared, the flow reports no negative slack at 100 MHz while the serial port, the holding register and the toggle flops are not timed at all.
     - minor
     - The constraints declare sclk, slatch, step_up and step_down as clocks of their own and bound every crossing into clk by a max delay of one clk period. check_setup must find no unclocked register and no unconstrained endpoint.
     - logic_setup_slack, logic_hold_slack and logic_timing_checks of the routed block, in CI (3.06 ns at the slow corner, 0.124 ns at the fast corner, no check_setup warning)
   * - R26
     - An asynchronous reset that closed select_0 while select_k opened would join two taps for a moment.
     - minor
     - The selects come straight from flops. Reset opens every select at once, and select_0 closes one clk period after the synchronised release.
     - the logic testbench, which resets from power-up and again mid-run at 10 and 100 MHz (in CI), and the mixed-signal bench, which starts from reset
   * - R27
     - The centre's 20 kohm turns a mismatch between the string's top pfet copy and its bottom sink into common mode at about 20 mV per uA, and the control tail's margin from triode at code 0 had been worked out at ss_hot without mismatch.
     - minor
     - None needed. The margin resistor under the replica leaves 117 mV without mismatch.
     - one operating point at code 0 at ss_hot in the 30 samples with the DAC driving the pins (``python3 tools/operating_point.py --mismatch``, 2026-12-25, on the schematics): at least 65.9 mV (sample 13, with 36.26 uA from the top copy against 39.20 uA into the sink)
   * - B1
     - The drive at 0.6 V follows process and the resistor corner but only part of temperature. At every -40 C case 2A is 2.7 to 3.0 times the quad's zero-drive Vov, and at every 85 C case 1.8 to 1.9 times. The smallest step is 0.027 to 0.037 dB cold and 0.18 dB hot, and gain_full falls to 4.52 dB with slow devices, fast passives, 1.71 V and 85 C.
     - minor
     - None in this release. The tracking device runs near threshold and the degenerated pair is less switched at 0.6 V when hot, so it passes on less of the tail current. A tracking device 16 times the replica's width gave the same spread of drive against need (scratch run). Both aims of the control law are met at every corner.
     - gain_monotonic and gain_full at every corner, in CI, and the crossings (``make crossings``, 2026-12-24, all cells extracted: smallest step 0.028 dB with slow devices on fast passives at -40 C, and gain_full at least 4.82 dB)
   * - B2
     - In 30 mismatch samples at ff_cold the smallest step is 0.0189 dB (sample 11), under the 0.02 dB aim of the control law, while the nominal is 0.027 dB. The row's samples run at tt, where the worst is 0.089 dB.
     - minor
     - None. The locked row (at least 0 dB) holds in every sample, and the aim is met at every corner without mismatch. The miss is recorded in the design notes.
     - ``signoff sim signoff/coeva.toml gain_control --corner ff_cold --samples 30`` (2026-12-24)
   * - B3
     - The bias cell draws about 0.14 mA against the 0.1 mA of the power budget, since the replica branch adds about 37 uA.
     - minor
     - None. The supply power is 3.59 mW at tt against the 14 mW limit.
     - power row at tt, in CI (3.59 mW)

The review of the change found every device of the new branch, the control pair and its tail saturated at control 0 and 0.6 V in 29 cases (the five corners, and every process at 1.71 and 1.89 V at -40 and 85 C, with slow devices on fast passives and fast devices on slow passives). The worst margin was the control tail's 45 mV with fs devices at 1.89 V and 85 C at the null. The branch holds no loop, and a 10 us supply ramp, a late reference and forced wrong states each settled to the same operating point at tt, ss_cold, ss_hot and ff_cold. Its mismatch moves the full-scale drive by 2.0 % (1 sigma, 30 samples at tt). Compression and bandwidth at the crossings, the hot corners' mismatch and the drawn bias and control cells were not part of that review.
