Design review
=============

The plan of COEVA was reviewed before any circuit was drawn, by working concrete failing cases through it by hand: headroom and range at the worst corner, the gain, matching and bandwidth budgets, and the sign of the gain. Each finding below gives the case that failed, its severity, the fix now in the design and the test or run that covers it. The figures quoted as covered come from ``signoff run signoff/coeva.toml`` of 2026-12-24 on the schematic netlists.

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
     - The quad term is budgeted with the full DC slope. The gm pair (100/0.6) and tails (300/1.5) are larger than their budgets. The quad (36/0.7, 25 um2) is smaller than its 40 um2, because bandwidth_match binds it, and a quad of 24/0.5 gave 17.3 mV and was rejected.
     - offset_shift row, 30 fixed-seed samples at tt, in CI (14.5 mV)
   * - R2
     - gain_range_mismatch at tt near 22 to 25 dB, because split control tails put their mismatch into the drive.
     - serious
     - One control tail, a 1.0 kohm res_high_po in each source, 120 um2 control devices.
     - gain_range_mismatch row, 30 samples at tt, in CI (38.8 dB)
   * - R3
     - Control at 0.6 V switches the control pair fully, so resistor loads alone give twice the common-mode drop as drive and move the drive common mode.
     - serious
     - nfet_01v8_lvt control pair that may switch fully, and a res_high_po shunt between drive_p and drive_n that sets the full-scale drive.
     - gain_monotonic and output_cm_shift at every corner, in CI
   * - R4
     - ss_hot at 1.71 V with 200 mV peak input leaves the gm pair and the fully-on quad device a window of about 25 mV.
     - serious
     - The quad is sized for a peak Vov under 0.31 V at ss_hot (0.27 V in the record), and D minus A is set near 0.25 V.
     - input_p1db, gain_full at every corner in CI, and the operating-point record (``make operating-point``)
   * - R5
     - gain_full at ff_hot near 2.4 to 3.0 dB with the followers' bodies at vss.
     - serious
     - Each follower sits in its own isolated p-well with its body tied to its source.
     - gain_full at every corner, in CI (5.64 dB at ff_hot)
   * - R6
     - gain_full at ff_hot loses 2.5 dB when the drive is set from the quad's DC split rather than its small-signal steering.
     - serious
     - The full-scale drive is 0.27 V at tt against about 0.20 V for 1.41 Vov_q times the square root of 1.5. At ff_hot it is 0.244 V, only at that bound, and the off quad device still carries 24 uA at the input peak, so the corner work must raise it there. The drive reaches full switching before 0.6 V (near 0.35 V at ss_cold), so that part of the fix is not met, although the gain still rises over the last control step at every corner.
     - gain_full and gain_monotonic at every corner, in CI; model_gain once the model exists
   * - R7
     - The gm tail sinks sit near 0.15 V on the low side at ss_cold with 200 mV of input.
     - minor
     - Tails of 300/1.5 at a Vov near 0.07 V. The record shows 72 mV of margin at ss_cold.
     - input_p1db at ss_cold, in CI, and the operating-point record
   * - R8
     - The quad source pole falls with the larger quad, which narrows the bandwidth and widens the spread between full and reduced gain.
     - minor
     - Quad length 0.7 um, chosen between the offset row and bandwidth_match.
     - bandwidth_full and bandwidth_match at every corner, in CI (13.3 % at ss_hot)
   * - R9
     - A swapped pin pair passes every magnitude row.
     - minor
     - The gain bench prints the phase of the output fundamental against the EMF.
     - ``tests/test_polarity.py``, in CI
   * - R10
     - A symmetric schematic's null prints as 300 dB, inf or nan.
     - minor
     - A null deeper than 120 dB below full gain is printed as 120 dB, and no figure is printed as inf or nan.
     - gain_range and function at every corner, in CI, and the measurement tests
