latchtree datasheet
===================

latchtree is a 5-bit, 250 MS/s flash ADC hard macro on SKY130 for the droop monitor of an
accelerator's core supply. A res_high_po ladder between VREFH and VREFL sets 31 thresholds,
each compared with VIN by a slice: a static calibration mux, a cascoded preamplifier, a
StrongARM comparator with a sign-plus-4-bit MOS-capacitor trim on its integrating nodes, and
an SR latch. At power-up a successive-approximation search trims all 31 comparators in
parallel, with a majority of seven decisions a bit, and then the macro converts. A fat tree
encoder turns the thermometer code into binary with the same gate depth from every
comparator to every bit, and the logic registers the code on D.

.. code-block:: text

    VREFH ─┬─ ladder (32 x res_high_po) ─┬─ VREFL          bias ──► VBN, VBS, VCAS to every slice
           T31 ...                      T1
    VIN ───┴─ slice 31 ...     slice 1 ──┘     each slice: calibration mux, cascoded preamplifier,
                                                StrongARM with VBS tail, trim caps, SR latch
    Q/QB[31:1] ──► encoder (one-hot NANDs, 5 fat trees) ──► B[4:0] ──► logic ──► D[4:0]
    CLK ──► clkbuf ──► CK to the slices, CKL to the logic
    RST_N ──► logic: reset synchroniser, calibration search, output register
               ──► CAL, TP/TN trim words to each slice, CAL_DONE

Sources of the figures
----------------------

Unless a row says otherwise, every figure comes from one `signoff run` of
signoff/latchtree.toml and of signoff/slice.toml on the same tree (the README's results name
the run). The source column says what was simulated:

* extracted slice: the transistor circuit with the slice drawn in Magic and extracted
  (capacitance only) in all 31 positions, the ladder, bias, clock buffer and encoder as
  schematics with estimated wire loads, and the logic in d_cosim;
* schematic: the block's own bench on its schematic;
* model: the real-number model (model/latchtree_model.sv) with parameters that the model
  bench measured on the extracted slice at the same corner and mismatch sample;
* routed logic: the stock OpenROAD flow on sky130hd, timed with its extracted parasitics.

Corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, high resistors and capacitors) and ff
(1.98 V, 100 C, low resistors and capacitors). Mismatch figures are over 12 fixed-seed samples
a corner. ngspice's devices are silent in transient, so the comparator's noise is an estimate
from .noise (0.43 to 0.49 mV at VIN), added as a seeded source during calibration and in the
model.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - one supply and one ground
   * - VREFH, VREFL
     - in
     - 1.3 V, 0.7 V
     - ladder ends, each from a source of 10 ohm or less
   * - VIN
     - in
     - 0.7 to 1.3 V
     - input, 135 to 137 fF a slice (4.2 pF in all), from a source of 100 ohm or less
   * - CLK
     - in
     - 250 MHz, 50 %
     - each rising edge starts a conversion
   * - RST_N
     - in
     - digital, asynchronous
     - low clears the trims and holds CAL; its release starts calibration. Hold it low for at
       least 5 us (1250 CLK cycles at 250 MHz) after VDD is within 1.62 to 1.98 V: an earlier
       release calibrates against unsettled bias lines and can leave every trim at its end
       code. VBN, VBS and VCAS stay within 1 % of their final values from 1.45, 1.54 and
       1.35 us after the end of a 10 ns supply ramp at tt, ss and ff, VCAS the last (bias
       bench, schematic with estimated column loads, row power_up_settle)
   * - D[4:0]
     - out
     - digital
     - code of the sample taken at the previous CLK edge
   * - CAL_DONE
     - out
     - digital
     - high once every trim is final and D is valid

Thresholds lie at 0.7 V + k x 18.75 mV for k = 1 to 31. The ladder draws 0.5 mA from the
references; the benches drive them through 10 ohm, which moves the end taps by about 5 mV
towards mid-scale.

Timing
------

A rising CLK edge starts each decision. The comparators see VIN as it was 0.40 to 0.50 ns
before that edge (model bench, the effective sampling instant at T1, T8, T16, T24 and T31 with
VIN slewing at 55 mV/ns), because the preamplifiers leave saturation late on a slewing input.
The decision reaches B within the cycle, and D takes B at the next rising edge, so D carries
the sample of the edge before.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - tt
     - ff
     - Source
   * - CLK to CK at the slices (ns)
     - 0.45
     - 0.34
     - 0.29
     - model bench, extracted slice, without mismatch
   * - CLK to CKL, the logic's clock (ns)
     - 0.20
     - 0.15
     - 0.12
     - model bench, extracted slice, without mismatch
   * - effective sampling instant after CLK (ns)
     - -0.50 to -0.40
     - -0.46 to -0.42
     - -0.46 to -0.45
     - model bench, extracted slice, without mismatch
   * - CLK to B valid, 0.5 LSB from a threshold (ns)
     - 2.06 (-20 C), 2.16 (100 C)
     -
     - 1.41
     - delay bench, extracted slice
   * - CLK to D and CAL_DONE valid, latest (ns)
     - 2.48
     - 1.35
     - 0.97
     - routed logic, 5 % derate
   * - CLK to D and CAL_DONE changing, earliest (ns)
     - 1.99
     - 1.06
     - 0.76
     - routed logic, 5 % derate

The routed logic is timed with the kit's Liberty views ss_n40C_1v60 and ff_n40C_1v95 (the
flow bench) and tt_025C_1v80 (an OpenSTA query of the same routed result, outside CI), each
with CKL's lag taken as 0.12 to 0.21 ns. It meets setup by 8.5 ps and hold by 132 ps over the
slow and fast views. The flow times q and b with the windows that the delay bench measures (Q moves
0.75 to 1.57 ns and B 1.16 to 2.16 ns after CLK); CI holds the delay bench to those windows.

Calibration takes 44 cycles from RST_N's release to CAL_DONE at every corner, against 48
(extracted slice; the logic bench finds the same in the model with each corner's
parameters). The search holds the offset's sign and leaves each comparator less
than one trim step from its tap.

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Source
   * - every code on the ramp, monotonic, at tt and at ss, tt and ff
     - 0 missing, 0 reversals
     - 0 and 0 at each corner
     - extracted slice
   * - calibration cycles
     - 48
     - 44 at tt, ss and ff
     - extracted slice
   * - residual offset after trim, worst sample
     - 4 mV
     - 2.44 mV at tt, 2.72 at ss, 3.53 at ff
     - extracted slice
   * - untrimmed sigma, tap furthest out of T1, T16 and T31 (printed)
     - none
     - 4.04 mV at tt, 3.97 at ss, 3.85 at ff
     - extracted slice
   * - trim range against the offsets, 3 sigma
     - -0.8 to 0.8
     - worst -0.67
     - extracted slice
   * - CLK to valid B at ss, 1.62 V
     - 3.2 ns
     - 2.06 ns at -20 C, 2.16 ns at 100 C
     - extracted slice
   * - power converting at tt, 250 MS/s, ladder and clock buffers included
     - 8 mW
     - 6.21 mW
     - extracted slice
   * - SNDR at 31.07 MHz, -0.5 dBFS, the sample's worst residual alternating along the ladder
     - 28 dB
     - worst sample 30.68 dB at tt, 30.95 at ss, 30.27 at ff
     - model
   * - model transitions against the transistors' at trim codes +5 and -9
     - 0.2 LSB
     - 0.079 LSB at tt, 0.056 at ss, 0.083 at ff
     - model, extracted slice
   * - codes at 500 MS/s, tt (stretch)
     - 0, 0
     - 0 and 0
     - extracted slice
   * - spread of the five bits' valid times (stretch)
     - 200 ps
     - 61 ps at -20 C, 66 ps at 100 C
     - extracted slice

Offsets before and after trim
-----------------------------

Each sample runs three slices at T1, T16 and T31 through the real search with the noise
estimate, then bisects their thresholds in the clocked steady state of conversion (slice
bench). The figures over all 36 comparators of a corner are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed sigma
     - Untrimmed mean
     - Untrimmed worst
     - Trimmed sigma
     - Trimmed worst
   * - tt
     - 2.94 mV
     - -0.11 mV
     - 6.60 mV
     - 1.23 mV
     - 2.44 mV
   * - ss
     - 3.02 mV
     - -0.08 mV
     - 6.75 mV
     - 1.13 mV
     - 2.72 mV
   * - ff
     - 2.92 mV
     - -0.10 mV
     - 6.41 mV
     - 1.57 mV
     - 3.53 mV

The project's own rows take one value a sample, the tap furthest out, which gives a sigma of
3.85 to 4.04 mV and a mean of -0.55 to -1.38 mV; signoff/pending lists both as missed. The
first trim step is 2.18 to 3.56 mV at tt, 1.56 to 2.81 mV at ss and 2.93 to 4.44 mV at ff,
against a window of 1.0 to 2.2 mV, and the range at code +-15 is at least 19.2, 15.8 and
23.7 mV. The model bench finds bit 0 worth 1.2 to 1.7 of the other bits' units (its switch
and wiring), which is part of the large first step. doc/trim_step.png shows the first step at
each corner and tap (model parameters without mismatch, generated by scripts/plot_trim.py).

.. image:: trim_step.png

Power and area
--------------

* 6.21 mW converting at tt, 250 MS/s, for the ladder, bias, 31 slices, encoder and clock
  buffer (extracted slice, adc bench). The ladder takes 0.30 mW (schematic).
* The logic is simulated in d_cosim, which has no power. The flow estimates 5.9 mW for the
  routed logic at tt with its default switching activity, almost all of it the clock tree and
  the flip-flops (3.11 and 2.69 mW). This is an estimate, and it is not in the 6.21 mW.
  With it the macro would draw about 12 mW, over the specification's 8 mW, and
  signoff/pending lists it.
* The slice is drawn at 27.20 x 38.41 um (1049 um2) against a plan of about 25 x 12 um. The
  routed logic has 1916 cells in 21 800 um2 on a 206 x 206 um die. The macro's floorplan is
  not drawn.

Linearity and spectrum (model)
------------------------------

These records are too long for CI and run on the model (`make model-records`). With the
parameters of the worst SNDR sample of the work-tree run (ff, sample 11, residual 3.45 mV):

* a 131072-sample ramp: DNL -0.19 to +0.06 LSB, INL -0.04 to +0.16 LSB, no missing code and
  no sparkle;
* SNDR 31.63 dB at 0.79 MHz, 31.63 dB at 31.07 MHz and 31.36 dB at 124.45 MHz, with the
  sample's own residuals rather than the alternating worst case.

At typical without mismatch the model's codes for the whole-circuit ramp (64 samples, 0.51 LSB
a step) differ from the transistors' in one of 64 samples (sample 20, code 10 against 9, VIN
within 2 mV of T10). doc/model_linearity_spectrum.png shows the worst sample's DNL and INL and its
spectrum at 31.07 MHz (generated by scripts/model_records.py, as `make model-records
MODEL_PARAMS=build/signoff/latchtree/spec/model/ff_sample_11/model_params.txt
MODEL_PLOT=doc/model_linearity_spectrum.png` after that run; by default the target draws to
build/).

.. image:: model_linearity_spectrum.png

Integration
-----------

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Notes
   * - SPICE, schematic
     - cells/*.sp, cells/latchtree.sp
     - the core is instances only; the logic is RTL
   * - extracted slice
     - build/layout/slice_extracted.sp (`make layout`)
     - capacitance only, fingers merged back into the schematic's devices
   * - real-number model
     - model/latchtree_model.sv with rtl/
     - the macro's ports (VIN, VREFH and VREFL as real); parameters from
       `make model-params` (tests/cases/model_params_*.txt) or from a model bench run
   * - routed logic
     - flow/ (`python3 flow/run_flow.py`)
     - sky130hd, routed with no violation; the flow's LVS is not run

The model reads its parameter file at time zero (+latchtree_params=FILE). Each comparator
has its tap (the ladder's place between the references), offset, trim law, kept share of the
previous sample, sampling instant and noise, and a decision time of t0 + tau ln(1 mV/|Vod|);
a decision later than CK's high time is lost, as in the StrongARM. The model uses the real
RTL for the search and the output register.

.. image:: slice_layout.png
