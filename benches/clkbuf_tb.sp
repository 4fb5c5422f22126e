clkbuf_tb: CK delay, CKS lead and lag, and power of the clock buffer into its column loads


* SUPPLY AND CLOCK
VSUPPLY VDD 0 {vdd}
VGROUND VSS 0 0
VCLK clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
RCLK clk_src CLK 50

XCLKBUF CLK CKS CK CKL VDD VSS clkbuf

* COLUMN LOADS
* CK and CKS each run 370 um along the 31 slices on metal 3, 2 um wide: estimated 10 ohm and
* 80 fF a line, split into one section per slice. A slice loads CK with 30 fF and CKS with 9 fF, the charge it draws on one edge at ss and tt.
RWCK1 CK ck_1 {10/31}
CWCK1 ck_1 0 {80f/31}
CSLICECK1 ck_1 0 30f
RWCK2 ck_1 ck_2 {10/31}
CWCK2 ck_2 0 {80f/31}
CSLICECK2 ck_2 0 30f
RWCK3 ck_2 ck_3 {10/31}
CWCK3 ck_3 0 {80f/31}
CSLICECK3 ck_3 0 30f
RWCK4 ck_3 ck_4 {10/31}
CWCK4 ck_4 0 {80f/31}
CSLICECK4 ck_4 0 30f
RWCK5 ck_4 ck_5 {10/31}
CWCK5 ck_5 0 {80f/31}
CSLICECK5 ck_5 0 30f
RWCK6 ck_5 ck_6 {10/31}
CWCK6 ck_6 0 {80f/31}
CSLICECK6 ck_6 0 30f
RWCK7 ck_6 ck_7 {10/31}
CWCK7 ck_7 0 {80f/31}
CSLICECK7 ck_7 0 30f
RWCK8 ck_7 ck_8 {10/31}
CWCK8 ck_8 0 {80f/31}
CSLICECK8 ck_8 0 30f
RWCK9 ck_8 ck_9 {10/31}
CWCK9 ck_9 0 {80f/31}
CSLICECK9 ck_9 0 30f
RWCK10 ck_9 ck_10 {10/31}
CWCK10 ck_10 0 {80f/31}
CSLICECK10 ck_10 0 30f
RWCK11 ck_10 ck_11 {10/31}
CWCK11 ck_11 0 {80f/31}
CSLICECK11 ck_11 0 30f
RWCK12 ck_11 ck_12 {10/31}
CWCK12 ck_12 0 {80f/31}
CSLICECK12 ck_12 0 30f
RWCK13 ck_12 ck_13 {10/31}
CWCK13 ck_13 0 {80f/31}
CSLICECK13 ck_13 0 30f
RWCK14 ck_13 ck_14 {10/31}
CWCK14 ck_14 0 {80f/31}
CSLICECK14 ck_14 0 30f
RWCK15 ck_14 ck_15 {10/31}
CWCK15 ck_15 0 {80f/31}
CSLICECK15 ck_15 0 30f
RWCK16 ck_15 ck_16 {10/31}
CWCK16 ck_16 0 {80f/31}
CSLICECK16 ck_16 0 30f
RWCK17 ck_16 ck_17 {10/31}
CWCK17 ck_17 0 {80f/31}
CSLICECK17 ck_17 0 30f
RWCK18 ck_17 ck_18 {10/31}
CWCK18 ck_18 0 {80f/31}
CSLICECK18 ck_18 0 30f
RWCK19 ck_18 ck_19 {10/31}
CWCK19 ck_19 0 {80f/31}
CSLICECK19 ck_19 0 30f
RWCK20 ck_19 ck_20 {10/31}
CWCK20 ck_20 0 {80f/31}
CSLICECK20 ck_20 0 30f
RWCK21 ck_20 ck_21 {10/31}
CWCK21 ck_21 0 {80f/31}
CSLICECK21 ck_21 0 30f
RWCK22 ck_21 ck_22 {10/31}
CWCK22 ck_22 0 {80f/31}
CSLICECK22 ck_22 0 30f
RWCK23 ck_22 ck_23 {10/31}
CWCK23 ck_23 0 {80f/31}
CSLICECK23 ck_23 0 30f
RWCK24 ck_23 ck_24 {10/31}
CWCK24 ck_24 0 {80f/31}
CSLICECK24 ck_24 0 30f
RWCK25 ck_24 ck_25 {10/31}
CWCK25 ck_25 0 {80f/31}
CSLICECK25 ck_25 0 30f
RWCK26 ck_25 ck_26 {10/31}
CWCK26 ck_26 0 {80f/31}
CSLICECK26 ck_26 0 30f
RWCK27 ck_26 ck_27 {10/31}
CWCK27 ck_27 0 {80f/31}
CSLICECK27 ck_27 0 30f
RWCK28 ck_27 ck_28 {10/31}
CWCK28 ck_28 0 {80f/31}
CSLICECK28 ck_28 0 30f
RWCK29 ck_28 ck_29 {10/31}
CWCK29 ck_29 0 {80f/31}
CSLICECK29 ck_29 0 30f
RWCK30 ck_29 ck_30 {10/31}
CWCK30 ck_30 0 {80f/31}
CSLICECK30 ck_30 0 30f
RWCK31 ck_30 ck_31 {10/31}
CWCK31 ck_31 0 {80f/31}
CSLICECK31 ck_31 0 30f
RWCKS1 CKS cks_1 {10/31}
CWCKS1 cks_1 0 {80f/31}
CSLICECKS1 cks_1 0 9f
RWCKS2 cks_1 cks_2 {10/31}
CWCKS2 cks_2 0 {80f/31}
CSLICECKS2 cks_2 0 9f
RWCKS3 cks_2 cks_3 {10/31}
CWCKS3 cks_3 0 {80f/31}
CSLICECKS3 cks_3 0 9f
RWCKS4 cks_3 cks_4 {10/31}
CWCKS4 cks_4 0 {80f/31}
CSLICECKS4 cks_4 0 9f
RWCKS5 cks_4 cks_5 {10/31}
CWCKS5 cks_5 0 {80f/31}
CSLICECKS5 cks_5 0 9f
RWCKS6 cks_5 cks_6 {10/31}
CWCKS6 cks_6 0 {80f/31}
CSLICECKS6 cks_6 0 9f
RWCKS7 cks_6 cks_7 {10/31}
CWCKS7 cks_7 0 {80f/31}
CSLICECKS7 cks_7 0 9f
RWCKS8 cks_7 cks_8 {10/31}
CWCKS8 cks_8 0 {80f/31}
CSLICECKS8 cks_8 0 9f
RWCKS9 cks_8 cks_9 {10/31}
CWCKS9 cks_9 0 {80f/31}
CSLICECKS9 cks_9 0 9f
RWCKS10 cks_9 cks_10 {10/31}
CWCKS10 cks_10 0 {80f/31}
CSLICECKS10 cks_10 0 9f
RWCKS11 cks_10 cks_11 {10/31}
CWCKS11 cks_11 0 {80f/31}
CSLICECKS11 cks_11 0 9f
RWCKS12 cks_11 cks_12 {10/31}
CWCKS12 cks_12 0 {80f/31}
CSLICECKS12 cks_12 0 9f
RWCKS13 cks_12 cks_13 {10/31}
CWCKS13 cks_13 0 {80f/31}
CSLICECKS13 cks_13 0 9f
RWCKS14 cks_13 cks_14 {10/31}
CWCKS14 cks_14 0 {80f/31}
CSLICECKS14 cks_14 0 9f
RWCKS15 cks_14 cks_15 {10/31}
CWCKS15 cks_15 0 {80f/31}
CSLICECKS15 cks_15 0 9f
RWCKS16 cks_15 cks_16 {10/31}
CWCKS16 cks_16 0 {80f/31}
CSLICECKS16 cks_16 0 9f
RWCKS17 cks_16 cks_17 {10/31}
CWCKS17 cks_17 0 {80f/31}
CSLICECKS17 cks_17 0 9f
RWCKS18 cks_17 cks_18 {10/31}
CWCKS18 cks_18 0 {80f/31}
CSLICECKS18 cks_18 0 9f
RWCKS19 cks_18 cks_19 {10/31}
CWCKS19 cks_19 0 {80f/31}
CSLICECKS19 cks_19 0 9f
RWCKS20 cks_19 cks_20 {10/31}
CWCKS20 cks_20 0 {80f/31}
CSLICECKS20 cks_20 0 9f
RWCKS21 cks_20 cks_21 {10/31}
CWCKS21 cks_21 0 {80f/31}
CSLICECKS21 cks_21 0 9f
RWCKS22 cks_21 cks_22 {10/31}
CWCKS22 cks_22 0 {80f/31}
CSLICECKS22 cks_22 0 9f
RWCKS23 cks_22 cks_23 {10/31}
CWCKS23 cks_23 0 {80f/31}
CSLICECKS23 cks_23 0 9f
RWCKS24 cks_23 cks_24 {10/31}
CWCKS24 cks_24 0 {80f/31}
CSLICECKS24 cks_24 0 9f
RWCKS25 cks_24 cks_25 {10/31}
CWCKS25 cks_25 0 {80f/31}
CSLICECKS25 cks_25 0 9f
RWCKS26 cks_25 cks_26 {10/31}
CWCKS26 cks_26 0 {80f/31}
CSLICECKS26 cks_26 0 9f
RWCKS27 cks_26 cks_27 {10/31}
CWCKS27 cks_27 0 {80f/31}
CSLICECKS27 cks_27 0 9f
RWCKS28 cks_27 cks_28 {10/31}
CWCKS28 cks_28 0 {80f/31}
CSLICECKS28 cks_28 0 9f
RWCKS29 cks_28 cks_29 {10/31}
CWCKS29 cks_29 0 {80f/31}
CSLICECKS29 cks_29 0 9f
RWCKS30 cks_29 cks_30 {10/31}
CWCKS30 cks_30 0 {80f/31}
CSLICECKS30 cks_30 0 9f
RWCKS31 cks_30 cks_31 {10/31}
CWCKS31 cks_31 0 {80f/31}
CSLICECKS31 cks_31 0 9f

* LOGIC CLOCK TREE
CLOGIC CKL 0 50f

.control
save v(vdd) v(clk) v(ck) v(cks) v(ck_1) v(ck_31) v(cks_1) v(cks_31) v(ckl) i(vsupply)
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

* CKS AGAINST CK
meas tran t_cks_fall_far when v(cks_31)=half fall=2
meas tran t_cks_fall_near when v(cks_1)=half fall=2
meas tran t_cks_rise_far when v(cks_31)=half rise=2
meas tran t_cks_rise_near when v(cks_1)=half rise=2
let cks_lead_ps = 1e12 * (t_ck_rise_far - t_cks_fall_far)
let cks_lead_near_ps = 1e12 * (t_ck_rise_near - t_cks_fall_near)
let cks_lag_ps = 1e12 * (t_cks_rise_far - t_ck_fall_far)
let cks_lag_near_ps = 1e12 * (t_cks_rise_near - t_ck_fall_near)

* EDGES
meas tran ck_rise_time trig v(ck_31) val=low rise=2 targ v(ck_31) val=high rise=2
meas tran ck_fall_time trig v(ck_31) val=high fall=2 targ v(ck_31) val=low fall=2
meas tran cks_fall_time trig v(cks_31) val=high fall=2 targ v(cks_31) val=low fall=2
meas tran t_ckl_rise when v(ckl)=half rise=2
let t_ckl_ns = 1e9 * (t_ckl_rise - t_clk_rise)

* POWER
meas tran supply_current avg i(vsupply) from=5n to=13n
let power_mw = -1e3 * supply_current * v(vdd)[0]

print t_ck_ns t_ck_fall_ns ck_skew_ps cks_lead_ps cks_lead_near_ps cks_lag_ps cks_lag_near_ps
print ck_rise_time ck_fall_time cks_fall_time t_ckl_ns power_mw
.endc

.end
