// ============================================================================
// donestep_seq.sv   Conversion sequencer of the two-step SAR ADC
// ============================================================================

`timescale 1ns/1ps

module donestep_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fast,
    input  logic       cmp,
    output logic       track,
    output logic       resample,
    output logic       amplify,
    output logic       hold,
    output logic       en,
    output logic       shift,
    output logic       fast_q,
    output logic [5:0] code,
    output logic [9:0] dout,
    output logic       valid
);

    // ------------------------------------------------------------------------
    // Step plan
    // ------------------------------------------------------------------------
    localparam logic [4:0] SAMPLE_FIRST   = 5'd0;
    localparam logic [4:0] SAMPLE_LAST    = 5'd1;
    localparam logic [4:0] COARSE_FIRST   = 5'd2;
    localparam logic [4:0] COARSE_LAST    = 5'd7;
    localparam logic [4:0] AMPLIFY_FIRST  = 5'd8;
    localparam logic [4:0] AMPLIFY_LAST   = 5'd11;
    localparam logic [4:0] RESAMPLE_FIRST = 5'd12;
    localparam logic [4:0] RESAMPLE_LAST  = 5'd13;
    localparam logic [4:0] FINE_FIRST     = 5'd14;
    localparam logic [4:0] FINE_LAST      = 5'd19;
    localparam logic [5:0] MSB_TRIAL      = 6'b100000;
    localparam int         CODE_OFFSET    = 24;

    // The slow searches take one clock, as the fast ones do, so that the
    // floating top plates leak for 150 ns rather than 600 ns. SAMPLE takes up
    // the rest of the 80 clocks.
    localparam logic [4:0] SLOW_SAMPLE_TICK   = 5'd21;
    localparam logic [4:0] SLOW_TRANSFER_TICK = 5'd3;
    localparam logic [4:0] SLOW_SEARCH_TICK   = 5'd0;

    // last clock of a step
    function automatic logic [4:0] last_tick(input logic [4:0] at_step, input logic at_fast);
        if (at_fast)
            return 5'd0;
        if (at_step <= SAMPLE_LAST)
            return SLOW_SAMPLE_TICK;
        if ((at_step >= AMPLIFY_FIRST) && (at_step <= RESAMPLE_LAST))
            return SLOW_TRANSFER_TICK;
        return SLOW_SEARCH_TICK;
    endfunction

    // ------------------------------------------------------------------------
    // Reset and FAST synchronisers
    // ------------------------------------------------------------------------
    logic reset_meta_n, reset_n;
    logic fast_meta, fast_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_n      <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_n      <= reset_meta_n;
        end
    end

    // No reset here: the two clocks of reset release fill the synchroniser, so
    // the first conversion already runs at the pin's speed.
    always_ff @(posedge clk) begin
        fast_meta <= fast;
        fast_sync <= fast_meta;
    end

    // ------------------------------------------------------------------------
    // Step and clock-in-step counters
    // ------------------------------------------------------------------------
    logic       running;
    logic [4:0] step;
    logic [4:0] tick;
    logic       step_done;
    logic [4:0] step_next;
    logic [4:0] tick_next;
    logic       fast_next;

    assign step_done = (tick == last_tick(step, fast_q));

    always_comb begin
        step_next = step;
        tick_next = tick + 5'd1;
        fast_next = fast_q;
        if (!running) begin
            step_next = SAMPLE_FIRST;
            tick_next = 5'd0;
            fast_next = fast_sync;
        end else if (step_done) begin
            tick_next = 5'd0;
            if (step == FINE_LAST) begin
                step_next = SAMPLE_FIRST;
                fast_next = fast_sync;
            end else begin
                step_next = step + 5'd1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Successive approximation
    // ------------------------------------------------------------------------
    logic       in_coarse, in_fine;
    logic [2:0] trial_bit;
    logic [5:0] decided;
    logic [5:0] coarse_code;
    logic [5:0] code_next;

    assign in_coarse = (step >= COARSE_FIRST) && (step <= COARSE_LAST);
    assign in_fine   = (step >= FINE_FIRST) && (step <= FINE_LAST);
    assign trial_bit = in_coarse ? 3'(COARSE_LAST - step) : 3'(FINE_LAST - step);

    always_comb begin
        decided = code;
        if (!cmp)
            decided[trial_bit] = 1'b0;
        if (trial_bit != 3'd0)
            decided[trial_bit - 3'd1] = 1'b1;
    end

    always_comb begin
        code_next = code;
        if (!running)
            code_next = MSB_TRIAL;
        else if (step_done && (in_coarse || in_fine))
            code_next = (step == FINE_LAST) ? MSB_TRIAL : decided;
        else if (step_done && step == RESAMPLE_LAST)
            code_next = MSB_TRIAL;
    end

    // ------------------------------------------------------------------------
    // Output code: D = 16*D1 + D2 - 24, clipped to 10 bits
    // ------------------------------------------------------------------------
    logic signed [11:0] combined;
    logic        [9:0]  clipped;

    assign combined = $signed({2'b00, coarse_code, 4'b0000}) + $signed({6'b000000, decided})
                      - 12'sd24;
    assign clipped  = combined < 0 ? 10'd0 : (combined > 12'sd1023 ? 10'd1023 : combined[9:0]);

    // ------------------------------------------------------------------------
    // Registered phases
    // ------------------------------------------------------------------------
    logic last_tick_next;
    logic conversion_done;

    assign last_tick_next  = (tick_next == last_tick(step_next, fast_next));
    assign conversion_done = running && step_done && (step == FINE_LAST);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            running     <= 1'b0;
            step        <= SAMPLE_FIRST;
            tick        <= 5'd0;
            fast_q      <= 1'b0;
            code        <= MSB_TRIAL;
            coarse_code <= 6'd0;
            track       <= 1'b0;
            amplify     <= 1'b0;
            hold        <= 1'b0;
            resample    <= 1'b0;
            shift       <= 1'b0;
            en          <= 1'b0;
            dout        <= 10'd0;
            valid       <= 1'b0;
        end else begin
            running  <= 1'b1;
            step     <= step_next;
            tick     <= tick_next;
            fast_q   <= fast_next;
            code     <= code_next;

            track    <= (step_next <= SAMPLE_LAST);
            amplify  <= (step_next >= AMPLIFY_FIRST) && (step_next <= AMPLIFY_LAST);
            shift    <= (step_next >= AMPLIFY_FIRST) && (step_next <= AMPLIFY_LAST);
            hold     <= (step_next >= AMPLIFY_LAST) && (step_next <= RESAMPLE_LAST);
            resample <= (step_next >= RESAMPLE_FIRST) && (step_next <= RESAMPLE_LAST);
            en       <= last_tick_next &&
                        (((step_next >= COARSE_FIRST) && (step_next <= COARSE_LAST)) ||
                         ((step_next >= FINE_FIRST) && (step_next <= FINE_LAST)));

            if (running && step_done && step == COARSE_LAST)
                coarse_code <= decided;

            // VALID is raised only by the edge that takes the last fine decision,
            // so no code leaves the sequencer that no conversion produced.
            valid <= conversion_done;
            if (conversion_done)
                dout <= clipped;
        end
    end

endmodule
