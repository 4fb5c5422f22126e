Crossed corners
===============

CI signs off at three corners: tt (1.8 V, 27 C), ss (1.62 V, -20 C, high resistors and
capacitors) and ff (1.98 V, 100 C, low resistors and capacitors). `make crossings` runs each
block's shortest bench once, without mismatch, where these extremes are crossed:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss
     - ss
     - 1.62 V
     - -20 C
     - high
   * - ff_low_hot
     - ff
     - 1.62 V
     - 100 C
     - low
   * - ss_rc_low
     - ss
     - 1.62 V
     - -20 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - 100 C
     - high

The configuration is crossings/latchtree_crossings.toml. It includes signoff/latchtree.toml,
so each bench is judged by the same rows, and rows held at -20 and 100 C run at both ends
whatever the corner's own temperature. The figures below are from `signoff sim` of each
bench at each corner, with the commands of the crossings target, on 2026-12-23, all on the
schematic.

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - ss
     - ff_low_hot
     - ss_rc_low
     - ff_rc_high
   * - clkbuf
     - clock_delay, at most 0.55 ns
     - 0.471
     - 0.374
     - 0.456
     - 0.321
   * - clkbuf
     - cks_lead, 80 to 150 ps
     - 147.4
     - 103.8
     - 132.3
     - 101.6
   * - encoder
     - encoder_codes, 0
     - 0
     - 0
     - 0
     - 0
   * - encoder
     - encoder_delay (corner and 100 C), at most 1.0 ns
     - 0.788
     - 0.572
     - 0.788
     - 0.441
   * - ladder
     - ladder_power, at most 0.3 mW
     - 0.265
     - **0.333**
     - **0.347**
     - 0.254

The clock buffer and the encoder meet their rows everywhere. The encoder has no resistor or
capacitor of the kit, so ss and ss_rc_low give the same figures.

The ladder draws 0.33 to 0.35 mW where its res_high_po segments are at their low corner
(31.8 to 33.2 ohm a segment against 41.8 at ss). ladder_power is a budget at typical, where
the signed-off runs hold it, and the macro's power row (power_tt, 8 mW) has 4 mW of margin,
so the ladder is left as it is and the crossed figure is recorded here. The largest tap
error against the ideal division of the reference sources is 5.4 mV at ss_rc_low, almost
all of it the drop across the benches' 10 ohm source resistors; against the ladder's own
pins it is below 1 nV.

The slice bench gave figures only at ff_rc_high. At the other three corners one bisection
ended at the edge of its window, which stops the bench: the threshold at trim code +1 of
the slice at T16 at ss and at ss_rc_low, and the one at code -1 of the slice at T31 at
ff_low_hot. This is the failure of the signed-off corners (trim_range and track_error on
signoff/pending): the gate nodes keep part of the previous sample, so a threshold moves
with the bisection's own history.

.. list-table::
   :header-rows: 1

   * - Figure at ff_rc_high
     - Value
     - Row
   * - offset at T1, T16, T31
     - -1.79, 0.32, 3.02 mV
     -
   * - trim_step_mv
     - 3.87 to 11.6 mV
     - trim_step, 1.0 to 2.2 mV
   * - trim_range_mv
     - 54.1 to 56.3 mV
     - trim_range, at least 14.4 mV
   * - residual_mv
     - 2.23 mV
     - residual_offset, 4 mV
   * - cal_to_conversion_mv
     - 2.42 mV
     - cal_to_conversion, 1 mV
   * - track_error_mv
     - 3.76 mV
     - track_error, 1.9 mV

These are the same rows that stay open at the signed-off corners, so the crossings add no
new row. Each is on signoff/pending with its reason.
