Design review
=============

The plan was reviewed before design by reviewers who had no part in it. Each finding below
is a failing case they worked through, with its severity, the fix that was taken into the
architecture and the test or run that covers it. A second review of the plan added C1 to C3,
the review of the first whole circuit added L1 to L8, and a reading of the revised plan
added F1 to F5. "Later" marks a test that belongs to work not built yet; each such item is
on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With a bare clocked tail the trim unit follows the tap overdrive, 4 to 6 times from
       T1 at ss to T31 at ff, so no unit gives both range and residual.
     - high
     - Tail current source from a shared VBN, input pair in weak inversion.
     - slice bench prints trim_step_mv at T1 and T31, row trim_step (2.0 to 3.0 mV) at tt,
       ss and ff with 12 samples. The step still spreads with temperature (1.5 to 3.8 mV),
       so the row is open. The delay bench prints tail_headroom_mv, the tail source's
       drain-source voltage in slice 1 0.2 ns after CK with the input 0.5 LSB from T1
       (row tail_headroom, at least 100 mV at ss, -20 C).
   * - R2
     - Conversion kickback of 31 gates into VIN through 100 ohm, invisible to calibration,
       can lose code 31.
     - high
     - Each gate node is sampled through matched gates that open on CKS before CK rises.
       The slice bench drives VIN through 3.1 kohm and 16 fF.
     - slice bench prints cal_to_conversion_mv (row cal_to_conversion, 1 mV) at T1 and T31.
       The adc bench checks the end codes with all 31 slices (codes_tt, codes_corners), and
       the delay bench does the same with the trims tied.
   * - R3
     - The positive gate node carried two switches and the negative one, a systematic
       offset of a few mV.
     - medium
     - An always-off equal gate on the negative node.
     - The mean of offset_mv over the samples, printed with its sigma by the slice bench
       (spec/values.csv of the run). The first run gives a mean of -2.9 to -4.5 mV at T1,
       so a systematic offset remains; it is on signoff/pending.
   * - R4
     - The first code flagged valid after calibration is random, because CAL falls inside
       an evaluation.
     - medium
     - Break-before-make mux, CAL_DONE two cycles after CAL falls.
     - adc bench run 1 converts the held input four more cycles, row post_cal_errors (0).
       It is met at tt and ff; at ss the first flagged code is wrong, which is open.
   * - R5
     - D and CKL had no path, so a bench would read B directly.
     - medium
     - rtl/latchtree_logic.sv holds the synchroniser, the search and the output register,
       and the core exports CKL.
     - The adc bench reads every code from D. The reset test of the logic is later.
   * - R6
     - The slow-corner delay had no margin, and trims at zero never time the heaviest node.
     - medium
     - Budgets of 0.55, 1.2 and 1.0 ns for clock buffer, StrongARM and encoder.
     - delay bench with trims at 0 and with both words at 15 (F3), rows delay_slow and
       delay_codes at ss, -20 and 100 C. Both are open: the last bit settles 3.25 to 3.39 ns
       after the clock pin.
   * - R7
     - Aperture spread along the ladder could take SNDR under 28 dB.
     - medium
     - CKS sets one sampling instant for every slice, the biased tail evens the windows.
     - Later: the model's sampling instants from the clkbuf and slice runs, row sndr_model.
   * - R8
     - The residual bound left no room for noise or weight error.
     - medium
     - Unit 3.0 mV at most, 0.5 mV noise, 0.3 mV weight error at the top tap.
     - The slice bench adds the .noise estimate as a seeded random source during the
       search and prints residual_mv for every sample (row residual_offset).
   * - R9
     - The CI budget left out the planted faults.
     - medium
     - Mismatch rows at 12 samples, runs budgeted by cycle count, faults on short benches.
     - CI prints its wall time; the README records it. The faults themselves are later.
   * - R10
     - NMOS trim switches cannot connect a node that starts at VDD.
     - medium
     - PMOS trim switches.
     - trim_step_mv at both taps, as for R1.
   * - C1
     - The logic is clocked by CKL, which lags the CLK pin by 0.12 to 0.21 ns, while the
       hold limits on Q and B count from CLK. A flow that takes them as input delays
       overstates hold slack.
     - medium
     - CKL's delay is budgeted from the clock buffer's runs (0.12 ns at ff to 0.21 ns at
       ss) and the flow is to take it as source latency from the CLK pin.
     - Later: the flow's hold row. The figures come from benches/clkbuf_tb.sp.
   * - C2
     - No transistor bench slews VIN fast, so a sampling-switch lag near mid-range at ss can
       cost about 0.8 dB of SNDR unseen.
     - medium
     - Measure the effective sampling instant with VIN slewing both ways at 55 mV/ns at
       T1, T8, T16, T24 and T31, and use these in the model.
     - Later, with the model.
   * - C3
     - The residual budget left out the 1 mV calibration-to-conversion shift, so the
       offset in conversion could reach 4.8 mV with every sub-budget met.
     - medium
     - The shift is in the budget: unit 2.2 mV at most for a 4.0 mV worst case. The slice
       bench measures residual_mv as the conversion threshold after calibration, so the
       shift is inside the figure that the 4 mV row judges.
     - slice bench, row residual_offset. The unit itself is still above 2.2 mV at tt and
       ff, which is on signoff/pending with the trim step.
   * - L1
     - At ss, -20 C, 1.62 V the gate nodes do not track VIN: they end each track phase
       0.15 to 0.3 V away, and at tt large steps leave 1 to 3 codes of error.
     - high
     - Switches that settle each gate node to 1.9 mV of its source after a 0.3 V step at
       every tap, corner and temperature end, or bottom-plate sampling.
     - slice bench, track_error_mv at T1, T16 and T31 one track phase after a 0.3 V step
       (row track_error, 1.9 mV, on signoff/pending). The front-end attempts that were
       run are in doc/design_notes.rst.
   * - L2
     - The comparator is too slow at ss, -20 C: the latch crosses mid-rail 1.2 to 1.3 ns
       after CK with 48 mV of input.
     - high
     - More tail current, less capacitance on the integrating nodes, the tail source in
       saturation at T1.
     - delay bench, comparator_delay_ns from CK at T1, T16 and T31 to the first SR output
       that moves (row comparator_delay, 1.2 ns at ss, -20 and 100 C, on signoff/pending),
       and tail_headroom_mv for the tail source at T1 (row tail_headroom).
   * - L3
     - No 4-bit unit gives both range and residual: the unit spreads from 1.5 to 3.9 mV
       and the untrimmed sigma is 5.6 to 6.4 mV.
     - high
     - Sigma of 3.5 mV or less, a unit of 1.0 to 2.2 mV for the first step at every
       corner and tap.
     - slice bench rows trim_step (the step from code 0 to +1 and to -1, 1.0 to 2.2 mV),
       trim_range (14.4 mV), offset_sigma (3.5 mV), trim_range_covers and residual_offset,
       12 samples at tt, ss and ff.
   * - L4
     - The threshold in calibration differs from the one in conversion by 3.8 mV (tt)
       and 6.4 mV (ff).
     - high
     - The charge kept on a gate node must not depend on the mode, or bottom-plate
       sampling.
     - slice bench row cal_to_conversion at T1, T16 and T31, 12 samples. The runs at ff
       behind 0 ohm and behind the 3.1 kohm share were made in design decks outside the
       repository (doc/design_notes.rst); the bench itself drives VIN through the share.
   * - L5
     - A systematic offset of -2.9 to -4.5 mV remains at T1.
     - medium
     - Trace it and remove it, to 1 mV.
     - slice bench, row offset_mean (statistic mean of offset_mv, 1 mV), on
       signoff/pending.
   * - L6
     - The whole circuit ran four times slower than planned, and CI took about an hour.
     - medium
     - Fewer device instances (one instance a trim bit), solver settings that hold
       accuracy, three or more whole circuits at once.
     - The adc and slice benches print each ngspice run's wall and CPU time and its cost
       a cycle, and the README's CI table gives each bench's times from the clean-clone
       log. The 8-minute target for each whole-circuit run is not met yet.
   * - L7
     - The slice bench never looks mid-range.
     - medium
     - Three slices, at T1, T16 and T31, in every slice-bench figure.
     - The slice bench has three slices at T1, T16 and T31 and reads every threshold in
       the clocked steady state, two cycles a bisection step.
   * - L8
     - Pending reasons named late decisions where the gate-node lag of L1 is the first
       cause.
     - low
     - Each reason says what was measured.
     - signoff/pending, whose reasons for the ss rows now give the measured lag.
   * - F1
     - In weak inversion the trim is not linear over 15 units, so 15 units give less
       than 15 times the first step.
     - high
     - The range is judged as measured at codes +15 and -15, at least 14.4 mV.
     - slice bench rows trim_range (the nearer of +15 and -15, 14.4 mV) and
       trim_range_covers.
   * - F2
     - The wider switch that L1 needs scales the mode-dependent charge of L4.
     - high
     - L4 measured at ff behind 0 and 100 ohm, and bottom-plate sampling if the switch
       cannot hold 1 mV.
     - Design decks outside the repository at ff behind 0 ohm and behind the 3.1 kohm
       share, for three direct-sampled attempts and two bottom-plate ones
       (doc/design_notes.rst). No front end held 1 mV, so cal_to_conversion stays on
       signoff/pending.
   * - F3
     - The delay bench at trims of +15 and -15 shifted the input by an assumed unit, so
       the comparators never saw 0.5 LSB on the heavy node.
     - high
     - The heavy-node case ties TP and TN both at 15, so the threshold stays at the tap
       and both nodes carry the whole bank.
     - delay bench, trims at 0 and both words at 15, rows delay_slow and delay_codes at
       ss, -20 and 100 C.
   * - F4
     - At 500 MS/s a 0.3 V step cannot settle to 1.9 mV behind 100 ohm and 1.5 pF.
     - medium
     - The 0.3 V rule holds at 250 MS/s, and at 500 MS/s the stretch rows judge the
       ramp.
     - adc bench at 500 MS/s, stretch rows codes_500 and monotonic_500.
   * - F5
     - The CI budget rested on run times that the named measures did not reach.
     - medium
     - Every bench budgeted from its measured cost a cycle.
     - As for L6: the cost a cycle in the benches' logs and the README's CI table.
