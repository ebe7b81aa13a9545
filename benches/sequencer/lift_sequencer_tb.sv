`timescale 1ns / 1ps

module lift_sequencer_tb;

    localparam real HALF_PERIOD = 250.0;
    localparam real CHANGE_DELAY = 50.0;
    localparam real CHECK_DELAY = 150.0;
    localparam integer RANDOM_EPISODES = 400;
    localparam integer WAIT_LIMIT = 200;
    localparam integer SOFT_CYCLES = 16;
    localparam integer READY_CYCLES = 32;
    // a step or bypass change later than this after a rising edge is not from the edge
    localparam real EDGE_WINDOW = 5.0;
    localparam real READY_FALL_TIME = 5.0;

    typedef enum logic [2:0] {STOP, DISCHARGE, SETTLE, OFF, RELEASE, SOFT, RUN, READY} state_t;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic reset_n;
    logic clock_on = 1'b0;

    wire ready, run, step0, step1, step2, bypass, hold, release_out, discharge, settle;

    lift_sequencer dut (
        .clk(clk),
        .en(en),
        .reset_n(reset_n),
        .ready(ready),
        .run(run),
        .step0(step0),
        .step1(step1),
        .step2(step2),
        .bypass(bypass),
        .hold(hold),
        .\release (release_out),
        .discharge(discharge),
        .settle(settle)
    );

    // clock, which stops at the level it has when clock_on falls
    always begin
        #(HALF_PERIOD);
        if (clock_on)
            clk = !clk;
    end

    // reference model of the state table
    // en low clears the first synchroniser stage at once, as in the design, and
    // the stage stays clear while READY holds or is due at the next edge
    state_t state = STOP;
    logic en_first = 1'b0;
    logic en_second = 1'b0;
    integer age = 0;
    integer wake_age = 0;
    logic model_discharge = 1'b0;
    integer stops = 0;
    logic reset_seen = 1'b0;

    function automatic state_t next_state(state_t from, logic en_sync, integer age, integer wake_age);
        case (from)
            STOP:
                return DISCHARGE;
            DISCHARGE:
                if (en_sync || age == 8)
                    return SETTLE;
            SETTLE, OFF:
                if (en_sync)
                    return RELEASE;
                else
                    return OFF;
            RELEASE:
                if (en_sync)
                    return SOFT;
                else
                    return STOP;
            SOFT:
                if (!en_sync)
                    return STOP;
                else if (age == SOFT_CYCLES)
                    return RUN;
            RUN:
                if (!en_sync)
                    return STOP;
                else if (wake_age == READY_CYCLES)
                    return READY;
            READY:
                if (!en_sync)
                    return STOP;
        endcase
        return from;
    endfunction

    // covered transitions, reset in each state, and en falling in each state
    bit transition_seen [0:7][0:7];
    bit reset_in [0:7];
    bit fall_in [0:7];
    logic coverage_on = 1'b0;
    state_t upcoming;

    always @(negedge reset_n)
        if (coverage_on)
            reset_in[state] = 1'b1;

    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= STOP;
            en_first <= 1'b0;
            en_second <= 1'b0;
            age <= 0;
            wake_age <= 0;
        end else begin
            upcoming = next_state(state, en_second, age + 1, wake_age + 1);
            if (coverage_on)
                transition_seen[state][upcoming] = 1'b1;
            en_first <= en && (en_first || !(state == READY || state == RUN && wake_age + 1 == READY_CYCLES));
            en_second <= en_first;
            if (upcoming == STOP)
                stops = stops + 1;
            age <= (upcoming == state) ? age + 1 : 0;
            wake_age <= (upcoming == SOFT && state != SOFT) ? 0 : wake_age + 1;
            state <= upcoming;
        end
    end

    // discharge, half a cycle late
    always @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            model_discharge <= 1'b0;
        else
            model_discharge <= (state == DISCHARGE || state == SETTLE);
    end

    always @(negedge en) begin
        en_first <= 1'b0;
        if (coverage_on)
            fall_in[state] = 1'b1;
    end

    function automatic state_t state_of(input integer value);
        case (value)
            0: return STOP;
            1: return DISCHARGE;
            2: return SETTLE;
            3: return OFF;
            4: return RELEASE;
            5: return SOFT;
            6: return RUN;
            default: return READY;
        endcase
    endfunction

    function automatic string state_name(state_t value);
        case (value)
            STOP:      return "STOP";
            DISCHARGE: return "DISCHARGE";
            SETTLE:    return "SETTLE";
            OFF:       return "OFF";
            RELEASE:   return "RELEASE";
            SOFT:      return "SOFT";
            RUN:       return "RUN";
            default:   return "READY";
        endcase
    endfunction

    // checks
    integer failures = 0;
    integer reset_failures = 0;
    integer checks = 0;
    string section = "start";

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL %0.1f ns, %s: %s", $realtime, section, what);
    endtask

    task automatic expect_bit(input string name, input logic expected, input logic seen);
        checks = checks + 1;
        if (seen !== expected)
            fail($sformatf("%s expected %b, seen %b (model in %s)", name, expected, seen, state_name(state)));
    endtask

    // SOFT counts checked, each with the step and bypass expected there
    bit soft_count_checked [0:SOFT_CYCLES - 1];

    task automatic compare;
        logic [2:0] step_expected;
        step_expected = (state == SOFT) ? age[3:1] : 3'b111;
        expect_bit("ready", (state == READY) && en && en_first, ready);
        expect_bit("run", state == SOFT || state == RUN || state == READY, run);
        expect_bit("step0", step_expected[0], step0);
        expect_bit("step1", step_expected[1], step1);
        expect_bit("step2", step_expected[2], step2);
        expect_bit("bypass", state == SOFT && age < 8, bypass);
        if (state == SOFT && age < SOFT_CYCLES && coverage_on)
            soft_count_checked[age] = 1'b1;
        expect_bit("hold", state == OFF, hold);
        expect_bit("release", state == RELEASE, release_out);
        expect_bit("discharge", model_discharge, discharge);
        expect_bit("settle", state == SETTLE, settle);
    endtask

    // the reset test counts every output that is x or z while reset_n is
    // low or after it has risen. Icarus 13 gives $isunknown of a concatenation
    // as 1 whatever its value, so an x from the reduction XOR is used instead.
    task automatic expect_known(input string when);
        checks = checks + 1;
        if ((^{ready, run, step0, step1, step2, bypass, hold, release_out, discharge, settle}) === 1'bx) begin
            reset_failures = reset_failures + 1;
            fail($sformatf("unknown output %s: ready %b run %b step %b%b%b bypass %b hold %b release %b discharge %b settle %b",
                           when, ready, run, step2, step1, step0, bypass, hold, release_out, discharge, settle));
        end
    endtask

    // ready 32 cycles after run rises at SOFT entry, on wakes with en held high
    integer edges = 0;
    integer soft_edge = 0;
    integer wakes_timed = 0;
    logic waiting_ready = 1'b0;
    logic last_run = 1'b0;
    logic last_ready = 1'b0;

    always @(posedge clk) begin
        edges = edges + 1;
        #(CHECK_DELAY);
        compare();
        if (reset_n === 1'b1) begin
            if (run === 1'b1 && last_run !== 1'b1) begin
                soft_edge = edges;
                waiting_ready = 1'b1;
            end
            if (ready === 1'b1 && last_ready !== 1'b1 && waiting_ready) begin
                wakes_timed = wakes_timed + 1;
                waiting_ready = 1'b0;
                checks = checks + 1;
                if (edges - soft_edge != READY_CYCLES)
                    fail($sformatf("ready expected %0d cycles after run rose, seen %0d", READY_CYCLES, edges - soft_edge));
            end
        end
        if (run !== 1'b1)
            waiting_ready = 1'b0;
        last_run = run;
        last_ready = ready;
    end

    // step and bypass move only at a rising clock edge or a reset, once each
    real last_rise = -1.0e9;
    real last_reset = -1.0e9;
    integer moves [0:3];

    always @(posedge clk) begin
        last_rise = $realtime;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            moves[bit_index] = 0;
    end

    always @(negedge reset_n)
        last_reset = $realtime;

    task automatic edge_only(input integer bit_index, input string name);
        moves[bit_index] = moves[bit_index] + 1;
        if (reset_n !== 1'b1 || $realtime - last_reset <= EDGE_WINDOW)
            return;
        checks = checks + 1;
        if ($realtime - last_rise > EDGE_WINDOW)
            fail($sformatf("%s moved %0.1f ns after the last rising clock edge", name, $realtime - last_rise));
        else if (moves[bit_index] > 1)
            fail($sformatf("%s moved %0d times after one rising clock edge", name, moves[bit_index]));
    endtask

    always @(step0) edge_only(0, "step0");
    always @(step1) edge_only(1, "step1");
    always @(step2) edge_only(2, "step2");
    always @(bypass) edge_only(3, "bypass");

    always @(negedge en)
        waiting_ready = 1'b0;

    // ready barred from every fall of en until 32 cycles after the next SOFT
    // entry, watched on every rise of the output and not only at the compare
    // points, so a ready that comes back with en between two edges is seen
    logic ready_barred = 1'b0;
    integer barred_soft_edge = -1;

    always @(negedge en) begin
        ready_barred = 1'b1;
        barred_soft_edge = -1;
    end

    always @(posedge run)
        if (run === 1'b1)
            barred_soft_edge = edges;

    always @(negedge run)
        barred_soft_edge = -1;

    always @(posedge ready) begin
        if (ready === 1'b1 && ready_barred) begin
            checks = checks + 1;
            if (barred_soft_edge < 0)
                fail("ready rose after en fell, with no SOFT entry since");
            else if (edges - barred_soft_edge < READY_CYCLES)
                fail($sformatf("ready rose %0d cycles after the SOFT entry that followed a fall of en, expected %0d",
                               edges - barred_soft_edge, READY_CYCLES));
            else
                ready_barred = 1'b0;
        end
    end

    always @(negedge en) begin
        #(READY_FALL_TIME);
        checks = checks + 1;
        if (ready === 1'b1)
            fail($sformatf("ready still high %0.1f ns after en fell", READY_FALL_TIME));
    end

    always @(negedge reset_n)
        waiting_ready = 1'b0;

    always @(negedge clk) begin
        #(CHECK_DELAY);
        compare();
    end

    // stimulus steps, each a little after a clock edge
    task automatic after_rise;
        @(posedge clk);
        #(CHANGE_DELAY);
    endtask

    task automatic after_edge(input logic falling);
        if (falling)
            @(negedge clk);
        else
            @(posedge clk);
        #(CHANGE_DELAY);
    endtask

    task automatic cycles(input integer count);
        repeat (count) after_rise();
    endtask

    task automatic wait_state(input state_t target);
        integer waited;
        waited = 0;
        while (state != target && waited < WAIT_LIMIT) begin
            after_rise();
            waited = waited + 1;
        end
        if (state != target)
            fail($sformatf("model expected to reach %s within %0d cycles, stayed in %s",
                           state_name(target), WAIT_LIMIT, state_name(state)));
    endtask

    task automatic pulse_reset;
        reset_n = 1'b0;
        #(CHECK_DELAY);
        compare();
        expect_known("reset_n low");
        after_rise();
        reset_n = 1'b1;
    endtask

    // reset and enable to a given state
    task automatic start_from_off;
        en = 1'b0;
        pulse_reset();
        wait_state(OFF);
        cycles(2);
    endtask

    task automatic reach(input state_t target);
        case (target)
            STOP: begin
                start_from_off();
                en = 1'b1;
                wait_state(SOFT);
                cycles(3);
                en = 1'b0;
                wait_state(STOP);
            end
            DISCHARGE: begin
                en = 1'b0;
                pulse_reset();
                wait_state(DISCHARGE);
            end
            SETTLE: begin
                en = 1'b0;
                pulse_reset();
                wait_state(DISCHARGE);
                cycles(2);
                en = 1'b1;
                wait_state(SETTLE);
            end
            OFF: start_from_off();
            default: begin
                start_from_off();
                en = 1'b1;
                wait_state(target);
            end
        endcase
    endtask

    // reach a state with en high, 50 ns after a clock edge of the given sense
    task automatic reach_with_en(input state_t target, input logic falling);
        case (target)
            STOP: begin
                en = 1'b1;
                reset_n = 1'b0;
                after_rise();
                reset_n = 1'b1;
            end
            DISCHARGE: begin
                reach(DISCHARGE);
                en = 1'b1;
                after_rise();
            end
            OFF: begin
                reach(OFF);
                en = 1'b1;
                after_rise();
            end
            default: reach(target);
        endcase
        if (falling)
            after_edge(1'b1);
        if (state != target)
            fail($sformatf("model expected in %s before the en pulse, seen %s", state_name(target), state_name(state)));
    endtask

    // en low for a time shorter than the synchroniser's two cycles; from SOFT,
    // RUN, READY and RELEASE the model must pass STOP within two rising edges
    task automatic short_pulse(input real length);
        integer fall_edge, stops_before;
        logic must_stop;
        must_stop = (state == SOFT || state == RUN || state == READY || state == RELEASE);
        fall_edge = edges;
        stops_before = stops;
        en = 1'b0;
        #(length);
        en = 1'b1;
        while (edges < fall_edge + 2)
            @(posedge clk);
        #(CHANGE_DELAY);
        if (must_stop) begin
            checks = checks + 1;
            if (stops == stops_before)
                fail($sformatf("model did not pass STOP within two rising edges of a %0.0f ns en pulse", length));
        end
    endtask

    // stop the clock at a level and check that OFF holds
    task automatic stopped_clock(input logic level, input integer wait_ns);
        if (level)
            @(posedge clk);
        else
            @(negedge clk);
        clock_on = 1'b0;
        #(CHANGE_DELAY);
        repeat (4) begin
            #(wait_ns / 4);
            compare();
            expect_bit("hold with the clock stopped", 1'b1, hold);
            expect_bit("discharge with the clock stopped", 1'b0, discharge);
            expect_bit("settle with the clock stopped", 1'b0, settle);
            expect_bit("run with the clock stopped", 1'b0, run);
        end
        clock_on = 1'b1;
        #(CHANGE_DELAY);
    endtask

    // en pulses: shorter than a half cycle after a rising and a falling edge,
    // then spanning one and two rising edges but shorter than two cycles, and
    // one whole cycle from just after a rising edge
    localparam integer PULSE_VARIANTS = 5;

    function automatic real pulse_length(input integer variant);
        case (variant)
            0: return 100.0;
            1: return 150.0;
            2: return 700.0;
            3: return 900.0;
            default: return 2.0 * HALF_PERIOD;
        endcase
    endfunction

    integer seed = 7;
    integer variant;
    integer index;
    integer length;
    state_t target;

    initial begin
        if ($test$plusargs("vcd")) begin
            $dumpfile("lift_sequencer_tb.vcd");
            $dumpvars(0, lift_sequencer_tb);
        end

        // reset test: reset_n is unknown until the power-on reset drives it low
        section = "reset test";
        #1;
        reset_n = 1'b0;
        #(CHECK_DELAY);
        expect_known("reset_n low, clock stopped");
        compare();
        clock_on = 1'b1;
        repeat (3) begin
            @(negedge clk);
            #(CHECK_DELAY);
            expect_known("reset_n low, clock running");
        end
        for (index = 0; index < 2; index = index + 1) begin
            en = index[0];
            after_rise();
            reset_n = 1'b1;
            repeat (96) begin
                @(clk);
                #(CHECK_DELAY);
                expect_known(index ? "after reset_n rose, en high" : "after reset_n rose, en low");
            end
            reset_n = 1'b0;
            #(CHECK_DELAY);
            expect_known("reset_n low");
        end
        en = 1'b0;
        after_rise();
        reset_n = 1'b1;

        coverage_on = 1'b1;

        // one full wake and disable, stopping the clock 16 cycles after en falls
        section = "wake and disable";
        wait_state(OFF);
        cycles(3);
        en = 1'b1;
        wait_state(READY);
        cycles(20);
        en = 1'b0;
        #(CHECK_DELAY - CHANGE_DELAY);
        expect_bit("ready just after en fell", 1'b0, ready);
        cycles(16);
        stopped_clock(1'b0, 20000);
        en = 1'b1;
        wait_state(READY);
        cycles(4);

        // 16 cycles after reset_n rises, with the clock stopped high
        section = "clock stopped after reset";
        en = 1'b0;
        reset_n = 1'b0;
        after_rise();
        reset_n = 1'b1;
        cycles(15);
        stopped_clock(1'b1, 20000);

        // en falling in each state
        for (index = 0; index < 8; index = index + 1) begin
            target = state_of(index);
            section = {"en falls in ", state_name(target)};
            if (target == STOP) begin
                en = 1'b1;
                reset_n = 1'b0;
                after_rise();
                en = 1'b0;
                after_rise();
                reset_n = 1'b1;
            end else if (target == DISCHARGE) begin
                reach(DISCHARGE);
                en = 1'b1;
                after_rise();
                en = 1'b0;
            end else if (target == OFF) begin
                reach(OFF);
                en = 1'b1;
                after_rise();
                en = 1'b0;
            end else begin
                reach(target);
                en = 1'b0;
            end
            cycles(40);
        end

        // reset in each state
        for (index = 0; index < 8; index = index + 1) begin
            target = state_of(index);
            section = {"reset in ", state_name(target)};
            reach(target);
            if (state != target)
                fail($sformatf("model expected in %s before the reset, seen %s", state_name(target), state_name(state)));
            pulse_reset();
            cycles(20);
        end

        // short en pulses in each state, each followed by a wake to READY
        for (index = 0; index < 8; index = index + 1) begin
            target = state_of(index);
            for (variant = 0; variant < PULSE_VARIANTS; variant = variant + 1) begin
                section = $sformatf("%0.0f ns en pulse in %s", pulse_length(variant), state_name(target));
                reach_with_en(target, variant[0]);
                short_pulse(pulse_length(variant));
                wait_state(READY);
                cycles(2);
            end
        end

        // short en pulses at each SOFT count
        for (index = 0; index < SOFT_CYCLES; index = index + 1) begin
            for (variant = 0; variant < 2; variant = variant + 1) begin
                section = $sformatf("%0.0f ns en pulse at SOFT count %0d", pulse_length(variant), index);
                reach(SOFT);
                cycles(index);
                if (variant[0])
                    after_edge(1'b1);
                if (state != SOFT || age != index)
                    fail($sformatf("model expected at SOFT count %0d, seen %s after %0d cycles", index, state_name(state), age));
                short_pulse(pulse_length(variant));
                wait_state(READY);
            end
        end

        // short en pulses in the last RUN cycle, whose closing edge would raise ready
        for (variant = 0; variant < PULSE_VARIANTS; variant = variant + 1) begin
            section = $sformatf("%0.0f ns en pulse in the last RUN cycle", pulse_length(variant));
            reach(RUN);
            while (state == RUN && wake_age < READY_CYCLES - 1)
                after_rise();
            if (variant[0])
                after_edge(1'b1);
            if (state != RUN || wake_age != READY_CYCLES - 1)
                fail($sformatf("model expected in the last RUN cycle, seen %s %0d cycles after SOFT entry",
                               state_name(state), wake_age));
            short_pulse(pulse_length(variant));
            wait_state(READY);
        end

        // random en and reset_n, from a fixed seed
        section = "random";
        en = 1'b0;
        pulse_reset();
        for (index = 0; index < RANDOM_EPISODES; index = index + 1) begin
            after_edge($random(seed) & 1);
            case ($unsigned($random(seed)) % 8)
                0: pulse_reset();
                1, 2: begin
                    en = 1'b1;
                    length = 1 + $unsigned($random(seed)) % 3;
                    cycles(length);
                    en = 1'b0;
                end
                3, 4: begin
                    en = !en;
                    cycles(1 + $unsigned($random(seed)) % 60);
                end
                5: begin
                    en = 1'b1;
                    cycles(1 + $unsigned($random(seed)) % 50);
                    en = 1'b0;
                    #(pulse_length($unsigned($random(seed)) % 4));
                    en = 1'b1;
                    cycles(1 + $unsigned($random(seed)) % 12);
                end
                default: cycles(1 + $unsigned($random(seed)) % 12);
            endcase
        end
        cycles(4);

        // coverage of the state table
        section = "coverage";
        for (index = 0; index < 8; index = index + 1) begin
            if (!reset_in[index])
                fail($sformatf("no reset seen in %s", state_name(state_of(index))));
            if (!fall_in[index])
                fail($sformatf("en never fell in %s", state_name(state_of(index))));
        end
        cover_transition(STOP, DISCHARGE);
        cover_transition(DISCHARGE, DISCHARGE);
        cover_transition(DISCHARGE, SETTLE);
        cover_transition(SETTLE, OFF);
        cover_transition(SETTLE, RELEASE);
        cover_transition(OFF, OFF);
        cover_transition(OFF, RELEASE);
        cover_transition(RELEASE, SOFT);
        cover_transition(RELEASE, STOP);
        cover_transition(SOFT, SOFT);
        cover_transition(SOFT, RUN);
        cover_transition(SOFT, STOP);
        cover_transition(RUN, RUN);
        cover_transition(RUN, READY);
        cover_transition(RUN, STOP);
        cover_transition(READY, READY);
        cover_transition(READY, STOP);
        if (wakes_timed == 0)
            fail("no wake reached ready with en held high");
        for (index = 0; index < SOFT_CYCLES; index = index + 1)
            if (!soft_count_checked[index])
                fail($sformatf("step and bypass never checked at SOFT count %0d", index));

        $display("checks = %0d", checks);
        $display("wakes_timed = %0d", wakes_timed);
        $display("reset_test_failures = %0d", reset_failures);
        $display("failures = %0d", failures);
        $finish;
    end

    task automatic cover_transition(input state_t from, input state_t to);
        if (!transition_seen[from][to])
            fail($sformatf("transition %s to %s never taken", state_name(from), state_name(to)));
    endtask

endmodule
