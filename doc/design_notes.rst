Design notes
============

Each entry is a failure met while the blocks were designed, with its cause and the fix.
Figures are from schematic simulations at the corner named.

Preamplifier front end
----------------------

The slice now has a static calibration mux, a cascoded preamplifier and the StrongARM behind
it. The sections after this one record the sampled front end that it replaced. Unless a run
is named, the figures below come from design decks outside the repository on the schematic,
one slice with its own bias cell, VIN behind 3.1 kohm and 16 fF, run on 2026-12-23 and 24.

* With the preamplifier's tail and its bias diode at l=0.5 the tail left saturation at T1
  and the current rose 55 % from T1 to T31, so the gain followed the tap. At l=1 the current
  moves about 12 % along the ladder, the gain is 3.4 to 4.0 at tt, ss and ff, and the tail
  keeps 125 to 147 mV at T1 at ss, -20 C.
* Mux gates against VIN's load and the spread of the gate's time constant along the ladder
  (ss, -20 C, tt for the load, with the 8 um2 pair): nfet/pfet widths of 0.42/1 um gave
  48 fF, 1/4 um 64 fF and a spread of 278 ps, 2/10 um 95 fF and 145 ps, 3/14 um 116 fF and
  113 ps. Moving the always-off gate of gate_n from VIN to VTAP took 10 fF off VIN (106 fF).
  The pair's gate alone loads VIN with about 40 fF, so 48 fF a slice and a spread of 100 ps
  cannot both be met with an 8 um2 pair, and the 16 um2 pair that the sigma needs makes both
  worse (135 to 137 fF and 139 ps on the extracted slice). We kept the 3/14 um gates.
* Hysteresis: a slow ramp up and down at T16 flipped the decision at +0.72 and -0.74 mV at
  ss and +1.48 and -1.24 mV at ff. Saved latch nodes showed the CK kick landing 7 mV higher on
  the latch node that had fallen in the cycle before, because a NAND input on the top nfet
  of the SR latch has a gate capacitance that follows the stored state. This memory also made
  the slice bench's bisections wander (trim steps of 0.06 and 2.06 mV at one tap). Buffering
  the latch nodes into a NOR latch removed it but added 0.5 ns at ss (t_valid 3.38 ns). The
  NAND now takes each latch node on its bottom nfet, whose source is VSS, and the flips lie at
  +-0.23 mV, the ramp's step, at tt, ss and ff.
* Shared VBS: with the current source above the clock switch, 31 tails pulled VBS down at
  every CK edge through the sources' gate capacitance. The delay bench at ss, -20 C read a
  comparator delay of 2.0 ns and t_valid 3.30 ns, where one slice on its own bias decided in
  0.8 ns. With the clock switch on top, so that the source's own source stays at VSS, and
  3 pF on VBS, the delay bench read 0.71 ns and 1.94 ns.
* Kick on VIN: the StrongARM pulls both preamplifier outputs down by 120 to 280 mV when CK
  rises. With 0.15 um cascodes 7 % of that reached the cascode nodes and the delay bench read
  0.64 mV on VIN at ff. Cascodes of 0.5 um pass about 1 %, and 0.75 um changed nothing more
  (0.367 against 0.362 mV), because most of what is left comes through VCAS, which the 62
  cascodes of 31 slices kick at once: 4 pF on VCAS gave 0.36 mV and 8 pF 0.27 mV (delay
  bench at ff, schematic). VCAS now carries 17 pF; with the larger StrongARM pair that the
  sigma needs the schematic reads 0.26 mV and the extracted slice 0.36 mV, so kick is open.
* Tap decoupling: halving it to 1 pF a tap raised the delay bench's kick at ff from 0.24 to
  0.64 mV (a slice of the earlier sizes), so the ladder keeps 2 pF a tap.
* Untrimmed offset: the preamplifier alone (24 seeds, DC) gives 2.47 mV with an 8 um2 pair,
  1.79 mV at 16 um2 and 1.32 mV at 32 um2. The StrongARM referred to its own input gave
  11 mV (16 seeds, ramp): about 7.6 mV from its pair, 5.3 mV from the latch and 3.7 mV from
  the resets. Behind a gain of 3.7 it was the larger share, and the slice bench read a
  worst-tap sigma of 4.8 to 5.0 mV over 12 samples at tt and ss. More gain lowers the sigma
  but shrinks the trim range at VIN by the same factor, which moves trim_range_covers the
  wrong way (4.14 mV and 0.80 at tt with 30 % more gain). A latch and resets of four times
  the area and a StrongARM pair of 1.8 um2 at the same W/L took the StrongARM to 7.6 mV.
* A 32 um2 preamplifier pair (l=1) gave 3.7 mV at ss, but the slice then settled to 5.9 mV
  at ss and 2.6 mV at ff one cycle after a 0.3 V step, against 0.9 mV with l=0.5, and the
  mux spread grew to 193 ps. The pair stays at 16 um2, and offset_sigma is open.

Trim step over the corners
--------------------------

The trim step at VIN is the StrongARM's step divided by the preamplifier's gain. The gain
is flat over the corners, but the StrongARM's step grows about two times from ss, -20 C to
ff, 100 C, which is wider than the window of 1.0 to 2.2 mV with a range of 14.4 mV allows.
The figures are the first step at T16 read from slow ramps (0.25 mV resolution).

* Attempt 1: VBS from a resistor of the loads' type into a diode. The StrongARM current
  rises 1.9 times from ss to ff, and the step read 1.5, 2.0 and 3.25 mV at ss, tt and ff.
* Attempt 2: a loop that holds a Vgs across a resistor. With a pfet mirror on top of the
  follower it had no headroom at 1.62 V (its reference sat at 0.31 V at ss). Started through
  a resistor instead, its current moves only 1.3 times from ss to ff, but a forced VBS sweep
  showed why that is not enough: at low current the step floors near 1.25 mV (ss) and
  1.75 mV (ff), the ratio of kT/q between -20 and 100 C, and to hold 1.5 to 2.0 mV the
  StrongARM current must fall about five times from ss to ff. A threshold-referenced
  current with a diffusion resistor of positive temperature coefficient moved by 0.93 times.
* Attempt 3: a pfet ballast on the integrating nodes, which inverts only where the node
  falls more than |Vtp|, so mostly at ff. It lowered the steps at both corners alike
  (1.0 and 2.0 mV).
* Attempt 4: the same loop with its sense device at w=100 (deep weak inversion, under 1 uA
  from a 600 kohm resistor), whose Vgs falls with the threshold and with kT/q, across an n+
  diffusion resistor, whose value rises about 0.14 % a degree. The reference voltage falls
  from 0.50 V at ss to 0.38 V at ff, and the StrongARM current now falls slightly from ss to
  ff. At the same step at ff the step at ss rose by about 17 % (ramp, T16), and on the
  extracted slice trim_range_covers at ss went from -0.90 to 0.56 with residual_offset at ff
  unchanged (3.78 mV against 3.74 mV; slice bench, 12 samples, signoff sim of 2026-12-24).
* Kept: attempt 4, a 16 um tail source behind an 8 um clock switch, nine units of ballast,
  a latch and resets of 0.6 um2 devices and a 1.8 um2 StrongARM pair. The step at ff still
  lies above 2.2 mV (up to 4.2 mV on the extracted slice), so trim_step stays open.


Slice
-----

* The gate nodes float during evaluation and most of their capacitance is the pair's
  gate-source capacitance, so they followed the tail down and the pair starved at T1.
  We added an 18 fF MIM capacitor to VSS on each gate node and a matched CK-driven boost
  capacitor that lifts both gates at the clock edge. The boost is common mode and lands
  only on the isolated nodes.
* With the clocked switch above the current source, a strong source pushed the tail into
  triode (8 mV). The current source now sits on top and the switch below it.
* A 0.42 um precharge PMOS left the integrating node that carries trim capacitors 180 mV
  low at ss, which cancelled the trim. The precharge devices are now 2 um.
* The cross-coupled NMOS with body effect started regenerating late, so they are lvt.
* The sampling gates opened about 80 ps after CKS fell, through a NAND and an inverter,
  that is during the CK edge. The boost and tail steps leaked through the half-open gate
  into VIN (3.1 kohm) and into the tap (300 ohm) unequally, which gave -4 to -5 mV between
  the conversion and calibration thresholds at T1. A series sampling gate on each gate node
  is now driven straight from CKS, and the four mode gates sit behind it.
* During tracking the pair charged the floating tail and the Cgs current put about 0.9 mV
  on VIN but almost nothing on the stiff tap. A small NMOS from VBN now holds the tail.
* Smaller sampling gates did not move the remaining T1 error (about -1.0 mV at ss), so it
  is tracking lag and not channel charge. It is still open.
* The trim step does not follow the bias current (doubling it moved the ss step from 1.51
  to 1.49 mV). The step is the pair's weak-inversion I/gm times an effective dC/C that also
  rises with temperature, so it spans 1.5 mV (ss, -20 C) to 3.8 mV (ff, 100 C). This needs
  an architecture change and is listed in signoff/pending.

Sampling front end
------------------

The runs below were design decks outside the repository, three slices at T1, T16 and T31
with the real ladder, bias and clock buffer, VIN behind 3.1 kohm with 16 fF (one slice's
share of a 100 ohm source) or behind 0 ohm. Thresholds were bisected with several cycles a
step. None of them meets both the 1.9 mV tracking rule and 1 mV between the conversion and
calibration thresholds, so the present front end stays in the product.

* On-resistance at ss, -20 C, 1.62 V for 1 um of width: nfet_01v8_lvt 5.3 kohm at 0.7 V,
  304 kohm at 0.9 V and 7.4 Mohm at 1.0 V; pfet_01v8 459 kohm at 0.9 V and 80 kohm at
  1.0 V; pfet_01v8_lvt (0.35 um) 24 kohm at 0.9 V. A transmission gate of 1.8 V devices is
  weakest near 0.9 V, where it needs several um of pfet_01v8_lvt per path.
* Attempt 1: one switch a path (pfet_01v8_lvt and nfet_01v8_lvt, CKS-gated enables) with a
  2 x 2 um hold capacitor. Tracking at ss improved from 227 mV to 13.5 mV, but at ff the
  conversion threshold moved -40 to -62 mV from the calibration one behind 3.1 kohm
  (+11.4 to -1.1 mV behind 0 ohm). The switch dumps its charge onto VIN's soft node while
  it is still on, and the charge flows back into the gate; the stiff tap absorbs the same
  charge.
* Attempt 2: the same at half size with a 1 x 1 um hold capacitor: -26 to -37 mV. The error
  scales with the switch.
* Attempt 3: a copy of VIN's 3.1 kohm and 16 fF in the tap path: -0.7 to -4.5 mV at ff, and it
  can match only one source impedance.
* Bottom-plate attempt 1: both gate nodes reset to the tap and released first, a 4 x 4 um
  series MIM from each plate, the plates shorted after release. At ff it held -1.6 to
  +1.3 mV behind 3.1 kohm, but +12.3 mV at tt. Waveforms showed why: CK rose 147 ps (tt)
  and 186 ps (ss) after CKS fell, before the plate switches had opened and the plates were
  shorted, so the comparator's kickback went through a plate switch into VIN's node.
* Bottom-plate attempt 2: the comparator on a CK delayed by two inverters in the slice
  (115 to 167 ps), stronger resets, both reset devices released together. Conversion minus
  calibration fell to 0.3 mV at ss and 2 mV at tt, but reached -8.9 mV at ff and -6.6 mV at
  ss, 100 C; alpha, the gate difference over the input difference, was 0.27 to 0.54, VIN's
  load 53 to 70 fF against 48 fF, tracking 3.7 to 11.7 mV, and the local delay took the
  comparator over 1.2 ns at T16. With VIN limited to 48 fF a slice, the series capacitor
  can be at most about 40 fF, so alpha stays near 0.6 at best with a 7.9 um2 pair, and the
  input-referred sigma of that pair alone becomes about 4.2 mV at the optimum pair size.
  Bottom-plate sampling therefore conflicts with the 3.5 mV sigma and the 1.5 pF load.

Comparator and trim
-------------------

* A comparator with a 7.9 um2 pair (w=24 l=0.33 nf=4), a 0.22 mA tail (w=100 source), wider
  latch and resets, trim units made of a transmission gate alone and a MOS ballast
  capacitor on each integrating node decided in 0.87 to 1.14 ns at ss (-20 and 100 C, trims
  at 0 and both words at 15, 9 mV at the gates), with 101 mV of tail headroom at T1, 0.2 ns
  after CK. Its first trim step was 1.08 to 1.17 mV at ss, 1.61 to 1.79 mV at tt and 2.08
  to 2.23 mV at ff, and its range at codes +-15 at least 14.7 mV. The sigma was 3.3 to
  4.2 mV at tt and ss over 12 samples, with a supply current of 91 uA a slice.
* In the whole circuit at tt it lost code 1 of the ramp, and the slice bench read up to
  52 mV of tracking error at tt: the larger pair pulls the floating gate nodes further
  during evaluation, and the present switches do not restore them in one track phase. It
  is therefore not in the product. It waits for a front end that tracks.
* Changing the pair's source impedance from 3.1 kohm to 1 ohm moved its nominal offset from
  -2.9 to +0.8 mV at ff, so the systematic offset of L5 is the conversion-mode shift of L4
  and not the core. The boost capacitors moved it by 0.16 mV at most.

Clock buffer
------------

* The clock buffer bench loaded CK with 10 fF and CKS with 4 fF a slice. A transient on one
  edge measured 29 fF and 9 fF for the present slice (ss and tt), so CK reached the far
  slice in 0.56 ns at ss and CKS led it by 237 ps. CK's last stage is now 28/63 um and the
  delay resistor 2.3 kohm: 0.47 ns at ss and a lead of 86 to 147 ps over the corners.

Slice bench
-----------

* The bisection first read each decision 2.2 ns after the clock edge. Near the threshold the
  decision was not finished by then, so the bench read the one before it and two slices
  ended exactly half a step above their window's centre. Each step now takes two cycles and
  reads the decision just after the next edge, as the logic does.

Ladder and clock buffer
-----------------------

* With 0.8 pF per tap a kick on all 31 taps at once left 3 mV, settling in 2.4 ns, because
  the ladder's slowest mode lasts several ns. Each tap now has about 2 pF of MIM.
* The CKS NAND loaded the first node of the CK chain, so CKS led CK by only 14 ps. CKS now
  has its own inverter off CLK and a larger NAND pull-up.
* With gate delays alone the CKS lead spread from 59 to 115 ps across corners. A 3.8 kohm
  poly resistor in the CK path, whose delay moves less than a gate's, gives 90 to 142 ps.
* CKS rose 280 to 530 ps after CK fell because the CK sense inverter was too small. It was
  enlarged together with the NAND's series pair.

Encoder
-------

* The literal active-high tree (NOR one-hot lines, NOR first, two output inverters) has
  seven levels and took 1.29 ns at ss, 0.96 ns after upsizing. The one-hot lines are now
  active low (NAND of Q and the next QB), each tree runs NAND, NOR, NAND, NOR and ends in
  one inverter, six levels and 0.79 ns. It is the same De Morgan form, mirrored.
* A smaller one-hot gate to lighten the load on Q gave 112 ps of bit spread at ss, so the
  one-hot NAND kept its size.

Benches and co-simulation
-------------------------

* ngspice stopped with "realloc: can't allocate" on an XSPICE instance of about 400 nodes.
  The output bridges of the logic are now one instance per channel.
* The co-simulation stalled a few cycles after reset. ngspice's Icarus bridge places the
  bits of a port wider than 32 bits wrongly (a 38-bit input vector put B on bits 1 to 5),
  so registers took unknown values. Every port of the wrapper is now 31 bits or narrower,
  and the wrapper reads an input that has not yet changed as 0.
* The whole circuit drew no current from VDD. On an instance line of about 100 nodes or
  more, ngspice replaces a node name that is also a parameter's name (vdd, vrefh, vrefl)
  by the parameter's value, so the core's supply port was tied to a node called 1.8. The
  benches name their supply and reference nodes supply, refh and refl, and so do the ports
  of the tied-trim wrapper.
* d_cosim does not survive a `reset` inside one ngspice run. The slice bench runs the
  calibration and the threshold bisection as separate ngspice runs with the same netlist order.
* With the random noise source placed inside the slice, the calibration deck drew other
  mismatch values than the bisection deck, so the search trimmed one sample and the
  residual was measured on another (7.5 mV left at T31 with a zero code). The random
  source now stands last in both decks. At seed 6 the tail and integrating-node voltages
  of both slices then agree to eight digits between the two decks.
* The calibration-mode threshold was first measured by coupling a test step onto the
  positive gate node through a small capacitor, scaled by its effect in conversion. It gave
  4.5 mV between the modes at T1 where a source in series with the calibration gate gave
  0.76 mV, because the step's effect differs between the modes. The bench now uses the
  series source.
* A vector made by `let` after a transient lives in that transient's plot and is lost with
  the next one. The bisection's loop variables are made before the first transient.
* The whole circuit takes about 3.6 GB in ngspice with the kit's models, and six such runs
  at once (four adc, two delay) ran the 24 GB machine out of memory, which killed runs
  without a message. The adc bench waits for one of a few places before it starts ngspice:
  two at first, four since each trim bit became one instance (2.45 GB a run).
* KLU halved a 20 ns whole-circuit run at tt against the sparse solver, so the adc bench
  uses it. In the slice bench it stopped some calibration runs with "timestep too small",
  so that bench keeps the default. The delay bench at ss ran for more than 30 minutes with
  KLU against 10 with the sparse solver. The cause was the behavioural source that set VIN
  from the ladder-end nodes: with it the first 42 ns transient had not finished after 7
  minutes, and with a linear source in its place KLU ran a transient in under 2 minutes at
  a 50 ps step. The deck now writes the input's PWL in its control section from the ladder
  ends of the operating point and uses KLU, 3.0 minutes a transient against 3.7 with the
  default solver at its 20 ps step. The valid times of 8 of the 9 judged cycles with trims
  at 0 agreed to the picosecond with the earlier deck, and in the other a comparator with
  its input on its threshold decided the other way. A 50 ps step would have been faster
  again but moved the worst valid time from 3.43 to 3.53 ns, so the bench keeps 20 ps.
* `tran 10p` caps ngspice's time step at 10 ps and a whole-circuit run took tens of
  minutes. The benches use a 50 ps maximum step and the delay bench 20 ps.
* The first clean-clone CI run took 58 minutes against 45. Each whole-circuit run took
  11 to 16 minutes in 3.6 GB, so only two adc runs fitted beside the delay bench, and about
  60 of the 130 devices of each slice were trim units. Each trim bit is now one
  multi-finger instance (a finger a unit, junction areas of separate units). On a 40 ns
  whole-circuit deck at tt with every trim tied at +15, run outside the repository, this
  took the run from 161 to 110 s of CPU and from 3.55 to 2.45 GB. The codes after the
  first cycle stayed the same and int_p of slice 16 moved by 12 mV at most, at its edges.
  The slice bench at tt without mismatch (signoff sim) still gives 0.70 mV between the
  modes, with a trim step of 2.83 mV. The adc bench now runs four whole circuits at once.
* The adc bench's calibration at tt still took 13.3 s of CPU a cycle against about 10 s
  for the same circuit with tied trims. ngspice prints "Reducing trtol to 1 for xspice 'A'
  devices": any XSPICE device, here the logic and its bridges, cuts the truncation-error
  tolerance from 7 to 1 for the whole circuit. The decks with the logic now `set xtrtol=7`,
  the analog default. The calibration run at tt then took 398 s in place of 748 s with the
  same trim codes, CAL_DONE within 7 ps, the same codes after calibration and the power
  within 0.4 %. The slice bench's calibration at ss took 27 s in place of 61 s and chose the
  same trim codes in all four samples tried (signoff sim, samples 1 to 4).
* To shorten the ramp run we started the ramp 3 cycles after time zero in place of 6. At
  ss the first three samples then read 31 before the codes began at 0, which added a code
  reversal (clean-clone CI run of 2026-12-23 from 06:44). The first decisions after the
  operating point are not settled at ss, so the ramp starts at cycle 6 again.
* On the same deck, five runs at once, we also tried solver settings against a run with
  none (130 s): `method=gear` took 170 s, a 100 ps maximum step 122 s, `trtol=10` 126 s and
  `reltol=2e-3` 107 s. `bypass=1` took 92 s against 104 s in a pair of runs, but flipped
  slice 16's decision with VIN on its threshold. None of them is used, because the gains
  are small or come from looser tolerances.
* With these changes, the delay bench on KLU and the encoder's cold end judged on the ss
  run, the clean-clone CI run of 2026-12-23 from 07:13 took 30 minutes and 198 CPU-minutes,
  against 58 minutes before. The README's CI table gives each bench's share.

Real-number model
-----------------

model/latchtree_model.sv gives each comparator the threshold of its tap, offset and trim
law, a kept share of the previous sample, an effective sampling instant, a decision time
that grows with the log of 1/overdrive and the noise estimate, around the real RTL and a
fat tree encoder written as the gates are. benches/model.py measures these on the extracted
slice at each corner and sample: the offset, trim law and kept share at T1, T16 and T31 in
one clocked run, the sampling instants at T1, T8, T16, T24 and T31 in a second, the decision
time in a third, the taps at DC and the noise from the .noise deck. The items below are from
building it; figures are from the model bench at the corner named without mismatch.

* The first sampling-instant run slewed VIN as a sawtooth that jumped back 0.22 V just after
  CK rose. Every bisection ended at its window's edge. Saved nodes of the slice at T16 showed
  the preamplifier's output still moving 0.2 ns after CK, where the jump reached it before
  the StrongARM had decided. A triangle that passes its level at each CLK edge, rising at one
  and falling at the next, has no jump while the comparators decide, and it replaced the
  sawtooth.
* The effective instant lies 0.42 to 0.46 ns before the CLK edge at tt, although CK reaches
  the slices 0.34 ns after it. The preamplifier's output saturates when VIN is about 0.1 V
  from its tap and leaves saturation late on a slewing input, so a comparator decides on what VIN was about
  0.8 ns before CK rises. The model reads VIN through a transport delay of the earliest
  instant for this reason. The instants spread by about 45 ps along the ladder at tt.
* A trim law with two parameters a side (a first step and a knee, through codes 1 and 15)
  put the model's transitions at codes +5 and -9 up to 0.13 LSB from the transistors' at tt,
  with the model too high at +5 and too low at -9 on every slice. Fitted through codes 1, 8
  and 15 with a third parameter, bit 0 counts as 1.47 to 1.58 units on every slice at tt
  (its switch and wiring against one unit capacitor), and the error fell to 0.03 LSB. This
  heavy bit 0 is also part of why the first trim step lies above its window.
* A decision-time run that started at 0.3 mV of overdrive failed at ff. Its saved Q nodes
  showed the slice at T1 staying low at +0.3 mV, while T16 toggled at every edge and T1
  itself toggled from 1 mV on. The threshold that the run aims at is known only to 0.3 mV
  from its bisection, so the run now starts at 1 mV.

Logic bench and flow
--------------------

The logic bench (benches/logic.py) runs the model with the parameter files of tt, ss and ff
around the real RTL, and latchtree_logic on its own against a search written in the
testbench. The flow (flow/run_flow.py) runs the stock OpenROAD flow on sky130hd to routing
and times the result with its extracted parasitics at ss_n40C_1v60 and ff_n40C_1v95 with a
5 % derate. At 1.60 V the cells are slower cold than hot, so the -40 C view stands for the
macro's cold end. Figures are from flow runs on 2026-12-24 unless a run is named.

* The model's votes are almost always unanimous, so the runs around the model could not see
  a majority taken at three votes of seven. The directed run, with three or four ones in
  each window of seven votes, is what catches the planted fault (4455 failures).
* With the trim words and CAL due 3 ns after CLK in the same cycle, setup missed by 0.39 ns:
  the cal register's clock arrives 1.38 ns after CLK and its output drives 150 fF along the
  column. Port buffers of another kind, tighter clock clusters and a denser floorplan moved
  it by at most 0.03 ns. The search follows every change of a trim word with a decision that
  it discards, and CAL's fall with two, so the words have two cycles, and the constraint now
  says so. Setup then missed by 16 ps on q, where the flow had padded the q inputs by about
  1.2 ns at ss for hold.
* The q and b windows had come from the plan's budgets, q changing 0.15 ns after CLK at the
  earliest. The delay bench's waveforms at ff showed Q moving no earlier than 0.74 ns and B
  no earlier than 1.15 ns, so the flow now takes the bench's windows (Q 0.7 to 1.6 ns, B 1.1
  to 2.2 ns) and the delay bench holds the circuit to them (rows q_change, q_valid, b_change
  and b_valid). Setup is met by 8.5 ps and hold by 132 ps.

Slice layout
------------

The present drawing (27.2 x 38.4 um, 1049 um2) places the preamplifier's core at the bottom:
one diffusion with the tail source's two fingers at the ends, a dummy inside each and the
pair as B A A B (gate_n on the outer fingers), then the cascodes as A B B A, the two loads as
A B A B bars between dummies across the slice, the StrongARM's pair mirrored over its tail,
a symmetric latch with its resets, the ballast and trim banks mirrored about the axis with
dummies at both ends, and the logic row on top. The items below are from building it.

* With the pair as A B B A, gate_p's pads sat beside the mux wells and the gate twins came
  out 0.14 to 0.30 fF apart and the cascode twins 0.25 fF. B A A B, with the cas_n line
  started at the same finger as cas_p's, brought them to 0.03 and 0.00 fF.
* Magic took about 0.3 fF off pre_n, and nothing off pre_p, at the edge of the load
  resistor's subcell, although the two are drawn alike. layout/extract.tcl now flattens the
  slice before it extracts, and the flat result agrees with signoff's own extraction within
  0.001 fF.
* Extracted twin capacitances (Magic, total wiring capacitance of each net): gate_p/gate_n
  7.995/7.966 fF, cas 5.080/5.080, pre 5.803/5.804, int 8.260/8.255, latch 4.000/3.938,
  Q/QB 3.934/3.767. Junction areas and perimeters are equal within every twin.
* Magic extracts each 20 um load bar as its own resistor, puts a whole net's diffusion on
  one finger and keeps shorted dummies; layout/reduce_extracted.py joins the bars into one
  resistor of the schematic's size, drops the dummies and keeps the junctions on their nets.
* The trim switch rows first had one short strip a bit with no dummies. The four bits now
  share one nfet and one pfet diffusion, each bit a strip of 2^k fingers, with a dummy
  shorted to int_p between strips and at the inner end. Bit 0's trim node ends the row on
  the outside without a dummy: a dummy held off there (gate and outer column on a butted
  tie) added 0.26 to 0.30 fF of overlap to the 1-unit node (an AC deck at tt) and raised
  the first trim step at tt from 2.43 to 2.81 mV (slice bench, signoff sim at tt without
  mismatch). Without it the step reads 2.56 to 2.94 mV. The slice keeps its size.
* layout/reduce_extracted.py counted a whole net's diffusion twice where Magic merged the two
  terminals of a device with drain and source on one net (ptail's junction read 34.6 against
  18.8 um2), and gave a shorted dummy's junction to whichever device Magic listed first, so
  int_p's went to a switch and int_n's to the pair (offset at T1 0.149 against 0.305 mV at
  tt). The whole value is now taken as the net's total, and a dummy's junction goes to the
  widest device of its own model on both twins. The old drawing with the fixed reduction
  gives the same slice-bench figures at tt.
* Every change to the drawing reorders the extracted devices, and with them the mismatch
  draws of each fixed seed, so the 12 samples of a row are a new set after each change. With
  the trim rows redrawn, the untrimmed mean at ff moved from within 1 mV to -1.30 mV and the
  sigma from 3.63 to 3.85 mV (slice bench, signoff sim at ff, 12 samples). With a sigma of
  3.8 mV the standard error of a 12-sample mean is 1.1 mV, so offset_mean cannot be told
  from zero by 12 samples, and it is listed as missed with that reason.

The paragraphs below describe the drawings of the sampled front end.

* The first drawn slice (rows of devices joined through metal-2 channels, 31.1 x 60.9 um)
  put slice 1 beyond the slice bench's -40 mV window at tt, against -2.4 mV on the
  schematic. Magic's extraction gave int_n 6.6 fF, latch_n 7.1 fF and gate_p 4.3 fF more
  than their twins, because each net had a track of its own length. The rows, tracks and
  trunks were redrawn as mirror images about the slice's axis, the pair as a true ABBA
  (in_p/2 in_n/2 in_n/2 in_p/2, so both drains have equal junctions), and every pair that
  crosses the axis between grounded shields. Equal totals were not enough: with int_n beside
  tail_switch and int_p beside tail, and CK reaching the two gate nodes unequally at the
  unflipped MIM pair, a drawing with matched totals still gave +9 mV. The kept drawing has
  every twin within 0.26 fF and each twin's coupling to every moving net matched, and a
  design deck outside the repository gave +2.2 mV (tt) and +4.1 mV (ff) at T1 against +0.7
  and +2.7 mV on the schematic.
* The area grew from 1909 to 2375 um2 (32.67 x 72.47 um) with the shields, against about
  300 um2. Metal-2 tracks of 0.14 um at a 0.36 um pitch failed DRC and LVS, the MIM
  capacitors found no room beside the top rows because the edge columns carry the trunks,
  a second routing layer on metal 4 took none of the 166 tracks (a via stack needs free
  metal 2 at its pin), and merging the latch and mux rows gave 2107 um2 but a -5.8 mV
  offset. A channel router with a track a net cannot reach the budget.
* The slice was then placed by hand: the pair as two strips of 8 um fingers across the axis
  (A B B A, each strip sharing its tail), the 16 um tail source over the tail switch, the
  latch and resets on the axis above the pair, each trim bank as one strip with int_p
  between every two switch fingers, the mode gates and sampling switches at the outer
  edges, and the MIM capacitors over the pair. Every device now has the schematic's own
  finger width, and no net has a grounded shield. The slice is 27.2 x 16.4 um (454 um2), and
  the wiring is int_p 6.21 fF, int_n 5.70 fF, tail 5.45 fF, latch 2.7 fF, gate 5.1 fF and VIN
  5.0 fF. The slice bench with the extracted slice then completed at tt.
* The node between the tail switch and the tail source is one uncontacted diffusion. Its
  label did not come back from the GDS, so the extraction named it a_n1600_298# and the
  delay bench could not save it. make layout now extracts Magic's own database.
* int_p carries 0.51 fF more than int_n, 0.26 fF of it from its lower drain facing the tail
  source's column. The trim switch strip has no dummy and the pair has no dummy fingers.
* The mirrored slice failed the same way. A transient of slice 1 alone at tt with its inner
  nodes saved (a design deck outside the repository) showed the integrating nodes falling
  at about 0.8 V/ns against 2.2 V/ns on the schematic, so the latch had not finished when
  CK fell and Q kept its old state. The extraction gives int_p and int_n 25 fF of wiring,
  latch_p and latch_n 14 fF, tail 21 fF and gate_p and gate_n 17 fF, against the
  schematic's estimates of 2, 2, 1.5 and 1.5 fF. The layout draws fingers of 2 um where the
  schematic has 8 um (pair) and 16 um (tail source), and the narrow fingers carry 35 % and
  20 % less current at the same bias; with the schematic's fingers in the extracted
  netlist the nodes fell only slightly faster, so the wiring is the main cause.
* Magic extracts each finger as a device of its own and about a thousand coupling
  capacitors, which made a slice-bench cycle cost 2.0 s of CPU against 0.8 s on the
  schematic (tt, 82 cycles). layout/reduce_extracted.py merges the fingers back into the
  schematic's devices (1.5 s), and moves to ground every coupling under 0.05 fF at the
  comparator's own nodes and every coupling between other nets (0.7 s).

Simulation time
---------------

* Three settings of the solver were tried on the whole circuit (signoff sim of the adc bench,
  2026-12-23). Bypass with the internal step capped at 100 ps ran the calibration at 5.3 s
  of CPU a cycle against 8.2 s at tt with the same codes, but at ss it changed the post-
  calibration codes (23 16 16 16 against 31 28 16 16) and the ramp's failing region, and at
  ff one ramp code. Bypass alone moved the delay bench's t_valid by 340 ps at ss and 100 C.
  A 200 ps cap moved the slice's threshold at T31 by 2.5 mV, and gear ran 50 % slower. About
  three quarters of the time is the evaluation of some 3150 transistor models, so none of
  these is set and the whole-circuit runs stay at 7 to 10 s of CPU a cycle.
* Settling cycles in the slice bench only where the mode changes (82 to 72 cycles in the
  threshold run) moved the threshold at T16 by one bisection step and raised the residual
  from 1.8 to 4.8 mV, so every new trim keeps its settling cycles.

Failures of the sampled front end
---------------------------------

These were met with the sampled front end and are recorded as they were measured then
(clean-clone CI runs of 2026-12-23). The new front end was judged on the same rows.

* At ss the delay bench read wrong codes in 15 to 17 of 18 cycles and the ramp missed 16 to
  25 codes. Saved gate nodes showed the sampling gates barely conducting near mid-range at
  ss, -20 C. With the static mux the delay bench at ss reads every code and the ramp at ss
  has all 32 codes in order (the README's table).
* At ss the first conversion flagged valid after calibration read 27 or 31 for a held input
  of code 16, and at 500 MS/s the ramp read 31 in every sample. Neither cause was traced on
  that front end. With the static mux the held input reads 16 in all four conversions at
  tt, ss and ff, and the ramp at 500 MS/s (tt) has all 32 codes in order, in the adc
  bench's runs on the schematic and on the extracted slice. Their cause on the old front
  end stays untraced.
* In the slice bench the search sometimes ended one or two codes away from what the
  bisected thresholds said. That was not checked again on the new front end; the residual
  row judges the bisected threshold after the search.
