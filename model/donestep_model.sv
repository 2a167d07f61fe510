// ============================================================================
// donestep_model.sv   Real-number model of the converter's analog core
// ============================================================================

`timescale 1ns/1ps

module donestep_model (
    input  logic       clk,
    input  logic       track,
    input  logic       resample,
    input  logic       amplify,
    input  logic       en,
    input  logic       shift,
    input  logic [5:0] code,
    input  real        vin,
    output logic       cmp
);

    // ------------------------------------------------------------------------
    // Parameters, ideal until a file from +parameters= replaces them
    // ------------------------------------------------------------------------
    localparam int TABLE_SIZE = 16;

    real vrefp        = 1.0;
    real vrefn        = 0.2;
    real weight [0:5] = '{1.0, 2.0, 4.0, 8.0, 16.0, 32.0};
    real weight_spare = 1.0;
    real attenuation  = 1.0;
    real comp_offset  = 0.0;
    real comp_noise   = 0.0;
    real sample_noise = 0.0;

    // residue transfer at D1 = 32: differential input to the DAC-held output
    int  amp_points   = 2;
    real amp_in  [0:TABLE_SIZE-1];
    real amp_out [0:TABLE_SIZE-1];
    real amp_time     = 100.0;
    real amp_tau      = 0.0;
    real amp_slew     = 0.0;

    // share of the coarse level's distance from mid-scale left after RESAMPLE
    real resample_left_low  = 0.0;
    real resample_left_high = 0.0;

    integer seed      = 1;

    initial begin
        string  path, name;
        real    value;
        integer file, found;

        amp_in[0]  = -0.9875;
        amp_out[0] = -16.0;
        amp_in[1]  = 1.0125;
        amp_out[1] = 16.0;

        void'($value$plusargs("seed=%d", seed));
        if ($value$plusargs("parameters=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "donestep_model: cannot open %s", path);
            while (!$feof(file)) begin
                found = $fscanf(file, "%s %f\n", name, value);
                if (found != 2)
                    $fatal(1, "donestep_model: unreadable line in %s", path);
                take(name, value);
            end
            $fclose(file);
        end
    end

    task automatic take(input string name, input real value);
        int index;
        if (name == "vrefp")
            vrefp = value;
        else if (name == "vrefn")
            vrefn = value;
        else if (name == "weight_spare")
            weight_spare = value;
        else if (name == "attenuation")
            attenuation = value;
        else if (name == "comp_offset")
            comp_offset = value;
        else if (name == "comp_noise")
            comp_noise = value;
        else if (name == "sample_noise")
            sample_noise = value;
        else if (name == "amp_points")
            amp_points = int'(value);
        else if (name == "amp_time")
            amp_time = value;
        else if (name == "amp_tau")
            amp_tau = value;
        else if (name == "amp_slew")
            amp_slew = value;
        else if (name == "resample_left_low")
            resample_left_low = value;
        else if (name == "resample_left_high")
            resample_left_high = value;
        else if ($sscanf(name, "weight_b%d", index) == 1 && index >= 0 && index <= 5)
            weight[index] = value;
        else if ($sscanf(name, "amp_in_%d", index) == 1 && index >= 0 && index < TABLE_SIZE)
            amp_in[index] = value;
        else if ($sscanf(name, "amp_out_%d", index) == 1 && index >= 0 && index < TABLE_SIZE)
            amp_out[index] = value;
        else
            $fatal(1, "donestep_model: unknown parameter %s", name);
        if (amp_points < 2 || amp_points > TABLE_SIZE)
            $fatal(1, "donestep_model: %0d transfer points", amp_points);
    endtask

    // ------------------------------------------------------------------------
    // Charge equations
    // ------------------------------------------------------------------------
    // Differential DAC level against which a held input is compared. The p
    // side takes CODE and its spare through SHIFT, the n side the complement
    // and its spare at VREFP; weights are in units of one side's mean unit.
    function automatic real dac_level(input logic [5:0] trial, input logic shifted);
        real on, total;
        on = 0.0;
        total = 0.0;
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            total += weight[bit_index];
            if (trial[bit_index])
                on += weight[bit_index];
        end
        return (2.0 * on - total - weight_spare * (shifted ? 0.0 : 1.0)) * (vrefp - vrefn)
               / (total + weight_spare);
    endfunction

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // output held by the DAC at the end of RESAMPLE, clipped where the table ends
    function automatic real transfer(input real input_v);
        if (input_v <= amp_in[0])
            return amp_out[0];
        for (int point = 1; point < amp_points; point++)
            if (input_v <= amp_in[point])
                return amp_out[point - 1] + (amp_out[point] - amp_out[point - 1])
                       * (input_v - amp_in[point - 1]) / (amp_in[point] - amp_in[point - 1]);
        return amp_out[amp_points - 1];
    endfunction

    // share of a step settled after a time, slewing first where the step is large
    function automatic real settled(input real step_v, input real time_ns);
        real size, slewing_ns;
        size = (step_v < 0.0) ? -step_v : step_v;
        if (amp_tau <= 0.0 || size == 0.0)
            return 1.0;
        if (amp_slew <= 0.0 || size <= amp_slew * amp_tau)
            return 1.0 - $exp(-time_ns / amp_tau);
        slewing_ns = (size - amp_slew * amp_tau) / amp_slew;
        if (time_ns <= slewing_ns)
            return amp_slew * time_ns / size;
        return 1.0 - amp_slew * amp_tau * $exp(-(time_ns - slewing_ns) / amp_tau) / size;
    endfunction

    // what RESAMPLE leaves of the bottom plates' jump from a coarse level
    function automatic real resample_left(input real distance);
        return distance * ((distance < 0.0) ? resample_left_low : resample_left_high);
    endfunction

    // ------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------
    real      held;
    real      output_v;
    logic     fine = 1'b0;
    logic     [5:0] coarse_code;
    realtime  amplify_start;

    always @(posedge track) fine = 1'b0;

    // bottom-plate sampling, with the sampled kT/C noise
    always @(negedge track) held = vin + sample_noise * gaussian();

    always @(posedge amplify) begin
        amplify_start = $realtime;
        coarse_code = code;
    end

    // The table holds the charge that the DAC keeps at D1 = 32, so another
    // code enters as the input that leaves the same residue at D1 = 32. What
    // RESAMPLE leaves of the bottom plates' jump from their code levels grows
    // with the distance of D1 from mid-scale, faster on one side than on the
    // other.
    always @(negedge amplify) begin
        real distance, equivalent, target, length_ns;
        distance = dac_level(coarse_code, 1'b1) - dac_level(6'd32, 1'b1);
        equivalent = held - distance;
        target = transfer(equivalent);
        length_ns = $realtime - amplify_start;
        output_v = target * settled(target, length_ns) / settled(target, amp_time)
                   + resample_left(distance);
    end

    always @(negedge resample) fine = 1'b1;

    // The comparator decides while CLK is low, on the top-plate difference.
    always @(negedge clk)
        if (en)
            cmp <= attenuation * ((fine ? output_v : held) - dac_level(code, shift))
                   - comp_offset + comp_noise * gaussian() > 0.0;

endmodule
