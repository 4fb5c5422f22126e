.subckt bias VBN VBS VCAS VDD VSS

* PREAMPLIFIER TAILS
* The current is set by a resistor of the loads' type, so the loads' drop holds over process.
Xvbn_res VDD VBN VSS sky130_fd_pr__res_high_po w=0.35 l=55  ; about 55 kohm, 20 uA at typical
Xvbn_diode VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; master of the 31 preamplifier tails
Xvbn_decouple VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20  ; 0.8 pF holds VBN against 31 tails

* CASCODE LINE
Xvcas_res VDD VCAS VSS sky130_fd_pr__res_high_po w=0.35 l=20  ; 20 kohm, VCAS about 0.1 V under VDD
Xvcas_sink VCAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; a quarter of the bias current
Xvcas_decouple VSS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  ; 17 pF, VCAS bounce is most of the kick that reaches VIN

* STRONGARM TAILS
* The loop holds the sense device's Vgs across Xvt_ref_res, so the StrongARM current is about
* Vgs / R. The sense device runs in deep weak inversion, where its Vgs falls with the
* threshold and with temperature, and the diffusion resistor rises with temperature, so the
* current falls from ss, -20 C to ff, 100 C where a resistor from VDD would nearly double it.
* That keeps the StrongARM's overdrive, and so the trim step, closer over the corners.
* Xvt_drive_res starts the loop: with no current, it lifts the follower's gate.
Xvt_drive_res VDD vt_drive VSS sky130_fd_pr__res_high_po w=0.35 l=600  ; about 600 kohm, under 1 uA into the sense device
Xvt_sense vt_drive vt_ref VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58  ; deep weak inversion, its Vgs follows the threshold
Xvt_follow vt_mirror vt_drive vt_ref VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; wide lvt for headroom at 1.62 V
Xvt_ref_res vt_ref VSS VSS sky130_fd_pr__res_generic_nd w=0.5 l=130  ; about 32 kohm of n+ diffusion, which rises with temperature
Xvt_comp vt_drive VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16  ; 0.5 pF, dominant pole of the loop
Xvt_mirror_in vt_mirror vt_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; lvt for headroom at 1.62 V
Xvbs_source VBS vt_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; copies the loop current
Xvbs_diode VBS VBS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; master of the 31 StrongARM tails
Xvbs_decouple VSS VBS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=12 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; 3 pF holds VBS against 31 tails switching at once

* estimated wire load
Cwire_vbn VBN VSS 45f
Cwire_vbs VBS VSS 45f
Cwire_vcas VCAS VSS 45f
.ends bias
