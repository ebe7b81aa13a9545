// release is a keyword of Verilog and SystemVerilog, so that port carries an
// escaped name
module lift_sequencer (
    input  logic clk,
    input  logic en,
    input  logic reset_n,
    output logic ready,
    output logic run,
    output logic step0,
    output logic step1,
    output logic step2,
    output logic bypass,
    output logic hold,
    output logic \release ,
    output logic discharge,
    output logic settle
);

    // Every output but ready comes straight from a flip-flop. SOFT is run with
    // the count below 16 and ready_q low, so it needs no state bit of its own,
    // and STOP is the all-zero state that the reset gives.
    logic off_q, release_q, run_q, ready_q, discharge_q, settle_q;
    logic discharge_out_q;
    logic [2:0] step_q;
    logic bypass_q;
    logic stop, in_soft, soft_next;

    logic [4:0] count, count_next;
    logic       soft_done, run_done, discharge_done;
    logic       ready_due;

    logic en_meta_n, en_sync, en_clear_n;

    // en synchroniser
    // en low sets the first stage at once, so a pulse that falls between two
    // clock edges still reaches en_sync and ends SOFT, RUN or READY through
    // STOP. The second stage is left out of the set so that no state
    // flip-flop sees en_sync fall between edges. reset_n acts on both because
    // DISCHARGE reads en_sync on the second edge after a reset.
    // always_comb runs once at time zero, so a simulation that holds en low
    // from the start still sets the first stage
    always_comb en_clear_n = reset_n && en;

    // The first stage holds en inverted and is set, not cleared. A clear while
    // clk is high kicked a stack node of the flip-flop's slave 0.403 V above VDD.
    // Once set, it stays set while ready_q is high or about to rise, so that it
    // can gate ready until ready_q has cleared. It then lets go at an edge that
    // leaves ready_q low, and ready has no hazard.
    always_ff @(posedge clk or negedge en_clear_n) begin
        if (!en_clear_n)
            en_meta_n <= 1'b1;
        else
            en_meta_n <= !en || en_meta_n && ready_due;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            en_sync <= 1'b0;
        else
            en_sync <= !en_meta_n;
    end

    // state
    assign stop      = !(off_q || release_q || run_q || discharge_q || settle_q);
    assign in_soft   = run_q && !ready_q && !count[4];
    assign soft_next = en_sync && (release_q || in_soft && !soft_done);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            off_q       <= 1'b0;
            release_q   <= 1'b0;
            run_q       <= 1'b0;
            ready_q     <= 1'b0;
            discharge_q <= 1'b0;
            settle_q    <= 1'b0;
        end else begin
            off_q       <= (off_q || settle_q) && !en_sync;
            release_q   <= (off_q || settle_q) && en_sync;
            run_q       <= en_sync && (release_q || run_q);
            ready_q     <= en_sync && ready_due;
            discharge_q <= stop || discharge_q && !discharge_done && !en_sync;
            settle_q    <= discharge_q && (discharge_done || en_sync);
        end
    end

    // discharge covers DISCHARGE and SETTLE, half a cycle late, so that the
    // boosted gd still holds gp1 and gp2 at VDD when the last SETTLE pulse of
    // CB falls with the clock edge that ends SETTLE
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            discharge_out_q <= 1'b0;
        else
            discharge_out_q <= discharge_q || settle_q;
    end

    // cycle counter
    // The count has no reset, to save leakage. It is cleared in every state
    // outside SOFT, RUN, READY and DISCHARGE, and SOFT and DISCHARGE are only
    // entered from such a state, so both start from zero. It wraps unheeded
    // in READY.
    assign count_next = (run_q || discharge_q) ? count + 5'd1 : 5'd0;

    always_ff @(posedge clk) begin
        count <= count_next;
    end

    // SOFT covers counts 0 to 15 and DISCHARGE 0 to 7. DISCHARGE is sized with
    // the clamp's MD to bring vout within 50 mV of VDD at ss, 1.71 V, -20 C.
    // en high ends it at once, because only OFF needs a discharged rail.
    assign soft_done      = &count[3:0];
    assign run_done       = &count;
    assign discharge_done = &count[2:0];
    assign ready_due      = ready_q || run_q && run_done;

    // soft-start steps, registered from the next state and count so that they
    // change only at the clock edge
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            step_q   <= 3'b111;
            bypass_q <= 1'b0;
        end else begin
            step_q   <= soft_next ? count_next[3:1] : 3'b111;
            bypass_q <= soft_next && !count_next[3];
        end
    end

    // outputs
    assign hold      = off_q;
    assign \release  = release_q;
    assign run       = run_q;
    assign step0     = step_q[0];
    assign step1     = step_q[1];
    assign step2     = step_q[2];
    assign bypass    = bypass_q;
    assign discharge = discharge_out_q;
    assign settle    = settle_q;

    // en low drops ready at once, without waiting for the synchroniser, and
    // the set first stage keeps it low if en returns before ready_q clears
    assign ready = ready_q && en && !en_meta_n;

endmodule
