Design review
=============

The plan was reviewed before design by reviewers who had no part in it. Each finding below
is a failing case they worked through, with its severity, the fix that was taken into the
architecture and the test or run that covers it. A second review of the plan added C1 to C3,
the review of the first whole circuit added L1 to L8, a reading of the revised plan added F1
to F5, the review of the drawn slice added M1 to M6 and a reading of the new front end added
N1 to N4, and a transistor run of power-up added P1. The front end that R2, L1, L4 and F2
were written against (sampling gates on CKS) was replaced after M1 by a static calibration
mux and a cascoded preamplifier. The figures of each row are in the README's table of
results, and a row that is not met is on signoff/pending with its figure and reason.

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
     - slice bench, rows trim_step (1.0 to 2.2 mV) and trim_range (14.4 mV) at T1, T16 and T31,
       12 samples at tt, ss and ff. The preamplifier's gain divides the StrongARM's step, and
       the StrongARM's tail comes from its own line (VBS, N4). The step still doubles from
       ss to ff, so trim_step is open. The delay bench prints tail_headroom_mv for the
       preamplifier's tail at T1 (row tail_headroom, 100 mV at ss, -20 C).
   * - R2
     - Conversion kickback of 31 gates into VIN through 100 ohm, invisible to calibration,
       can lose code 31.
     - high
     - Each gate node is sampled through matched gates that open on CKS before CK rises.
       The slice bench drives VIN through 3.1 kohm and 16 fF.
     - The preamplifier keeps the StrongARM's kick off VIN (M1, N1). slice bench row
       cal_to_conversion (1 mV) with VIN behind 3.1 kohm and 16 fF and behind 0 ohm; delay
       bench row kick (0.3 mV at ff); the adc bench's end codes (codes_tt, codes_corners).
   * - R3
     - The positive gate node carried two switches and the negative one, a systematic
       offset of a few mV.
     - medium
     - An always-off equal gate on the negative node.
     - Four equal mux gates, two on each preamplifier input. slice bench, row offset_mean
       (1 mV) at tt, ss and ff.
   * - R4
     - The first code flagged valid after calibration is random, because CAL falls inside
       an evaluation.
     - medium
     - Break-before-make mux, CAL_DONE two cycles after CAL falls.
     - adc bench run 1 converts the held input four more cycles, row post_cal_errors (0) at
       tt, ss and ff.
   * - R5
     - D and CKL had no path, so a bench would read B directly.
     - medium
     - rtl/latchtree_logic.sv holds the synchroniser, the search and the output register,
       and the core exports CKL.
     - The adc bench reads every code from D. The logic bench (benches/logic.py) checks that D
       is B registered and runs the reset test, rows logic_bench and logic_reset.
   * - R6
     - The slow-corner delay had no margin, and trims at zero never time the heaviest node.
     - medium
     - Budgets of 0.55, 1.2 and 1.0 ns for clock buffer, StrongARM and encoder.
     - delay bench with trims at 0 and with both words at 15 (F3), rows delay_slow,
       delay_codes and comparator_delay at ss, -20 and 100 C.
   * - R7
     - Aperture spread along the ladder could take SNDR under 28 dB.
     - medium
     - CKS sets one sampling instant for every slice, the biased tail evens the windows.
     - preamp bench, row mux_spread (100 ps at ss, -20 C) over T1, T8, T16, T24 and T31; the
       model bench measures each effective sampling instant (C2) and row sndr_model judges
       the SNDR with them.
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
     - CI prints its wall time; the README records it. The four planted faults rerun the
       clock buffer, the slice's LVS, the model's ladder part and the logic bench.
   * - R10
     - NMOS trim switches cannot connect a node that starts at VDD.
     - medium
     - PMOS trim switches.
     - trim units behind transmission gates that pass VDD and stay on as the node falls;
       slice bench rows trim_step and trim_range.
   * - C1
     - The logic is clocked by CKL, which lags the CLK pin by 0.12 to 0.21 ns, while the
       hold limits on Q and B count from CLK. A flow that takes them as input delays
       overstates hold slack.
     - medium
     - CKL's delay is budgeted from the clock buffer's runs (0.12 ns at ff to 0.21 ns at
       ss) and the flow is to take it as source latency from the CLK pin.
     - flow/constraint.sdc enters CKL's lag as source latency and times Q and B against a
       virtual clock at the CLK pin, rows flow_setup and flow_hold. The model bench measures
       CKL's lag at each corner. The figures come from benches/clkbuf_tb.sp.
   * - C2
     - No transistor bench slews VIN fast, so a sampling-switch lag near mid-range at ss can
       cost about 0.8 dB of SNDR unseen.
     - medium
     - Measure the effective sampling instant with VIN slewing both ways at 55 mV/ns at
       T1, T8, T16, T24 and T31, and use these in the model.
     - model bench (benches/model.py): a triangle at VIN of 55 mV/ns that passes its level
       at each CLK edge gives the instant at T1, T8, T16, T24 and T31 at each corner and
       sample, and the model uses them per tap; row sndr_model. The instants lie 0.40 to 0.50
       ns before the CLK edge (doc/design_notes.rst, real-number model).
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
     - Retired with the sampled front end (M1). The static mux has no track phase, and the
       slice bench row settle_error (1.9 mV) reads the threshold one cycle after a 0.3 V
       step from either side at T1, T16 and T31.
   * - L2
     - The comparator is too slow at ss, -20 C: the latch crosses mid-rail 1.2 to 1.3 ns
       after CK with 48 mV of input.
     - high
     - More tail current, less capacitance on the integrating nodes, the tail source in
       saturation at T1.
     - delay bench, comparator_delay_ns from CK to the first SR output that moves (row
       comparator_delay, 1.2 ns at ss, -20 and 100 C), and tail_headroom_mv (row
       tail_headroom).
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
     - slice bench row cal_to_conversion at T1, T16 and T31, 12 samples at tt, ss and ff,
       the worse of VIN behind 3.1 kohm and 16 fF and behind 0 ohm.
   * - L5
     - A systematic offset of -2.9 to -4.5 mV remains at T1.
     - medium
     - Trace it and remove it, to 1 mV.
     - slice bench, row offset_mean (mean of offset_mv, 1 mV) at tt, ss and ff.
   * - L6
     - The whole circuit ran four times slower than planned, and CI took about an hour.
     - medium
     - Fewer device instances (one instance a trim bit), solver settings that hold
       accuracy, three or more whole circuits at once.
     - The adc and slice benches print each ngspice run's wall and CPU time and its cost a
       cycle, and the README's CI table gives each bench's times from the clean-clone log.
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
     - signoff/pending, whose reasons give what was measured and in which run.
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
     - Retired with the sampled front end. The static mux changes state only with CAL; slice
       bench row cal_to_conversion behind 0 ohm and behind 3.1 kohm.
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
   * - M1
     - The sampled front end cannot both track and keep its charge independent of the
       mode: five recorded attempts moved the conversion threshold 11 to 62 mV from the
       calibration one or left 3.7 to 11.7 mV of tracking error.
     - high
     - A static calibration mux and a continuous, cascoded preamplifier before each
       StrongARM; CKS removed.
     - slice bench rows settle_error (1.9 mV) and cal_to_conversion (behind 0 ohm and
       3.1 kohm), preamp_gain printed; preamp bench row preamp_gain (3 to 5); delay bench
       row tail_headroom on the preamplifier's tail at T1.
   * - M2
     - The untrimmed sigma was twice its budget (7.2 mV at tt).
     - high
     - The preamplifier's pair sets the sigma, and the StrongARM's share is divided by
       the gain.
     - slice bench rows offset_sigma and offset_mean at tt, ss and ff, 12 samples. The
       attempts on the pair, the gain and the StrongARM's devices are in
       doc/design_notes.rst; offset_sigma is open.
   * - M3
     - The drawn twins were not matched and the strips had no dummies.
     - medium
     - Every twin within about 0.1 fF in the extraction, dummies at the ends of the
       matched strips.
     - signoff/slice.toml (DRC, LVS, extraction); the extracted twin capacitances in
       doc/design_notes.rst; slice bench row offset_mean on the extracted slice. The trim
       switch rows have dummies at every end but bit 0's outer one, where a dummy raised the
       first trim step by 0.3 mV (doc/design_notes.rst, slice layout).
   * - M4
     - CI took 239 CPU-minutes.
     - medium
     - The static mux removes the CKS edges and the mode logic of every slice; each bench
       budgeted from its cost a cycle.
     - The README's CI table from the clean-clone log.
   * - M5
     - The ladder carried about 31 000 um2 of MIM for a kick that the new front end
       removes.
     - medium
     - Size the tap decoupling from the kick that the cascoded preamplifiers leave.
     - delay bench row kick at ff. With 1 pF a tap the kick read 0.64 mV against 0.24 mV
       with 2 pF (doc/design_notes.rst), so the ladder keeps 2 pF a tap.
   * - M6
     - A planted fault guarded CKS, which goes, and two failures had no traced cause.
     - medium
     - The circuit fault is aimed at the clock buffer's delay, and both failures are
       judged again on the new front end.
     - tests/faults/clock_delay_resistor_length.patch (the CK delay resistor drawn ten times
       too long) fails row clock_delay. post_cal_errors at tt, ss and ff and the stretch rows
       codes_500 and monotonic_500 in the adc bench.
   * - N1
     - The preamplifier passes the StrongARM's kick to VIN and the taps, unseen by
       calibration.
     - high
     - Cascodes on a decoupled VCAS line.
     - delay bench row kick (0.3 mV at ff): VIN behind 100 ohm and T16 within 0.3 ns
       after each CK edge. Most of what is left came through VCAS, which now carries 17 pF
       (doc/design_notes.rst).
   * - N2
     - No mux gate meets a 50 ps time constant, and the spread of time constants eats the
       SNDR margin.
     - high
     - nfet and pfet lvt gates of about equal strength, the budget set on the spread.
     - preamp bench row mux_spread (100 ps at ss, -20 C); slice_load bench row vin_load in
       signoff/slice.toml. The two trade against each other and both are open.
   * - N3
     - The preamplifier's budgets cannot all be met at 20 uA.
     - medium
     - Up to 40 uA a slice, loads of about 1.4 um of res_high_po, a larger pair.
     - preamp bench row preamp_gain and preamp_delay_ps printed; adc bench row power_tt.
   * - N4
     - Behind the gain the trim needs a StrongARM in strong inversion, and a tail on VBN
       spreads its step too far.
     - medium
     - A VBS line of its own for the StrongARM tails.
     - slice bench rows trim_step and trim_range at tt, ss and ff, and the crossings
       (doc/crossings.rst). The attempts on VBS are in doc/design_notes.rst.
   * - P1
     - RST_N released soon after power-up calibrates on unsettled VBS and VCAS; every trim
       can end at its end code.
     - high
     - Datasheet: RST_N low 5 us after VDD is in range.
     - bias bench row power_up_settle, 10 ns supply ramp.
