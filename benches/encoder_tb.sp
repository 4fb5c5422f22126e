latchtree encoder testbench: all 32 codes and all-bit toggles through SR latches

* SR LATCH DRIVER
* The behavioural sources stand in for the two StrongARM outputs, which reset high and pull one
* side low during evaluation. The NAND latch itself is transistor level, so Q and QB reach the
* encoder with the latch's own edges and skew.
.subckt slice_latch CODE EVAL INIT Q QB VDD VSS k=1
Bset set_n VSS V = v(VDD,VSS) * (1 - v(EVAL) * (v(CODE) > {k - 0.5}))
Breset reset_n VSS V = v(VDD,VSS) * (1 - max(v(EVAL), v(INIT)) * (v(CODE) < {k - 0.5}))
XPQ1 Q set_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPQ2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNQ1 Q set_n nq VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNQ2 nq QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB1 QB reset_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB1 QB reset_n nb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB2 nb Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Clogic Q VSS 2f $ logic flop input
.ends

* SUPPLIES
Venc vdde 0 {vdd}
Vlatch vddl 0 {vdd}

* STIMULUS
* The code steps 0.1 ns after each cycle starts, while every latch holds. The ramp runs up and
* down through all 32 codes, then jumps between codes that toggle every bit.
Vcode code 0 PWL(
+ 0 0 4n 0 4.1n 1 8n 1 8.1n 2 12n 2 12.1n 3 16n 3 16.1n 4 20n 4 20.1n 5 24n 5 24.1n 6
+ 28n 6 28.1n 7 32n 7 32.1n 8 36n 8 36.1n 9 40n 9 40.1n 10 44n 10 44.1n 11 48n 11 48.1n 12
+ 52n 12 52.1n 13 56n 13 56.1n 14 60n 14 60.1n 15 64n 15 64.1n 16 68n 16 68.1n 17
+ 72n 17 72.1n 18 76n 18 76.1n 19 80n 19 80.1n 20 84n 20 84.1n 21 88n 21 88.1n 22
+ 92n 22 92.1n 23 96n 23 96.1n 24 100n 24 100.1n 25 104n 25 104.1n 26 108n 26 108.1n 27
+ 112n 27 112.1n 28 116n 28 116.1n 29 120n 29 120.1n 30 124n 30 124.1n 31 128n 31 128.1n 30
+ 132n 30 132.1n 29 136n 29 136.1n 28 140n 28 140.1n 27 144n 27 144.1n 26 148n 26 148.1n 25
+ 152n 25 152.1n 24 156n 24 156.1n 23 160n 23 160.1n 22 164n 22 164.1n 21 168n 21 168.1n 20
+ 172n 20 172.1n 19 176n 19 176.1n 18 180n 18 180.1n 17 184n 17 184.1n 16 188n 16 188.1n 15
+ 192n 15 192.1n 14 196n 14 196.1n 13 200n 13 200.1n 12 204n 12 204.1n 11 208n 11 208.1n 10
+ 212n 10 212.1n 9 216n 9 216.1n 8 220n 8 220.1n 7 224n 7 224.1n 6 228n 6 228.1n 5
+ 232n 5 232.1n 4 236n 4 236.1n 3 240n 3 240.1n 2 244n 2 244.1n 1 248n 1 248.1n 0
+ 252n 0 252.1n 31 256n 31 256.1n 0 260n 0 260.1n 16 264n 16 264.1n 15 268n 15 268.1n 16
+ 272n 16 272.1n 0 276n 0 276.1n 15 280n 15 280.1n 31 284n 31 284.1n 16 288n 16 288.1n 31
+ 292n 31 292.1n 0)
Veval eval 0 PULSE(0 1 0.5n 100p 100p 1.9n 4n)
Vinit init 0 PWL(0 1 0.3n 1 0.4n 0)

* LATCHES
Xslice1 code eval init q1 qb1 vddl 0 slice_latch k=1
Xslice2 code eval init q2 qb2 vddl 0 slice_latch k=2
Xslice3 code eval init q3 qb3 vddl 0 slice_latch k=3
Xslice4 code eval init q4 qb4 vddl 0 slice_latch k=4
Xslice5 code eval init q5 qb5 vddl 0 slice_latch k=5
Xslice6 code eval init q6 qb6 vddl 0 slice_latch k=6
Xslice7 code eval init q7 qb7 vddl 0 slice_latch k=7
Xslice8 code eval init q8 qb8 vddl 0 slice_latch k=8
Xslice9 code eval init q9 qb9 vddl 0 slice_latch k=9
Xslice10 code eval init q10 qb10 vddl 0 slice_latch k=10
Xslice11 code eval init q11 qb11 vddl 0 slice_latch k=11
Xslice12 code eval init q12 qb12 vddl 0 slice_latch k=12
Xslice13 code eval init q13 qb13 vddl 0 slice_latch k=13
Xslice14 code eval init q14 qb14 vddl 0 slice_latch k=14
Xslice15 code eval init q15 qb15 vddl 0 slice_latch k=15
Xslice16 code eval init q16 qb16 vddl 0 slice_latch k=16
Xslice17 code eval init q17 qb17 vddl 0 slice_latch k=17
Xslice18 code eval init q18 qb18 vddl 0 slice_latch k=18
Xslice19 code eval init q19 qb19 vddl 0 slice_latch k=19
Xslice20 code eval init q20 qb20 vddl 0 slice_latch k=20
Xslice21 code eval init q21 qb21 vddl 0 slice_latch k=21
Xslice22 code eval init q22 qb22 vddl 0 slice_latch k=22
Xslice23 code eval init q23 qb23 vddl 0 slice_latch k=23
Xslice24 code eval init q24 qb24 vddl 0 slice_latch k=24
Xslice25 code eval init q25 qb25 vddl 0 slice_latch k=25
Xslice26 code eval init q26 qb26 vddl 0 slice_latch k=26
Xslice27 code eval init q27 qb27 vddl 0 slice_latch k=27
Xslice28 code eval init q28 qb28 vddl 0 slice_latch k=28
Xslice29 code eval init q29 qb29 vddl 0 slice_latch k=29
Xslice30 code eval init q30 qb30 vddl 0 slice_latch k=30
Xslice31 code eval init q31 qb31 vddl 0 slice_latch k=31

* ENCODER AND PIN LOADS
Xencoder q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 qb20 qb21 qb22 qb23 qb24 qb25 qb26 qb27 qb28 qb29 qb30 qb31
+ b0 b1 b2 b3 b4 vdde 0 encoder
Cb0 b0 0 20f
Cb1 b1 0 20f
Cb2 b2 0 20f
Cb3 b3 0 20f
Cb4 b4 0 20f

.control
save v(code) v(vdde) i(venc) v(b0) v(b1) v(b2) v(b3) v(b4)
save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
save v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15) v(qb16) v(qb17) v(qb18) v(qb19) v(qb20) v(qb21) v(qb22) v(qb23) v(qb24) v(qb25) v(qb26) v(qb27) v(qb28) v(qb29) v(qb30) v(qb31)
tran 5p 296n 0 25p

let period = 4n
let cycles = 74
meas tran supply FIND v(vdde) AT=1n
let half = supply / 2

* CODE AND TIMING PER CYCLE
* A bit is valid at its last crossing in the cycle, so a glitch on a bit that ends where it
* started still counts. A bit that never crosses is skipped, so no measure fails. The reference
* is the earliest Q or QB edge of any latch that changed, so the latch's own Q-to-QB skew is
* charged to the encoder.
let code_errors = 0
let worst_valid = 0
let worst_spread = 0
let prior = 0
let n = 1
while n < cycles
  let tread = n * period + 3.8n
  let tfrom = n * period + 0.4n
  let tto = (n + 1) * period + 0.4n
  meas tran level FIND v(code) AT=$&tread
  let target = floor(level + 0.5)

  let wrong = 0
  foreach bit 0 1 2 3 4
    meas tran level FIND v(b$bit) AT=$&tread
    let want = floor(target / 2^$bit) - 2 * floor(target / 2^($bit + 1))
    if (level gt half) ne want
      let wrong = 1
    end
  end
  let code_errors = code_errors + wrong

  if target ne prior
    let k = prior + 1
    let kend = target
    if target < prior
      let k = target + 1
      let kend = prior
    end
    let edge = 1
    while k <= kend
      let tcross = 1
      meas tran tcross WHEN v(q$&k)=$&half CROSS=LAST FROM=$&tfrom TO=$&tto
      if tcross < edge
        let edge = tcross
      end
      let tcross = 1
      meas tran tcross WHEN v(qb$&k)=$&half CROSS=LAST FROM=$&tfrom TO=$&tto
      if tcross < edge
        let edge = tcross
      end
      let k = k + 1
    end

    let last = 0
    let first_changed = 1
    let last_changed = 0
    let changed = 0
    foreach bit 0 1 2 3 4
      let tcross = -1
      meas tran high MAX v(b$bit) FROM=$&tfrom TO=$&tto
      meas tran low MIN v(b$bit) FROM=$&tfrom TO=$&tto
      if high gt half and low lt half
        meas tran tcross WHEN v(b$bit)=$&half CROSS=LAST FROM=$&tfrom TO=$&tto
      end
      let flip = (floor(target / 2^$bit) - floor(prior / 2^$bit)) % 2
      if tcross > last
        let last = tcross
      end
      if flip ne 0 and tcross > 0
        let changed = changed + 1
        if tcross < first_changed
          let first_changed = tcross
        end
        if tcross > last_changed
          let last_changed = tcross
        end
      end
    end
    if last - edge > worst_valid
      let worst_valid = last - edge
    end
    if changed > 1 and last_changed - first_changed > worst_spread
      let worst_spread = last_changed - first_changed
    end
  end
  let prior = target
  let n = n + 1
end

* POWER ON THE UP RAMP
meas tran current AVG i(venc) FROM=4n TO=128n
let power_mw = -supply * current * 1e3
let t_valid_ns = worst_valid * 1e9
let bit_spread_ps = worst_spread * 1e12

echo "code_errors = $&code_errors"
echo "t_valid_ns = $&t_valid_ns"
echo "bit_spread_ps = $&bit_spread_ps"
echo "power_mw = $&power_mw"
.endc
.end
