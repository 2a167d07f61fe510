// ============================================================================
// logic_bench_tb.sv   Self-checking sequencer bench around the model
// ============================================================================

`timescale 1ns/1ps

module logic_bench_tb;

    localparam real LSB_MV = 1.5625;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       fast = 1'b1;
    logic       cmp;
    logic       track, resample, amplify, hold, en, shift, fast_q, valid;
    logic [5:0] code;
    logic [9:0] dout;

    donestep_seq dut (.*);

    always #12.5 clk = ~clk;

    integer failures = 0;

    // ------------------------------------------------------------------------
    // Real-number model with its ideal parameters
    // ------------------------------------------------------------------------
    real vin_mv = 0.0;
    real vin_v;

    assign vin_v = vin_mv / 1000.0;

    donestep_model core (
        .clk      (clk),
        .track    (track),
        .resample (resample),
        .amplify  (amplify),
        .en       (en),
        .shift    (shift),
        .code     (code),
        .vin      (vin_v),
        .cmp      (cmp)
    );

    // ------------------------------------------------------------------------
    // Phase rules
    // ------------------------------------------------------------------------
    logic amplify_before, hold_before;

    always @(posedge clk) begin
        amplify_before <= amplify;
        hold_before    <= hold;
        #1;
        // the C_F reset term never opens between AMPLIFY and HOLD
        if (amplify_before && !amplify && !hold_before) begin
            failures = failures + 1;
            $display("%t AMPLIFY fell without HOLD high the step before", $time);
        end
        if (shift != amplify) begin
            failures = failures + 1;
            $display("%t SHIFT differs from AMPLIFY", $time);
        end
        if ((track + amplify + resample) > 1 || (en && (track || amplify || resample))) begin
            failures = failures + 1;
            $display("%t phases overlap", $time);
        end
    end

    // ------------------------------------------------------------------------
    // Phase lengths, EN, HOLD, VALID and the setting, clock by clock
    // ------------------------------------------------------------------------
    localparam int NONE     = -1;
    localparam int SAMPLE   = 0;
    localparam int COARSE   = 1;
    localparam int AMPLIFY  = 2;
    localparam int RESAMPLE = 3;
    localparam int FINE     = 4;

    // phase lengths in clocks, fast and slow
    function automatic integer phase_clocks(input integer phase, input logic setting);
        case (phase)
            SAMPLE:   return setting ? 2 : 44;
            COARSE:   return 6;
            AMPLIFY:  return setting ? 4 : 16;
            RESAMPLE: return setting ? 2 : 8;
            default:  return 6;
        endcase
    endfunction

    function automatic string phase_name(input integer phase);
        case (phase)
            SAMPLE:   return "SAMPLE";
            COARSE:   return "COARSE";
            AMPLIFY:  return "AMPLIFY";
            RESAMPLE: return "RESAMPLE";
            FINE:     return "FINE";
            default:  return "no phase";
        endcase
    endfunction

    integer   phase = NONE;
    integer   phase_count = 0;
    logic     phase_fast = 1'b0;
    logic     reset_seen = 1'b0;
    logic     bench_running = 1'b0;
    logic     fast_meta_model, fast_sync_model;
    logic     fast_sync_before, fast_q_before, valid_before, track_before;
    integer   now_phase;
    integer   hold_clocks;
    logic     hold_expected;

    always @(negedge rst_n) reset_seen = 1'b1;
    always @(posedge rst_n) bench_running = 1'b1;

    // the bench's own copy of the FAST synchroniser
    always @(posedge clk) begin
        fast_meta_model <= fast;
        fast_sync_model <= fast_meta_model;
    end

    always @(posedge clk) begin
        fast_sync_before = fast_sync_model;
        fast_q_before    = fast_q;
        valid_before     = valid;
        track_before     = track;
        #1;
        if (bench_running) begin
            if (reset_seen || !rst_n) begin
                phase = NONE;
                phase_count = 0;
                reset_seen = !rst_n;
            end

            // phase from the outputs
            if (track)
                now_phase = SAMPLE;
            else if (amplify)
                now_phase = AMPLIFY;
            else if (resample)
                now_phase = RESAMPLE;
            else if (phase == SAMPLE || phase == COARSE)
                now_phase = COARSE;
            else if (phase == RESAMPLE || phase == FINE)
                now_phase = FINE;
            else
                now_phase = NONE;

            // reset state until the first SAMPLE
            if (now_phase == NONE && (track || amplify || hold || resample || en || shift || valid)) begin
                failures = failures + 1;
                $display("%t outputs left their reset state before SAMPLE", $time);
            end

            // order and length of each finished phase
            if (now_phase != phase) begin
                if (phase == NONE && now_phase != SAMPLE) begin
                    failures = failures + 1;
                    $display("%t %s first after reset", $time, phase_name(now_phase));
                end
                if (phase != NONE && now_phase != (phase + 1) % 5) begin
                    failures = failures + 1;
                    $display("%t %s followed %s", $time, phase_name(now_phase), phase_name(phase));
                end
                if (phase == FINE && now_phase == SAMPLE && !valid) begin
                    failures = failures + 1;
                    $display("%t conversion ended without VALID", $time);
                end
                if (phase != NONE && phase_count != phase_clocks(phase, phase_fast)) begin
                    failures = failures + 1;
                    $display("%t %s took %0d clocks in the %s setting, expected %0d", $time,
                             phase_name(phase), phase_count, phase_fast ? "fast" : "slow",
                             phase_clocks(phase, phase_fast));
                end
                phase = now_phase;
                phase_count = 0;
                phase_fast = fast_q;
            end
            if (phase != NONE)
                phase_count = phase_count + 1;

            // EN on every clock of both searches, and only there
            if (phase != NONE && en != (phase == COARSE || phase == FINE)) begin
                failures = failures + 1;
                $display("%t EN %b in %s", $time, en, phase_name(phase));
            end

            // HOLD over the last AMPLIFY step and the whole of RESAMPLE
            hold_clocks = phase_fast ? 1 : 4;
            hold_expected = (phase == RESAMPLE) ||
                            (phase == AMPLIFY && phase_count > phase_clocks(AMPLIFY, phase_fast) - hold_clocks);
            if (phase != NONE && hold != hold_expected) begin
                failures = failures + 1;
                $display("%t HOLD %b in clock %0d of %s", $time, hold, phase_count, phase_name(phase));
            end

            // the setting is taken from the synchronised pin at a conversion start only
            if (phase == SAMPLE && phase_count == 1) begin
                if (fast_q != fast_sync_before) begin
                    failures = failures + 1;
                    $display("%t conversion started with FAST_Q %b, synchronised pin %b", $time,
                             fast_q, fast_sync_before);
                end
            end else if (phase != NONE && fast_q != fast_q_before) begin
                failures = failures + 1;
                $display("%t FAST_Q changed inside %s", $time, phase_name(phase));
            end

            // VALID one clock wide, at the start of a SAMPLE that follows a FINE
            if (valid && valid_before) begin
                failures = failures + 1;
                $display("%t VALID wider than one clock", $time);
            end
            if (valid && !(track && !track_before)) begin
                failures = failures + 1;
                $display("%t VALID outside a conversion start", $time);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Conversions
    // ------------------------------------------------------------------------
    function automatic integer ideal_code(input real millivolts);
        integer result;
        result = $floor(millivolts / LSB_MV) + 512;
        if (result < 0) result = 0;
        if (result > 1023) result = 1023;
        return result;
    endfunction

    task automatic convert(input real millivolts, input integer tolerance);
        integer expected;
        vin_mv = millivolts;
        // the next full conversion samples the new input
        @(posedge valid);
        @(posedge valid);
        #1;
        expected = ideal_code(millivolts);
        if (dout > expected + tolerance || dout + tolerance < expected) begin
            failures = failures + 1;
            $display("vin %0.3f mV: code %0d, expected %0d", millivolts, dout, expected);
        end
    endtask

    // waits for a conversion start in the given setting, at most three
    task automatic start_in(input logic setting);
        integer tries;
        fast = setting;
        for (tries = 0; tries < 3; tries = tries + 1) begin
            @(posedge track);
            #1;
            if (fast_q == setting)
                return;
        end
        failures = failures + 1;
        $display("%t no conversion started with FAST_Q %b", $time, setting);
    endtask

    // VALID of the conversion under way, its clocks from the call and its code
    task automatic await_valid(input real millivolts, output integer clocks);
        clocks = 0;
        do begin
            @(posedge clk);
            #1;
            clocks = clocks + 1;
        end while (!valid && clocks < 100);
        if (!valid || dout != ideal_code(millivolts)) begin
            failures = failures + 1;
            $display("%t vin %0.3f mV: VALID %b with code %0d, expected %0d", $time, millivolts,
                     valid, dout, ideal_code(millivolts));
        end
    endtask

    // Reset in the middle of a phase. The first VALID after release must carry
    // a whole conversion of the new input, which starts on the third clock.
    task automatic reset_in(input logic setting, input integer target, input real millivolts);
        integer clocks;
        start_in(setting);
        case (target)
            COARSE:   @(negedge track);
            AMPLIFY:  @(posedge amplify);
            RESAMPLE: @(posedge resample);
            FINE:     @(negedge resample);
            default:  ;
        endcase
        repeat (phase_clocks(target, setting) / 2) @(negedge clk);
        #3;
        if (phase != target) begin
            failures = failures + 1;
            $display("%t reset meant for %s fell in %s", $time, phase_name(target), phase_name(phase));
        end
        vin_mv = millivolts;
        rst_n = 1'b0;
        #20 rst_n = 1'b1;
        await_valid(millivolts, clocks);
        if (clocks != 20 * (setting ? 1 : 4) + 3 || fast_q != setting) begin
            failures = failures + 1;
            $display("%t reset in %s, %s: VALID %0d clocks after release, FAST_Q %b", $time,
                     phase_name(target), setting ? "fast" : "slow", clocks, fast_q);
        end
    endtask

    // FAST changes in AMPLIFY and is taken at the next conversion start
    task automatic switch_to(input logic setting, input real old_mv, input real new_mv);
        integer clocks;
        integer remaining;
        @(posedge amplify);
        @(negedge clk);
        fast = setting;
        vin_mv = new_mv;
        await_valid(old_mv, clocks);
        remaining = phase_clocks(AMPLIFY, !setting) + phase_clocks(RESAMPLE, !setting)
                    + phase_clocks(FINE, !setting);
        if (clocks != remaining || fast_q != setting) begin
            failures = failures + 1;
            $display("%t switch to %s: %0d clocks to VALID, expected %0d, FAST_Q %b", $time,
                     setting ? "fast" : "slow", clocks, remaining, fast_q);
        end
        await_valid(new_mv, clocks);
        if (clocks != 20 * (setting ? 1 : 4)) begin
            failures = failures + 1;
            $display("%t conversion after the switch took %0d clocks", $time, clocks);
        end
    endtask

    // FAST changes in the given FINE clock. A change in the fifth clock is
    // still in the synchroniser at the conversion start and is taken one
    // conversion later.
    task automatic late_switch(input logic setting, input integer fine_clock);
        logic expected;
        @(negedge resample);
        repeat (fine_clock) @(negedge clk);
        fast = setting;
        @(posedge track);
        #1;
        expected = (fine_clock <= 4) ? setting : !setting;
        if (fast_q != expected) begin
            failures = failures + 1;
            $display("%t FAST went %b in FINE clock %0d, FAST_Q %b", $time, setting, fine_clock, fast_q);
        end
    endtask

    integer index;
    integer target;
    real    sweep_mv;

    // A sequencer that stops raising VALID would hang the waits below, so the
    // bench ends itself with a failure well after its own length of 120 us.
    initial begin
        #200000;
        failures = failures + 1;
        $display("%t bench timed out", $time);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #40 rst_n = 1'b1;

        // end points and mid-scale of the ideal transfer
        convert(-800.0, 0);
        convert(-799.0, 0);
        convert(0.5, 0);
        convert(799.0, 0);
        convert(850.0, 0);
        convert(-850.0, 0);

        // a sweep across coarse boundaries, fast then slow
        for (index = 0; index < 40; index = index + 1) begin
            sweep_mv = -790.0 + index * 39.73;
            convert(sweep_mv, 0);
        end
        fast = 1'b0;
        for (index = 0; index < 6; index = index + 1) begin
            sweep_mv = -700.3 + index * 271.3;
            convert(sweep_mv, 0);
        end

        // end points and mid-scale, slow
        convert(-800.0, 0);
        convert(0.5, 0);
        convert(799.0, 0);
        fast = 1'b1;

        // fast, slow, fast
        start_in(1'b1);
        switch_to(1'b0, 799.0, 311.7);
        switch_to(1'b1, 311.7, -455.2);

        // FAST changes just before a conversion start, through the synchroniser
        late_switch(1'b0, 5);
        start_in(1'b0);
        late_switch(1'b1, 5);
        start_in(1'b0);
        late_switch(1'b1, 4);
        late_switch(1'b0, 4);

        // a reset inside each phase in both settings
        for (target = SAMPLE; target <= FINE; target = target + 1) begin
            reset_in(1'b1, target, -600.37 + target * 97.3);
            reset_in(1'b0, target, 600.37 - target * 113.9);
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
