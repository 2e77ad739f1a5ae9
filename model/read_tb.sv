`timescale 1ns / 1ps

module read_tb;
    logic       clk = 0;
    logic       ce = 0;
    logic       we = 0;
    logic [4:0] address = 0;
    logic [7:0] data = 0;
    logic       margin = 0;
    logic       sleep = 0;
    logic [7:0] q;
    real        edge_time;
    real        access = 0.0;
    int         flips = 0;
    string      path;
    logic       timed = 0;
    logic [7:0] previous = 0;

    biorix dut (.CLK(clk), .CE(ce), .WE(we), .A(address), .D(data), .MARGIN(margin), .SLEEP(sleep), .Q(q));

    always #5 clk = ~clk;

    always @(posedge clk) edge_time = $realtime;

    // every bit that changes after the edge of a timed read
    always @(q) begin
        if (timed && $realtime - edge_time > access) access = $realtime - edge_time;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (timed && q[bit_index] !== previous[bit_index]) flips++;
        previous = q;
    end

    // one read a cycle; inputs change at the falling edge
    task automatic read_word(input logic [4:0] where, input logic measured);
        @(negedge clk);
        ce = 1;
        we = 0;
        address = where;
        timed = measured;
    endtask

    // the whole-macro model_read's data and order, after an untimed first read
    initial begin
        #0.1;
        if ($value$plusargs("parameters=%s", path)) dut.load(path);
        dut.word[0] = 8'h55;
        dut.word[31] = 8'haa;
        read_word(31, 0);
        read_word(0, 1);
        read_word(31, 1);
        @(negedge clk);
        ce = 0;
        @(negedge clk);
        ce = 0;
        timed = 0;
        if (flips != 16) $fatal(1, "read_tb: %0d of 16 q edges", flips);
        $display("model_access_ns = %.4f", access);
    end
endmodule
