module biorix_bist #(
    parameter int WAKE_CYCLES = 100
) (
    input  logic       clk,
    input  logic       reset_n,

    input  logic       test_run,
    input  logic       test_margin,
    output logic       test_done,
    output logic       test_pass,
    output logic       test_fail,
    output logic [4:0] test_fail_address,
    output logic [2:0] test_fail_element,

    input  logic       system_ce,
    input  logic       system_we,
    input  logic [4:0] system_address,
    input  logic [7:0] system_data,
    input  logic       system_margin,
    input  logic       system_sleep,

    output logic       macro_ce,
    output logic       macro_we,
    output logic [4:0] macro_address,
    output logic [7:0] macro_data,
    output logic       macro_margin,
    output logic       macro_sleep,
    input  logic [7:0] macro_q
);

    localparam logic [1:0] IDLE = 2'd0, MARCH = 2'd1, DRAIN = 2'd2, FINISHED = 2'd3;
    localparam logic [2:0] LAST_ELEMENT = 3'd5;

    logic [1:0] state;
    logic       run_previous;
    logic [2:0] element;
    logic [4:0] address;
    logic       write_phase;
    logic [1:0] drain_count;
    logic [$clog2(WAKE_CYCLES + 1) - 1:0] wake_count;

    // tags of the access held in the macro_* registers, then of the read in flight
    logic       issue_read;
    logic       issue_expect;
    logic [2:0] issue_element;
    logic       check_read;
    logic       check_expect;
    logic [2:0] check_element;
    logic [4:0] check_address;

    // march c-: up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0
    function automatic logic is_descending(input logic [2:0] index);
        return (index == 3'd3) || (index == 3'd4);
    endfunction

    logic descending, has_read, has_write, read_value, write_value;
    assign descending  = is_descending(element);
    assign has_read    = (element != 3'd0);
    assign has_write   = (element != LAST_ELEMENT);
    assign read_value  = (element == 3'd2) || (element == 3'd4);
    assign write_value = (element == 3'd1) || (element == 3'd3);

    logic reading, last_address, step;
    assign reading      = has_read && !write_phase;
    assign last_address = descending ? (address == 5'd0) : (address == 5'd31);
    assign step         = !has_write || write_phase || !has_read;

    logic start;
    assign start = test_run && !run_previous;

    always_ff @(posedge clk) begin
        if (!reset_n) begin
            state             <= IDLE;
            run_previous      <= 1'b0;
            element           <= 3'd0;
            address           <= 5'd0;
            write_phase       <= 1'b0;
            drain_count       <= 2'd0;
            issue_read        <= 1'b0;
            issue_expect      <= 1'b0;
            issue_element     <= 3'd0;
            check_read        <= 1'b0;
            check_expect      <= 1'b0;
            check_element     <= 3'd0;
            check_address     <= 5'd0;
            test_done         <= 1'b0;
            test_fail         <= 1'b0;
            test_fail_address <= 5'd0;
            test_fail_element <= 3'd0;
            macro_ce          <= 1'b0;
            macro_we          <= 1'b0;
            macro_address     <= 5'd0;
            macro_data        <= 8'h00;
            macro_margin      <= 1'b0;
            macro_sleep       <= 1'b0;
            wake_count        <= WAKE_CYCLES;
        end else begin
            run_previous <= test_run;

            // The macro's bias takes up to 1 us to settle after sleep, and the
            // macro may have been asleep before reset, so the March waits until
            // WAKE_CYCLES (1 us at 100 MHz) have passed with the macro awake.
            if (macro_sleep) wake_count <= WAKE_CYCLES;
            else if (wake_count != 0) wake_count <= wake_count - 1'b1;

            // read in flight, checked one cycle after the macro captured it
            check_read    <= issue_read;
            check_expect  <= issue_expect;
            check_element <= issue_element;
            check_address <= macro_address;
            if (check_read && macro_q != {8{check_expect}} && !test_fail) begin
                test_fail         <= 1'b1;
                test_fail_address <= check_address;
                test_fail_element <= check_element;
            end

            issue_read <= 1'b0;
            case (state)
                // SLEEP gates the macro's clock, so a change while CLK is high
                // cuts that cycle short or adds an edge. macro_sleep changes
                // only at an edge with macro_ce low before and after it, and an
                // access asked for with system_sleep is dropped, as the macro
                // would ignore it.
                IDLE, FINISHED: begin
                    macro_ce     <= system_ce && !system_sleep && !macro_sleep && !test_run;
                    macro_we     <= system_we;
                    macro_address <= system_address;
                    macro_data   <= system_data;
                    macro_margin <= test_run ? test_margin : system_margin;
                    macro_sleep  <= system_sleep && !test_run && (macro_sleep || !macro_ce);
                    if (start) begin
                        state             <= MARCH;
                        element           <= 3'd0;
                        address           <= 5'd0;
                        write_phase       <= 1'b0;
                        test_done         <= 1'b0;
                        test_fail         <= 1'b0;
                        test_fail_address <= 5'd0;
                        test_fail_element <= 3'd0;
                        macro_ce          <= 1'b0;
                        macro_margin      <= test_margin;
                    end
                end

                MARCH: if (wake_count != 0) begin
                    macro_ce      <= 1'b0;
                    macro_sleep   <= 1'b0;
                    macro_margin  <= test_margin;
                end else begin
                    macro_ce      <= 1'b1;
                    macro_sleep   <= 1'b0;
                    macro_we      <= !reading;
                    macro_address <= address;
                    macro_data    <= {8{write_value}};
                    macro_margin  <= test_margin;
                    issue_read    <= reading;
                    issue_expect  <= read_value;
                    issue_element <= element;

                    if (step) begin
                        write_phase <= 1'b0;
                        if (last_address) begin
                            if (element == LAST_ELEMENT) begin
                                state       <= DRAIN;
                                drain_count <= 2'd0;
                            end else begin
                                element <= element + 3'd1;
                                address <= is_descending(element + 3'd1) ? 5'd31 : 5'd0;
                            end
                        end else begin
                            address <= descending ? address - 5'd1 : address + 5'd1;
                        end
                    end else begin
                        write_phase <= 1'b1;
                    end
                end

                DRAIN: begin
                    macro_ce     <= 1'b0;
                    macro_sleep  <= 1'b0;
                    macro_margin <= test_margin;
                    drain_count  <= drain_count + 2'd1;
                    if (drain_count == 2'd2) begin
                        state     <= FINISHED;
                        test_done <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase

            // the tester owns the macro only while test_run is high
            if (state != IDLE && !test_run) begin
                state    <= IDLE;
                macro_ce <= 1'b0;
            end
        end
    end

    assign test_pass = test_done && !test_fail;

endmodule
