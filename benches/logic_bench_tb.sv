// ============================================================================
// logic_bench_tb.sv   Self-checking sequencer bench around an ideal converter
// ============================================================================

`timescale 1ns/1ps

module logic_bench_tb;

    localparam real LSB_MV = 1.5625;
    localparam real COARSE_MV = 25.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       fast = 1'b1;
    logic       cmp = 1'b0;
    logic       track, resample, amplify, hold, en, shift, fast_q, valid;
    logic [5:0] code;
    logic [9:0] dout;

    donestep_seq dut (.*);

    always #12.5 clk = ~clk;

    integer failures = 0;

    // ------------------------------------------------------------------------
    // Ideal charge model: sample, residue of 16 with the half-LSB shift, resample
    // ------------------------------------------------------------------------
    real vin_mv = 0.0;
    real held_mv = 0.0;
    real residue_mv = 0.0;
    real compared_mv = 0.0;
    real dac_mv;

    always @(negedge track) begin
        held_mv = vin_mv;
        compared_mv = vin_mv;
    end

    // SHIFT adds half a coarse LSB to the DAC for the whole of AMPLIFY
    always @(negedge amplify)
        residue_mv = 16.0 * (held_mv - ((int'(code) - 32) * COARSE_MV + COARSE_MV / 2));

    always @(negedge resample) compared_mv = residue_mv;

    // the comparator decides in the low phase of an enabled clock
    always @(negedge clk)
        if (en) begin
            dac_mv = (int'(code) - 32) * COARSE_MV;
            cmp <= compared_mv > dac_mv;
        end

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

    integer index;
    realtime released;
    real    sweep_mv;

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
        fast = 1'b1;

        // reset in mid-conversion: the first VALID after it carries a whole new conversion
        vin_mv = 123.4;
        @(posedge amplify);
        #3 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        released = $realtime;
        @(posedge valid);
        #1;
        if ($realtime - released < 500.0 || dout != ideal_code(123.4)) begin
            failures = failures + 1;
            $display("after reset: VALID %0.1f ns after release with code %0d", $realtime - released, dout);
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
