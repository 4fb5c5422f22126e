latchtree clock edge to valid output code, trims tied at 0, +15 and -15
.include cells/latchtree.sp
.include benches/latchtree_tied.sp

* Nominal trim unit: the input is moved by 15 units with the trims, so it stays
* 0.5 LSB from the moved threshold. The code check catches a unit that is far off.
.param unit=2.5m
.param trim=0
.param period={1u/fs_mhz}

* SUPPLIES AND REFERENCES
* No node is named after a parameter: ngspice replaces such a name on a long instance line.
Vvdd supply 0 {vdd}
Vvrefh refh_src 0 {vrefh}
Rvrefh refh_src refh 10
Vvrefl refl_src 0 {vrefl}
Rvrefl refl_src refl 10

* CLOCK
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Rclk clk_src clk 50

* INPUT
* The schedule gives the input in LSB above VREFL at each sample, 0.5 LSB either
* side of thresholds 16, 1 and 31, and changes while the gate nodes are isolated.
Vschedule schedule 0 pwl(
+ 0 15.5 {1*period+1n} 15.5 {1*period+1.1n} 16.5 {2*period+1n} 16.5 {2*period+1.1n} 15.5
+ {3*period+1n} 15.5 {3*period+1.1n} 0.5 {4*period+1n} 0.5 {4*period+1.1n} 1.5
+ {5*period+1n} 1.5 {5*period+1.1n} 0.5 {6*period+1n} 0.5 {6*period+1.1n} 30.5
+ {7*period+1n} 30.5 {7*period+1.1n} 31.5 {8*period+1n} 31.5 {8*period+1.1n} 30.5)
Bvin vin_src 0 v=v(refl) + v(schedule) * (v(refh) - v(refl)) / 32 + 15 * unit * sgn(trim)
Rvin vin_src vin 100

* MACRO, CONVERTING
Vcal cal 0 0
Vtp tpall 0 {trim > 0 ? vdd : 0}
Vtn tnall 0 {trim < 0 ? vdd : 0}
Xdut vin refh refl clk ckl cal tpall tnall
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25
+ q26 q27 q28 q29 q30 q31 b0 b1 b2 b3 b4 supply 0 latchtree_tied

* LOADS
* estimated logic input and wire load on Q, output load on B
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
Cq5 q5 0 5f
Cq6 q6 0 5f
Cq7 q7 0 5f
Cq8 q8 0 5f
Cq9 q9 0 5f
Cq10 q10 0 5f
Cq11 q11 0 5f
Cq12 q12 0 5f
Cq13 q13 0 5f
Cq14 q14 0 5f
Cq15 q15 0 5f
Cq16 q16 0 5f
Cq17 q17 0 5f
Cq18 q18 0 5f
Cq19 q19 0 5f
Cq20 q20 0 5f
Cq21 q21 0 5f
Cq22 q22 0 5f
Cq23 q23 0 5f
Cq24 q24 0 5f
Cq25 q25 0 5f
Cq26 q26 0 5f
Cq27 q27 0 5f
Cq28 q28 0 5f
Cq29 q29 0 5f
Cq30 q30 0 5f
Cq31 q31 0 5f
Cb0 b0 0 20f
Cb1 b1 0 20f
Cb2 b2 0 20f
Cb3 b3 0 20f
Cb4 b4 0 20f
Cckl ckl 0 50f

.control
save v(clk) v(b0) v(b1) v(b2) v(b3) v(b4)
tran 20p 42n
wrdata delay_zero.txt v(clk) v(b0) v(b1) v(b2) v(b3) v(b4)
alterparam trim=15
reset
tran 20p 42n
wrdata delay_up.txt v(clk) v(b0) v(b1) v(b2) v(b3) v(b4)
alterparam trim=-15
reset
tran 20p 42n
wrdata delay_down.txt v(clk) v(b0) v(b1) v(b2) v(b3) v(b4)
.endc
.end
