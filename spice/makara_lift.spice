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
.ends lift_analog
