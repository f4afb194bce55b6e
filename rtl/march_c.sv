// March C- self-test controller for the Butwing macro.
// After a start it walks the six March C- elements over the 16 words with solid backgrounds (0 is 0x0000 and
// 1 is 0xFFFF), one access a clock from registered A, D, WE and RE. The macro registers each access on the next
// edge, so a read's Q is compared on the edge after that, and the first failing word and its lowest failing bit
// are kept. done and pass rise together once the last read has been compared, and the asynchronous reset
// clears every output.

module march_c (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        start,
    input  logic [15:0] Q,
    output logic [3:0]  A,
    output logic [15:0] D,
    output logic        WE,
    output logic        RE,
    output logic        done,
    output logic        pass,
    output logic [3:0]  fail_addr,
    output logic [3:0]  fail_bit
);

    localparam logic [2:0] LAST_ELEMENT = 3'd5;

    logic       busy;
    logic       running;
    logic [2:0] element;
    logic       step;
    logic [3:0] index;

    logic       descending;
    logic       two_steps;
    logic       first_is_read;
    logic       first_value;
    logic       is_read;
    logic       value;

    logic        check_valid;
    logic [3:0]  check_address;
    logic [15:0] check_expected;
    logic [15:0] mismatch;
    logic        failed;

    // element table: up(w0) up(r0,w1) up(r1,w0) down(r0,w1) down(r1,w0) up(r0)
    always_comb begin
        descending    = 1'b0;
        two_steps     = 1'b1;
        first_is_read = 1'b1;
        first_value   = 1'b0;
        case (element)
            3'd0: begin two_steps = 1'b0; first_is_read = 1'b0; end
            3'd1: ;
            3'd2: first_value = 1'b1;
            3'd3: descending = 1'b1;
            3'd4: begin descending = 1'b1; first_value = 1'b1; end
            default: two_steps = 1'b0;
        endcase

        // the second operation writes the complement of what the first one read
        is_read = first_is_read && !step;
        value   = step ? !first_value : first_value;
    end

    // sequencer
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            running <= 1'b0;
            element <= 3'd0;
            step    <= 1'b0;
            index   <= 4'd0;
            A       <= 4'd0;
            D       <= 16'h0000;
            WE      <= 1'b0;
            RE      <= 1'b0;
        end else begin
            WE <= 1'b0;
            RE <= 1'b0;

            if (running) begin
                A  <= descending ? ~index : index;
                D  <= {16{value}};
                WE <= !is_read;
                RE <= is_read;

                if (two_steps && !step) begin
                    step <= 1'b1;
                end else begin
                    step  <= 1'b0;
                    index <= index + 4'd1;
                    if (index == 4'd15) begin
                        if (element == LAST_ELEMENT)
                            running <= 1'b0;
                        else
                            element <= element + 3'd1;
                    end
                end
            end else if (start && !busy) begin
                running <= 1'b1;
                element <= 3'd0;
                step    <= 1'b0;
                index   <= 4'd0;
            end
        end
    end

    // compare
    assign mismatch = Q ^ check_expected;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            check_valid    <= 1'b0;
            check_address  <= 4'd0;
            check_expected <= 16'h0000;
            failed         <= 1'b0;
            fail_addr      <= 4'd0;
            fail_bit       <= 4'd0;
        end else begin
            check_valid    <= RE;
            check_address  <= A;
            check_expected <= D;

            if (start && !busy) begin
                failed    <= 1'b0;
                fail_addr <= 4'd0;
                fail_bit  <= 4'd0;
            end else if (check_valid && !failed && mismatch != 16'h0000) begin
                failed    <= 1'b1;
                fail_addr <= check_address;
                fail_bit  <= lowest_set(mismatch);
            end
        end
    end

    // status
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            busy <= 1'b0;
            done <= 1'b0;
            pass <= 1'b0;
        end else if (start && !busy) begin
            busy <= 1'b1;
            done <= 1'b0;
            pass <= 1'b0;
        end else if (busy && !running && !RE && !check_valid) begin
            busy <= 1'b0;
            done <= 1'b1;
            pass <= !failed;
        end
    end

    function automatic logic [3:0] lowest_set(input logic [15:0] bits);
        lowest_set = 4'd0;
        for (int position = 15; position >= 0; position--)
            if (bits[position]) lowest_set = position[3:0];
    endfunction

endmodule
