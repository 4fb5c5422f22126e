latchtree clock edge to valid output code, trims tied at 0 and with both words at 15
.include cells/latchtree.sp
.include benches/latchtree_tied.sp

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
* The control section writes the input's PWL from the ladder ends of the operating point,
* because a behavioural source on the ladder nodes stalls KLU in this deck.
Vvin vin_src 0 pwl(0 1 1n 1)
Rvin vin_src vin 100

* MACRO, CONVERTING
Vcal cal 0 0
Vtp tpall 0 0
Vtn tnall 0 0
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

* KLU takes about a fifth off the default solver's time here. Bypass took another tenth off
* but moved t_valid by 340 ps at ss and 100 C.
.options klu

.control
* INPUT SCHEDULE
* In LSB above VREFL, one value a sample: 0.5 LSB either side of thresholds 16, 1 and 31.
* The input changes 1 ns after each edge, so its source holds still while the decision kicks
* VIN and the taps.
compose level values 15.5 16.5 15.5 0.5 1.5 0.5 30.5 31.5 30.5

* vectors made before the first analysis live in the constant plot
let low = 0
let lsb = 0
let high = 0
let period = 0
let volts = 0
let edge = 0
let sample = 0

op
let low = v(refl)
let lsb = (v(refh) - v(refl)) / 32
let high = v(supply)
let period = @vclk[pulse][6]
let volts = low + level[0] * lsb
set points = "0 $&volts"
let sample = 1
while sample < 9
  let edge = sample * period + 1n
  set points = "$points $&edge $&volts"
  let edge = edge + 0.1n
  let volts = low + level[sample] * lsb
  set points = "$points $&edge $&volts"
  let sample = sample + 1
end
alter @vvin[pwl] = [ $points ]
save v(clk) v(b0) v(b1) v(b2) v(b3) v(b4) v(xdut.xcore.ck)
+ v(q1) v(xdut.xcore.qb1) v(q16) v(xdut.xcore.qb16) v(q31) v(xdut.xcore.qb31)
+ v(xdut.xcore.xslice1.ptail) v(vin) v(xdut.xcore.t16)

* TRIMS AT ZERO
tran 20p 42n
wrdata delay_zero.txt v(clk) v(b0) v(b1) v(b2) v(b3) v(b4) v(xdut.xcore.ck)
+ v(q1) v(xdut.xcore.qb1) v(q16) v(xdut.xcore.qb16) v(q31) v(xdut.xcore.qb31)
+ v(xdut.xcore.xslice1.ptail) v(vin) v(xdut.xcore.t16)

* HEAVY NODES
* Both trim words at 15 load both integrating nodes with the whole bank and leave the
* threshold at the tap, so the input stays 0.5 LSB from it. This bounds the slower,
* one-sided case of a comparator trimmed to +15 or -15.
alter vtp dc = $&high
alter vtn dc = $&high
tran 20p 42n
wrdata delay_heavy.txt v(clk) v(b0) v(b1) v(b2) v(b3) v(b4) v(xdut.xcore.ck)
+ v(q1) v(xdut.xcore.qb1) v(q16) v(xdut.xcore.qb16) v(q31) v(xdut.xcore.qb31)
+ v(xdut.xcore.xslice1.ptail) v(vin) v(xdut.xcore.t16)
.endc
.end
