.subckt bias VBN VDD VSS
Xload VDD VBN VSS sky130_fd_pr__res_high_po w=0.35 l=50  ; sets the bias current
Xdiode VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; master of the 31 tail sources
Xdecouple VBN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=20  ; holds VBN against 31 tail kicks
* estimated wire load
Cwire_vbn VBN VSS 45f
.ends bias
