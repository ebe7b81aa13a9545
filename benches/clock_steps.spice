* breakpoints every 0.5 ns for 6 ns after each edge of the 2 MHz bench clock
* Each breakpoint restarts the step at a tenth of the interval, so no step there exceeds 0.2 ns.
* The sequencer's flip-flops switch within this window and miscount on longer steps.
.subckt clock_steps steps params: start=0
vsteps steps 0 PWL(0n 0 0.5n 1m 1n 0 1.5n 1m 2n 0 2.5n 1m 3n 0 3.5n 1m 4n 0 4.5n 1m 5n 0 5.5n 1m 6n 0
+ 250n 0 250.5n 1m 251n 0 251.5n 1m 252n 0 252.5n 1m 253n 0 253.5n 1m 254n 0 254.5n 1m 255n 0 255.5n 1m 256n 0
+ 500n 0) r=0 td={start}
rsteps steps 0 1meg
.ends clock_steps
