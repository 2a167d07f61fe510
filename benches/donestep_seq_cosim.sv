// ============================================================================
// donestep_seq_cosim.sv   Sequencer wrapper for ngspice d_cosim benches
// ============================================================================

`timescale 1ns/1ps

// d_cosim passes one input and one output vector; the first node listed on the
// instance is the most significant bit.
module donestep_seq_cosim (
    input  logic [3:0]  bench_in,
    output logic [23:0] bench_out
);

    logic       track, resample, amplify, hold, en, shift, fast_q, valid;
    logic [5:0] code;
    logic [9:0] dout;

    donestep_seq sequencer (
        .clk      (bench_in[3]),
        .rst_n    (bench_in[2]),
        .fast     (bench_in[1]),
        .cmp      (bench_in[0]),
        .track    (track),
        .resample (resample),
        .amplify  (amplify),
        .hold     (hold),
        .en       (en),
        .shift    (shift),
        .fast_q   (fast_q),
        .code     (code),
        .dout     (dout),
        .valid    (valid)
    );

    assign bench_out = {track, resample, amplify, hold, en, shift, fast_q, code, valid, dout};

endmodule
