clkbuf_tb: CK delay, skew and power of the clock buffer into its column load


* SUPPLY AND CLOCK
VSUPPLY VDD 0 {vdd}
VGROUND VSS 0 0
VCLK clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
RCLK clk_src CLK 50

XCLKBUF CLK CK CKL VDD VSS clkbuf

* COLUMN LOAD
* CK runs 370 um along the 31 slices on metal 3, 2 um wide: estimated 10 ohm and 80 fF, split
* into one section per slice. A slice's schematic draws 23 fF (ss, -20 C) of CK charge over VDD
* on an edge, and 25 fF leaves room for its inner wiring.
.param ck_slice=25f
RWCK1 CK ck_1 {10/31}
CWCK1 ck_1 0 {80f/31}
CSLICECK1 ck_1 0 {ck_slice}
RWCK2 ck_1 ck_2 {10/31}
CWCK2 ck_2 0 {80f/31}
CSLICECK2 ck_2 0 {ck_slice}
RWCK3 ck_2 ck_3 {10/31}
CWCK3 ck_3 0 {80f/31}
CSLICECK3 ck_3 0 {ck_slice}
RWCK4 ck_3 ck_4 {10/31}
CWCK4 ck_4 0 {80f/31}
CSLICECK4 ck_4 0 {ck_slice}
RWCK5 ck_4 ck_5 {10/31}
CWCK5 ck_5 0 {80f/31}
CSLICECK5 ck_5 0 {ck_slice}
RWCK6 ck_5 ck_6 {10/31}
CWCK6 ck_6 0 {80f/31}
CSLICECK6 ck_6 0 {ck_slice}
RWCK7 ck_6 ck_7 {10/31}
CWCK7 ck_7 0 {80f/31}
CSLICECK7 ck_7 0 {ck_slice}
RWCK8 ck_7 ck_8 {10/31}
CWCK8 ck_8 0 {80f/31}
CSLICECK8 ck_8 0 {ck_slice}
RWCK9 ck_8 ck_9 {10/31}
CWCK9 ck_9 0 {80f/31}
CSLICECK9 ck_9 0 {ck_slice}
RWCK10 ck_9 ck_10 {10/31}
CWCK10 ck_10 0 {80f/31}
CSLICECK10 ck_10 0 {ck_slice}
RWCK11 ck_10 ck_11 {10/31}
CWCK11 ck_11 0 {80f/31}
CSLICECK11 ck_11 0 {ck_slice}
RWCK12 ck_11 ck_12 {10/31}
CWCK12 ck_12 0 {80f/31}
CSLICECK12 ck_12 0 {ck_slice}
RWCK13 ck_12 ck_13 {10/31}
CWCK13 ck_13 0 {80f/31}
CSLICECK13 ck_13 0 {ck_slice}
RWCK14 ck_13 ck_14 {10/31}
CWCK14 ck_14 0 {80f/31}
CSLICECK14 ck_14 0 {ck_slice}
RWCK15 ck_14 ck_15 {10/31}
CWCK15 ck_15 0 {80f/31}
CSLICECK15 ck_15 0 {ck_slice}
RWCK16 ck_15 ck_16 {10/31}
CWCK16 ck_16 0 {80f/31}
CSLICECK16 ck_16 0 {ck_slice}
RWCK17 ck_16 ck_17 {10/31}
CWCK17 ck_17 0 {80f/31}
CSLICECK17 ck_17 0 {ck_slice}
RWCK18 ck_17 ck_18 {10/31}
CWCK18 ck_18 0 {80f/31}
CSLICECK18 ck_18 0 {ck_slice}
RWCK19 ck_18 ck_19 {10/31}
CWCK19 ck_19 0 {80f/31}
CSLICECK19 ck_19 0 {ck_slice}
RWCK20 ck_19 ck_20 {10/31}
CWCK20 ck_20 0 {80f/31}
CSLICECK20 ck_20 0 {ck_slice}
RWCK21 ck_20 ck_21 {10/31}
CWCK21 ck_21 0 {80f/31}
CSLICECK21 ck_21 0 {ck_slice}
RWCK22 ck_21 ck_22 {10/31}
CWCK22 ck_22 0 {80f/31}
CSLICECK22 ck_22 0 {ck_slice}
RWCK23 ck_22 ck_23 {10/31}
CWCK23 ck_23 0 {80f/31}
CSLICECK23 ck_23 0 {ck_slice}
RWCK24 ck_23 ck_24 {10/31}
CWCK24 ck_24 0 {80f/31}
CSLICECK24 ck_24 0 {ck_slice}
RWCK25 ck_24 ck_25 {10/31}
CWCK25 ck_25 0 {80f/31}
CSLICECK25 ck_25 0 {ck_slice}
RWCK26 ck_25 ck_26 {10/31}
CWCK26 ck_26 0 {80f/31}
CSLICECK26 ck_26 0 {ck_slice}
RWCK27 ck_26 ck_27 {10/31}
CWCK27 ck_27 0 {80f/31}
CSLICECK27 ck_27 0 {ck_slice}
RWCK28 ck_27 ck_28 {10/31}
CWCK28 ck_28 0 {80f/31}
CSLICECK28 ck_28 0 {ck_slice}
RWCK29 ck_28 ck_29 {10/31}
CWCK29 ck_29 0 {80f/31}
CSLICECK29 ck_29 0 {ck_slice}
RWCK30 ck_29 ck_30 {10/31}
CWCK30 ck_30 0 {80f/31}
CSLICECK30 ck_30 0 {ck_slice}
RWCK31 ck_30 ck_31 {10/31}
CWCK31 ck_31 0 {80f/31}
CSLICECK31 ck_31 0 {ck_slice}

* LOGIC CLOCK TREE
CLOGIC CKL 0 50f

.control
save v(vdd) v(clk) v(ck) v(ck_1) v(ck_31) v(ckl) i(vsupply)
tran 2p 14n
let half = v(vdd)[0] / 2
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]

* CK DELAY
* Second cycle, so the chain starts from a settled state.
meas tran t_clk_rise when v(clk)=half rise=2
meas tran t_ck_rise_far when v(ck_31)=half rise=2
meas tran t_ck_rise_near when v(ck_1)=half rise=2
meas tran t_clk_fall when v(clk)=half fall=2
meas tran t_ck_fall_far when v(ck_31)=half fall=2
meas tran t_ck_fall_near when v(ck_1)=half fall=2
let t_ck_ns = 1e9 * (t_ck_rise_far - t_clk_rise)
let t_ck_fall_ns = 1e9 * (t_ck_fall_far - t_clk_fall)
let ck_skew_ps = 1e12 * (t_ck_rise_far - t_ck_rise_near)

* EDGES
meas tran ck_rise_time trig v(ck_31) val=low rise=2 targ v(ck_31) val=high rise=2
meas tran ck_fall_time trig v(ck_31) val=high fall=2 targ v(ck_31) val=low fall=2
meas tran t_ckl_rise when v(ckl)=half rise=2
let t_ckl_ns = 1e9 * (t_ckl_rise - t_clk_rise)

* POWER
meas tran supply_current avg i(vsupply) from=5n to=13n
let power_mw = -1e3 * supply_current * v(vdd)[0]

print t_ck_ns t_ck_fall_ns ck_skew_ps ck_rise_time ck_fall_time t_ckl_ns power_mw
.endc

.end
