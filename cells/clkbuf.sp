.subckt clkbuf CLK CK CKL VDD VSS

* CK CHAIN
* The poly resistor adds about 30 ps to the CK path, a delay that moves far less across corners
* than a gate delay.
XI1N clk_b CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on the pin
XI1P clk_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; rise equal to fall
XI2N early clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the delay resistor
XI2P early clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; rise equal to fall
XRDELAY early early_rc VSS sky130_fd_pr__res_high_po w=0.69 l=4.2 ; 2.3 kohm into the I3 gates
XI3N ck_b early_rc VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fan-out 6 into I4
XI3P ck_b early_rc VDD VDD sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78 ; rise equal to fall
XI4N CK ck_b VSS VSS sky130_fd_pr__nfet_01v8 w=18.0 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; 0.86 pF column of 31 slices at 25 fF and its wire
XI4P CK ck_b VDD VDD sky130_fd_pr__pfet_01v8 w=40.5 l=0.15 ad=11.745 as=11.745 pd=81.58 ps=81.58 ; rise equal to fall

* CKL
XICKLN CKL clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 50 fF clock tree input
XICKLP CKL clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; rise equal to fall

* estimated wire load
CWEARLY early VSS 2f
CWCKB ck_b VSS 5f

.ends clkbuf
