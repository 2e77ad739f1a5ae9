`timescale 1ns / 1ps

module march_tb;
    logic       clk = 0;
    logic       ce = 0;
    logic       we = 0;
    logic [4:0] address = 0;
    logic [7:0] data = 0;
    logic       margin = 0;
    logic       sleep = 0;
    logic [7:0] q;
    logic [7:0] failed [0:31];
    string      path;
    int         dies;
    int         die;

    biorix dut (.CLK(clk), .CE(ce), .WE(we), .A(address), .D(data), .MARGIN(margin), .SLEEP(sleep), .Q(q));

    always #5 clk = ~clk;

    // inputs change at the falling edge and are captured at the next rising one
    task automatic write_word(input int where, input logic [7:0] value);
        @(negedge clk);
        ce = 1;
        we = 1;
        address = where;
        data = value;
    endtask

    // q is compared just before the following rising edge
    task automatic read_word(input int where, input logic [7:0] expected);
        @(negedge clk);
        ce = 1;
        we = 0;
        address = where;
        @(negedge clk);
        ce = 0;
        #4.5;
        failed[where] = failed[where] | (q ^ expected);
    endtask

    // up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0, counting the
    // bits with any wrong read
    task automatic march(output int count);
        for (int word = 0; word < 32; word++) failed[word] = 8'h00;
        for (int word = 0; word < 32; word++) write_word(word, 8'h00);
        for (int word = 0; word < 32; word++) begin
            read_word(word, 8'h00);
            write_word(word, 8'hff);
        end
        for (int word = 0; word < 32; word++) begin
            read_word(word, 8'hff);
            write_word(word, 8'h00);
        end
        for (int word = 31; word >= 0; word--) begin
            read_word(word, 8'h00);
            write_word(word, 8'hff);
        end
        for (int word = 31; word >= 0; word--) begin
            read_word(word, 8'hff);
            write_word(word, 8'h00);
        end
        for (int word = 0; word < 32; word++) read_word(word, 8'h00);
        @(negedge clk);
        ce = 0;
        count = 0;
        for (int word = 0; word < 32; word++)
            for (int bit_index = 0; bit_index < 8; bit_index++)
                if (failed[word][bit_index] !== 1'b0) count++;
    endtask

    initial begin
        int low;
        int high;
        int failing_low;
        int failing_high;

        #0.1;
        if ($value$plusargs("parameters=%s", path)) dut.load(path);
        if (!$value$plusargs("die=%d", die)) die = 1;
        if (!$value$plusargs("dies=%d", dies)) dies = 0;

        // one die, or the screen of dies 1 to +dies
        if (dies == 0) begin
            dut.draw(die);
            margin = 0;
            march(low);
            margin = 1;
            march(high);
            $display("failing_bits_low = %0d", low);
            $display("failing_bits_high = %0d", high);
        end else begin
            failing_low = 0;
            failing_high = 0;
            for (die = 1; die <= dies; die++) begin
                dut.draw(die);
                margin = 0;
                march(low);
                margin = 1;
                march(high);
                failing_low += (low > 0);
                failing_high += (high > 0);
            end
            $display("dies = %0d", dies);
            $display("failing_dies_low = %0d", failing_low);
            $display("failing_dies_high = %0d", failing_high);
        end
        $finish;
    end
endmodule
