slice comparator input-referred noise
* Estimate from .noise, not a noise simulation of the clocked comparator: the preamplifier's
* input-referred thermal noise over the StrongARM's integration bandwidth, 1/(2 Tint) with a
* 0.4 ns integration, plus the StrongARM pair's own noise over the same bandwidth, divided by
* the preamplifier's gain.

.param vcm=1.0 vint={vdd-0.3} sa_cm={vdd-0.15}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vbn vbs vcas vdd 0 bias

* PREAMPLIFIER: THE SLICE ITSELF IN RESET
* CK low holds the StrongARM in reset, so the slice's preamplifier is at its own operating
* point with the StrongARM's gates as its load.
Vzero zero 0 0
Vtap tap 0 {vcm}
Vin vin 0 dc {vcm} ac 1
Xslice vin tap vbn vbs vcas zero zero zero zero zero zero zero zero zero zero q qb vdd 0 slice
Cq q 0 10f
Cqb qb 0 10f

* STRONGARM IN EVALUATION
* A copy of the slice's StrongARM pair and tail, because the clocked comparator has no
* operating point in evaluation.
* Its gates sit at the preamplifier's output common mode and its drains at a point early in
* the integration.
Vsa_cm sa_cm 0 {sa_cm}
Vsa_diff sa_diff 0 dc 0 ac 1
Esa_p sa_p sa_cm sa_diff 0 0.5
Esa_n sa_n sa_cm sa_diff 0 -0.5
Vdrain_p int_p 0 {vint}
Vdrain_n int_n 0 {vint}
Hout_p out_p 0 Vdrain_p 1
Hout_n out_n 0 Vdrain_n 1
Xsa_in_p int_p sa_p tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Xsa_in_n int_n sa_n tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Xsa_switch tail vdd tail_switch 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsa_tail tail_switch vbs 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32

* The preamplifier's density is read at 100 MHz, above its flicker corner and below its pole,
* and the StrongARM's at 1 GHz.
.control
ac lin 1 1e6 1e6
let preamp_gain = mag(v(xslice.pre_p) - v(xslice.pre_n))
noise v(xslice.pre_p,xslice.pre_n) vin dec 20 1e6 1e10
noise v(out_p,out_n) vsa_diff dec 20 1e6 1e10
let preamp_density = noise1.inoise_spectrum[40]
let strongarm_density = noise3.inoise_spectrum[60]
let preamp_check = noise1.frequency[40]
let strongarm_check = noise3.frequency[60]
let preamp_mv = 1000 * preamp_density / sqrt(2 * 0.4e-9)
let strongarm_mv = 1000 * strongarm_density / sqrt(2 * 0.4e-9) / ac1.preamp_gain
let noise_mv = sqrt(preamp_mv^2 + strongarm_mv^2)
echo preamp_check = $&preamp_check
echo strongarm_check = $&strongarm_check
echo gain_check = $&ac1.preamp_gain
echo preamp_mv = $&preamp_mv
echo strongarm_mv = $&strongarm_mv
echo noise_mv = $&noise_mv
.endc
.end
