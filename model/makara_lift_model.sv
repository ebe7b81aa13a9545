`timescale 1ns / 1ps

// The sequencer is the RTL itself, so ready and the phases of the rail keep
// exactly the timing of the logic. Every parameter is measured on the blocks
// at one corner by scripts/model.tcl and holds at that corner's supply.
module makara_lift_model #(
    parameter real OPEN_LEVEL_V              = 3.58,
    parameter real OUTPUT_RESISTANCE_OHM     = 4200.0,
    parameter real OVERHEAD_CURRENT_A        = 8.3e-6,
    parameter real WAKE_TIME_CONSTANT_S      = 0.85e-6,
    parameter real LEAKAGE_CURRENT_A         = 0.3e-9,
    parameter real HOLD_RESISTANCE_OHM       = 5600.0,
    parameter real DISCHARGE_TIME_CONSTANT_S = 0.3e-6,
    parameter real RIPPLE_CAPACITANCE_F      = 160e-12,
    parameter real LOAD_CAPACITANCE_F        = 100e-12,
    parameter real STEP_S                    = 1e-9
) (
    input  logic clk,
    input  logic en,
    input  logic reset_n,
    output logic ready,
    input  real  vdd,
    input  real  iload,
    output real  vout,
    output real  idd
);

    logic run, step0, step1, step2, bypass, hold, release_start, discharge, settle;

    lift_sequencer sequencer (
        .clk       (clk),
        .en        (en),
        .reset_n   (reset_n),
        .ready     (ready),
        .run       (run),
        .step0     (step0),
        .step1     (step1),
        .step2     (step2),
        .bypass    (bypass),
        .hold      (hold),
        .\release  (release_start),
        .discharge (discharge),
        .settle    (settle)
    );

    // The clamp's hold latch powers up set, is set by hold and cleared by
    // release. reset_n does not reach it, so the rail stays held through a reset.
    logic held = 1'b1;

    always @(hold or release_start)
        if (release_start === 1'b1)
            held = 1'b0;
        else if (hold === 1'b1)
            held = 1'b1;

    // rail level without ripple, and the current that charges the load capacitor
    real level = 0.0;
    real charge_current = 0.0;
    logic started = 1'b0;

    // ripple: the load empties the output between two strokes
    real last_stroke = 0.0;
    real half_period = 250e-9;

    function automatic real approach(input real from, input real target, input real time_constant);
        return target + (from - target) * $exp(-STEP_S / time_constant);
    endfunction

    always @(clk) begin
        if (last_stroke > 0.0 && $realtime * 1e-9 - last_stroke < 1e-6)
            half_period = $realtime * 1e-9 - last_stroke;
        last_stroke = $realtime * 1e-9;
    end

    // A soft step moves the top plates by k VDD / 8, so the rail's target
    // stands (8 - k) VDD / 8 below the running one. bypass only chooses the
    // device that carries the charge and is left out.
    function automatic real soft_start_drop(input logic [2:0] step, input real supply);
        return (7.0 - step) * supply / 8.0;
    endfunction

    always #(STEP_S * 1e9) begin
        real next, ripple, since, pumped, drooped;

        // the rail starts at VDD, as the clamp holds it at power-up
        if (!started) begin
            level = vdd;
            started = 1'b1;
        end

        // rail
        if (held)
            next = approach(level, vdd - iload * HOLD_RESISTANCE_OHM, HOLD_RESISTANCE_OHM * LOAD_CAPACITANCE_F);
        else if (discharge)
            next = approach(level, vdd, DISCHARGE_TIME_CONSTANT_S);
        else if (run) begin
            // the doubler only lifts the rail, so a rail above a low soft step
            // falls with the load alone
            pumped = approach(level, OPEN_LEVEL_V - iload * OUTPUT_RESISTANCE_OHM
                              - soft_start_drop({step2, step1, step0}, vdd), WAKE_TIME_CONSTANT_S);
            drooped = level - iload * STEP_S / LOAD_CAPACITANCE_F;
            next = (pumped > drooped) ? pumped : drooped;
        end else
            next = level - iload * STEP_S / LOAD_CAPACITANCE_F;
        charge_current = LOAD_CAPACITANCE_F * (next - level) / STEP_S;
        level = next;

        // a doubler draws twice its output current from VDD
        if (run)
            idd = 2.0 * (iload + charge_current) + OVERHEAD_CURRENT_A;
        else if (held || discharge)
            idd = iload + charge_current + LEAKAGE_CURRENT_A;
        else
            idd = LEAKAGE_CURRENT_A;

        ripple = 0.0;
        if (run) begin
            since = $realtime * 1e-9 - last_stroke;
            if (since > half_period)
                since = half_period;
            ripple = iload * (half_period / 2.0 - since) / RIPPLE_CAPACITANCE_F;
        end
        vout = level + ripple;
    end

endmodule
