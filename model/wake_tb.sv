`timescale 1ns / 1ps

module wake_tb;
    logic       clk = 0;
    logic       ce = 0;
    logic       we = 0;
    logic [4:0] address = 0;
    logic [7:0] data = 0;
    logic       margin = 0;
    logic       sleep = 0;
    logic [7:0] q;
    string      path;
    int         errors = 0;
    real        fall_time;
    real        last_edge;

    biorix dut (.CLK(clk), .CE(ce), .WE(we), .A(address), .D(data), .MARGIN(margin), .SLEEP(sleep), .Q(q));

    always #5 clk = ~clk;

    // one access at the next rising edge; inputs change at the falling edge
    task automatic access(input logic write, input logic [4:0] where, input logic [7:0] value);
        @(negedge clk);
        ce = 1;
        we = write;
        address = where;
        data = value;
        @(negedge clk);
        ce = 0;
        #4.5;
    endtask

    task automatic expect_q(input string what, input logic [7:0] expected);
        if (q !== expected) begin
            $display("wake_tb: %s: q %b, expected %b", what, q, expected);
            errors++;
        end
    endtask

    initial begin
        #0.1;
        if ($value$plusargs("parameters=%s", path)) dut.load(path);
        access(1, 3, 8'h5a);
        access(0, 3, 8'h00);
        expect_q("awake read", 8'h5a);

        // asleep, edges are ignored and q holds
        @(negedge clk);
        sleep = 1;
        access(1, 3, 8'hff);
        access(0, 9, 8'h00);
        expect_q("read in sleep", 8'h5a);
        if (dut.word[3] !== 8'h5a) begin
            $display("wake_tb: a write in sleep changed word 3 to %b", dut.word[3]);
            errors++;
        end

        // while waking, reads give unknown q and writes are stored
        @(negedge clk);
        sleep = 0;
        fall_time = $realtime;
        if (dut.t_wake <= 60.0) $fatal(1, "wake_tb: wake time %.3f ns is too short to test", dut.t_wake);
        access(0, 3, 8'h00);
        expect_q("read while waking", 8'hxx);
        access(1, 7, 8'h0f);
        if (dut.word[7] !== 8'h0f || dut.word[3] !== 8'h5a) begin
            $display("wake_tb: a write while waking left word 7 %b and word 3 %b", dut.word[7], dut.word[3]);
            errors++;
        end

        // reads at the last edge before the wake time and at the next one
        last_edge = fall_time + 5.0 + 10.0 * ($ceil((dut.t_wake - 5.0) / 10.0) - 1.0);
        #(last_edge - 6.0 - $realtime);
        @(negedge clk);
        ce = 1;
        we = 0;
        address = 3;
        #14.5;
        expect_q("read just before the wake time", 8'hxx);
        #10;
        expect_q("read at the first edge after the wake time", 8'h5a);
        ce = 0;
        access(0, 7, 8'h00);
        expect_q("read of the word written while waking", 8'h0f);

        // a second sleep restarts the wake time
        @(negedge clk);
        sleep = 1;
        @(negedge clk);
        sleep = 0;
        access(0, 3, 8'h00);
        expect_q("read just after a second sleep", 8'hxx);

        // an unknown SLEEP leaves a read and the written word unknown, and
        // counts as a sleep
        #(dut.t_wake);
        access(0, 3, 8'h00);
        expect_q("read after the second wake", 8'h5a);
        @(negedge clk);
        sleep = 1'bx;
        access(1, 9, 8'h33);
        if (dut.word[9] !== 8'hxx) begin
            $display("wake_tb: a write with SLEEP unknown left word 9 %b", dut.word[9]);
            errors++;
        end
        access(0, 3, 8'h00);
        expect_q("read with SLEEP unknown", 8'hxx);
        @(negedge clk);
        sleep = 0;
        access(0, 3, 8'h00);
        expect_q("read just after SLEEP leaves unknown", 8'hxx);
        #(dut.t_wake);
        access(0, 3, 8'h00);
        expect_q("read after the wake time", 8'h5a);

        if (errors != 0) $fatal(1, "wake_tb: %0d wrong results", errors);
        $display("wake_time_ns = %.3f", dut.t_wake);
        $display("wake_errors = 0");
    end
endmodule
