slice comparator input-referred noise
* Estimate: sampled kT/C of both gate nodes plus the input pair and tail density at a phase-1 point times the 1/(2 Tint) bandwidth of a 0.4 ns integration.

.param vcm=1.0 vint={vdd-0.3} tail_rest=0.3

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vbn vdd 0 bias

* EVALUATION: PAIR AND TAIL AS IN THE SLICE
Vcm cm 0 {vcm}
Vdiff diff 0 dc 0 ac 1
Egate_p gate_p cm diff 0 0.5
Egate_n gate_n cm diff 0 -0.5
Vdrain_p int_p 0 {vint}
Vdrain_n int_n 0 {vint}
Hout_p out_p 0 Vdrain_p 1
Hout_n out_n 0 Vdrain_n 1
Xin_p int_p gate_p tail 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xin_n int_n gate_n tail 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xtail_source tail vbn tail_switch 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xtail_switch tail_switch vdd 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TRACKING: ONE GATE NODE BEHIND ITS SAMPLING GATE
Vtap tap 0 dc {vcm} ac 1
Xtg_n held vdd tap 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtg_p held 0 tap vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtg_off_n held 0 tap 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtg_off_p held vdd tap vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhold held 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xboost held 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
Vrest rest 0 {tail_rest}
Xreplica vdd held rest 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.control
noise v(out_p,out_n) vdiff dec 20 1e6 1e11
noise v(held) vtap dec 20 1e3 1e13
let density = noise1.inoise_spectrum[60]
let frequency_check = noise1.frequency[60]
let sampled_mv = 1000 * sqrt(2) * noise4.onoise_total
let pair_mv = 1000 * density / sqrt(2 * 0.4e-9)
let noise_mv = sqrt(sampled_mv^2 + pair_mv^2)
echo frequency_check = $&frequency_check
echo sampled_mv = $&sampled_mv
echo pair_mv = $&pair_mv
echo noise_mv = $&noise_mv
.endc
.end
