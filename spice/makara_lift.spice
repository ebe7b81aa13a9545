.subckt makara_lift VDD VSS clk en reset_n ready vout
xseq clkbuf en reset_n ready run step0 step1 step2 bypass hold release discharge settle VDD VSS lift_sequencer
xanalog VDD VSS clk en reset_n vout run step0 step1 step2 bypass hold release discharge settle clkbuf lift_analog
.ends makara_lift

* every analog block, apart so that a bench can drive the sequencer's outputs
.subckt lift_analog VDD VSS clk en reset_n vout run step0 step1 step2 bypass hold release discharge settle clkbuf

* four phases
xphases VDD VSS clk en reset_n run settle ck1 ck2 cka ckb clkbuf lift_phases

* predrivers and power stage
xpre VDD VSS ck1 ck2 cka ckb run step0 step1 step2 bypass b1 b2
+ up1_n0 up1_n1 up1_n2 up1_n3 down1_0 down1_1 down1_2 down1_3 up2_n0 up2_n1 up2_n2 up2_n3 down2_0 down2_1 down2_2 down2_3
+ kick1_n kick2_n refill1_n refill2_n hold1_1 hold1_2 hold1_3 hold2_1 hold2_2 hold2_3 cka_n ckb_n lift_predriver
xcore VDD VSS vout up1_n0 up1_n1 up1_n2 up1_n3 down1_0 down1_1 down1_2 down1_3 up2_n0 up2_n1 up2_n2 up2_n3 down2_0 down2_1 down2_2 down2_3
+ cka_n ckb_n kick1_n kick2_n refill1_n refill2_n hold1_1 hold1_2 hold1_3 hold2_1 hold2_2 hold2_3 v1 v2 gp1 gp2 b1 b2 lift_core

* output clamp
xclamp VDD VSS vout gp1 hold release discharge gp2 lift_clamp
.ends lift_analog
