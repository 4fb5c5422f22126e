* GATES

.subckt encoder_nand2_hot A B Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ fan-out of five leaves plus line wire
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ fan-out of five leaves plus line wire
XN1 Y A mid VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ series pair, fan-out of five leaves
XN2 mid B VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ series pair, fan-out of five leaves
.ends

.subckt encoder_nand2_leaf A B Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ light load on the lines
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ light load on the lines
XN1 Y A mid VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ series pair, light load on the lines
XN2 mid B VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ series pair, light load on the lines
.ends

.subckt encoder_nor2_mid A B Y VDD VSS
XP1 mid A VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair into the four-leaf wire
XP2 Y B mid VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair into the four-leaf wire
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four-leaf wire
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four-leaf wire
.ends

.subckt encoder_nand2_upper A B Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long wire to the root
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long wire to the root
XN1 Y A mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair into the long wire to the root
XN2 mid B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair into the long wire to the root
.ends

.subckt encoder_nor2_root A B Y VDD VSS
XP1 mid A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair into the output inverter
XP2 Y B mid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair into the output inverter
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output inverter input
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output inverter input
.ends

.subckt encoder_inv_out A Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ rise matched to fall at the pin load
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 20 fF pin load plus output wire
.ends

.subckt encoder Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31
+ QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15 QB16 QB17 QB18 QB19 QB20 QB21 QB22 QB23 QB24 QB25 QB26 QB27 QB28 QB29 QB30 QB31
+ B0 B1 B2 B3 B4 VDD VSS

* ONE-HOT LINES
* Line k is carried active low (low when Q(k) is high and Q(k+1) is low), so the trees start
* with NAND2 and end in NOR2 plus one inverter. This keeps series pfets off the one-hot lines
* and the long upper wires, and saves a stage against active-high lines. Line 0 carries no bit
* and is kept only so that QB1 sees the same load as every other QB.
Xhot0 VDD QB1 hot0_n VDD VSS encoder_nand2_hot
Xhot1 Q1 QB2 hot1_n VDD VSS encoder_nand2_hot
Xhot2 Q2 QB3 hot2_n VDD VSS encoder_nand2_hot
Xhot3 Q3 QB4 hot3_n VDD VSS encoder_nand2_hot
Xhot4 Q4 QB5 hot4_n VDD VSS encoder_nand2_hot
Xhot5 Q5 QB6 hot5_n VDD VSS encoder_nand2_hot
Xhot6 Q6 QB7 hot6_n VDD VSS encoder_nand2_hot
Xhot7 Q7 QB8 hot7_n VDD VSS encoder_nand2_hot
Xhot8 Q8 QB9 hot8_n VDD VSS encoder_nand2_hot
Xhot9 Q9 QB10 hot9_n VDD VSS encoder_nand2_hot
Xhot10 Q10 QB11 hot10_n VDD VSS encoder_nand2_hot
Xhot11 Q11 QB12 hot11_n VDD VSS encoder_nand2_hot
Xhot12 Q12 QB13 hot12_n VDD VSS encoder_nand2_hot
Xhot13 Q13 QB14 hot13_n VDD VSS encoder_nand2_hot
Xhot14 Q14 QB15 hot14_n VDD VSS encoder_nand2_hot
Xhot15 Q15 QB16 hot15_n VDD VSS encoder_nand2_hot
Xhot16 Q16 QB17 hot16_n VDD VSS encoder_nand2_hot
Xhot17 Q17 QB18 hot17_n VDD VSS encoder_nand2_hot
Xhot18 Q18 QB19 hot18_n VDD VSS encoder_nand2_hot
Xhot19 Q19 QB20 hot19_n VDD VSS encoder_nand2_hot
Xhot20 Q20 QB21 hot20_n VDD VSS encoder_nand2_hot
Xhot21 Q21 QB22 hot21_n VDD VSS encoder_nand2_hot
Xhot22 Q22 QB23 hot22_n VDD VSS encoder_nand2_hot
Xhot23 Q23 QB24 hot23_n VDD VSS encoder_nand2_hot
Xhot24 Q24 QB25 hot24_n VDD VSS encoder_nand2_hot
Xhot25 Q25 QB26 hot25_n VDD VSS encoder_nand2_hot
Xhot26 Q26 QB27 hot26_n VDD VSS encoder_nand2_hot
Xhot27 Q27 QB28 hot27_n VDD VSS encoder_nand2_hot
Xhot28 Q28 QB29 hot28_n VDD VSS encoder_nand2_hot
Xhot29 Q29 QB30 hot29_n VDD VSS encoder_nand2_hot
Xhot30 Q30 QB31 hot30_n VDD VSS encoder_nand2_hot
Xhot31 Q31 VDD hot31_n VDD VSS encoder_nand2_hot

* estimated wire loads, 0.2 fF/um on the 12 um slice pitch
Chot1 hot1_n VSS 9f $ estimated wire load
Chot2 hot2_n VSS 9f $ estimated wire load
Chot3 hot3_n VSS 9f $ estimated wire load
Chot4 hot4_n VSS 9f $ estimated wire load
Chot5 hot5_n VSS 9f $ estimated wire load
Chot6 hot6_n VSS 9f $ estimated wire load
Chot7 hot7_n VSS 9f $ estimated wire load
Chot8 hot8_n VSS 9f $ estimated wire load
Chot9 hot9_n VSS 9f $ estimated wire load
Chot10 hot10_n VSS 9f $ estimated wire load
Chot11 hot11_n VSS 9f $ estimated wire load
Chot12 hot12_n VSS 9f $ estimated wire load
Chot13 hot13_n VSS 9f $ estimated wire load
Chot14 hot14_n VSS 9f $ estimated wire load
Chot15 hot15_n VSS 9f $ estimated wire load
Chot16 hot16_n VSS 9f $ estimated wire load
Chot17 hot17_n VSS 9f $ estimated wire load
Chot18 hot18_n VSS 9f $ estimated wire load
Chot19 hot19_n VSS 9f $ estimated wire load
Chot20 hot20_n VSS 9f $ estimated wire load
Chot21 hot21_n VSS 9f $ estimated wire load
Chot22 hot22_n VSS 9f $ estimated wire load
Chot23 hot23_n VSS 9f $ estimated wire load
Chot24 hot24_n VSS 9f $ estimated wire load
Chot25 hot25_n VSS 9f $ estimated wire load
Chot26 hot26_n VSS 9f $ estimated wire load
Chot27 hot27_n VSS 9f $ estimated wire load
Chot28 hot28_n VSS 9f $ estimated wire load
Chot29 hot29_n VSS 9f $ estimated wire load
Chot30 hot30_n VSS 9f $ estimated wire load
Chot31 hot31_n VSS 9f $ estimated wire load

* TREE FOR B0
Xb0_l1_0 hot1_n hot3_n b0_l1_0 VDD VSS encoder_nand2_leaf
Xb0_l1_1 hot5_n hot7_n b0_l1_1 VDD VSS encoder_nand2_leaf
Xb0_l1_2 hot9_n hot11_n b0_l1_2 VDD VSS encoder_nand2_leaf
Xb0_l1_3 hot13_n hot15_n b0_l1_3 VDD VSS encoder_nand2_leaf
Xb0_l1_4 hot17_n hot19_n b0_l1_4 VDD VSS encoder_nand2_leaf
Xb0_l1_5 hot21_n hot23_n b0_l1_5 VDD VSS encoder_nand2_leaf
Xb0_l1_6 hot25_n hot27_n b0_l1_6 VDD VSS encoder_nand2_leaf
Xb0_l1_7 hot29_n hot31_n b0_l1_7 VDD VSS encoder_nand2_leaf
Xb0_l2_0 b0_l1_0 b0_l1_1 b0_l2_0 VDD VSS encoder_nor2_mid
Xb0_l2_1 b0_l1_2 b0_l1_3 b0_l2_1 VDD VSS encoder_nor2_mid
Xb0_l2_2 b0_l1_4 b0_l1_5 b0_l2_2 VDD VSS encoder_nor2_mid
Xb0_l2_3 b0_l1_6 b0_l1_7 b0_l2_3 VDD VSS encoder_nor2_mid
Xb0_l3_0 b0_l2_0 b0_l2_1 b0_l3_0 VDD VSS encoder_nand2_upper
Xb0_l3_1 b0_l2_2 b0_l2_3 b0_l3_1 VDD VSS encoder_nand2_upper
Xb0_l4_0 b0_l3_0 b0_l3_1 b0_n VDD VSS encoder_nor2_root
Xb0_out b0_n B0 VDD VSS encoder_inv_out
* estimated wire loads
Cb0_l1_0 b0_l1_0 VSS 6f $ estimated wire load
Cb0_l1_1 b0_l1_1 VSS 6f $ estimated wire load
Cb0_l1_2 b0_l1_2 VSS 6f $ estimated wire load
Cb0_l1_3 b0_l1_3 VSS 6f $ estimated wire load
Cb0_l1_4 b0_l1_4 VSS 6f $ estimated wire load
Cb0_l1_5 b0_l1_5 VSS 6f $ estimated wire load
Cb0_l1_6 b0_l1_6 VSS 6f $ estimated wire load
Cb0_l1_7 b0_l1_7 VSS 6f $ estimated wire load
Cb0_l2_0 b0_l2_0 VSS 11f $ estimated wire load
Cb0_l2_1 b0_l2_1 VSS 11f $ estimated wire load
Cb0_l2_2 b0_l2_2 VSS 11f $ estimated wire load
Cb0_l2_3 b0_l2_3 VSS 11f $ estimated wire load
Cb0_l3_0 b0_l3_0 VSS 20f $ estimated wire load
Cb0_l3_1 b0_l3_1 VSS 20f $ estimated wire load
Cb0_l4_0 b0_n VSS 1f $ estimated wire load
Cb0_out B0 VSS 20f $ estimated wire load

* TREE FOR B1
Xb1_l1_0 hot2_n hot3_n b1_l1_0 VDD VSS encoder_nand2_leaf
Xb1_l1_1 hot6_n hot7_n b1_l1_1 VDD VSS encoder_nand2_leaf
Xb1_l1_2 hot10_n hot11_n b1_l1_2 VDD VSS encoder_nand2_leaf
Xb1_l1_3 hot14_n hot15_n b1_l1_3 VDD VSS encoder_nand2_leaf
Xb1_l1_4 hot18_n hot19_n b1_l1_4 VDD VSS encoder_nand2_leaf
Xb1_l1_5 hot22_n hot23_n b1_l1_5 VDD VSS encoder_nand2_leaf
Xb1_l1_6 hot26_n hot27_n b1_l1_6 VDD VSS encoder_nand2_leaf
Xb1_l1_7 hot30_n hot31_n b1_l1_7 VDD VSS encoder_nand2_leaf
Xb1_l2_0 b1_l1_0 b1_l1_1 b1_l2_0 VDD VSS encoder_nor2_mid
Xb1_l2_1 b1_l1_2 b1_l1_3 b1_l2_1 VDD VSS encoder_nor2_mid
Xb1_l2_2 b1_l1_4 b1_l1_5 b1_l2_2 VDD VSS encoder_nor2_mid
Xb1_l2_3 b1_l1_6 b1_l1_7 b1_l2_3 VDD VSS encoder_nor2_mid
Xb1_l3_0 b1_l2_0 b1_l2_1 b1_l3_0 VDD VSS encoder_nand2_upper
Xb1_l3_1 b1_l2_2 b1_l2_3 b1_l3_1 VDD VSS encoder_nand2_upper
Xb1_l4_0 b1_l3_0 b1_l3_1 b1_n VDD VSS encoder_nor2_root
Xb1_out b1_n B1 VDD VSS encoder_inv_out
* estimated wire loads
Cb1_l1_0 b1_l1_0 VSS 6f $ estimated wire load
Cb1_l1_1 b1_l1_1 VSS 6f $ estimated wire load
Cb1_l1_2 b1_l1_2 VSS 6f $ estimated wire load
Cb1_l1_3 b1_l1_3 VSS 6f $ estimated wire load
Cb1_l1_4 b1_l1_4 VSS 6f $ estimated wire load
Cb1_l1_5 b1_l1_5 VSS 6f $ estimated wire load
Cb1_l1_6 b1_l1_6 VSS 6f $ estimated wire load
Cb1_l1_7 b1_l1_7 VSS 6f $ estimated wire load
Cb1_l2_0 b1_l2_0 VSS 11f $ estimated wire load
Cb1_l2_1 b1_l2_1 VSS 11f $ estimated wire load
Cb1_l2_2 b1_l2_2 VSS 11f $ estimated wire load
Cb1_l2_3 b1_l2_3 VSS 11f $ estimated wire load
Cb1_l3_0 b1_l3_0 VSS 20f $ estimated wire load
Cb1_l3_1 b1_l3_1 VSS 20f $ estimated wire load
Cb1_l4_0 b1_n VSS 1f $ estimated wire load
Cb1_out B1 VSS 20f $ estimated wire load

* TREE FOR B2
Xb2_l1_0 hot4_n hot5_n b2_l1_0 VDD VSS encoder_nand2_leaf
Xb2_l1_1 hot6_n hot7_n b2_l1_1 VDD VSS encoder_nand2_leaf
Xb2_l1_2 hot12_n hot13_n b2_l1_2 VDD VSS encoder_nand2_leaf
Xb2_l1_3 hot14_n hot15_n b2_l1_3 VDD VSS encoder_nand2_leaf
Xb2_l1_4 hot20_n hot21_n b2_l1_4 VDD VSS encoder_nand2_leaf
Xb2_l1_5 hot22_n hot23_n b2_l1_5 VDD VSS encoder_nand2_leaf
Xb2_l1_6 hot28_n hot29_n b2_l1_6 VDD VSS encoder_nand2_leaf
Xb2_l1_7 hot30_n hot31_n b2_l1_7 VDD VSS encoder_nand2_leaf
Xb2_l2_0 b2_l1_0 b2_l1_1 b2_l2_0 VDD VSS encoder_nor2_mid
Xb2_l2_1 b2_l1_2 b2_l1_3 b2_l2_1 VDD VSS encoder_nor2_mid
Xb2_l2_2 b2_l1_4 b2_l1_5 b2_l2_2 VDD VSS encoder_nor2_mid
Xb2_l2_3 b2_l1_6 b2_l1_7 b2_l2_3 VDD VSS encoder_nor2_mid
Xb2_l3_0 b2_l2_0 b2_l2_1 b2_l3_0 VDD VSS encoder_nand2_upper
Xb2_l3_1 b2_l2_2 b2_l2_3 b2_l3_1 VDD VSS encoder_nand2_upper
Xb2_l4_0 b2_l3_0 b2_l3_1 b2_n VDD VSS encoder_nor2_root
Xb2_out b2_n B2 VDD VSS encoder_inv_out
* estimated wire loads
Cb2_l1_0 b2_l1_0 VSS 6f $ estimated wire load
Cb2_l1_1 b2_l1_1 VSS 6f $ estimated wire load
Cb2_l1_2 b2_l1_2 VSS 6f $ estimated wire load
Cb2_l1_3 b2_l1_3 VSS 6f $ estimated wire load
Cb2_l1_4 b2_l1_4 VSS 6f $ estimated wire load
Cb2_l1_5 b2_l1_5 VSS 6f $ estimated wire load
Cb2_l1_6 b2_l1_6 VSS 6f $ estimated wire load
Cb2_l1_7 b2_l1_7 VSS 6f $ estimated wire load
Cb2_l2_0 b2_l2_0 VSS 11f $ estimated wire load
Cb2_l2_1 b2_l2_1 VSS 11f $ estimated wire load
Cb2_l2_2 b2_l2_2 VSS 11f $ estimated wire load
Cb2_l2_3 b2_l2_3 VSS 11f $ estimated wire load
Cb2_l3_0 b2_l3_0 VSS 20f $ estimated wire load
Cb2_l3_1 b2_l3_1 VSS 20f $ estimated wire load
Cb2_l4_0 b2_n VSS 1f $ estimated wire load
Cb2_out B2 VSS 20f $ estimated wire load

* TREE FOR B3
Xb3_l1_0 hot8_n hot9_n b3_l1_0 VDD VSS encoder_nand2_leaf
Xb3_l1_1 hot10_n hot11_n b3_l1_1 VDD VSS encoder_nand2_leaf
Xb3_l1_2 hot12_n hot13_n b3_l1_2 VDD VSS encoder_nand2_leaf
Xb3_l1_3 hot14_n hot15_n b3_l1_3 VDD VSS encoder_nand2_leaf
Xb3_l1_4 hot24_n hot25_n b3_l1_4 VDD VSS encoder_nand2_leaf
Xb3_l1_5 hot26_n hot27_n b3_l1_5 VDD VSS encoder_nand2_leaf
Xb3_l1_6 hot28_n hot29_n b3_l1_6 VDD VSS encoder_nand2_leaf
Xb3_l1_7 hot30_n hot31_n b3_l1_7 VDD VSS encoder_nand2_leaf
Xb3_l2_0 b3_l1_0 b3_l1_1 b3_l2_0 VDD VSS encoder_nor2_mid
Xb3_l2_1 b3_l1_2 b3_l1_3 b3_l2_1 VDD VSS encoder_nor2_mid
Xb3_l2_2 b3_l1_4 b3_l1_5 b3_l2_2 VDD VSS encoder_nor2_mid
Xb3_l2_3 b3_l1_6 b3_l1_7 b3_l2_3 VDD VSS encoder_nor2_mid
Xb3_l3_0 b3_l2_0 b3_l2_1 b3_l3_0 VDD VSS encoder_nand2_upper
Xb3_l3_1 b3_l2_2 b3_l2_3 b3_l3_1 VDD VSS encoder_nand2_upper
Xb3_l4_0 b3_l3_0 b3_l3_1 b3_n VDD VSS encoder_nor2_root
Xb3_out b3_n B3 VDD VSS encoder_inv_out
* estimated wire loads
Cb3_l1_0 b3_l1_0 VSS 6f $ estimated wire load
Cb3_l1_1 b3_l1_1 VSS 6f $ estimated wire load
Cb3_l1_2 b3_l1_2 VSS 6f $ estimated wire load
Cb3_l1_3 b3_l1_3 VSS 6f $ estimated wire load
Cb3_l1_4 b3_l1_4 VSS 6f $ estimated wire load
Cb3_l1_5 b3_l1_5 VSS 6f $ estimated wire load
Cb3_l1_6 b3_l1_6 VSS 6f $ estimated wire load
Cb3_l1_7 b3_l1_7 VSS 6f $ estimated wire load
Cb3_l2_0 b3_l2_0 VSS 11f $ estimated wire load
Cb3_l2_1 b3_l2_1 VSS 11f $ estimated wire load
Cb3_l2_2 b3_l2_2 VSS 11f $ estimated wire load
Cb3_l2_3 b3_l2_3 VSS 11f $ estimated wire load
Cb3_l3_0 b3_l3_0 VSS 20f $ estimated wire load
Cb3_l3_1 b3_l3_1 VSS 20f $ estimated wire load
Cb3_l4_0 b3_n VSS 1f $ estimated wire load
Cb3_out B3 VSS 20f $ estimated wire load

* TREE FOR B4
Xb4_l1_0 hot16_n hot17_n b4_l1_0 VDD VSS encoder_nand2_leaf
Xb4_l1_1 hot18_n hot19_n b4_l1_1 VDD VSS encoder_nand2_leaf
Xb4_l1_2 hot20_n hot21_n b4_l1_2 VDD VSS encoder_nand2_leaf
Xb4_l1_3 hot22_n hot23_n b4_l1_3 VDD VSS encoder_nand2_leaf
Xb4_l1_4 hot24_n hot25_n b4_l1_4 VDD VSS encoder_nand2_leaf
Xb4_l1_5 hot26_n hot27_n b4_l1_5 VDD VSS encoder_nand2_leaf
Xb4_l1_6 hot28_n hot29_n b4_l1_6 VDD VSS encoder_nand2_leaf
Xb4_l1_7 hot30_n hot31_n b4_l1_7 VDD VSS encoder_nand2_leaf
Xb4_l2_0 b4_l1_0 b4_l1_1 b4_l2_0 VDD VSS encoder_nor2_mid
Xb4_l2_1 b4_l1_2 b4_l1_3 b4_l2_1 VDD VSS encoder_nor2_mid
Xb4_l2_2 b4_l1_4 b4_l1_5 b4_l2_2 VDD VSS encoder_nor2_mid
Xb4_l2_3 b4_l1_6 b4_l1_7 b4_l2_3 VDD VSS encoder_nor2_mid
Xb4_l3_0 b4_l2_0 b4_l2_1 b4_l3_0 VDD VSS encoder_nand2_upper
Xb4_l3_1 b4_l2_2 b4_l2_3 b4_l3_1 VDD VSS encoder_nand2_upper
Xb4_l4_0 b4_l3_0 b4_l3_1 b4_n VDD VSS encoder_nor2_root
Xb4_out b4_n B4 VDD VSS encoder_inv_out
* estimated wire loads
Cb4_l1_0 b4_l1_0 VSS 6f $ estimated wire load
Cb4_l1_1 b4_l1_1 VSS 6f $ estimated wire load
Cb4_l1_2 b4_l1_2 VSS 6f $ estimated wire load
Cb4_l1_3 b4_l1_3 VSS 6f $ estimated wire load
Cb4_l1_4 b4_l1_4 VSS 6f $ estimated wire load
Cb4_l1_5 b4_l1_5 VSS 6f $ estimated wire load
Cb4_l1_6 b4_l1_6 VSS 6f $ estimated wire load
Cb4_l1_7 b4_l1_7 VSS 6f $ estimated wire load
Cb4_l2_0 b4_l2_0 VSS 11f $ estimated wire load
Cb4_l2_1 b4_l2_1 VSS 11f $ estimated wire load
Cb4_l2_2 b4_l2_2 VSS 11f $ estimated wire load
Cb4_l2_3 b4_l2_3 VSS 11f $ estimated wire load
Cb4_l3_0 b4_l3_0 VSS 20f $ estimated wire load
Cb4_l3_1 b4_l3_1 VSS 20f $ estimated wire load
Cb4_l4_0 b4_n VSS 1f $ estimated wire load
Cb4_out B4 VSS 20f $ estimated wire load

.ends encoder
