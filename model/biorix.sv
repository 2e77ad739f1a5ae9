`timescale 1ns / 1ps

module biorix #(
    parameter string PARAMETERS = "",
    parameter int    SEED = 1
) (
    input  logic       CLK,
    input  logic       CE,
    input  logic       WE,
    input  logic [4:0] A,
    input  logic [7:0] D,
    input  logic       MARGIN,
    input  logic       SLEEP,
    output logic [7:0] Q
);

    // Defaults are the tt parameters of an earlier model bench run (2026-12-25,
    // row before its redraw, schematic array), not the figures listed under
    // Results in doc/model.rst; they let the model run without a parameter file.

    // stage delays, ns
    real t_clk_wl = 0.646898;
    real t_wl_sae = 0.553753;
    real t_sae_q = 0.933255;

    // bitline: cell read current (uA) into the selected bitline's load (fF)
    real i_cell = 55.8117;
    real c_bitline = 90.9448;

    // sensing under the read's own timing, [0] MARGIN low, [1] MARGIN high:
    // share of the split that the nominal amplifier holds as margin, offset
    // mean and sigma (mV) of the sampled amplifiers
    real transfer [0:1] = '{0.261946, 0.210824};
    real offset_mean [0:1] = '{2.28524, 5.14091};
    real offset_sigma [0:1] = '{3.04358, 3.36915};

    // bias settling after SLEEP falls, ns
    real t_wake = 214.451;

    logic [7:0] word [0:31];
    real normal [0:7];
    logic asleep = 1'b0;
    real settled_at = 0.0;

    // parameter file, one "name value" a line
    task automatic load(input string path);
        int    file;
        int    count;
        string line;
        string name;
        real   value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "biorix: cannot open %s", path);
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2) $fatal(1, "biorix: unread line in %s: %s", path, line);
            if (name == "t_clk_wl_ns") t_clk_wl = value;
            else if (name == "t_wl_sae_ns") t_wl_sae = value;
            else if (name == "t_sae_q_ns") t_sae_q = value;
            else if (name == "i_cell_ua") i_cell = value;
            else if (name == "c_bitline_ff") c_bitline = value;
            else if (name == "transfer_low") transfer[0] = value;
            else if (name == "transfer_high") transfer[1] = value;
            else if (name == "offset_mean_low_mv") offset_mean[0] = value;
            else if (name == "offset_mean_high_mv") offset_mean[1] = value;
            else if (name == "offset_sigma_low_mv") offset_sigma[0] = value;
            else if (name == "offset_sigma_high_mv") offset_sigma[1] = value;
            else if (name == "wake_ns") t_wake = value;
            else $fatal(1, "biorix: unknown parameter %s in %s", name, path);
        end
        $fclose(file);
    endtask

    // one standard normal draw per amplifier, shared by both MARGIN states
    task automatic draw(input int die);
        int seed;

        seed = die;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            normal[bit_index] = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endtask

    initial begin
        if (PARAMETERS != "") load(PARAMETERS);
        draw(SEED);
        // Q starts low here; the circuit's Q is undefined until the first read
        Q = 8'h00;
    end

    function automatic real access_ns();
        return t_clk_wl + t_wl_sae + t_sae_q;
    endfunction

    // split at sense enable, mV
    function automatic real split_mv();
        return 1.0e3 * i_cell * t_wl_sae / c_bitline;
    endfunction

    function automatic real offset_mv(input int bit_index);
        int margin;

        margin = MARGIN ? 1 : 0;
        return offset_mean[margin] + offset_sigma[margin] * normal[bit_index];
    endfunction

    // an amplifier reads its stored value while the passed split outweighs its offset
    function automatic logic sense(input int bit_index, input logic stored);
        real passed;

        passed = transfer[MARGIN ? 1 : 0] * split_mv();
        if (stored === 1'bx || stored === 1'bz) return 1'bx;
        if (stored) return (passed + offset_mv(bit_index) > 0.0) ? 1'b1 : 1'b0;
        return (passed - offset_mv(bit_index) > 0.0) ? 1'b0 : 1'b1;
    endfunction

    // The bias is off while SLEEP is high and settles t_wake after it falls.
    // An unknown SLEEP counts as high.
    always @(SLEEP) begin
        if (SLEEP !== 1'b0) asleep = 1'b1;
        else if (asleep) begin
            asleep = 1'b0;
            settled_at = $realtime + t_wake;
        end
    end

    // Inputs are captured at the edge, as by the macro's flip-flops, unless
    // SLEEP holds the clock off. A read before the bias has settled gives
    // unknown data, while a write, which does not use the bias, is stored.
    // With SLEEP unknown an access may or may not happen.
    always @(posedge CLK) begin
        if (SLEEP === 1'b0) begin
            if (CE === 1'b1 && WE === 1'b1)
                fork write_word(A, D); join_none
            else if (CE === 1'b1 && WE === 1'b0)
                fork read_word(A, $realtime >= settled_at); join_none
        end else if (SLEEP !== 1'b1) begin
            if (CE === 1'b1 && WE === 1'b1)
                fork write_word(A, 8'hxx); join_none
            else if (CE === 1'b1 && WE === 1'b0)
                fork read_word(A, 1'b0); join_none
        end
    end

    task automatic write_word(input logic [4:0] where, input logic [7:0] value);
        #(t_clk_wl) word[where] = value;
    endtask

    task automatic read_word(input logic [4:0] where, input logic settled);
        logic [7:0] sensed;

        #(t_clk_wl + t_wl_sae);
        for (int bit_index = 0; bit_index < 8; bit_index++)
            sensed[bit_index] = settled ? sense(bit_index, word[where][bit_index]) : 1'bx;
        #(t_sae_q) Q = sensed;
    endtask

endmodule
