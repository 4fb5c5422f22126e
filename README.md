# latchtree

latchtree is a 5-bit, 250 MS/s flash ADC hard macro on SKY130. It digitizes a scaled core
supply for a droop monitor, so a missing or non-monotonic code is a functional failure. At
power-up a successive-approximation search trims the offset of each of its 31 StrongARM
comparators, and then the macro converts. RST_N must stay low for at least 5 us after VDD is
within 1.62 to 1.98 V: an earlier release calibrates against unsettled bias lines and can
leave every trim at its end code (doc/datasheet.rst, Ports). Each comparator sits behind a
static calibration mux and a cascoded preamplifier, so nothing in front of the StrongARM
switches while the macro converts. The thermometer code is turned into binary by a fat tree
encoder: two-input gates form a one-out-of-32 code, and one NAND/NOR tree per bit forms the
binary code, with the same gate depth from every comparator to every output bit ("Fat Tree
Encoder Design for Ultra-High Speed Flash A/D Converters", D. Lee, J. Yoo, K. Choi and J.
Ghaznavi, Sections 2 and 3).

```
 VREFH ─┬─ ladder (32 x res_high_po) ─┬─ VREFL          bias ──► VBN, VBS, VCAS to every slice
        T31 ...                      T1
 VIN ───┴─ slice 31 ...     slice 1 ──┘     each slice: calibration mux, cascoded preamplifier,
                                             StrongARM with VBS tail, trim caps, SR latch
 Q/QB[31:1] ──► encoder (one-hot NANDs, 5 fat trees) ──► B[4:0] ──► logic ──► D[4:0]
 CLK ──► clkbuf ──► CK to the slices, CKL to the logic
 RST_N ──► logic: reset synchroniser, calibration search, output register
            ──► CAL, TP/TN trim words to each slice, CAL_DONE
```

## Results

Every figure below comes from `signoff run signoff/latchtree.toml` and `signoff run
signoff/slice.toml` in the work tree of 2026-12-24 from 03:33 UTC, whose circuits, layout
script, model and logic are those of commit 56f7187, unless a row names another run. The
clean-clone CI run of 56f7187 (see CI time) gave the same figures. The slice is drawn, and
every transistor bench simulates its extracted netlist (capacitance only) in all 31
positions; signoff's own report calls these runs schematic, because the configuration is of
kind models. The ladder, bias, clock buffer and encoder are simulated as schematics. Slice
and model figures are over 12 mismatch samples at each corner; delay figures come from the
ss corner at 1.62 V. doc/datasheet.rst gives the macro's figures by corner.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| codes_tt, monotonic_tt | 0, 0 | 0 and 0 | extracted slice | met |
| codes_corners, monotonic_corners | 0, 0 | 0 and 0 at tt, ss and ff | extracted slice | met |
| cal_cycles | 48 | 44 at tt, ss and ff | extracted slice | met |
| post_cal_errors (project) | 0 | 0 at tt, ss and ff | extracted slice | met |
| residual_offset | 4 mV | worst sample 2.44 mV at tt, 2.72 at ss, 3.53 at ff | extracted slice | met |
| trim_range_covers | -0.8 to 0.8 | worst -0.67 | extracted slice | met |
| delay_slow | 3.2 ns | 2.06 ns at -20 C, 2.16 ns at 100 C | extracted slice | met |
| power_tt | 8 mW | 6.21 mW | extracted slice | met |
| sndr_model | 28 dB | worst sample 30.68 dB at tt, 30.95 at ss, 30.27 at ff | model | met |
| model_agrees | 0.2 LSB | 0.079 LSB at tt, 0.056 at ss, 0.083 at ff | model, extracted slice | met |
| logic_bench, logic_reset | 0, 0 | 0 and 0 | Icarus, model | met |
| flow_setup, flow_hold, flow_routed | 0 ns, 0 ns, 0 | 0.0085 ns, 0.132 ns, 0 | routed logic | met |
| model_ladder (project) | 0.1 LSB | 0.0004 LSB | schematic | met |
| offset_sigma_untrimmed (printed), offset_sigma (project) | none, 3.5 mV | 4.04 mV at tt, 3.97 at ss, 3.85 at ff | extracted slice | open |
| offset_mean (project) | 1 mV | -0.55 mV at tt, -1.38 at ss, -1.30 at ff | extracted slice | open |
| cal_to_conversion (project) | 1 mV | 0.20 mV at tt, 0.11 at ss, 0.48 at ff | extracted slice | met |
| settle_error (project) | 1.9 mV | 1.02 mV at tt, 1.48 at ss, 1.02 at ff | extracted slice | met |
| trim_step (project) | 1.0 to 2.2 mV | 2.18 to 3.56 mV at tt, 1.56 to 2.81 at ss, 2.93 to 4.44 at ff | extracted slice | open |
| trim_range (project) | 14.4 mV | smallest 19.2 mV at tt, 15.8 at ss, 23.7 at ff | extracted slice | met |
| comparator_delay, delay_codes, tail_headroom (project) | 1.2 ns, 0, 100 mV | 0.74 and 0.86 ns, 0 and 0, 147 mV | extracted slice | met |
| q_change, q_valid, b_change, b_valid (project) | 0.7, 1.6, 1.1, 2.2 ns | 0.75, 1.57, 1.16, 2.16 ns | extracted slice | met (rows judged from the clean-clone run on; the work-tree run printed the same figures) |
| kick (project) | 0.3 mV | 0.395 mV at ff | extracted slice | open |
| preamp_gain, mux_spread (project) | 3 to 5, 100 ps | smallest 3.43, 135 ps at ss | extracted slice | gain met, spread open |
| bias_startup, bias_loop_overshoot (project) | 2000 ns, 20 % | at most 1098 ns, 0 % | schematic | met |
| power_up_settle (project) | 2500 ns | 1452 ns at tt, 1545 at ss, 1350 at ff | schematic | met (signoff sim of the bias bench at each corner, work tree of 2026-12-24 from 17:20 UTC; the clean-clone run of f84a000 printed the same) |
| encoder_delay, clock_delay, ladder_power (project) | 1.0 ns, 0.55 ns, 0.3 mW | 0.79 ns, 0.48 ns, 0.2955 mW | schematic | met |
| slice (signoff/slice.toml): DRC, LVS, extraction, planted LVS fault | | pass | layout | met |
| slice area, VIN load (signoff/slice.toml) | 300 um2, 48 fF | 1049 um2, 135 to 137 fF | layout, extracted slice | open |
| bit_spread (stretch) | 200 ps | 61 ps at -20 C, 66 ps at 100 C | extracted slice | printed |
| codes_500, monotonic_500 (stretch) | 0, 0 | 0 and 0 | extracted slice | printed |

The four planted faults are caught: the clock buffer's delay resistor (clock_delay), the
ladder segment with a strip missing (model_ladder, 0.32 LSB against 0.1), the majority of
three (logic_bench) and the pair's gate wired out of order (LVS, signoff/slice.toml). The
routed logic is estimated at 5.9 mW at tt, which power_tt does not include (doc/datasheet.rst
and signoff/pending). Both configurations end SIGNOFF OPEN: everything that fails is on
signoff/pending with its reason, and only SIGNOFF PASS is a sign-off. The crossed corners are
in doc/crossings.rst, and the transfer curves of the tt and ss ramps in doc/transfer_tt.png and
doc/transfer_ss.png (drawn by scripts/plot_transfer.py from this run's tt and ss ramps).

## Use

| Command | What it does |
|---|---|
| `make sim` | draws and extracts the slice (as `make layout`), then calibrates and converts the ramp at the typical corner, at 250 and at 500 MS/s, prints each run's simulated time every 30 s while it runs, then the figures and its own wall time, and draws the transfer curve to build/transfer_tt.png; 12 to 14 minutes on 8 cores (720 s in signoff sim in the work tree, 2026-12-24 from 04:17 UTC, and 810 s on a fresh clone of 954276f from 06:15) |
| `make layout` | draws the slice in Magic from layout/slice.tcl into build/layout/slice.gds, writes the schematic that LVS compares it with (cells/slice.sp without its wire-load estimates), and extracts the slice's capacitance into build/layout/slice_extracted.sp, the netlist that every bench simulates in all 31 positions (layout/reduce_extracted.py merges Magic's fingers and resistor bars back into the schematic's devices, drops shorted dummies and moves small couplings to ground) |
| `make crossings` | runs the ladder, clock buffer, encoder, bias and slice benches at the crossed corners of crossings/latchtree_crossings.toml (ss cold, ff hot at 1.62 V, and each process with the other extreme of resistors and capacitors), outside CI; doc/crossings.rst records the results. It exits non-zero while a crossed run misses a row, as the ladder's power does at the two low-resistor crossings (signoff/pending, crossings) |
| `make model-params` | runs the model bench at tt, ss and ff without mismatch and writes the model's parameter files tests/cases/model_params_*.txt, which the logic bench reads, and doc/trim_step.png; about 5 minutes |
| `make model-records` | the records too long for CI, on the real-number model: a 131072-sample ramp (DNL, INL, missing codes, sparkles), SNDR at seven frequencies and, after `make sim`, the typical ramp against the transistors' codes; `MODEL_PARAMS=file` takes the parameters of one sample from a model bench run; draws DNL, INL and the spectrum to build/model_linearity_spectrum.png (`MODEL_PLOT=` another file); about 2 minutes |
| `make test` | builds the logic's co-simulation and the slice layout, checks the generated netlists and lints the RTL, runs the unit tests, then `signoff run` on each configuration in signoff/ (latchtree.toml and slice.toml), and prints signoff/pending, the wall time and the CPU time |

`make test` is what CI runs (.ci/run).

## CI time

The clean-clone run of 56f7187 (`git clone . ../ci-clone && CI=true HOME=$(mktemp -d) bash
.ci/run`, 2026-12-24 from 04:24 UTC) exited 0 after 29.2 minutes, of which 1747 s in
`signoff run` on 8 cores, and took 186.4 CPU-minutes (184.2 user, 2.2 system), against 45
minutes and 200 CPU-minutes; on 2 cores the same work needs about 93 minutes against CI's
120. Both configurations ended SIGNOFF OPEN, and its figures equal those of the work-tree run
above, with the four rows q_change, q_valid, b_change and b_valid judged for the first time
(0.748, 1.568, 1.156 and 2.160 ns, all met). The command benches print each ngspice run's
wall and CPU time to their logs, which the table sums (the model bench's Icarus runs, about
10 s a run, are not in its sum); the times of the plain decks are the spans from each deck to
its log, and their CPU time is at most that, because ngspice runs on one thread. With every
core busy a run takes longer than alone: a whole-circuit run took 564 to 810 s here, against
439 to 642 s in the previous clean-clone run. A second clean-clone run, of 3c1c6bb (the same
circuits, benches and logic, with README and doc/ changes only), exited 0 after 30.8 minutes
and took 199.7 CPU-minutes (197.3 user, 2.3 system) with the same figures: every bench took
about 7 % more CPU than in the first run. A third, of 954276f (the model bench's tidying and
the regenerated model parameter files), exited 0 after 35.1 minutes and took 230.5
CPU-minutes with the same figures: every bench took about 24 % more CPU than in the first
run (the model bench 76.7 and the slice bench 68.2 CPU-minutes), so the 200 CPU-minute budget
is missed on a host this slow, and signoff/pending lists it (ci_cpu). On 2 cores the third
run's work needs about 115 minutes against CI's 120. A fourth, of f84a000 (the bias bench's
power-up run, row power_up_settle), exited 0 after 33.0 minutes, of which 1960 s in `signoff
run`, and took 216.0 CPU-minutes (213.4 user, 2.6 system), with the same figures and the new
row met; on 2 cores its CPU time alone is about 108 minutes against CI's 120.

| Bench | Runs | Wall a run (s) | CPU, all runs (min) |
|---|---|---|---|
| adc | 4: tt, ss, ff, and tt at 500 MS/s, each a calibration and a ramp | 564 to 810 | 49.9 |
| model | 36: 12 samples at tt, ss and ff | 94 to 111 | 61.1 |
| slice | 36: 12 samples at tt, ss and ff | 73 to 97 | 56.8 |
| delay | 3: ss at -20 and 100 C, ff | 262 to 267 | at most 13.2 |
| flow | 1 | 363 | 6.0 |
| encoder | 4: tt, ss, ff, and ss at 100 C | 77 to 86 | at most 5.4 |
| preamp | 3 | 17 to 20 | at most 0.9 |
| logic, model_ladder, clkbuf, ladder, bias | 1, 3, 2, 1, 3 | 0 to 6 | at most 0.2 |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim (Icarus Verilog's libvvp), Icarus
Verilog 13, Verilator, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts in
$FLOW_HOME (platform sky130hd), Magic, Netgen, GNU make and Python 3 with numpy, pytest and
matplotlib, and the SKY130 PDK in $PDK_ROOT. The flow's own `make lvs` does not work as
installed, so flow/run_flow.py stops at routing and never calls it; the logic is not
LVS-checked. The sign-off is `signoff`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on signoff/pending.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ladder, bias, slice, encoder, clkbuf; latchtree.sp is the core (generated) |
| rtl/ | latchtree_cal.sv (the search) and latchtree_logic.sv (synchroniser, search, output register) |
| model/ | latchtree_model.sv, the real-number model of the macro around the real RTL |
| flow/ | config.mk, constraint.sdc and run_flow.py: the logic through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners |
| benches/ | adc.py, slice.py, model.py, logic.py (command benches), delay.sp, the block benches (ladder, bias, preamp, clkbuf, encoder, slice_load), the model's and the logic's Icarus testbenches, the measurement and spectrum code and the d_cosim wrapper |
| scripts/ | the netlist generator, the transfer-curve and trim plots, the model's long records and the progress report of `make sim` |
| layout/ | slice.tcl (the slice drawn by hand-placed strips of devices and the kit's resistor generator), extract.tcl and reduce_extracted.py (the extracted netlist for the benches), and the picture script |
| crossings/ | the configuration of the crossed corners for `make crossings` |
| signoff/ | latchtree.toml, slice.toml (the drawn slice: DRC, LVS, extraction, area, VIN load), the locked limits and signoff/pending |
| tests/ | unit tests of the measurement, spectrum and model-fit code and of the netlist reduction; tests/cases/ with the model's parameter files (generated by `make model-params`); tests/faults/ with the planted faults: the clock buffer's delay resistor drawn ten times too long (clock_delay catches it), a gate of the preamplifier pair's common centroid wired in the wrong order (LVS), a ladder segment that lost one of its four strips (model_ladder, on the model's taps) and a majority taken at three votes of seven (logic_bench) |
| doc/ | the datasheet, design review table, design notes, crossed corners, transfer curves, the model's linearity and spectrum, the trim step over corners and a picture of the drawn slice (slice_layout.png) |

cells/latchtree.sp, benches/cosim/logic.sp and benches/latchtree_tied.sp are written by
scripts/gen_netlists.py, and `make` fails when they differ from what it writes.

## Pending

Everything that is not met yet is listed, with its reason, in signoff/pending, which CI
prints. In short: on the slice, the trim step (up to 4.4 mV at ff against 2.2, because the
StrongARM's step doubles from ss to ff and bit 0 carries 1.2 to 1.7 units), the untrimmed
sigma and mean of the tap furthest out (3.9 to 4.0 mV against 3.5, and -1.4 mV against 1 mV;
over all comparators 2.9 to 3.0 mV and -0.1 mV), the kick at ff (0.40 mV against 0.3), the
mux's spread of time constants (135 ps against 100), the slice's area (1049 um2 against about
300) and VIN's load (137 fF against 48); the routed logic's estimated 5.9 mW, which would take
the macro over 8 mW; the ladder's power at two crossed corners; and CI's CPU time, which
ranged from 186 to 231 CPU-minutes against 200 over three clean-clone runs of the same work.
doc/design_notes.rst records the attempts behind the slice's rows.
