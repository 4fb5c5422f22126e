preamp_tb: time constant of the calibration mux and delay of the preamplifier along the ladder

* SUPPLY, BIAS, LADDER
Vsupply supply 0 {vdd}
Vrefh refh_src 0 {vrefh}
Rrefh refh_src refh 10
Vrefl refl_src 0 {vrefl}
Rrefl refl_src refl 10
Xladder refh refl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 ladder
Xbias vbn vbs vcas supply 0 bias

* SLICES IN RESET AT FIVE TAPS
* Each slice's input steps by 6 mV across its own tap at 2 ns, from an ideal source, so the
* times below are the mux and the preamplifier alone. CK and CAL are held low.
Vlow low 0 0
Vin1 in1 0 pwl(0 {vrefl + 1 * (vrefh - vrefl) / 32 - 3m} 2n {vrefl + 1 * (vrefh - vrefl) / 32 - 3m} 2.001n {vrefl + 1 * (vrefh - vrefl) / 32 + 3m})
Vin8 in8 0 pwl(0 {vrefl + 8 * (vrefh - vrefl) / 32 - 3m} 2n {vrefl + 8 * (vrefh - vrefl) / 32 - 3m} 2.001n {vrefl + 8 * (vrefh - vrefl) / 32 + 3m})
Vin16 in16 0 pwl(0 {vrefl + 16 * (vrefh - vrefl) / 32 - 3m} 2n {vrefl + 16 * (vrefh - vrefl) / 32 - 3m} 2.001n {vrefl + 16 * (vrefh - vrefl) / 32 + 3m})
Vin24 in24 0 pwl(0 {vrefl + 24 * (vrefh - vrefl) / 32 - 3m} 2n {vrefl + 24 * (vrefh - vrefl) / 32 - 3m} 2.001n {vrefl + 24 * (vrefh - vrefl) / 32 + 3m})
Vin31 in31 0 pwl(0 {vrefl + 31 * (vrefh - vrefl) / 32 - 3m} 2n {vrefl + 31 * (vrefh - vrefl) / 32 - 3m} 2.001n {vrefl + 31 * (vrefh - vrefl) / 32 + 3m})
X1 in1 t1 vbn vbs vcas low low low low low low low low low low q1 qb1 supply 0 slice
X8 in8 t8 vbn vbs vcas low low low low low low low low low low q8 qb8 supply 0 slice
X16 in16 t16 vbn vbs vcas low low low low low low low low low low q16 qb16 supply 0 slice
X24 in24 t24 vbn vbs vcas low low low low low low low low low low q24 qb24 supply 0 slice
X31 in31 t31 vbn vbs vcas low low low low low low low low low low q31 qb31 supply 0 slice
Cq1 q1 0 20f
Cqb1 qb1 0 20f
Cq8 q8 0 20f
Cqb8 qb8 0 20f
Cq16 q16 0 20f
Cqb16 qb16 0 20f
Cq24 q24 0 20f
Cqb24 qb24 0 20f
Cq31 q31 0 20f
Cqb31 qb31 0 20f

* MEASURED NODES
* Plain node names, because the control section cannot build x$k.gate_p from its loop variable.
Bgate1 gate1 0 v=v(x1.gate_p)
Bgate8 gate8 0 v=v(x8.gate_p)
Bgate16 gate16 0 v=v(x16.gate_p)
Bgate24 gate24 0 v=v(x24.gate_p)
Bgate31 gate31 0 v=v(x31.gate_p)
Bout1 out1 0 v=v(x1.pre_p)-v(x1.pre_n)
Bout8 out8 0 v=v(x8.pre_p)-v(x8.pre_n)
Bout16 out16 0 v=v(x16.pre_p)-v(x16.pre_n)
Bout24 out24 0 v=v(x24.pre_p)-v(x24.pre_n)
Bout31 out31 0 v=v(x31.pre_p)-v(x31.pre_n)

.control
save v(gate1) v(gate8) v(gate16) v(gate24) v(gate31) v(out1) v(out8) v(out16) v(out24) v(out31)
tran 1p 6n
let tau = vector(5)
let delay = vector(5)
let gain = vector(5)
let index = 0
foreach k 1 8 16 24 31
  * gate node: 63 % of its step after the source moves
  let gate = v(gate$k)
  let level = gate[0] + 0.632 * (gate[length(gate) - 1] - gate[0])
  meas tran tgate$k when v(gate$k)=$&level rise=1
  * preamplifier output: 50 % of its differential step
  let out = v(out$k)
  let out_level = (out[0] + out[length(out) - 1]) / 2
  meas tran tout$k when v(out$k)=$&out_level rise=1
  let tau[index] = tgate$k - 2.0005n
  let delay[index] = tout$k - 2.0005n
  let gain[index] = (out[length(out) - 1] - out[0]) / 6m
  let index = index + 1
end
let tau_max = vecmax(tau)
let tau_min = vecmin(tau)
let delay_max = vecmax(delay)
let gain_min = vecmin(gain)
let mux_spread_ps = (tau_max - tau_min) * 1e12
let mux_tau_ps = tau_max * 1e12
let preamp_delay_ps = delay_max * 1e12
echo mux_tau_ps = $&mux_tau_ps
echo mux_spread_ps = $&mux_spread_ps
echo preamp_delay_ps = $&preamp_delay_ps
echo preamp_gain_min = $&gain_min
.endc
.end
