`timescale 1ns / 1ps

module bist_reset_tb;

    logic       clk = 1'b0;
    logic       reset_n;
    logic       test_run, test_margin;
    logic       system_ce, system_we, system_margin, system_sleep;
    logic [4:0] system_address;
    logic [7:0] system_data;
    wire        test_done, test_pass, test_fail;
    wire  [4:0] test_fail_address;
    wire  [2:0] test_fail_element;
    wire        macro_ce, macro_we, macro_margin, macro_sleep;
    wire  [4:0] macro_address;
    wire  [7:0] macro_data, macro_q;

    always #5 clk = ~clk;

    biorix_bist bist (
        .clk, .reset_n,
        .test_run, .test_margin, .test_done, .test_pass, .test_fail,
        .test_fail_address, .test_fail_element,
        .system_ce, .system_we, .system_address, .system_data, .system_margin, .system_sleep,
        .macro_ce, .macro_we, .macro_address, .macro_data, .macro_margin, .macro_sleep, .macro_q
    );

    biorix dut (
        .CLK(clk), .CE(macro_ce), .WE(macro_we), .A(macro_address), .D(macro_data),
        .MARGIN(macro_margin), .SLEEP(macro_sleep), .Q(macro_q)
    );

    // every output bit, in one vector
    wire [27:0] outputs = {test_done, test_pass, test_fail, test_fail_address, test_fail_element,
                           macro_ce, macro_we, macro_address, macro_data, macro_margin, macro_sleep};

    logic       watching = 1'b0;
    logic [27:0] seen_unknown = '0;
    int         samples = 0;

    // sampled 0.1 ns before every clock edge
    always @(clk) begin
        #4.9;
        if (watching) begin
            for (int index = 0; index < 28; index++)
                if ($isunknown(outputs[index])) seen_unknown[index] = 1'b1;
            samples++;
        end
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    initial begin
        int unknown;

        // reset held with every other input still unknown, as at power-up
        reset_n = 1'b0;
        cycles(1);
        watching = 1'b1;
        cycles(2);

        test_run = 1'b0;
        test_margin = 1'b0;
        system_ce = 1'b0;
        system_we = 1'b0;
        system_address = 5'd0;
        system_data = 8'h00;
        system_margin = 1'b0;
        system_sleep = 1'b0;
        cycles(2);
        reset_n = 1'b1;
        cycles(8);

        // a system write, then a full run with the margin pin high
        system_ce = 1'b1;
        system_we = 1'b1;
        system_address = 5'd9;
        system_data = 8'h81;
        cycles(1);
        system_ce = 1'b0;
        cycles(2);
        test_margin = 1'b1;
        test_run = 1'b1;
        cycles(440);
        test_run = 1'b0;
        cycles(4);
        watching = 1'b0;

        unknown = 0;
        for (int index = 0; index < 28; index++) unknown += seen_unknown[index];
        $display("output bits sampled %0d times, unknown bits %b, done %b pass %b", samples, seen_unknown,
            test_done, test_pass);
        if (test_done !== 1'b1 || test_pass !== 1'b1) $fatal(1, "bist_reset_tb: the run after reset did not pass");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
