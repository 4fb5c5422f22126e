.subckt clkbuf CLK CKS CK CKL VDD VSS

* CK CHAIN
* The poly resistor adds a delay to the CK path that moves far less across corners than a gate
* delay, which narrows the spread of the CKS lead.
XI1N clk_b CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on the pin
XI1P clk_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; rise equal to fall
XI2N early clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the delay resistor
XI2P early clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; rise equal to fall
XRDELAY early early_rc VSS sky130_fd_pr__res_high_po w=0.69 l=4.2 ; 2.3 kohm into the I3 gates
XI3N ck_b early_rc VSS VSS sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; fan-out 5.6 into I4
XI3P ck_b early_rc VDD VDD sky130_fd_pr__pfet_01v8 w=11.0 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; rise equal to fall
XI4N CK ck_b VSS VSS sky130_fd_pr__nfet_01v8 w=28.0 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; 1 pF column of 31 slices at 30 fF and its wire
XI4P CK ck_b VDD VDD sky130_fd_pr__pfet_01v8 w=63.0 l=0.15 ad=18.27 as=18.27 pd=126.58 ps=126.58 ; rise equal to fall

* CKS
* CKS is the AND of an early CLK_B and CK_B, so it falls ahead of CK and rises only once CK is low.
XIS1N cks_in CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 ; sets the CKS lead
XIS1P cks_in CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 ; rise equal to fall
XNANDN1 cks_b cks_in nand_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; series pair, CKS rise only
XNANDN2 nand_mid ck_fb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; series pair, CKS rise only
XNANDP1 cks_b cks_in VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; fast CKS fall
XNANDP2 cks_b ck_fb VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; matches NANDP1
XIFBN ck_fb CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; CKS waits for CK low
XIFBP ck_fb CK VDD VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 ; rise equal to fall
XICKSN CKS cks_b VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 pF column, 70 to 95 ps fall
XICKSP CKS cks_b VDD VDD sky130_fd_pr__pfet_01v8 w=18.0 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; rise equal to fall

* CKL
XICKLN CKL clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 50 fF clock tree input
XICKLP CKL clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; rise equal to fall

* estimated wire load
CWEARLY early VSS 2f
CWCKB ck_b VSS 5f
CWCKSB cks_b VSS 3f
CWFB ck_fb VSS 3f

.ends clkbuf
