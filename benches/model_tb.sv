// ============================================================================
// model_tb.sv   Sequencer and real-number model on a list of inputs
// ============================================================================

`timescale 1ns/1ps

module model_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       fast = 1'b1;
    logic       cmp;
    logic       track, resample, amplify, hold, en, shift, fast_q, valid;
    logic [5:0] code;
    logic [9:0] dout;
    real        vin = 0.0;

    donestep_seq sequencer (.*);

    donestep_model core (
        .clk      (clk),
        .track    (track),
        .resample (resample),
        .amplify  (amplify),
        .en       (en),
        .shift    (shift),
        .code     (code),
        .vin      (vin),
        .cmp      (cmp)
    );

    // ------------------------------------------------------------------------
    // Inputs, one a conversion, in volts
    // ------------------------------------------------------------------------
    localparam int MOST = 65536;

    real    inputs [0:MOST-1];
    integer count = 0;
    real    period = 25.0;
    integer setting = 1;
    string  inputs_path, codes_path;
    integer inputs_file, codes_file;

    initial begin
        real value;
        if (!$value$plusargs("inputs=%s", inputs_path) || !$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_tb: +inputs= and +codes= are needed");
        void'($value$plusargs("period=%f", period));
        void'($value$plusargs("fast=%d", setting));
        fast = setting[0];

        inputs_file = $fopen(inputs_path, "r");
        if (inputs_file == 0)
            $fatal(1, "model_tb: cannot open %s", inputs_path);
        while (!$feof(inputs_file)) begin
            if ($fscanf(inputs_file, "%f\n", value) != 1)
                $fatal(1, "model_tb: unreadable line %0d of %s", count + 1, inputs_path);
            if (count == MOST)
                $fatal(1, "model_tb: more than %0d inputs", MOST);
            inputs[count] = value;
            count = count + 1;
        end
        $fclose(inputs_file);
        if (count == 0)
            $fatal(1, "model_tb: no inputs in %s", inputs_path);

        codes_file = $fopen(codes_path, "w");
        #(4 * period) rst_n = 1'b1;
    end

    always #(period / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Conversions: input k is set at the k-th SAMPLE, its code is the k-th VALID
    // ------------------------------------------------------------------------
    integer started = 0;
    integer delivered = 0;

    always @(posedge track) begin
        if (started < count)
            vin = inputs[started];
        started = started + 1;
    end

    always @(posedge clk) begin
        #1;
        if (valid) begin
            $fdisplay(codes_file, "%0d %0d", delivered, dout);
            delivered = delivered + 1;
            if (delivered == count) begin
                $fclose(codes_file);
                $finish;
            end
        end
    end

    // a sequencer that stops raising VALID ends the run with too few codes
    initial begin
        #1;
        #((count + 4) * 100.0 * period);
        $fclose(codes_file);
        $fatal(1, "model_tb: %0d of %0d codes after the time limit", delivered, count);
    end

endmodule
