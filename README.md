# latchtree

latchtree is a 5-bit, 250 MS/s flash ADC hard macro on SKY130. It digitizes a scaled core
supply for a droop monitor, so a missing or non-monotonic code is a functional failure.
At power-up a successive-approximation search trims the offset of each of its 31 StrongARM
comparators, and then the macro converts. Each comparator sits behind a static calibration
mux and a cascoded preamplifier, so nothing in front of the StrongARM switches while the
macro converts. The thermometer code is turned into binary by a
fat tree encoder: two-input gates form a one-out-of-32 code, and one NAND/NOR tree per bit
forms the binary code, with the same gate depth from every comparator to every output bit
("Fat Tree Encoder Design for Ultra-High Speed Flash A/D Converters", D. Lee, J. Yoo,
K. Choi and J. Ghaznavi, Sections 2 and 3).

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

Every figure comes from one run of `make test` on a clean clone of commit 007b158,
2026-12-23 from 18:49 UTC, except where a row names another run. The slice is drawn, and
every bench simulates its extracted netlist (capacitance only) in all 31 positions; the
ladder, bias, clock buffer and encoder are simulated as schematics. Slice figures are over
the mismatch samples that gave a figure: all 12 at tt, 1 of 12 at ff and none at ss, where a
bisection ended at the edge of its window (track_error on signoff/pending). Delay figures
come from the ss corner at 1.62 V.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| codes_tt, monotonic_tt | 0, 0 | 0 and 0 | extracted slice | met |
| codes_corners, monotonic_corners | 0, 0 | 0 and 0 at tt and ff, 25 and 3 at ss | extracted slice | open |
| cal_cycles | 48 | 44 at tt, ss and ff | extracted slice | met |
| post_cal_errors | 0 | 0 at tt and ff, 4 at ss | extracted slice | open |
| power_tt | 8 mW | 5.19 mW | extracted slice | met |
| residual_offset | 4 mV | up to 6.4 mV at tt | extracted slice | open |
| track_error (project) | 1.9 mV | 21 to 30 mV at tt, 6.0 mV at ff | extracted slice | open |
| offset_sigma, offset_mean (project) | 3.5 mV, 1 mV | 7.2 mV and +3.6 mV at tt | extracted slice | open |
| trim_range (project) | 14.4 mV | 36.1 to 54.1 mV where measured | extracted slice | open |
| delay_slow, delay_codes, comparator_delay | 3.2 ns, 0, 1.2 ns | 3.46 and 3.50 ns, 15 and 17 wrong codes, 2.05 and 1.80 ns at -20 and 100 C | extracted slice | open |
| tail_headroom (project) | 100 mV | 379 mV at -20 C | extracted slice | met |
| encoder_delay, clock_delay, cks_lead, ladder_power | 1.0 ns, 0.55 ns, 80 to 150 ps, 0.3 mW | 0.79 ns, 0.47 ns, 86 to 147 ps, 0.295 mW | schematic | met |
| slice (signoff/slice.toml): DRC, LVS, extraction, planted LVS fault | | pass | layout | met |
| slice area, VIN load (signoff/slice.toml) | 300 um2, 48 fF | 454 um2, 42 to 68 fF | layout, extracted slice | open |
| bit_spread (stretch) | 200 ps | 167 ps at -20 C, not measured at 100 C | extracted slice | printed |
| codes_500 (stretch) | 0 | 31 | extracted slice | printed |
| model, logic and flow rows | | not built | | open |

Both configurations ended SIGNOFF OPEN: everything that failed is on signoff/pending with its
reason. Only SIGNOFF PASS is a sign-off. The crossed corners are in doc/crossings.rst.

## Use

| Command | What it does |
|---|---|
| `make sim` | calibrates and converts the ramp at the typical corner, prints the figures and draws the transfer curve to build/transfer_tt.png |
| `make layout` | draws the slice in Magic from layout/slice.tcl into build/layout/slice.gds, writes the schematic that LVS compares it with (cells/slice.sp without its wire-load estimates), and extracts the slice's capacitance into build/layout/slice_extracted.sp, the netlist that every bench simulates in all 31 positions (layout/reduce_extracted.py merges Magic's fingers back into the schematic's devices and moves small couplings to ground) |
| `make crossings` | runs the ladder, clock buffer, encoder and slice benches at the crossed corners of crossings/latchtree_crossings.toml (ss cold, ff hot at 1.62 V, and each process with the other extreme of resistors and capacitors), outside CI; doc/crossings.rst records the results |
| `make test` | builds the logic's co-simulation and the slice layout, checks the generated netlists and lints the RTL, runs the unit tests, then `signoff run` on each configuration in signoff/ (latchtree.toml and slice.toml), and prints signoff/pending, the wall time and the CPU time |

`make test` is what CI runs (.ci/run).

## CI time

The run above took 1842 s in `signoff run` (31 minutes) on 8 cores, and 209 CPU-minutes
(207.5 user, 1.8 system), against 45 minutes and 200 CPU-minutes; the CPU budget is missed
and is on signoff/pending (ci_cpu_time). The adc and slice benches print each ngspice run's
wall and CPU time to their logs, which the table sums. The times of the plain decks are the
spans from each deck to its log, and their CPU time is at most that, because ngspice runs on
one thread. A slice run that stopped at a window edge is in the slice row too.

| Bench | Runs | Wall a run (s) | CPU, all runs (min) |
|---|---|---|---|
| adc | 4: tt, ss, ff, and tt at 500 MS/s | 799 to 1600 | 90.5 |
| slice | 36: 12 samples at tt, ss and ff | 79 to 234 | 85.3 |
| encoder | 4: tt, ss, ff, and ss at 100 C | 238 to 276 | at most 17.1 |
| delay | 2: ss at -20 and 100 C | 436 to 471 | at most 15.1 |
| clkbuf | 5 | 2 to 3 | at most 0.2 |
| ladder | 1 | 4 | at most 0.1 |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim (Icarus Verilog's libvvp), Icarus
Verilog 13, Verilator, Yosys with read_slang, GNU make and Python 3 with numpy, pytest and
matplotlib, and the SKY130 PDK in $PDK_ROOT. The sign-off is `signoff`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on signoff/pending.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ladder, bias, slice, encoder, clkbuf; latchtree.sp is the core (generated) |
| rtl/ | latchtree_cal.sv (the search) and latchtree_logic.sv (synchroniser, search, output register) |
| benches/ | adc.py, slice.py (command benches), delay.sp, block benches, the measurement code and the d_cosim wrapper |
| scripts/ | the netlist generator and the transfer-curve plot |
| layout/ | slice.tcl (the slice drawn by hand-placed strips of devices), extract.tcl and reduce_extracted.py (the extracted netlist for the benches), and the picture script |
| crossings/ | the configuration of the crossed corners for `make crossings` |
| signoff/ | latchtree.toml, slice.toml (the drawn slice: DRC, LVS, extraction, area, VIN load), the locked limits and signoff/pending |
| tests/ | unit tests of the measurement code and of the netlist reduction, and tests/faults/ with the planted faults (a clock-buffer wiring slip that cks_lead catches, a gate of the pair's second strip drawn without the mirrored order, which LVS catches) |
| doc/ | design review table, design notes, transfer curves and a picture of the drawn slice (slice_layout.png) |

cells/latchtree.sp, benches/cosim/logic.sp and benches/latchtree_tied.sp are written by
scripts/gen_netlists.py, and `make` fails when they differ from what it writes.

## Pending

Everything that is not met or not built yet is listed, with its reason, in signoff/pending,
which CI prints. In short: the real-number model and its rows, the logic's bench, reset test
and flow, their faults, and the datasheet. The gate nodes of the sampling mux do not track
VIN (L1), and no front end tried so far both tracks and keeps the calibration and conversion
thresholds within 1 mV (doc/design_notes.rst), which holds back the faster comparator and
the new trim; most open rows follow from that. The slice is 454 um2 against about 300, and
the whole CI run takes 209 CPU-minutes against 200.
