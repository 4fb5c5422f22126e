# latchtree

latchtree is a 5-bit, 250 MS/s flash ADC hard macro on SKY130. It digitizes a scaled core
supply for a droop monitor, so a missing or non-monotonic code is a functional failure.
At power-up a successive-approximation search trims the offset of each of its 31 StrongARM
comparators, and then the macro converts. Each comparator sits behind a static calibration
mux and a cascoded preamplifier, so nothing in front of the StrongARM switches while the
macro converts. The thermometer code is turned into binary by a fat tree encoder: two-input
gates form a one-out-of-32 code, and one NAND/NOR tree per bit forms the binary code, with
the same gate depth from every comparator to every output bit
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

Every figure below comes from `signoff run signoff/latchtree.toml` and `signoff run
signoff/slice.toml` in the work tree of commit cc2936e, 2026-12-24 from 00:45 UTC. The
clean-clone CI run of commit 77c392d (2026-12-24 from 01:57 UTC, see CI time), whose
circuits and layout script are those of cc2936e, gave the same 237 figures to the last
digit. The slice is drawn, and every bench simulates its extracted netlist (capacitance
only) in all 31 positions; signoff's own report calls these runs schematic, because the
configuration is of kind models. The ladder, bias, clock buffer and encoder are simulated as
schematics. Slice figures are over 12 mismatch samples at each corner; delay figures come
from the ss corner at 1.62 V.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| codes_tt, monotonic_tt | 0, 0 | 0 and 0 | extracted slice | met |
| codes_corners, monotonic_corners | 0, 0 | 0 and 0 at tt, ss and ff | extracted slice | met |
| cal_cycles | 48 | 44 at tt, ss and ff | extracted slice | met |
| post_cal_errors (project) | 0 | 0 at tt, ss and ff | extracted slice | met |
| residual_offset | 4 mV | worst sample 2.63 mV at tt, 2.09 at ss, 3.78 at ff | extracted slice | met |
| trim_range_covers | -0.8 to 0.8 | -0.41 to 0.43 at tt, -0.54 to 0.56 at ss, -0.37 to 0.36 at ff | extracted slice | met |
| delay_slow | 3.2 ns | 2.05 ns at -20 C, 2.15 ns at 100 C | extracted slice | met |
| power_tt | 8 mW | 6.16 mW | extracted slice | met |
| offset_sigma_untrimmed (printed), offset_sigma (project) | none, 3.5 mV | 3.46 mV at tt, 3.65 at ss, 3.63 at ff | extracted slice | open |
| offset_mean (project) | 1 mV | +0.01 mV at tt, -0.02 at ss, -0.46 at ff | extracted slice | met |
| cal_to_conversion (project) | 1 mV | 0.27 mV at tt, 0.12 at ss, 0.58 at ff | extracted slice | met |
| settle_error (project) | 1.9 mV | 1.02 mV at tt, 1.49 at ss, 1.02 at ff | extracted slice | met |
| trim_step (project) | 1.0 to 2.2 mV | 2.06 to 3.44 mV at tt, 1.44 to 2.81 at ss, 2.43 to 4.19 at ff | extracted slice | open |
| trim_range (project) | 14.4 mV | smallest 20.3 mV at tt, 15.8 at ss, 23.7 at ff | extracted slice | met |
| comparator_delay, delay_codes, tail_headroom (project) | 1.2 ns, 0, 100 mV | 0.73 and 0.85 ns, 0 and 0, 147 mV | extracted slice | met |
| kick (project) | 0.3 mV | 0.364 mV at ff | extracted slice | open |
| preamp_gain, mux_spread (project) | 3 to 5, 100 ps | 3.43 to 3.64, 139 ps at ss | extracted slice | gain met, spread open |
| bias_startup, bias_loop_overshoot (project) | 2000 ns, 20 % | 816 to 1098 ns, 0 % | schematic | met |
| encoder_delay, clock_delay, ladder_power (project) | 1.0 ns, 0.55 ns, 0.3 mW | 0.79 ns, 0.48 ns, 0.2955 mW | schematic | met |
| slice (signoff/slice.toml): DRC, LVS, extraction, planted LVS fault | | pass | layout | met |
| slice area, VIN load (signoff/slice.toml) | 300 um2, 48 fF | 1049 um2, 135 to 137 fF | layout, extracted slice | open |
| bit_spread (stretch) | 200 ps | 61 ps at -20 C, 65 ps at 100 C | extracted slice | printed |
| codes_500, monotonic_500 (stretch) | 0, 0 | 0 and 0 | extracted slice | printed |
| model, logic and flow rows | | not built | | open |

The planted clock-buffer fault reads 0.80 and 0.83 ns against clock_delay's 0.55 ns and is
caught. Both configurations end SIGNOFF OPEN: everything that fails is on signoff/pending
with its reason, and only SIGNOFF PASS is a sign-off. The crossed corners are in
doc/crossings.rst, and the transfer curves of the tt and ss ramps in doc/transfer_tt.png and
doc/transfer_ss.png (drawn by scripts/plot_transfer.py from the same run).

## Use

| Command | What it does |
|---|---|
| `make sim` | draws and extracts the slice (as `make layout`), then calibrates and converts the ramp at the typical corner, at 250 and at 500 MS/s, prints the figures and draws the transfer curve to build/transfer_tt.png; about 11 minutes on 8 cores |
| `make layout` | draws the slice in Magic from layout/slice.tcl into build/layout/slice.gds, writes the schematic that LVS compares it with (cells/slice.sp without its wire-load estimates), and extracts the slice's capacitance into build/layout/slice_extracted.sp, the netlist that every bench simulates in all 31 positions (layout/reduce_extracted.py merges Magic's fingers and resistor bars back into the schematic's devices, drops shorted dummies and moves small couplings to ground) |
| `make crossings` | runs the ladder, clock buffer, encoder, bias and slice benches at the crossed corners of crossings/latchtree_crossings.toml (ss cold, ff hot at 1.62 V, and each process with the other extreme of resistors and capacitors), outside CI; doc/crossings.rst records the results. It exits non-zero while a crossed run misses a row, as the ladder's power does at the two low-resistor crossings (signoff/pending, crossings) |
| `make test` | builds the logic's co-simulation and the slice layout, checks the generated netlists and lints the RTL, runs the unit tests, then `signoff run` on each configuration in signoff/ (latchtree.toml and slice.toml), and prints signoff/pending, the wall time and the CPU time |

`make test` is what CI runs (.ci/run).

## CI time

The clean-clone run of 77c392d (`git clone . ../ci-clone && CI=true HOME=$(mktemp -d) bash
.ci/run`) exited 0 after 910 s, of which 904 s in `signoff run` on 8 cores, and took
94.6 CPU-minutes (93.4 user, 1.2 system), against 45 minutes and 200 CPU-minutes. Both
configurations ended SIGNOFF OPEN. The adc and slice benches print each ngspice run's wall
and CPU time to their logs, which the table sums; the times of the plain decks are the spans
from each deck to its log, and their CPU time is at most that, because ngspice runs on one
thread. Every whole-circuit run took 195 to 373 s, inside the 8 minutes budgeted for one.

| Bench | Runs | Wall a run (s) | CPU, all runs (min) |
|---|---|---|---|
| adc | 4: tt, ss, ff, and tt at 500 MS/s, each a calibration and a ramp | 439 to 642 | 39.5 |
| slice | 36: 12 samples at tt, ss and ff | 60 to 72 | 44.1 |
| delay | 3: ss at -20 and 100 C, ff | 212 to 218 | at most 10.7 |
| encoder | 4: tt, ss, ff, and ss at 100 C | 72 to 76 | at most 4.9 |
| preamp | 3 | 15 to 16 | at most 0.8 |
| clkbuf, ladder, bias | 2, 1, 3 | 0 to 2 | at most 0.1 |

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
| benches/ | adc.py, slice.py (command benches), delay.sp, the block benches (ladder, bias, preamp, clkbuf, encoder, slice_load), the measurement code and the d_cosim wrapper |
| scripts/ | the netlist generator and the transfer-curve plot |
| layout/ | slice.tcl (the slice drawn by hand-placed strips of devices and the kit's resistor generator), extract.tcl and reduce_extracted.py (the extracted netlist for the benches), and the picture script |
| crossings/ | the configuration of the crossed corners for `make crossings` |
| signoff/ | latchtree.toml, slice.toml (the drawn slice: DRC, LVS, extraction, area, VIN load), the locked limits and signoff/pending |
| tests/ | unit tests of the measurement code and of the netlist reduction, and tests/faults/ with the planted faults (the clock buffer's delay resistor drawn ten times too long, which clock_delay catches, and a gate of the preamplifier pair's common centroid wired in the wrong order, which LVS catches) |
| doc/ | design review table, design notes, transfer curves and a picture of the drawn slice (slice_layout.png) |

cells/latchtree.sp, benches/cosim/logic.sp and benches/latchtree_tied.sp are written by
scripts/gen_netlists.py, and `make` fails when they differ from what it writes.

## Pending

Everything that is not met or not built yet is listed, with its reason, in signoff/pending,
which CI prints. In short: the real-number model and its rows, the logic's bench, reset test
and flow, their faults, and the datasheet; on the slice, the trim step at ff (up to 4.2 mV
against 2.2, because the StrongARM's step doubles from ss to ff), the untrimmed sigma (3.5 to
3.7 mV against 3.5), the kick at ff (0.36 mV against 0.3), the mux's spread of time
constants (139 ps against 100), the slice's area (1049 um2 against about 300) and VIN's
load (137 fF against 48). doc/design_notes.rst records the attempts behind each.
