ladder_tb: tap values, Thevenin resistance, kick settling and power of the reference ladder


* REFERENCES
VREFH_SRC refh_src 0 {vrefh}
VREFL_SRC refl_src 0 {vrefl}
RREFH refh_src VREFH 10
RREFL refl_src VREFL 10
VGROUND VSS 0 0

XLADDER VREFH VREFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VSS ladder

* TAP KICKS
* Each tap takes a charge kick of 2.5 fC: a 25 fF node held 100 mV above the tap and
* reconnected through 500 ohm. The switches stand in for a slice's input in this bench only;
* the delay bench's kick row judges the kick of the real slices.
* The first run kicks T16 (highest resistance) once at 1 ns, the second every tap at once, and
* the last two repeat the kick on every tap each cycle at 250 and 500 MS/s.
.param kick=0.1 period=100n thold=0.9n tconnect=1n
VHOLD hold 0 pulse(0 1 0 10p 10p {thold} {period})
VCONNECT connect 0 pulse(0 1 {tconnect} 10p 10p {period - tconnect - 0.11n} {period})
VALL all 0 0
BALL connect_all 0 v = v(connect) * v(all)

EPRE1 pre1 offset1 T1 0 1
VOFFSET1 offset1 0 {kick}
SPRE1 pre1 gate1 hold 0 switch_model
SKICK1 gate1 T1 connect_all 0 switch_model
CGATE1 gate1 0 25f

EPRE2 pre2 offset2 T2 0 1
VOFFSET2 offset2 0 {kick}
SPRE2 pre2 gate2 hold 0 switch_model
SKICK2 gate2 T2 connect_all 0 switch_model
CGATE2 gate2 0 25f

EPRE3 pre3 offset3 T3 0 1
VOFFSET3 offset3 0 {kick}
SPRE3 pre3 gate3 hold 0 switch_model
SKICK3 gate3 T3 connect_all 0 switch_model
CGATE3 gate3 0 25f

EPRE4 pre4 offset4 T4 0 1
VOFFSET4 offset4 0 {kick}
SPRE4 pre4 gate4 hold 0 switch_model
SKICK4 gate4 T4 connect_all 0 switch_model
CGATE4 gate4 0 25f

EPRE5 pre5 offset5 T5 0 1
VOFFSET5 offset5 0 {kick}
SPRE5 pre5 gate5 hold 0 switch_model
SKICK5 gate5 T5 connect_all 0 switch_model
CGATE5 gate5 0 25f

EPRE6 pre6 offset6 T6 0 1
VOFFSET6 offset6 0 {kick}
SPRE6 pre6 gate6 hold 0 switch_model
SKICK6 gate6 T6 connect_all 0 switch_model
CGATE6 gate6 0 25f

EPRE7 pre7 offset7 T7 0 1
VOFFSET7 offset7 0 {kick}
SPRE7 pre7 gate7 hold 0 switch_model
SKICK7 gate7 T7 connect_all 0 switch_model
CGATE7 gate7 0 25f

EPRE8 pre8 offset8 T8 0 1
VOFFSET8 offset8 0 {kick}
SPRE8 pre8 gate8 hold 0 switch_model
SKICK8 gate8 T8 connect_all 0 switch_model
CGATE8 gate8 0 25f

EPRE9 pre9 offset9 T9 0 1
VOFFSET9 offset9 0 {kick}
SPRE9 pre9 gate9 hold 0 switch_model
SKICK9 gate9 T9 connect_all 0 switch_model
CGATE9 gate9 0 25f

EPRE10 pre10 offset10 T10 0 1
VOFFSET10 offset10 0 {kick}
SPRE10 pre10 gate10 hold 0 switch_model
SKICK10 gate10 T10 connect_all 0 switch_model
CGATE10 gate10 0 25f

EPRE11 pre11 offset11 T11 0 1
VOFFSET11 offset11 0 {kick}
SPRE11 pre11 gate11 hold 0 switch_model
SKICK11 gate11 T11 connect_all 0 switch_model
CGATE11 gate11 0 25f

EPRE12 pre12 offset12 T12 0 1
VOFFSET12 offset12 0 {kick}
SPRE12 pre12 gate12 hold 0 switch_model
SKICK12 gate12 T12 connect_all 0 switch_model
CGATE12 gate12 0 25f

EPRE13 pre13 offset13 T13 0 1
VOFFSET13 offset13 0 {kick}
SPRE13 pre13 gate13 hold 0 switch_model
SKICK13 gate13 T13 connect_all 0 switch_model
CGATE13 gate13 0 25f

EPRE14 pre14 offset14 T14 0 1
VOFFSET14 offset14 0 {kick}
SPRE14 pre14 gate14 hold 0 switch_model
SKICK14 gate14 T14 connect_all 0 switch_model
CGATE14 gate14 0 25f

EPRE15 pre15 offset15 T15 0 1
VOFFSET15 offset15 0 {kick}
SPRE15 pre15 gate15 hold 0 switch_model
SKICK15 gate15 T15 connect_all 0 switch_model
CGATE15 gate15 0 25f

EPRE16 pre16 offset16 T16 0 1
VOFFSET16 offset16 0 {kick}
SPRE16 pre16 gate16 hold 0 switch_model
SKICK16 gate16 T16 connect 0 switch_model
CGATE16 gate16 0 25f

EPRE17 pre17 offset17 T17 0 1
VOFFSET17 offset17 0 {kick}
SPRE17 pre17 gate17 hold 0 switch_model
SKICK17 gate17 T17 connect_all 0 switch_model
CGATE17 gate17 0 25f

EPRE18 pre18 offset18 T18 0 1
VOFFSET18 offset18 0 {kick}
SPRE18 pre18 gate18 hold 0 switch_model
SKICK18 gate18 T18 connect_all 0 switch_model
CGATE18 gate18 0 25f

EPRE19 pre19 offset19 T19 0 1
VOFFSET19 offset19 0 {kick}
SPRE19 pre19 gate19 hold 0 switch_model
SKICK19 gate19 T19 connect_all 0 switch_model
CGATE19 gate19 0 25f

EPRE20 pre20 offset20 T20 0 1
VOFFSET20 offset20 0 {kick}
SPRE20 pre20 gate20 hold 0 switch_model
SKICK20 gate20 T20 connect_all 0 switch_model
CGATE20 gate20 0 25f

EPRE21 pre21 offset21 T21 0 1
VOFFSET21 offset21 0 {kick}
SPRE21 pre21 gate21 hold 0 switch_model
SKICK21 gate21 T21 connect_all 0 switch_model
CGATE21 gate21 0 25f

EPRE22 pre22 offset22 T22 0 1
VOFFSET22 offset22 0 {kick}
SPRE22 pre22 gate22 hold 0 switch_model
SKICK22 gate22 T22 connect_all 0 switch_model
CGATE22 gate22 0 25f

EPRE23 pre23 offset23 T23 0 1
VOFFSET23 offset23 0 {kick}
SPRE23 pre23 gate23 hold 0 switch_model
SKICK23 gate23 T23 connect_all 0 switch_model
CGATE23 gate23 0 25f

EPRE24 pre24 offset24 T24 0 1
VOFFSET24 offset24 0 {kick}
SPRE24 pre24 gate24 hold 0 switch_model
SKICK24 gate24 T24 connect_all 0 switch_model
CGATE24 gate24 0 25f

EPRE25 pre25 offset25 T25 0 1
VOFFSET25 offset25 0 {kick}
SPRE25 pre25 gate25 hold 0 switch_model
SKICK25 gate25 T25 connect_all 0 switch_model
CGATE25 gate25 0 25f

EPRE26 pre26 offset26 T26 0 1
VOFFSET26 offset26 0 {kick}
SPRE26 pre26 gate26 hold 0 switch_model
SKICK26 gate26 T26 connect_all 0 switch_model
CGATE26 gate26 0 25f

EPRE27 pre27 offset27 T27 0 1
VOFFSET27 offset27 0 {kick}
SPRE27 pre27 gate27 hold 0 switch_model
SKICK27 gate27 T27 connect_all 0 switch_model
CGATE27 gate27 0 25f

EPRE28 pre28 offset28 T28 0 1
VOFFSET28 offset28 0 {kick}
SPRE28 pre28 gate28 hold 0 switch_model
SKICK28 gate28 T28 connect_all 0 switch_model
CGATE28 gate28 0 25f

EPRE29 pre29 offset29 T29 0 1
VOFFSET29 offset29 0 {kick}
SPRE29 pre29 gate29 hold 0 switch_model
SKICK29 gate29 T29 connect_all 0 switch_model
CGATE29 gate29 0 25f

EPRE30 pre30 offset30 T30 0 1
VOFFSET30 offset30 0 {kick}
SPRE30 pre30 gate30 hold 0 switch_model
SKICK30 gate30 T30 connect_all 0 switch_model
CGATE30 gate30 0 25f

EPRE31 pre31 offset31 T31 0 1
VOFFSET31 offset31 0 {kick}
SPRE31 pre31 gate31 hold 0 switch_model
SKICK31 gate31 T31 connect_all 0 switch_model
CGATE31 gate31 0 25f
.model switch_model sw vt=0.5 vh=0.01 ron=500 roff=1e12

.control
op

* DC TAPS
let vh = v(refh_src)
let vl = v(refl_src)
let lsb = (vh - vl) / 32
let span = v(vrefh) - v(vrefl)
let tap_error_mv = 0
let tap_error_pin_mv = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let tap = v(t$k)
  let error = 1e3 * (tap - vl - $k * lsb)
  let error_pin = 1e3 * (tap - v(vrefl) - $k * span / 32)
  if abs(error) > abs(tap_error_mv)
    let tap_error_mv = error
  end
  if abs(error_pin) > abs(tap_error_pin_mv)
    let tap_error_pin_mv = error_pin
  end
  echo "tap T$k = $&tap V, error $&error mV, error from pins $&error_pin mV"
end
let power_mw = -1e3 * (vh * i(vrefh_src) + vl * i(vrefl_src))
let segment_ohm = span / (-i(vrefh_src)) / 32
print tap_error_mv tap_error_pin_mv power_mw segment_ohm

* THEVENIN RESISTANCE
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  tf v(t$k) vrefh_src
  let rth = "output_impedance_at_v(t$k)"
  echo "rth_t$k = $&rth"
end

* KICK SETTLING
save v(refh_src) v(refl_src) v(vrefh) v(vrefl) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) i(vrefh_src) i(vrefl_src)
* A tap has settled once it stays within 0.1 LSB of its value before the kick.
tran 2p 6n
let limit = 0.1 * (v(refh_src)[0] - v(refl_src)[0]) / 32
let vdc = v(t16)[0]
let above = abs(v(t16) - vdc) gt limit
let settle_ns = 1e9 * (vecmax(time * above) - 1e-9)
if settle_ns < 0
  let settle_ns = 0
end
let peak_mv = 1e3 * vecmax(abs(v(t16) - vdc))
print peak_mv settle_ns

alter vall dc = 1
tran 2p 6n
let limit = 0.1 * (v(refh_src)[0] - v(refl_src)[0]) / 32
let settle_all_ns = 0
let peak_all_mv = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let vdc = v(t$k)[0]
  let above = abs(v(t$k) - vdc) gt limit
  let last = 1e9 * (vecmax(time * above) - 1e-9)
  if last > settle_all_ns
    let settle_all_ns = last
  end
  let peak = 1e3 * vecmax(abs(v(t$k) - vdc))
  if peak > peak_all_mv
    let peak_all_mv = peak
  end
end
print peak_all_mv settle_all_ns

* REPEATED KICKS
* The tap is read at the end of the last connection, where the slice samples it.
foreach rate 250 500
  if $rate = 250
    set label = shift_250_mv
    alterparam period = 4n
    alterparam thold = 1.9n
    alterparam tconnect = 2n
  else
    set label = shift_500_mv
    alterparam period = 2n
    alterparam thold = 0.9n
    alterparam tconnect = 1n
  end
  reset
  alter vall dc = 1
  tran 10p 80n
  let shift_mv = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    meas tran sampled find v(gate$k) at=79.88n
    let shift = 1e3 * (sampled - v(t$k)[0])
    if abs(shift) > abs(shift_mv)
      let shift_mv = shift
    end
  end
  echo "$label = $&shift_mv"
end
.endc

.end
