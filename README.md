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

All figures come from schematic simulations (no block is drawn yet) of `make test`, that is
`signoff run signoff/latchtree.toml`, run on a clean clone on 2026-12-23 from 00:07 UTC. In
that run the ff adc bench was killed by the kernel for lack of memory, because other
whole-circuit runs shared the machine, so its cal_cycles and post_cal_errors figures at ff
come from the full run in the work tree of 2026-12-22 from 23:11 UTC. The delay figures come
from `signoff sim signoff/latchtree.toml delay --corner ss` of 2026-12-22, and the slice's
0.7 mV without mismatch from `signoff sim signoff/latchtree.toml slice --corner tt --samples 0`
of 2026-12-22. Slice figures at ss and ff are the worst over the 12 mismatch samples.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| codes_tt: missing codes on the ramp after calibration | 0 | 0 | tt | met |
| monotonic_tt: code reversals on the ramp | 0 | 0 | tt | met |
| cal_cycles: clock cycles from RST_N to CAL_DONE | 48 | 44 | tt, ss, ff | met |
| post_cal_errors: wrong codes flagged valid after calibration | 0 | 0 (tt, ff), 1 (ss) | ss | open |
| codes_corners, monotonic_corners: missing codes and reversals | 0, 0 | 22 and 3 (ss) | ss | open |
| power_tt: power converting, 1.8 V, 27 C | 8 mW | 3.74 mW | tt | met |
| residual_offset: after trim, every sample, T1 and T31 | 4 mV | 6.6 (tt), 3.6 (ss), 9.6 (ff) | ff | open |
| offset_sigma_untrimmed (stretch): sigma before trim, T1 | printed | 5.6 to 6.4 mV (mean -2.9 to -4.5 mV) | all | printed |
| trim_range_covers: mean +- 3 sigma of offset over range | +-0.8 | -0.94 | ss | open |
| trim_step: one trim unit, T1 and T31 | 2.0 to 3.0 mV | 2.68 to 2.89 (tt), 1.50 (ss), 3.90 (ff) | ss, ff | open |
| cal_to_conversion: conversion minus calibration threshold | 1 mV | 0.7 (tt, no mismatch), 3.8 (tt), 6.4 (ff) | ff | open |
| delay_slow: clock pin to last bit of B valid | 3.2 ns | 3.49 | ss, -20 C | open |
| encoder_delay: Q edge to last bit valid | 1.0 ns | 0.79 | ss, -20 C | met |
| clock_delay: CLK pin to CK at the far slice | 0.55 ns | 0.43 | ss, 100 C | met |
| cks_lead: CKS falling ahead of CK rising | 80 to 150 ps | 90 to 142 | all | met |
| ladder_power | 0.3 mW | 0.295 | tt | met |
| sndr_model, model_agrees, logic and flow rows | | not built | | open |

signoff/pending gives the reason for each open row. doc/transfer_tt.png and
doc/transfer_ss.png are the ramps of that run, drawn by scripts/plot_transfer.py.

That run was stopped before its verdict. With every failing row on signoff/pending the
verdict is SIGNOFF OPEN, which is not a sign-off: only SIGNOFF PASS is.

## Use

| Command | What it does |
|---|---|
| `make sim` | calibrates and converts the ramp at the typical corner, prints the figures and draws the transfer curve to build/transfer_tt.png |
| `make test` | builds the logic's co-simulation, checks the generated netlists and lints the RTL, runs the unit tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending and the wall time |

`make test` is what CI runs (.ci/run). A whole run is long because each adc run simulates
the whole transistor circuit for about 500 ns with the logic in d_cosim, and each such run
takes about 3.6 GB, so the adc bench runs at most two at once. The first full run in the work
tree took 2401 s and stopped the adc runs at their 40-minute time-out. The clean-clone run of
2026-12-23 had finished every bench but the delay bench after 47 minutes, when it was stopped
to free the machine, so no complete wall time is recorded yet. It is above the 45-minute aim.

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
| signoff/ | latchtree.toml, the locked limits and signoff/pending |
| tests/ | unit tests of the measurement code |
| doc/ | design review table, design notes |

cells/latchtree.sp, benches/cosim/logic.sp and benches/latchtree_tied.sp are written by
scripts/gen_netlists.py, and `make` fails when they differ from what it writes.

## Pending

Everything that is not met or not built yet is listed, with its reason, in signoff/pending,
which CI prints. In short: the slice layout (so every row on the extracted slice), the
real-number model and its SNDR and agreement rows, the logic's self-checking bench, reset
test and flow, the planted faults, and the trim step, which spreads from 1.5 mV (ss, cold)
to 3.8 mV (ff, hot) against 2.0 to 3.0 mV.
