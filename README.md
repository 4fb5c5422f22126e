# latchtree

latchtree is a 5-bit, 250 MS/s flash ADC hard macro on SKY130. It digitizes a scaled core
supply for a droop monitor, so a missing or non-monotonic code is a functional failure.
At power-up a successive-approximation search trims the offset of each of its 31 StrongARM
comparators, and then the macro converts. The thermometer code is turned into binary by a
fat tree encoder: two-input gates form a one-out-of-32 code, and one NAND/NOR tree per bit
forms the binary code, with the same gate depth from every comparator to every output bit
("Fat Tree Encoder Design for Ultra-High Speed Flash A/D Converters", D. Lee, J. Yoo,
K. Choi and J. Ghaznavi, Sections 2 and 3).

```
 VREFH ─┬─ ladder (32 x res_high_po) ─┬─ VREFL          bias ──► VBN to every tail
        T31 ...                      T1
 VIN ───┴─ slice 31 ...     slice 1 ──┘     each slice: sampling input mux, StrongARM
                                             with biased tail, trim caps, SR latch
 Q/QB[31:1] ──► encoder (one-hot NANDs, 5 fat trees) ──► B[4:0] ──► logic ──► D[4:0]
 CLK ──► clkbuf ──► CKS, CK to the slices, CKL to the logic
 RST_N ──► logic: reset synchroniser, calibration search, output register
            ──► CAL, TP/TN trim words to each slice, CAL_DONE
```

## Results

Every figure comes from schematic simulations in one run of `make test` on a clean clone of
commit eaba7ef, 2026-12-23 from 13:12 UTC, except where a row names another run. The slice is
drawn and passes DRC and LVS, but the benches still simulate its schematic. Slice figures are
over the mismatch samples that gave a figure (15 of 36; in the other 21 a bisection ended at
the edge of its window, see trim_range on signoff/pending). Delay figures come from the ss
corner at 1.62 V.

| Row | Limit | Figure | Status |
|---|---|---|---|
| codes_tt, monotonic_tt | 0, 0 | 0 and 0 | met |
| codes_corners, monotonic_corners | 0, 0 | 0 and 0 at tt and ff, 13 and 2 at ss | open |
| cal_cycles | 48 | 44 at tt, ss and ff | met |
| power_tt | 8 mW | 3.84 mW (signoff sim at tt, 13:10) | met |
| residual_offset | 4 mV | up to 8.8 mV | open |
| track_error (project) | 1.9 mV | 4.4 to 24.3 mV | open |
| trim_range (project) | 14.4 mV | 39.4 to 58.6 mV in the runs that gave a figure | open |
| delay_slow, delay_codes, comparator_delay | 3.2 ns, 0, 1.2 ns | 3.31 ns, 16 wrong codes and 2.05 ns at 100 C; no figure at -20 C (an output bit undecided) | open |
| encoder_delay, clock_delay, cks_lead, ladder_power | | met at their corners | met |
| slice (signoff/slice.toml): DRC, LVS, extraction, planted LVS fault | | pass | met |
| slice area, VIN load (signoff/slice.toml) | 300 um2, 48 fF | 1909 um2, 60 to 97 fF extracted | open |
| codes_500 (stretch) | 0 | 31 | printed |
| model, logic and flow rows | | not built | open |

signoff/pending gives the reason for each open row. That run ended SIGNOFF FAIL on
latchtree.toml, only because trim_range had no row on signoff/pending; the row was added
after the run, with its reason, and the whole run was not repeated. slice.toml ended SIGNOFF
OPEN. Only SIGNOFF PASS is a sign-off.

## Use

| Command | What it does |
|---|---|
| `make sim` | calibrates and converts the ramp at the typical corner, prints the figures and draws the transfer curve to build/transfer_tt.png |
| `make layout` | draws the slice in Magic from layout/slice.tcl into build/layout/slice.gds, and writes the schematic that LVS compares it with (cells/slice.sp without its wire-load estimates) |
| `make crossings` | runs the ladder, clock buffer, encoder and slice benches at the crossed corners of crossings/latchtree_crossings.toml (ss cold, ff hot at 1.62 V, and each process with the other extreme of resistors and capacitors), outside CI |
| `make test` | builds the logic's co-simulation and the slice layout, checks the generated netlists and lints the RTL, runs the unit tests, then `signoff run` on each configuration in signoff/ (latchtree.toml and slice.toml), and prints signoff/pending, the wall time and the CPU time |

`make test` is what CI runs (.ci/run).

## CI time

The run above took 1874 s in `signoff run` (31 minutes) on 8 cores, and 197 CPU-minutes
(195.7 user, 1.5 system), against 45 minutes and 200 CPU-minutes. The slice bench now has
three slices and two cycles a bisection step, about 1.0 s of CPU a cycle; the adc bench's
whole-circuit runs still take 7 to 11 s of CPU a cycle. The adc and slice benches print each
ngspice run's wall and CPU time to their logs, which the table sums. The times of the plain
decks are the spans from each deck to its log, and their CPU time is at most that, because
ngspice runs on one thread. A slice run that stopped at a window edge is in the slice row too.

| Bench | Runs | Wall a run (s) | CPU, all runs (min) |
|---|---|---|---|
| adc | 4: tt, ss, ff, and tt at 500 MS/s | 842 to 1412 | 82.5 |
| slice | 36: 12 samples at tt, ss and ff | 81 to 236 | 86.8 |
| encoder | 4: tt, ss, ff, and ss at 100 C | 240 to 282 | at most 16.9 |
| delay | 2: ss at -20 and 100 C | 386 to 401 | at most 13.1 |
| clkbuf | 5 | 2 to 3 | at most 0.2 |
| ladder | 1 | 5 | at most 0.1 |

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
| layout/ | slice.tcl, the slice drawn from the kit's Magic device generators, and the picture script |
| crossings/ | the configuration of the crossed corners for `make crossings` |
| signoff/ | latchtree.toml, slice.toml (the drawn slice: DRC, LVS, extraction, area, VIN load), the locked limits and signoff/pending |
| tests/ | unit tests of the measurement code, and tests/faults/ with the planted faults (a clock-buffer wiring slip that cks_lead catches, a slip in the pair's drawn order that LVS catches) |
| doc/ | design review table, design notes, transfer curves and a picture of the drawn slice (slice_layout.png) |

cells/latchtree.sp, benches/cosim/logic.sp and benches/latchtree_tied.sp are written by
scripts/gen_netlists.py, and `make` fails when they differ from what it writes.

## Pending

Everything that is not met or not built yet is listed, with its reason, in signoff/pending,
which CI prints. In short: the extracted slice in the benches, the real-number model and its
rows, the logic's bench, reset test and flow, their faults, the crossings and the datasheet.
On the schematic, the gate nodes of the sampling mux do not track VIN (L1), and no front end
tried so far both tracks and keeps the calibration and conversion thresholds within 1 mV
(doc/design_notes.rst), which holds back the faster comparator and the new trim.
