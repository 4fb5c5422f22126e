slice VIN load capacitance in conversion

.param vin_dc=1.0

* SUPPLY AND CONTROLS
* No node is named after a parameter: ngspice replaces such a name on a long instance line.
Vvdd supply 0 {vdd}
Vck ck 0 0
Vcal cal 0 0
Vtrim trim 0 0
Vvtap vtap 0 1.0

* BIAS
* The slice's own bias cell, because the preamplifier's tail current and cascode line set how
* far the pair's channel loads VIN.
.include cells/bias.sp
Xbias vbn vbs vcas supply 0 bias

* INPUT
Vvin vin 0 dc {vin_dc} ac 1

* SLICE IN RESET, MUX ON VIN
Xdut vin vtap vbn vbs vcas ck cal trim trim trim trim trim trim trim trim q qb supply 0 slice
Cq q 0 20f
Cqb qb 0 20f

.control
ac lin 1 30meg 30meg
let vin_load_ff = -1e15 * imag(i(vvin)) / (2 * pi * real(frequency))
echo vin_load_ff = $&vin_load_ff
.endc
.end
