// release and soft are keywords of Verilog and SystemVerilog, so those
// ports carry escaped names
module lift_sequencer (
    input  logic clk,
    input  logic en,
    input  logic reset_n,
    output logic ready,
    output logic run,
    output logic \soft ,
    output logic hold,
    output logic \release ,
    output logic discharge,
    output logic settle
);

    // The state is held one bit per output, so that every output comes
    // straight from a flip-flop. SOFT sets soft and run, READY sets run and
    // ready_q, and STOP is the all-zero state that the reset gives.
    logic off_q, release_q, soft_q, run_q, ready_q, discharge_q, settle_q;
    logic discharge_out_q;
    logic stop;

    logic [4:0] count;
    logic       soft_done, run_done, discharge_done;

    logic en_meta, en_sync;

    // en synchroniser
    // It is reset because DISCHARGE reads en_sync on the second edge after a
    // reset, before an unreset pair would hold a known value.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // state
    assign stop = !(off_q || release_q || run_q || discharge_q || settle_q);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            off_q       <= 1'b0;
            release_q   <= 1'b0;
            soft_q      <= 1'b0;
            run_q       <= 1'b0;
            ready_q     <= 1'b0;
            discharge_q <= 1'b0;
            settle_q    <= 1'b0;
        end else begin
            off_q       <= (off_q || settle_q) && !en_sync;
            release_q   <= (off_q || settle_q) && en_sync;
            soft_q      <= en_sync && (release_q || soft_q && !soft_done);
            run_q       <= en_sync && (release_q || run_q);
            ready_q     <= en_sync && (ready_q || run_q && run_done);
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
    always_ff @(posedge clk) begin
        count <= (run_q || discharge_q) ? count + 5'd1 : 5'd0;
    end

    // SOFT and DISCHARGE both cover counts 0 to 7, so a partial compare is
    // enough there. DISCHARGE is sized with the clamp's MD to bring vout within
    // 50 mV of VDD at ss, 1.71 V, -20 C. en high ends it at once, because only
    // OFF needs a discharged rail.
    assign soft_done      = &count[2:0];
    assign run_done       = &count;
    assign discharge_done = &count[2:0];

    // outputs
    assign hold      = off_q;
    assign \release  = release_q;
    assign \soft     = soft_q;
    assign run       = run_q;
    assign discharge = discharge_out_q;
    assign settle    = settle_q;

    // en low drops ready at once, without waiting for the synchroniser
    assign ready = ready_q && en;

endmodule
