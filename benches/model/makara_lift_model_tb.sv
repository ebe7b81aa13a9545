`timescale 1ns / 1ps

// one load point: reset, en rises at 2 us with the clock, and the rail is
// averaged over the whole cycles from 20.5 to 24.5 us as the wake bench does.
// SOFT begins at 4.001 us, and its last step at count 14, 7 us later.
module makara_lift_model_tb #(
    parameter real OPEN_LEVEL_V              = 3.58,
    parameter real OUTPUT_RESISTANCE_OHM     = 4200.0,
    parameter real OVERHEAD_CURRENT_A        = 8.3e-6,
    parameter real WAKE_TIME_CONSTANT_S      = 0.85e-6,
    parameter real LEAKAGE_CURRENT_A         = 0.3e-9,
    parameter real HOLD_RESISTANCE_OHM       = 5600.0,
    parameter real DISCHARGE_TIME_CONSTANT_S = 0.3e-6,
    parameter real RIPPLE_CAPACITANCE_F      = 160e-12,
    parameter real VDD_V                     = 1.8
);

    logic clk = 1'b0;
    logic en = 1'b0;
    logic reset_n;
    logic ready;
    real vdd = VDD_V;
    real iload = 10e-6;
    real vout, idd;

    makara_lift_model #(
        .OPEN_LEVEL_V              (OPEN_LEVEL_V),
        .OUTPUT_RESISTANCE_OHM     (OUTPUT_RESISTANCE_OHM),
        .OVERHEAD_CURRENT_A        (OVERHEAD_CURRENT_A),
        .WAKE_TIME_CONSTANT_S      (WAKE_TIME_CONSTANT_S),
        .LEAKAGE_CURRENT_A         (LEAKAGE_CURRENT_A),
        .HOLD_RESISTANCE_OHM       (HOLD_RESISTANCE_OHM),
        .DISCHARGE_TIME_CONSTANT_S (DISCHARGE_TIME_CONSTANT_S),
        .RIPPLE_CAPACITANCE_F      (RIPPLE_CAPACITANCE_F)
    ) dut (
        .clk     (clk),
        .en      (en),
        .reset_n (reset_n),
        .ready   (ready),
        .vdd     (vdd),
        .iload   (iload),
        .vout    (vout),
        .idd     (idd)
    );

    real load_ua;
    real ready_at = -1.0;
    real vout_sum = 0.0, idd_sum = 0.0, vout_high = -1e9, vout_low = 1e9;
    real step_sum = 0.0;
    integer samples = 0;

    initial begin
        if ($value$plusargs("load_ua=%f", load_ua))
            iload = load_ua * 1e-6;
        // a level set at time zero is no edge, so the reset falls at 10 ns
        #10 reset_n = 1'b0;
        #990 reset_n = 1'b1;

        // en leads the first clock edge as it does through the pads of the wake bench
        #1000 en = 1'b1;
        #1 clk = 1'b1;
        forever #250 clk = ~clk;
    end

    always @(posedge ready)
        if (ready === 1'b1 && ready_at < 0.0)
            ready_at = $realtime;

    // last cycle before the last soft step
    initial begin
        #10501;
        repeat (500) begin
            #1;
            step_sum += vout;
        end
    end

    initial begin
        #20500;
        repeat (4000) begin
            #1;
            vout_sum += vout;
            idd_sum += idd;
            if (vout > vout_high) vout_high = vout;
            if (vout < vout_low) vout_low = vout;
            samples++;
        end
        $display("load_ua = %.6g", iload * 1e6);
        $display("vout_mean = %.6f", vout_sum / samples);
        $display("ripple_mv = %.4f", (vout_high - vout_low) * 1e3);
        $display("step_level_v = %.6f", step_sum / 500.0);
        $display("idd_ua = %.5f", idd_sum / samples * 1e6);
        $display("efficiency_pct = %.4f", 100.0 * (vout_sum / samples) * iload / (vdd * idd_sum / samples));
        if (ready_at < 0.0)
            $display("ready_us = none");
        else
            $display("ready_us = %.4f", (ready_at - 2000.0) * 1e-3);
        $finish;
    end

endmodule
