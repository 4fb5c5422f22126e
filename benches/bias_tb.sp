bias_tb: start-up of the bias lines from a supply ramp, and the step response of the VBS loop

* SUPPLY
* The supply ramps in 1 us, slowly enough that a loop which can rest at zero current would stay
* there, and the run then waits 4 us for the lines to settle.
VSUPPLY supply 0 pwl(0 0 1u {vdd})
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
.endc
.end
