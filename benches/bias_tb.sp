bias_tb: start-up of the bias lines from a supply ramp, and the step response of the VBS loop

* SUPPLY
* The supply ramps in 1 us, slowly enough that a loop which can rest at zero current would stay
* there, and the run then waits 4 us for the lines to settle. A second run ramps it in 10 ns,
* about a step, for the time that RST_N must stay low after VDD is up.
.param t_ramp = 1u
VSUPPLY supply 0 pwl(0 0 {t_ramp} {vdd})
VGROUND VSS 0 0

XBIAS vbn vbs vcas supply VSS bias

* COLUMN LOADS
* gate loads of the 31 slices on each line, from the slice's devices
CVBN vbn 0 1.5p
CVBS vbs 0 0.3p
CVCAS vcas 0 0.5p

* LOOP DISTURBANCE
* A 1 uA step into the loop's high-impedance node at 6 us; the loop must settle without ringing.
IKICK 0 xbias.vt_drive pwl(0 0 6u 0 6.001u 1u)

.control
save v(supply) v(vbn) v(vbs) v(vcas) v(xbias.vt_ref)
tran 2n 9u

* START-UP
meas tran vbs_settled find v(vbs) at=5.9u
meas tran vbn_settled find v(vbn) at=5.9u
meas tran vcas_settled find v(vcas) at=5.9u
meas tran ref_settled find v(xbias.vt_ref) at=5.9u
let low = vbs_settled * 0.99
meas tran t_vbs_low when v(vbs)=$&low cross=LAST
meas tran vbs_peak max v(vbs) from=0 to=5.9u
let startup_ns = t_vbs_low * 1e9
let vbs_peak_pct = 100 * (vbs_peak - vbs_settled) / vbs_settled
echo vbn_v = $&vbn_settled
echo vbs_v = $&vbs_settled
echo vcas_v = $&vcas_settled
echo vt_ref_v = $&ref_settled
echo startup_ns = $&startup_ns
echo vbs_peak_pct = $&vbs_peak_pct

* LOOP STEP RESPONSE
meas tran ref_before find v(xbias.vt_ref) at=5.99u
meas tran ref_after find v(xbias.vt_ref) at=8.9u
meas tran ref_min min v(xbias.vt_ref) from=6u to=8.9u
meas tran ref_max max v(xbias.vt_ref) from=6u to=8.9u
let step = ref_after - ref_before
let step_mv = 1000 * step
let beyond = 0
if step > 0
  let beyond = ref_max - ref_after
else
  let beyond = ref_after - ref_min
end
let loop_overshoot_pct = 100 * beyond / abs(step)
echo loop_step_mv = $&step_mv
echo loop_overshoot_pct = $&loop_overshoot_pct

* POWER-UP SETTLING
* From the end of a 10 ns supply ramp, the time until VBN, VBS and VCAS all stay within 1 % of
* their values at 5.9 us; calibration before then trims against unsettled lines. Each line's
* relative error is 1 at the start (the line at 0 V) and 0 at 5.9 us, so its last crossing of
* 0.01 always exists, and a line still moving near 5.9 us reads late. The run stops before the
* loop disturbance at 6 us.
alterparam t_ramp = 10n
reset
tran 2n 5.95u
meas tran vbn_final find v(vbn) at=5.9u
meas tran vbs_final find v(vbs) at=5.9u
meas tran vcas_final find v(vcas) at=5.9u
let err_vbn = abs(v(vbn) / vbn_final - 1)
let err_vbs = abs(v(vbs) / vbs_final - 1)
let err_vcas = abs(v(vcas) / vcas_final - 1)
meas tran t_vbn_in when err_vbn=0.01 cross=LAST
meas tran t_vbs_in when err_vbs=0.01 cross=LAST
meas tran t_vcas_in when err_vcas=0.01 cross=LAST
let vbn_settle_ns = (t_vbn_in - 10n) * 1e9
let vbs_settle_ns = (t_vbs_in - 10n) * 1e9
let vcas_settle_ns = (t_vcas_in - 10n) * 1e9
let power_up_settle_ns = max(max(vbn_settle_ns, vbs_settle_ns), vcas_settle_ns)
echo vbn_settle_ns = $&vbn_settle_ns
echo vbs_settle_ns = $&vbs_settle_ns
echo vcas_settle_ns = $&vcas_settle_ns
echo power_up_settle_ns = $&power_up_settle_ns
.endc
.end
