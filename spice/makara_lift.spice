.subckt makara_lift VDD VSS clk en reset_n ready vout
xseq clkbuf en reset_n ready run soft hold release discharge settle VDD VSS lift_sequencer
xanalog VDD VSS clk en reset_n vout run soft hold release discharge settle clkbuf lift_analog
.ends makara_lift

* every analog block, apart so that a bench can drive the sequencer's outputs
.subckt lift_analog VDD VSS clk en reset_n vout run soft hold release discharge settle clkbuf

* four phases
xphases VDD VSS clk en reset_n run settle ck1 ck2 cka ckb clkbuf lift_phases

* predrivers and power stage
xpre VDD VSS ck1 ck2 cka ckb soft b1 b2 up1_n down1 weak1_n up2_n down2 weak2_n cka_n ckb_n lift_predriver
xcore VDD VSS vout up1_n down1 weak1_n up2_n down2 weak2_n cka_n ckb_n v1 v2 gp1 gp2 b1 b2 lift_core

* output clamp
xclamp VDD VSS vout gp1 hold release discharge gp2 lift_clamp

* estimated wire loads
* These stand for routing until the blocks are drawn. b1 and b2 also carry the
* bottom-plate parasitic of C1 and C2, which the kit's MIM model leaves out.
cwire_clkbuf clkbuf VSS 30f
cwire_run run VSS 20f
cwire_soft soft VSS 20f
cwire_hold hold VSS 20f
cwire_release release VSS 20f
cwire_discharge discharge VSS 20f
cwire_settle settle VSS 20f
cwire_ck1 ck1 VSS 15f
cwire_ck2 ck2 VSS 15f
cwire_cka cka VSS 15f
cwire_ckb ckb VSS 15f
cwire_up1 up1_n VSS 20f
cwire_down1 down1 VSS 20f
cwire_weak1 weak1_n VSS 10f
cwire_up2 up2_n VSS 20f
cwire_down2 down2 VSS 20f
cwire_weak2 weak2_n VSS 10f
cwire_cka_n cka_n VSS 10f
cwire_ckb_n ckb_n VSS 10f
cwire_b1 b1 VSS 350f
cwire_b2 b2 VSS 350f
cwire_v1 v1 VSS 50f
cwire_v2 v2 VSS 50f
cwire_gp1 gp1 VSS 30f
cwire_gp2 gp2 VSS 30f
cwire_vout vout VSS 100f

.ends lift_analog
