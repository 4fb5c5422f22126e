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

Every figure comes from schematic simulations (no block is drawn yet) in one run of
`make test`, that is `signoff run signoff/latchtree.toml`, on a clean clone of commit 993d0d2
on 2026-12-23 from 07:13 UTC. Slice figures at each corner are the worst over the 12
mismatch samples, and the delay figures come from the ss corner at 1.62 V.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| codes_tt: missing codes on the ramp after calibration | 0 | 0 | tt | met |
| monotonic_tt: code reversals on the ramp | 0 | 0 | tt | met |
| cal_cycles: clock cycles from RST_N to CAL_DONE | 48 | 44 | tt, ss, ff | met |
| post_cal_errors: wrong codes flagged valid after calibration | 0 | 0 (tt, ff), 1 (ss) | ss | open |
| codes_corners, monotonic_corners: missing codes and reversals | 0, 0 | 0 and 0 (tt, ff), 16 and 2 (ss) | ss | open |
| power_tt: power converting, 1.8 V, 27 C | 8 mW | 3.75 mW | tt | met |
| residual_offset: after trim, every sample, T1 and T31 | 4 mV | 5.9 (tt), 4.2 (ss), 9.95 (ff) | ff | open |
| offset_sigma_untrimmed (stretch): sigma before trim, T1 | printed | 6.9 (tt), 6.5 (ss), 7.9 mV (ff), mean -3.6 to -4.6 mV | all | printed |
| trim_range_covers: mean +- 3 sigma of offset over range | +-0.8 | -0.85 (tt), -1.33 (ss), -0.64 (ff) | ss | open |
| trim_step: one trim unit, T1 and T31 | 2.0 to 3.0 mV | 2.67 to 2.92 (tt), 1.56 to 1.88 (ss), 3.58 to 3.87 (ff) | ss, ff | open |
| cal_to_conversion: conversion minus calibration threshold | 1 mV | 3.7 (tt), 3.0 (ss), 6.0 (ff) | ff | open |
| delay_slow: clock pin to last bit of B valid | 3.2 ns | 3.39 (-20 C), 3.25 (100 C) | ss | open |
| delay_codes: wrong codes in the delay bench | 0 | 17 of 18 at each temperature | ss | open |
| encoder_delay, encoder_delay_hot: Q edge to last bit valid | 1.0 ns | 0.79 (-20 C), 0.77 (100 C) | ss | met |
| clock_delay: CLK pin to CK at the far slice | 0.55 ns | 0.42 to 0.43 | ss | met |
| cks_lead: CKS falling ahead of CK rising | 80 to 150 ps | 90 to 142 | all | met |
| ladder_power | 0.3 mW | 0.295 | tt | met |
| codes_500, monotonic_500 (stretch): the ramp at 500 MS/s | 0, 0 | 31 and 0 (every code reads 31) | tt | printed |
| bit_spread (stretch): output-valid spread of the five bits | 200 ps | 278 | ss, -20 C | printed |
| sndr_model, model_agrees, logic and flow rows | | not built | | open |

signoff/pending gives the reason for each open row. doc/transfer_tt.png and
doc/transfer_ss.png are the ramps of that run, drawn by scripts/plot_transfer.py. With every
failing row on signoff/pending the verdict is SIGNOFF OPEN, which is not a sign-off: only
SIGNOFF PASS is.

## Use

| Command | What it does |
|---|---|
| `make sim` | calibrates and converts the ramp at the typical corner, prints the figures and draws the transfer curve to build/transfer_tt.png |
| `make layout` | draws the slice in Magic from layout/slice.tcl into build/layout/slice.gds, and writes the schematic that LVS compares it with (cells/slice.sp without its wire-load estimates) |
| `make crossings` | runs the ladder, clock buffer, encoder and slice benches at the crossed corners of crossings/latchtree_crossings.toml (ss cold, ff hot at 1.62 V, and each process with the other extreme of resistors and capacitors), outside CI |
| `make test` | builds the logic's co-simulation and the slice layout, checks the generated netlists and lints the RTL, runs the unit tests, then `signoff run` on each configuration in signoff/ (latchtree.toml and slice.toml), and prints signoff/pending, the wall time and the CPU time |

`make test` is what CI runs (.ci/run).

## CI time

The run above took 30 minutes on 8 cores from the clone to the verdict, 1805 s of it in
`signoff run`, and 198 CPU-minutes in all (196.4 user, 1.8 system), against 45 minutes and
200 CPU-minutes. That leaves little margin on CPU time, which moves with how the runs
overlap: a second clean-clone run, of commit 600ea08 (which changes only documents and
signoff/pending), took 28 minutes and 188 CPU-minutes. signoff runs eight simulations at
once, and the whole-circuit runs then slow each other down: a copy of the calibration deck
at tt took about 400 s of CPU alone, outside CI, and 621 s in the first run. The adc and slice
benches print each ngspice run's wall and CPU time to their logs. The times of the plain
decks are the spans from each deck to its log, and their CPU time is at most that, because
ngspice runs on one thread.

| Bench | Runs | Wall a run (s) | CPU, all runs (min) | Cost a cycle |
|---|---|---|---|---|
| adc | 4: tt, ss, ff, and tt at 500 MS/s | 958 to 1514 | 89.8 | calibration 8.3 to 11.3 s, ramp 6.9 to 12.7 s of CPU |
| slice | 36: 12 samples at tt, ss and ff | 100 to 150 | 70.7 | calibration 0.7 to 1.2 s, bisection 0.5 to 1.1 s of CPU |
| encoder | 4: tt, ss, ff, and ss at 100 C | 286 to 333 | at most 20.7 | |
| delay | 2: ss at -20 and 100 C | 478 to 492 | at most 16.2 | |
| clkbuf | 5 | 2 to 4 | at most 0.2 | |
| ladder | 1 | 5 | at most 0.1 | |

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
which CI prints. In short: the slice layout (so every row on the extracted slice), the
real-number model and its SNDR and agreement rows, the logic's self-checking bench, reset
test and flow, the planted faults and the datasheet. On the schematic, the gate nodes of the
sampling mux do not track VIN at ss, -20 C, 1.62 V, which breaks the ss ramp and the delay
bench's codes, and the trim step spreads from 1.56 mV (ss, cold) to 3.87 mV (ff, hot)
against 2.0 to 3.0 mV.
