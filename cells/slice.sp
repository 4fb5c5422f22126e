.subckt slice VIN VTAP VBN VBS VCAS CK CAL TP3 TP2 TP1 TP0 TN3 TN2 TN1 TN0 Q QB VDD VSS

* MUX DRIVE
* The two enables are cross-coupled NORs, so the VIN gate is off before the tap gate turns on
* and the other way round. They move only with CAL and inject nothing while converting.
Xmode_inv_n cal_b CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xmode_inv_p cal_b CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; static, minimum
Xvin_nor_na en_vin CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xvin_nor_nb en_vin en_cal VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xvin_nor_pa vin_nor_x CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; series pair
Xvin_nor_pb en_vin en_cal vin_nor_x VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; series pair
Xcal_nor_na en_cal cal_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xcal_nor_nb en_cal en_vin VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xcal_nor_pa cal_nor_x cal_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; series pair
Xcal_nor_pb en_cal en_vin cal_nor_x VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; series pair
Xvin_inv_n en_vin_b en_vin VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xvin_inv_p en_vin_b en_vin VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; static, minimum
Xcal_inv_n en_cal_b en_cal VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xcal_inv_p en_cal_b en_cal VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; static, minimum

* CALIBRATION MUX
* Four equal gates. At ss, -20 C the lvt nfet is off by body effect above about 0.85 V and the
* lvt pfet is weak below 0.8 V. The widths hold the spread of the time constant along the
* ladder near 100 ps at ss, -20 C, worst near T8.
Xtg_vin_n gate_p en_vin VIN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; carries the low taps
Xtg_vin_p gate_p en_vin_b VIN VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=15.16 ps=30.32  ; carries mid-range and the high taps
Xtg_cal_n gate_p en_cal VTAP VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; equal to the VIN gate
Xtg_cal_p gate_p en_cal_b VTAP VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=15.16 ps=30.32  ; equal to the VIN gate
Xtg_ref_n gate_n VDD VTAP VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; always on
Xtg_ref_p gate_n VSS VTAP VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=15.16 ps=30.32  ; always on
Xtg_off_n gate_n VSS VTAP VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; never on, gives gate_n the same switches as gate_p
Xtg_off_p gate_n VDD VTAP VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=15.16 ps=30.32  ; never on, gives gate_n the same switches as gate_p

* PREAMPLIFIER
Xpre_in_p cas_p gate_p ptail VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48  ; 16 um2 sets the untrimmed sigma
Xpre_in_n cas_n gate_n ptail VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48  ; 16 um2 sets the untrimmed sigma
Xpre_cas_p pre_n VCAS cas_p VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32  ; long for output resistance, passes 0.7 % of the kick
Xpre_cas_n pre_p VCAS cas_n VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32  ; long for output resistance, passes 0.7 % of the kick
Xpre_load_p VDD pre_p VSS sky130_fd_pr__res_high_po w=1.41 l=40  ; about 9.5 kohm, wide for 0.75 % matching
Xpre_load_n VDD pre_n VSS sky130_fd_pr__res_high_po w=1.41 l=40  ; about 9.5 kohm, wide for 0.75 % matching
Xpre_tail ptail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; twice the bias diode, low drop at T1

* STRONGARM PAIR AND TAIL
* The clock switch sits above the current source, so the source's own source stays at VSS and
* only its drain overlap kicks VBS when 31 tails switch at once.
Xsa_in_p int_p pre_p tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  ; 1.8 um2 for matching at the overdrive that sets the trim step
Xsa_in_n int_n pre_n tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  ; 1.8 um2 for matching at the overdrive that sets the trim step
Xsa_switch tail CK tail_switch VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; evaluates while CK is high, few mV drop
Xsa_tail tail_switch VBS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32  ; sixteen times the VBS diode, sets the overdrive and so the trim range

* LATCH
Xcross_np latch_p latch_n int_p VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 0.6 um2 for matching, regeneration
Xcross_nn latch_n latch_p int_n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 0.6 um2 for matching, regeneration
Xcross_pp latch_p latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 0.6 um2 for matching, regeneration
Xcross_pn latch_n latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 0.6 um2 for matching, regeneration

* RESET
Xreset_ip int_p CK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 0.6 um2 for matching, precharge within reset
Xreset_in int_n CK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 0.6 um2 for matching, precharge within reset
Xreset_lp latch_p CK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 0.6 um2 for matching, precharge within reset
Xreset_ln latch_n CK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 0.6 um2 for matching, precharge within reset

* INTEGRATING NODE BALLAST
* Nine units' worth of fixed MOS capacitance on each node, so the trim unit is a smaller share
* of the node and the law stays near linear out to code 15.
Xballast_p VSS int_p VSS VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 nf=9 ad=1.095 as=1.095 pd=9.3 ps=9.3  ; nine unit capacitors
Xballast_n VSS int_n VSS VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 nf=9 ad=1.095 as=1.095 pd=9.3 ps=9.3  ; nine unit capacitors

* TRIM WORD INVERTERS
Xtrim_p0_inv_n trim_p0_b TP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xtrim_p0_inv_p trim_p0_b TP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xtrim_p1_inv_n trim_p1_b TP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xtrim_p1_inv_p trim_p1_b TP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xtrim_p2_inv_n trim_p2_b TP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xtrim_p2_inv_p trim_p2_b TP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xtrim_p3_inv_n trim_p3_b TP3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xtrim_p3_inv_p trim_p3_b TP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xtrim_n0_inv_n trim_n0_b TN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xtrim_n0_inv_p trim_n0_b TN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xtrim_n1_inv_n trim_n1_b TN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xtrim_n1_inv_p trim_n1_b TN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xtrim_n2_inv_n trim_n2_b TN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xtrim_n2_inv_p trim_n2_b TN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xtrim_n3_inv_n trim_n3_b TN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xtrim_n3_inv_p trim_n3_b TN3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum

* TRIM CAPACITORS ON int_p
* The units of one bit share a node, so each bit is one instance with a finger a unit. The
* junction areas are those of separate units.
Xtrim_p0_sw trim_p0 trim_p0_b int_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; unit switch, passes VDD
Xtrim_p0_swn trim_p0 TP0 int_p VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; keeps the unit on as the node falls
Xtrim_p0_cap VSS trim_p0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; unit capacitor, sets the trim step
Xtrim_p1_sw trim_p1 trim_p1_b int_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.244 as=0.244 pd=2.84 ps=2.84  ; 2 unit fingers on one node, pass VDD
Xtrim_p1_swn trim_p1 TP1 int_p VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.244 as=0.244 pd=2.84 ps=2.84  ; keeps the unit on as the node falls
Xtrim_p1_cap VSS trim_p1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.244 as=0.244 pd=2.84 ps=2.84  ; 2 unit fingers on one node
Xtrim_p2_sw trim_p2 trim_p2_b int_p VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4 ad=0.488 as=0.488 pd=5.68 ps=5.68  ; 4 unit fingers on one node, pass VDD
Xtrim_p2_swn trim_p2 TP2 int_p VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.488 as=0.488 pd=5.68 ps=5.68  ; keeps the unit on as the node falls
Xtrim_p2_cap VSS trim_p2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.488 as=0.488 pd=5.68 ps=5.68  ; 4 unit fingers on one node
Xtrim_p3_sw trim_p3 trim_p3_b int_p VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=8 ad=0.976 as=0.976 pd=11.36 ps=11.36  ; 8 unit fingers on one node, pass VDD
Xtrim_p3_swn trim_p3 TP3 int_p VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.976 as=0.976 pd=11.36 ps=11.36  ; keeps the unit on as the node falls
Xtrim_p3_cap VSS trim_p3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.976 as=0.976 pd=11.36 ps=11.36  ; 8 unit fingers on one node

* TRIM CAPACITORS ON int_n
Xtrim_n0_sw trim_n0 trim_n0_b int_n VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; unit switch, passes VDD
Xtrim_n0_swn trim_n0 TN0 int_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; keeps the unit on as the node falls
Xtrim_n0_cap VSS trim_n0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; unit capacitor, sets the trim step
Xtrim_n1_sw trim_n1 trim_n1_b int_n VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.244 as=0.244 pd=2.84 ps=2.84  ; 2 unit fingers on one node, pass VDD
Xtrim_n1_swn trim_n1 TN1 int_n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.244 as=0.244 pd=2.84 ps=2.84  ; keeps the unit on as the node falls
Xtrim_n1_cap VSS trim_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.244 as=0.244 pd=2.84 ps=2.84  ; 2 unit fingers on one node
Xtrim_n2_sw trim_n2 trim_n2_b int_n VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4 ad=0.488 as=0.488 pd=5.68 ps=5.68  ; 4 unit fingers on one node, pass VDD
Xtrim_n2_swn trim_n2 TN2 int_n VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.488 as=0.488 pd=5.68 ps=5.68  ; keeps the unit on as the node falls
Xtrim_n2_cap VSS trim_n2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.488 as=0.488 pd=5.68 ps=5.68  ; 4 unit fingers on one node
Xtrim_n3_sw trim_n3 trim_n3_b int_n VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=8 ad=0.976 as=0.976 pd=11.36 ps=11.36  ; 8 unit fingers on one node, pass VDD
Xtrim_n3_swn trim_n3 TN3 int_n VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.976 as=0.976 pd=11.36 ps=11.36  ; keeps the unit on as the node falls
Xtrim_n3_cap VSS trim_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.976 as=0.976 pd=11.36 ps=11.36  ; 8 unit fingers on one node

* SR LATCH
* Each latch node drives the bottom nfet of its NAND, whose source is VSS, so the latch node
* sees the same gate capacitance whatever Q holds. With latch_p on the top nfet the CK kick
* on the latch nodes differed by 7 mV after opposite decisions (about 0.7 mV of hysteresis
* at VIN, ss).
Xsr_q_na Q QB sr_q_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; series pair
Xsr_q_nb sr_q_x latch_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; series pair, state-independent load
Xsr_q_pa Q latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives 10 fF in 0.2 ns at ss
Xsr_q_pb Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; holding side
Xsr_qb_na QB Q sr_qb_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; series pair
Xsr_qb_nb sr_qb_x latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; series pair, state-independent load
Xsr_qb_pa QB latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives 10 fF in 0.2 ns at ss
Xsr_qb_pb QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; holding side

* estimated wire load
Cwire_gate_p gate_p VSS 1.5f
Cwire_gate_n gate_n VSS 1.5f
Cwire_pre_p pre_p VSS 2f
Cwire_pre_n pre_n VSS 2f
Cwire_int_p int_p VSS 2f
Cwire_int_n int_n VSS 2f
Cwire_latch_p latch_p VSS 2f
Cwire_latch_n latch_n VSS 2f
Cwire_ptail ptail VSS 1.5f
Cwire_tail tail VSS 1.5f
.ends slice
