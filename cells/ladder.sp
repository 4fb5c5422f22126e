.subckt ladder VREFH VREFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VSS

* SEGMENTS
* A segment is four 5.73 um strips in parallel. One strip of 37.5 ohm would be shorter than its
* contact heads, so the value would follow the head resistance alone.
XR1_1 T1 VREFL VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 ; 4 x 150 ohm gives 37.5 ohm, 0.5 mA at 0.6 V
XR1_2 T1 VREFL VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR1_3 T1 VREFL VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR1_4 T1 VREFL VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR2_1 T2 T1 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR2_2 T2 T1 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR2_3 T2 T1 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR2_4 T2 T1 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR3_1 T3 T2 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR3_2 T3 T2 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR3_3 T3 T2 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR3_4 T3 T2 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR4_1 T4 T3 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR4_2 T4 T3 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR4_3 T4 T3 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR4_4 T4 T3 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR5_1 T5 T4 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR5_2 T5 T4 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR5_3 T5 T4 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR5_4 T5 T4 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR6_1 T6 T5 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR6_2 T6 T5 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR6_3 T6 T5 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR6_4 T6 T5 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR7_1 T7 T6 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR7_2 T7 T6 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR7_3 T7 T6 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR7_4 T7 T6 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR8_1 T8 T7 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR8_2 T8 T7 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR8_3 T8 T7 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR8_4 T8 T7 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR9_1 T9 T8 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR9_2 T9 T8 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR9_3 T9 T8 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR9_4 T9 T8 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR10_1 T10 T9 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR10_2 T10 T9 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR10_3 T10 T9 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR10_4 T10 T9 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR11_1 T11 T10 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR11_2 T11 T10 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR11_3 T11 T10 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR11_4 T11 T10 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR12_1 T12 T11 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR12_2 T12 T11 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR12_3 T12 T11 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR12_4 T12 T11 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR13_1 T13 T12 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR13_2 T13 T12 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR13_3 T13 T12 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR13_4 T13 T12 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR14_1 T14 T13 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR14_2 T14 T13 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR14_3 T14 T13 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR14_4 T14 T13 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR15_1 T15 T14 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR15_2 T15 T14 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR15_3 T15 T14 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR15_4 T15 T14 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR16_1 T16 T15 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR16_2 T16 T15 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR16_3 T16 T15 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR16_4 T16 T15 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR17_1 T17 T16 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR17_2 T17 T16 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR17_3 T17 T16 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR17_4 T17 T16 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR18_1 T18 T17 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR18_2 T18 T17 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR18_3 T18 T17 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR18_4 T18 T17 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR19_1 T19 T18 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR19_2 T19 T18 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR19_3 T19 T18 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR19_4 T19 T18 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR20_1 T20 T19 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR20_2 T20 T19 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR20_3 T20 T19 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR20_4 T20 T19 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR21_1 T21 T20 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR21_2 T21 T20 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR21_3 T21 T20 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR21_4 T21 T20 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR22_1 T22 T21 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR22_2 T22 T21 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR22_3 T22 T21 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR22_4 T22 T21 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR23_1 T23 T22 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR23_2 T23 T22 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR23_3 T23 T22 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR23_4 T23 T22 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR24_1 T24 T23 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR24_2 T24 T23 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR24_3 T24 T23 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR24_4 T24 T23 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR25_1 T25 T24 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR25_2 T25 T24 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR25_3 T25 T24 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR25_4 T25 T24 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR26_1 T26 T25 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR26_2 T26 T25 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR26_3 T26 T25 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR26_4 T26 T25 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR27_1 T27 T26 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR27_2 T27 T26 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR27_3 T27 T26 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR27_4 T27 T26 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR28_1 T28 T27 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR28_2 T28 T27 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR28_3 T28 T27 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR28_4 T28 T27 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR29_1 T29 T28 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR29_2 T29 T28 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR29_3 T29 T28 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR29_4 T29 T28 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR30_1 T30 T29 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR30_2 T30 T29 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR30_3 T30 T29 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR30_4 T30 T29 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR31_1 T31 T30 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR31_2 T31 T30 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR31_3 T31 T30 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR31_4 T31 T30 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

XR32_1 VREFH T31 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR32_2 VREFH T31 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR32_3 VREFH T31 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
XR32_4 VREFH T31 VSS sky130_fd_pr__res_high_po w=5.73 l=1.36

* TAP DECOUPLING
* A strip of 11 x 90 um fits the 12 um slice pitch over the resistors. About 2 pF keeps a kick
* on every tap at once under 0.1 LSB, because the ladder's slowest mode (near 8 ns) cannot clear it.
XC1 T1 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90 ; 2 pF, 2.5 fC kick on all taps under 1.9 mV
XC2 T2 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC3 T3 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC4 T4 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC5 T5 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC6 T6 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC7 T7 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC8 T8 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC9 T9 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC10 T10 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC11 T11 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC12 T12 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC13 T13 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC14 T14 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC15 T15 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC16 T16 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC17 T17 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC18 T18 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC19 T19 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC20 T20 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC21 T21 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC22 T22 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC23 T23 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC24 T24 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC25 T25 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC26 T26 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC27 T27 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC28 T28 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC29 T29 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC30 T30 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90
XC31 T31 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=90

* estimated wire load
* tap strap to the slice, about 30 um of metal 2
CW1 T1 VSS 5f
CW2 T2 VSS 5f
CW3 T3 VSS 5f
CW4 T4 VSS 5f
CW5 T5 VSS 5f
CW6 T6 VSS 5f
CW7 T7 VSS 5f
CW8 T8 VSS 5f
CW9 T9 VSS 5f
CW10 T10 VSS 5f
CW11 T11 VSS 5f
CW12 T12 VSS 5f
CW13 T13 VSS 5f
CW14 T14 VSS 5f
CW15 T15 VSS 5f
CW16 T16 VSS 5f
CW17 T17 VSS 5f
CW18 T18 VSS 5f
CW19 T19 VSS 5f
CW20 T20 VSS 5f
CW21 T21 VSS 5f
CW22 T22 VSS 5f
CW23 T23 VSS 5f
CW24 T24 VSS 5f
CW25 T25 VSS 5f
CW26 T26 VSS 5f
CW27 T27 VSS 5f
CW28 T28 VSS 5f
CW29 T29 VSS 5f
CW30 T30 VSS 5f
CW31 T31 VSS 5f
* reference straps from the pins
CWREFH VREFH VSS 20f
CWREFL VREFL VSS 20f

.ends ladder
