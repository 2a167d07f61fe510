// ============================================================================
// logic_reset_tb.sv   Reset test of the sequencer in Icarus
// ============================================================================

`timescale 1ns/1ps

module logic_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       fast = 1'b1;
    logic       cmp = 1'b0;
    logic       track, resample, amplify, hold, en, shift, fast_q, valid;
    logic [5:0] code;
    logic [9:0] dout;

    donestep_seq dut (.*);

    always #12.5 clk = ~clk;

    integer unknown = 0;
    integer wrong = 0;
    integer seed = 7;

    wire [23:0] outputs = {track, resample, amplify, hold, en, shift, fast_q, code, valid, dout};

    // outputs sampled just before every rising edge once reset has been applied
    logic checking = 1'b0;
    always @(negedge clk) begin
        if (checking) begin
            if ($isunknown(outputs)) begin
                unknown = unknown + 1;
                $display("%t unknown output %b", $time, outputs);
            end
            if (!rst_n && (track || amplify || hold || resample || en || valid)) begin
                wrong = wrong + 1;
                $display("%t reset state broken %b", $time, outputs);
            end
        end
    end

    always @(negedge clk) cmp <= $random(seed);

    task automatic pulse_reset(input integer delay_ns, input integer length_ns);
        #(delay_ns) rst_n = 1'b0;
        #(length_ns) rst_n = 1'b1;
    endtask

    initial begin
        #3 checking = 1'b1;
        #97 rst_n = 1'b1;

        // mid-conversion resets at odd times, both speeds
        pulse_reset(1234, 7);
        pulse_reset(777, 40);
        fast = 1'b0;
        pulse_reset(3100, 13);
        pulse_reset(2511, 60);
        fast = 1'b1;
        pulse_reset(499, 3);
        #3000;

        $display("unknown_outputs = %0d", unknown + wrong);
        $finish;
    end

endmodule
