.subckt lift_phases VDD VSS clk en reset_n run settle ck1 ck2 cka ckb clkbuf

* clock input
xclkin VDD VSS clk clk_n lift_inv
xclkbuf VDD VSS clk_n clkbuf lift_inv

* run and stop
* halt is high while en or reset_n is low and stops the latch at once. settle
* bypasses halt because it comes with en low at the end of a disable. run and
* settle each enter through a single gate so that a slow edge is seen once.
xhalt VDD VSS en reset_n halt lift_nand
xrunin VDD VSS run run_n lift_inv
xrunning VDD VSS run_n halt running lift_nor
xrunningn VDD VSS running running_n lift_inv
xsettlein VDD VSS settle settle_n lift_inv
xenable VDD VSS running_n settle_n enable lift_nand

* stop windows
* A stop can land just after CKA or CKB has risen, and cutting the pulse there leaves
* the gate drive two edges a fraction of a ns apart. stop1 and stop2 follow enable_n
* through one and two delays, so window1 is high for one delay after enable falls and
* window2 for two. Within them a started CKA or CKB stays high and a started CK1 or
* CK2 stays high one delay longer, whatever the latch does.
xenablen VDD VSS enable enable_n lift_inv
xstop1 VDD VSS enable_n stop1 lift_delay
xstop2 VDD VSS stop1 stop2 lift_delay
xwindow1 VDD VSS enable stop1 window1 lift_nor
xwindow2 VDD VSS enable stop2 window2 lift_nor

* latch inputs
xset1n VDD VSS clkbuf enable set1_n lift_nand
xset1 VDD VSS set1_n set1 lift_inv
xset2n VDD VSS clk_n enable set2_n lift_nand
xset2 VDD VSS set2_n set2 lift_inv

* latch with feedback from the second delay
* p1_n is low while P1 is high. Each side waits until the other side's second
* delayed copy is low, so one delay separates CK1 falling from CK2 rising.
xlatch1 VDD VSS set1 p2dd_n p1_n lift_nand
xlatch2 VDD VSS set2 p1dd_n p2_n lift_nand

* delay chains
xdelay1 VDD VSS p1_n p1d_n lift_delay
xdelay1d VDD VSS p1d_n p1dd_n lift_delay
xdelay2 VDD VSS p2_n p2d_n lift_delay
xdelay2d VDD VSS p2d_n p2dd_n lift_delay

* ck1 = p1 | p1d, held through window2 at a stop
* hold1 keeps CK1 high after running falls until P1d falls, and keeps it low
* while running is low, so settle pulses only CKA and CKB.
xany1 VDD VSS p1_n p1d_n any1 lift_nand
xck1n VDD VSS any1 hold1 ck1_n lift_nand
xhold1 VDD VSS running_n ck1_n hold1 lift_nand
xkeep1 VDD VSS ck1 window2 keep1_n lift_nand
xck1 VDD VSS ck1_n keep1_n ck1 lift_nand

* cka = p1 & p1d, held through window1 at a stop
xboth1 VDD VSS p1_n p1d_n both1 lift_nor
xcka_n VDD VSS both1 cka_n lift_inv
xkeepa VDD VSS cka window1 keepa_n lift_nand
xcka VDD VSS cka_n keepa_n cka lift_nand

* ck2 = p2 | p2d, held through window2 at a stop
xany2 VDD VSS p2_n p2d_n any2 lift_nand
xck2n VDD VSS any2 hold2 ck2_n lift_nand
xhold2 VDD VSS running_n ck2_n hold2 lift_nand
xkeep2 VDD VSS ck2 window2 keep2_n lift_nand
xck2 VDD VSS ck2_n keep2_n ck2 lift_nand

* ckb = p2 & p2d, held through window1 at a stop
xboth2 VDD VSS p2_n p2d_n both2 lift_nor
xckb_n VDD VSS both2 ckb_n lift_inv
xkeepb VDD VSS ckb window1 keepb_n lift_nand
xckb VDD VSS ckb_n keepb_n ckb lift_nand

.ends lift_phases
