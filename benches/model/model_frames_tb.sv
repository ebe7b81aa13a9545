`timescale 1ns / 1ps

// frames of an image sensor: a power-on reset, then FRAMES times en high for
// EXPOSURE_US at 10 uA and powered down for DARK_US with the clock stopped 16
// cycles after en falls
module model_frames_tb #(
    parameter real OPEN_LEVEL_V              = 3.58,
    parameter real OUTPUT_RESISTANCE_OHM     = 4200.0,
    parameter real OVERHEAD_CURRENT_A        = 8.3e-6,
    parameter real WAKE_TIME_CONSTANT_S      = 0.85e-6,
    parameter real LEAKAGE_CURRENT_A         = 0.3e-9,
    parameter real HOLD_RESISTANCE_OHM       = 5600.0,
    parameter real DISCHARGE_TIME_CONSTANT_S = 0.3e-6,
    parameter real RIPPLE_CAPACITANCE_F      = 160e-12,
    parameter real VDD_V                     = 1.8,
    parameter integer FRAMES                 = 5,
    parameter real EXPOSURE_US               = 30.0,
    parameter real DARK_US                   = 40.0,
    parameter real LOAD_A                    = 10e-6
);

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic en = 1'b0;
    logic reset_n;
    logic ready;
    real vdd = VDD_V;
    real iload = 0.0;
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

    // clock from a gated source, first rising edge 1 ns after it is let through
    always begin
        wait (clock_on);
        #1 clk = 1'b1;
        while (clock_on) begin
            #250 clk = ~clk;
        end
        clk = 1'b0;
    end

    // running sums over a window
    real energy = 0.0, vout_sum = 0.0, idd_sum = 0.0;
    integer samples = 0;

    always #1 begin
        energy += vdd * idd * 1e-9;
        vout_sum += vout;
        idd_sum += idd;
        samples++;
    end

    task automatic clear_window;
        vout_sum = 0.0;
        idd_sum = 0.0;
        samples = 0;
    endtask

    real en_at, ready_at, frame_energy_start;
    real vout_at_ready, vout_settled, dark_current;
    real cycle_sum;
    integer frame;

    // mean of vout over the clock cycle before ready rises
    real last_cycle [0:499];
    integer slot = 0;
    always #1 begin
        last_cycle[slot] = vout;
        slot = (slot + 1) % 500;
    end

    initial begin
        // power-on reset with 16 cycles of clock after it, then powered down
        #10 reset_n = 1'b0;
        #990 reset_n = 1'b1;
        clock_on = 1'b1;
        #8000 clock_on = 1'b0;
        #(DARK_US * 1000.0);

        for (frame = 1; frame <= FRAMES; frame++) begin
            frame_energy_start = energy;
            en_at = $realtime;
            en = 1'b1;
            iload = LOAD_A;
            clock_on = 1'b1;

            // ready within the exposure, counted in ns so that a lost ready ends the run
            for (int waited = 0; waited < EXPOSURE_US * 1000.0 && ready !== 1'b1; waited++)
                #1;
            if (ready !== 1'b1) begin
                $display("frame %0d ready_us = none", frame);
                $fatal(1, "ready did not rise");
            end
            ready_at = $realtime;
            cycle_sum = 0.0;
            for (int i = 0; i < 500; i++)
                cycle_sum += last_cycle[i];
            vout_at_ready = cycle_sum / 500.0;

            #(en_at + (EXPOSURE_US - 2.0) * 1000.0 - $realtime);
            clear_window();
            #2000;
            vout_settled = vout_sum / samples;

            en = 1'b0;
            iload = 0.0;
            #8000 clock_on = 1'b0;
            #((DARK_US - 12.0) * 1000.0);
            clear_window();
            #4000;
            dark_current = idd_sum / samples;

            $display("frame %0d ready_us = %.4f vout_at_ready_v = %.5f vout_settled_v = %.5f ready_error_mv = %.4f vout_dark_v = %.5f dark_current_na = %.4f frame_energy_nj = %.4f",
                     frame, (ready_at - en_at) * 1e-3, vout_at_ready, vout_settled,
                     (vout_at_ready - vout_settled) * 1e3, vout, dark_current * 1e9,
                     (energy - frame_energy_start) * 1e9);
        end
        $finish;
    end

endmodule
