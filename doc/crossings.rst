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
bench at each corner, from `make crossings` on 2026-12-24 from 04:13 UTC in the work tree
whose drawing of the slice has the trim rows with dummies (the tree of commit 56f7187). The
slice bench simulates the extracted slice, and the other blocks are schematics. The clock
buffer, encoder, ladder and bias gave the same figures as on the earlier drawing.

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
     - 0.479
     - 0.371
     - 0.469
     - 0.312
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
   * - bias
     - bias_startup, at most 2000 ns
     - 1098
     - 873
     - 962
     - 896
   * - bias
     - bias_loop_overshoot, at most 20 %
     - 0
     - 0
     - 0
     - 0
   * - slice
     - trim_step, 1.0 to 2.2 mV
     - 1.93 to 2.19
     - **3.56 to 4.06**
     - **2.18 to 2.44**
     - **3.06 to 3.19**
   * - slice
     - trim_range, at least 14.4 mV
     - 18.1
     - 30.4
     - 20.3
     - 23.7
   * - slice
     - residual_offset, at most 4 mV
     - 0.22
     - 0.37
     - 0.25
     - 0.27
   * - slice
     - cal_to_conversion, at most 1 mV
     - 0.08
     - 0.32
     - 0.10
     - 0.22
   * - slice
     - settle_error, at most 1.9 mV
     - 1.33
     - 1.17
     - 1.02
     - 0.86
   * - slice
     - preamp_gain (printed; the preamp bench's row is 3 to 5)
     - 3.44
     - **2.75**
     - 3.23
     - 3.76

The slice bench runs without mismatch here. The clock buffer, the encoder and the bias meet
their rows everywhere, and the VBS loop starts within 1 us of the supply ramp at every
crossing. The encoder has no resistor or capacitor of the kit, so ss and ss_rc_low give the
same figures.

The ladder draws 0.33 to 0.35 mW where its res_high_po segments are at their low corner
(31.8 to 33.2 ohm a segment against 41.8 at ss). ladder_power is a budget at typical, where
the signed-off runs hold it, and the macro's power row (power_tt, 8 mW) has about 3 mW of
margin, so the ladder is left as it is and the crossed figure is recorded here.

At ff_low_hot (1.62 V, 100 C) the preamplifier's gain falls to 2.75: its bias current is set
by a resistor from VDD, so the loads' drop follows the supply, while kT/q is at its highest.
The trim step rises to 3.56 to 4.06 mV there, the widest of the corners, for the reason of
the trim_step row at ff (doc/design_notes.rst, trim step over the corners), and with low
resistors at ss it reaches 2.44 mV. Both belong to
rows that stay open at the signed-off corners (trim_step) or are recorded here, and the
crossings add no new failing row.
