`timescale 1ns / 1ps

module bist_tb;

    localparam int ACCESSES = 320;
    localparam int TIMEOUT_CYCLES = 520;

    typedef enum int {
        NONE, STUCK_1, STUCK_0, STUCK_1_TWICE, RISE_BLOCKED, FALL_BLOCKED, FALL_BLOCKED_TWICE,
        COUPLE_RISE_SET_UPWARD, COUPLE_RISE_SET_DOWNWARD, COUPLE_FALL_CLEAR_DOWNWARD,
        COUPLE_FALL_SET_UPWARD, DECODER_ALIAS
    } fault_kind;

    logic       clk = 1'b0;
    logic       reset_n = 1'b0;
    logic       test_run = 1'b0;
    logic       test_margin = 1'b0;
    logic       test_done, test_pass, test_fail;
    logic [4:0] test_fail_address;
    logic [2:0] test_fail_element;
    logic       system_ce = 1'b0;
    logic       system_we = 1'b0;
    logic [4:0] system_address = 5'd0;
    logic [7:0] system_data = 8'h00;
    logic       system_margin = 1'b0;
    logic       system_sleep = 1'b0;
    logic       macro_ce, macro_we, macro_margin, macro_sleep;
    logic [4:0] macro_address, model_address;
    logic [7:0] macro_data, macro_q;

    fault_kind fault = NONE;
    int        failures = 0;

    always #5 clk = ~clk;

    biorix_bist bist (
        .clk, .reset_n,
        .test_run, .test_margin, .test_done, .test_pass, .test_fail,
        .test_fail_address, .test_fail_element,
        .system_ce, .system_we, .system_address, .system_data, .system_margin, .system_sleep,
        .macro_ce, .macro_we, .macro_address, .macro_data, .macro_margin, .macro_sleep, .macro_q
    );

    // address decoder fault: address 12 selects word 28, word 12 is never reached
    assign model_address = (fault == DECODER_ALIAS && macro_address == 5'd12) ? 5'd28 : macro_address;

    biorix dut (
        .CLK(clk), .CE(macro_ce), .WE(macro_we), .A(model_address), .D(macro_data),
        .MARGIN(macro_margin), .SLEEP(macro_sleep), .Q(macro_q)
    );

    // stuck-at faults
    always @(dut.word[20] or fault)
        if ((fault == STUCK_1 || fault == STUCK_1_TWICE) && dut.word[20][7] !== 1'b1)
            dut.word[20][7] = 1'b1;

    always @(dut.word[4] or fault)
        if (fault == STUCK_1_TWICE && dut.word[4][1] !== 1'b1)
            dut.word[4][1] = 1'b1;

    always @(dut.word[31] or fault)
        if (fault == STUCK_0 && dut.word[31][5] !== 1'b0)
            dut.word[31][5] = 1'b0;

    // transition faults, each watcher keeping the bit's previous value
    logic rise_previous, fall_previous, fall_second_previous;

    always @(dut.word[0]) begin
        if (fault == RISE_BLOCKED && rise_previous === 1'b0 && dut.word[0][4] === 1'b1)
            dut.word[0][4] = 1'b0;
        rise_previous = dut.word[0][4];
    end

    always @(dut.word[7]) begin
        if ((fault == FALL_BLOCKED || fault == FALL_BLOCKED_TWICE) && fall_previous === 1'b1
                && dut.word[7][0] === 1'b0)
            dut.word[7][0] = 1'b1;
        fall_previous = dut.word[7][0];
    end

    always @(dut.word[11]) begin
        if (fault == FALL_BLOCKED_TWICE && fall_second_previous === 1'b1 && dut.word[11][6] === 1'b0)
            dut.word[11][6] = 1'b1;
        fall_second_previous = dut.word[11][6];
    end

    // idempotent coupling faults between words, aggressor bit to victim bit
    logic rise_upward_previous, rise_downward_previous, fall_downward_previous, fall_upward_previous;

    always @(dut.word[3]) begin
        if (fault == COUPLE_RISE_SET_UPWARD && rise_upward_previous === 1'b0 && dut.word[3][2] === 1'b1)
            dut.word[22][2] = 1'b1;
        rise_upward_previous = dut.word[3][2];
    end

    always @(dut.word[25]) begin
        if (fault == COUPLE_RISE_SET_DOWNWARD && rise_downward_previous === 1'b0 && dut.word[25][3] === 1'b1)
            dut.word[9][3] = 1'b1;
        rise_downward_previous = dut.word[25][3];
    end

    always @(dut.word[30]) begin
        if (fault == COUPLE_FALL_CLEAR_DOWNWARD && fall_downward_previous === 1'b1 && dut.word[30][5] === 1'b0)
            dut.word[14][5] = 1'b0;
        fall_downward_previous = dut.word[30][5];
    end

    always @(dut.word[3]) begin
        if (fault == COUPLE_FALL_SET_UPWARD && fall_upward_previous === 1'b1 && dut.word[3][6] === 1'b0)
            dut.word[17][6] = 1'b1;
        fall_upward_previous = dut.word[3][6];
    end

    // expected march c- accesses, in order
    logic       expected_we [0:ACCESSES-1];
    logic [4:0] expected_address [0:ACCESSES-1];
    logic [7:0] expected_data [0:ACCESSES-1];

    initial begin
        int count;
        int target;

        count = 0;
        for (int element = 0; element < 6; element++) begin
            for (int offset = 0; offset < 32; offset++) begin
                target = (element == 3 || element == 4) ? 31 - offset : offset;
                if (element != 0) begin
                    expected_we[count] = 1'b0;
                    expected_address[count] = target;
                    expected_data[count] = 8'h00;
                    count++;
                end
                if (element != 5) begin
                    expected_we[count] = 1'b1;
                    expected_address[count] = target;
                    expected_data[count] = (element == 1 || element == 3) ? 8'hff : 8'h00;
                    count++;
                end
            end
        end
        if (count != ACCESSES) $fatal(1, "bist_tb: %0d expected accesses", count);
    end

    // The macro's SLEEP gates its clock, so it may change only at an edge with
    // CE low before and after it. Checked at every edge of the whole test.
    localparam real WAKE_NS = 1000.0;
    logic sleep_before = 1'b0;
    logic ce_before = 1'b0;
    real  asleep_edge = 0.0;
    int   sleep_errors = 0;

    always @(posedge clk) begin
        if (!$isunknown(sleep_before) && !$isunknown(macro_sleep) && macro_sleep !== sleep_before
                && (ce_before !== 1'b0 || macro_ce !== 1'b0)) begin
            $display("  macro_sleep changed beside an access at %0.1f ns", $realtime);
            sleep_errors++;
        end
        if (macro_sleep !== 1'b0) asleep_edge = $realtime;
        sleep_before = macro_sleep;
        ce_before = macro_ce;
    end

    // sequence check at every edge of a run
    logic checking = 1'b0;
    int   access_count;
    int   sequence_errors;

    always @(posedge clk) begin
        // a read that returns unknown data would pass the controller's compare
        if (checking && bist.check_read === 1'b1 && $isunknown(macro_q)) begin
            if (sequence_errors == 0) $display("  unknown q %b", macro_q);
            sequence_errors++;
        end

        // the macro stays awake from the cycle after the start, and the first
        // access waits out the longest wake-up time that the wake_up row allows
        if (checking && bist.state !== 2'd0 && macro_sleep !== 1'b0) begin
            if (sequence_errors == 0) $display("  macro asleep during the run");
            sequence_errors++;
        end
        if (checking && macro_ce === 1'b1 && $realtime - asleep_edge < WAKE_NS) begin
            if (sequence_errors == 0) $display("  access %0.1f ns after the macro woke", $realtime - asleep_edge);
            sequence_errors++;
        end

        if (checking && macro_ce === 1'b1) begin
            if (access_count >= ACCESSES) begin
                sequence_errors++;
            end else if (macro_we !== expected_we[access_count]
                    || macro_address !== expected_address[access_count]
                    || (macro_we && macro_data !== expected_data[access_count])
                    || macro_margin !== test_margin) begin
                if (sequence_errors == 0)
                    $display("  access %0d: we %b address %0d data %h margin %b, expected we %b address %0d data %h",
                        access_count, macro_we, macro_address, macro_data, macro_margin,
                        expected_we[access_count], expected_address[access_count],
                        expected_data[access_count]);
                sequence_errors++;
            end
            access_count++;
        end else if (checking && macro_ce !== 1'b0) begin
            sequence_errors++;
        end
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic reset_controller();
        reset_n = 1'b0;
        test_run = 1'b0;
        cycles(3);
        reset_n = 1'b1;
        cycles(2);
    endtask

    // one march run, each departure from the expected result counting once
    task automatic march(input string name, input fault_kind kind, input logic margin,
            input logic expect_fail, input logic [4:0] expect_address, input logic [2:0] expect_element,
            input logic asleep = 1'b0);
        int    waited;
        int    errors;
        string expected;

        // every word unknown, as at power-up, before the fault is switched in
        fault = NONE;
        #0.1;
        for (int index = 0; index < 32; index++) dut.word[index] = 8'hxx;
        #0.1;
        fault = kind;
        test_margin = margin;
        reset_controller();

        // asleep long enough that the wait after reset has run out
        errors = 0;
        if (asleep) begin
            system_sleep = 1'b1;
            cycles(2 * bist.WAKE_CYCLES);
            if (macro_sleep !== 1'b1) begin
                $display("%s: the macro is not asleep before the run", name);
                errors++;
            end
        end

        // a system write held on the pins must not reach the macro during the run
        system_ce = 1'b1;
        system_we = 1'b1;
        system_address = 5'd5;
        system_data = 8'h3c;
        system_margin = !margin;

        access_count = 0;
        sequence_errors = 0;
        checking = 1'b1;
        test_run = 1'b1;
        waited = 0;
        while (test_done !== 1'b1 && waited < TIMEOUT_CYCLES) begin
            cycles(1);
            waited++;
        end
        cycles(2);
        checking = 1'b0;

        if (test_done !== 1'b1) begin
            $display("%s: never finished", name);
            errors++;
        end else begin
            if (test_fail !== expect_fail || test_pass !== !expect_fail) errors++;
            if (expect_fail && (test_fail_address !== expect_address || test_fail_element !== expect_element))
                errors++;
        end
        if (access_count != ACCESSES || sequence_errors != 0) begin
            $display("%s: %0d accesses, %0d departures from march c-", name, access_count, sequence_errors);
            errors++;
        end
        expected = "pass";
        if (expect_fail) expected = $sformatf("fail %0d in M%0d", expect_address, expect_element);
        $display("%-28s margin %b  done %b pass %b fail %b address %0d element %0d  expected %s  %s",
            name, margin, test_done, test_pass, test_fail, test_fail_address, test_fail_element,
            expected, errors == 0 ? "ok" : "MISMATCH");
        failures += errors;

        system_ce = 1'b0;
        system_we = 1'b0;
        test_run = 1'b0;
        cycles(2);
        if (macro_sleep !== system_sleep) begin
            $display("%s: macro_sleep %b after the run, system_sleep %b", name, macro_sleep, system_sleep);
            failures++;
        end
        system_sleep = 1'b0;
        fault = NONE;
    endtask

    // the system's own accesses reach the macro one cycle after its pins
    task automatic system_access();
        int errors;

        reset_controller();
        system_margin = 1'b1;
        system_ce = 1'b1;
        system_we = 1'b1;
        system_address = 5'd13;
        system_data = 8'ha5;
        cycles(1);
        system_address = 5'd14;
        system_data = 8'h5a;
        cycles(1);
        system_we = 1'b0;
        system_address = 5'd13;
        cycles(1);
        system_ce = 1'b0;
        cycles(2);

        errors = 0;
        if (macro_q !== 8'ha5 || dut.word[13] !== 8'ha5 || dut.word[14] !== 8'h5a) errors++;
        if (macro_margin !== 1'b1 || test_done !== 1'b0 || test_fail !== 1'b0) errors++;
        $display("%-28s q %h  expected a5  %s", "system access", macro_q, errors == 0 ? "ok" : "MISMATCH");
        failures += errors;
        system_margin = 1'b0;
    endtask

    // System sleep: an access asked for with system_sleep is dropped, sleep
    // waits for a cycle without an access, the macro ignores its pins while
    // asleep, and after the wake-up time it reads what it held.
    task automatic system_sleep_access();
        int errors;

        reset_controller();
        system_ce = 1'b1;
        system_we = 1'b1;
        system_address = 5'd20;
        system_data = 8'h66;
        cycles(1);
        system_sleep = 1'b1;
        system_address = 5'd21;
        system_data = 8'h99;
        cycles(1);
        system_address = 5'd20;
        system_data = 8'h00;
        cycles(5);

        errors = 0;
        if (macro_sleep !== 1'b1 || macro_ce !== 1'b0) errors++;
        system_we = 1'b0;
        system_sleep = 1'b0;
        cycles(1);
        system_ce = 1'b0;
        repeat (int'(WAKE_NS / 10.0)) @(posedge clk);
        #1;
        system_ce = 1'b1;
        cycles(1);
        system_ce = 1'b0;
        cycles(2);
        if (macro_q !== 8'h66 || dut.word[20] !== 8'h66 || dut.word[21] === 8'h99) errors++;
        $display("%-28s q %h  expected 66  %s", "system sleep", macro_q, errors == 0 ? "ok" : "MISMATCH");
        failures += errors;
    endtask

    initial begin
        #0.5;
        system_access();
        system_sleep_access();

        march("fault free",              NONE,                       1'b0, 1'b0, 5'd0,  3'd0);
        march("fault free",              NONE,                       1'b1, 1'b0, 5'd0,  3'd0);
        march("fault free, asleep at start", NONE,                   1'b0, 1'b0, 5'd0,  3'd0, 1'b1);
        march("stuck at 1, word 20",     STUCK_1,                    1'b0, 1'b1, 5'd20, 3'd1);
        march("stuck at 1, words 20, 4", STUCK_1_TWICE,              1'b0, 1'b1, 5'd4,  3'd1);
        march("stuck at 0, word 31",     STUCK_0,                    1'b1, 1'b1, 5'd31, 3'd2);
        march("rise blocked, word 0",    RISE_BLOCKED,               1'b0, 1'b1, 5'd0,  3'd2);
        march("fall blocked, word 7",    FALL_BLOCKED,               1'b0, 1'b1, 5'd7,  3'd3);
        march("fall blocked, words 7, 11", FALL_BLOCKED_TWICE,       1'b0, 1'b1, 5'd11, 3'd3);
        march("rise of 3 sets 22",       COUPLE_RISE_SET_UPWARD,     1'b0, 1'b1, 5'd22, 3'd1);
        march("rise of 25 sets 9",       COUPLE_RISE_SET_DOWNWARD,   1'b0, 1'b1, 5'd9,  3'd3);
        march("fall of 30 clears 14",    COUPLE_FALL_CLEAR_DOWNWARD, 1'b0, 1'b1, 5'd14, 3'd4);
        march("fall of 3 sets 17",       COUPLE_FALL_SET_UPWARD,     1'b1, 1'b1, 5'd17, 3'd5);
        march("address 12 selects 28",   DECODER_ALIAS,              1'b0, 1'b1, 5'd28, 3'd1);

        if (sleep_errors != 0) $display("macro_sleep changed beside an access %0d times", sleep_errors);
        failures += sleep_errors;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
