.subckt slice VIN VTAP VBN CKS CK CAL TP3 TP2 TP1 TP0 TN3 TN2 TN1 TN0 Q QB VDD VSS

* MUX GATE DRIVES
Xmode_inv_n cal_b CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static, minimum
Xmode_inv_p cal_b CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; static, minimum
Xvin_nand_na en_vin_b CKS vin_nand_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; series pair, fast opening edge
Xvin_nand_nb vin_nand_x cal_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; series pair, fast opening edge
Xvin_nand_pa en_vin_b CKS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; opens the pfet of the gate
Xvin_nand_pb en_vin_b cal_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; matches the other NAND
Xvin_inv_n en_vin en_vin_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; opens the nfet of the gate
Xvin_inv_p en_vin en_vin_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; drives one nfet gate
Xcal_nand_na en_cal_b CKS cal_nand_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; series pair, fast opening edge
Xcal_nand_nb cal_nand_x CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; series pair, fast opening edge
Xcal_nand_pa en_cal_b CKS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; opens the pfet of the gate
Xcal_nand_pb en_cal_b CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; matches the other NAND
Xcal_inv_n en_cal en_cal_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; opens the nfet of the gate
Xcal_inv_p en_cal en_cal_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; drives one nfet gate
Xref_nand_na en_ref_b CKS ref_nand_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; series pair, fast opening edge
Xref_nand_nb ref_nand_x VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; series pair, fast opening edge
Xref_nand_pa en_ref_b CKS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; opens the pfet of the gate
Xref_nand_pb en_ref_b VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; matches the other NAND
Xref_inv_n en_ref en_ref_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; opens the nfet of the gate
Xref_inv_p en_ref en_ref_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; drives one nfet gate
Xcks_inv_n cks_b CKS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; drives two pfet gates
Xcks_inv_p cks_b CKS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; fast rise, opens the pfets early

* SAMPLING GATES
* CKS drives the sampling nfets directly, so both gate nodes are isolated before CK lifts them.
* The mode gates behind them open one NAND later and only kick the mux nodes.
Xsample_pos_n gate_p CKS mux_p VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; opens before CK, equal on both nodes
Xsample_pos_p gate_p cks_b mux_p VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; opens before CK, equal on both nodes
Xsample_neg_n gate_n CKS mux_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; opens before CK, equal on both nodes
Xsample_neg_p gate_n cks_b mux_n VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; opens before CK, equal on both nodes
Xtg_vin_n mux_p en_vin VIN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; equal to the other three, low resistance for tracking
Xtg_vin_p mux_p en_vin_b VIN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; equal to the other three, low resistance for tracking
Xtg_cal_n mux_p en_cal VTAP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; equal to the other three, low resistance for tracking
Xtg_cal_p mux_p en_cal_b VTAP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; equal to the other three, low resistance for tracking
Xtg_ref_n mux_n en_ref VTAP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; equal to the other three, low resistance for tracking
Xtg_ref_p mux_n en_ref_b VTAP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; equal to the other three, low resistance for tracking
Xtg_off_n mux_n VSS VTAP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; never conducts, balances gate_p loading
Xtg_off_p mux_n VDD VTAP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; never conducts, balances gate_p loading

* SAMPLING CAPACITORS
Xhold_p gate_p VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3  ; holds the gate charge against the tail step
Xhold_n gate_n VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3  ; holds the gate charge against the tail step
* The gates float during evaluation, so the tail step pulls them down with it. CK lifts both
* by the same step through matched capacitors, which keeps the pair conducting at T1.
Xboost_p gate_p CK sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6  ; lifts both gates at the clock edge
Xboost_n gate_n CK sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6  ; lifts both gates at the clock edge

* INPUT PAIR AND TAIL
Xin_p int_p gate_p tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  ; 2.4 um2 for offset sigma, weak inversion
Xin_n int_n gate_n tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  ; 2.4 um2 for offset sigma, weak inversion
Xtail_source tail VBN tail_switch VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; mirror of bias, weak inversion for headroom
Xtail_switch tail_switch CK VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; wide, few mV drop at T1
* A trickle current holds the tail still while the gates track, so the pair's subthreshold
* charging of the tail does not pull the gates through the source resistance.
Xtail_trickle tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; a few percent of the tail current

* LATCH
Xcross_np latch_p latch_n int_p VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; regeneration
Xcross_nn latch_n latch_p int_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; regeneration
Xcross_pp latch_p latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; regeneration
Xcross_pn latch_n latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; regeneration

* RESET
Xreset_ip int_p CK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; precharge within reset
Xreset_in int_n CK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; precharge within reset
Xreset_lp latch_p CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; precharge within reset
Xreset_ln latch_n CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; precharge within reset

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
* The units of one bit share a node, so each bit is one instance with a finger a unit. That
* keeps the unit's width for the model and halves the simulated devices. The junction areas
* are those of separate units.
Xtrim_p0_sw trim_p0 trim_p0_b int_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; unit switch, passes VDD
Xtrim_p0_cap VSS trim_p0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; unit capacitor, sets the trim step
Xtrim_p1_sw trim_p1 trim_p1_b int_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.244 as=0.244 pd=2.84 ps=2.84  ; 2 unit fingers on one node, pass VDD
Xtrim_p1_cap VSS trim_p1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=2 ad=0.244 as=0.244 pd=2.84 ps=2.84  ; 2 unit fingers on one node
Xtrim_p2_sw trim_p2 trim_p2_b int_p VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4 ad=0.488 as=0.488 pd=5.68 ps=5.68  ; 4 unit fingers on one node, pass VDD
Xtrim_p2_cap VSS trim_p2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.25 nf=4 ad=0.488 as=0.488 pd=5.68 ps=5.68  ; 4 unit fingers on one node
Xtrim_p3_sw trim_p3 trim_p3_b int_p VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=8 ad=0.976 as=0.976 pd=11.36 ps=11.36  ; 8 unit fingers on one node, pass VDD
Xtrim_p3_cap VSS trim_p3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.25 nf=8 ad=0.976 as=0.976 pd=11.36 ps=11.36  ; 8 unit fingers on one node

* TRIM CAPACITORS ON int_n
Xtrim_n0_sw trim_n0 trim_n0_b int_n VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; unit switch, passes VDD
Xtrim_n0_cap VSS trim_n0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; unit capacitor, sets the trim step
Xtrim_n1_sw trim_n1 trim_n1_b int_n VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.244 as=0.244 pd=2.84 ps=2.84  ; 2 unit fingers on one node, pass VDD
Xtrim_n1_cap VSS trim_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=2 ad=0.244 as=0.244 pd=2.84 ps=2.84  ; 2 unit fingers on one node
Xtrim_n2_sw trim_n2 trim_n2_b int_n VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4 ad=0.488 as=0.488 pd=5.68 ps=5.68  ; 4 unit fingers on one node, pass VDD
Xtrim_n2_cap VSS trim_n2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.25 nf=4 ad=0.488 as=0.488 pd=5.68 ps=5.68  ; 4 unit fingers on one node
Xtrim_n3_sw trim_n3 trim_n3_b int_n VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=8 ad=0.976 as=0.976 pd=11.36 ps=11.36  ; 8 unit fingers on one node, pass VDD
Xtrim_n3_cap VSS trim_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.25 nf=8 ad=0.976 as=0.976 pd=11.36 ps=11.36  ; 8 unit fingers on one node

* SR LATCH
Xsr_q_na Q latch_p sr_q_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; series pair
Xsr_q_nb sr_q_x QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; series pair
Xsr_q_pa Q latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives 10 fF in 0.2 ns at ss
Xsr_q_pb Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; holding side
Xsr_qb_na QB latch_n sr_qb_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; series pair
Xsr_qb_nb sr_qb_x Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; series pair
Xsr_qb_pa QB latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives 10 fF in 0.2 ns at ss
Xsr_qb_pb QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; holding side

* estimated wire load
Cwire_gate_p gate_p VSS 1.5f
Cwire_gate_n gate_n VSS 1.5f
Cwire_int_p int_p VSS 2f
Cwire_int_n int_n VSS 2f
Cwire_mux_p mux_p VSS 1f
Cwire_mux_n mux_n VSS 1f
Cwire_latch_p latch_p VSS 2f
Cwire_latch_n latch_n VSS 2f
Cwire_tail tail VSS 1.5f
.ends slice
