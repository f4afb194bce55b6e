// Access rules of the timed model, with the round figures of model_table_good.txt
// (setup 0.2 ns, hold 0.05 ns, CLK to Q 0.6 + 0.62 ns)

`timescale 1ns/1ps

module model_rules_tb;
    logic        clk = 0;
    logic        we = 0;
    logic        re = 0;
    logic [3:0]  address = 0;
    logic [15:0] data = 0;
    wire  [15:0] q;
    int          errors = 0;
    int          writes = 0;
    logic        clock_unknown = 0;
    wire         clock = clock_unknown ? 1'bx : clk;

    butwing dut (.CLK(clock), .WE(we), .RE(re), .A(address), .D(data), .Q(q));

    always #5 clk = ~clk;
    always @(dut.write_done) writes++;

    // inputs change at the falling edge, well inside the window
    task automatic cycle(logic write_enable, logic read_enable, logic [3:0] row, logic [15:0] word);
        @(negedge clk);
        we = write_enable;
        re = read_enable;
        address = row;
        data = word;
        @(posedge clk);
        #4;
    endtask

    task automatic expect_q(logic [15:0] value, string rule);
        if (q !== value) begin
            $display("Error: %s: Q is %h, not %h", rule, q, value);
            errors++;
        end
    endtask

    task automatic expect_word(int row, logic [15:0] value, string rule);
        if (dut.mem[row] !== value) begin
            $display("Error: %s: row %0d holds %h, not %h", rule, row, dut.mem[row], value);
            errors++;
        end
    endtask

    initial begin
        for (int row = 0; row < 16; row++)
            cycle(1, 0, row[3:0], {4{row[3:0]}});
        if (writes != 16 || dut.last_write_addr !== 4'd15) begin
            $display("Error: write_done: %0d events, last address %h", writes, dut.last_write_addr);
            errors++;
        end

        // a read moves Q at CLK + CLK-to-wordline + access, its falling bits 20 ps before its rising ones
        cycle(0, 1, 4'd3, 16'h0000);
        expect_q(16'h3333, "read");
        @(negedge clk);
        re = 1;
        address = 4'd5;
        @(posedge clk);
        #1.19;
        expect_q(16'h3333, "Q before CLK-to-Q");
        #0.02;
        expect_q(16'h1111, "Q with its falling bits moved");
        #0.02;
        expect_q(16'h5555, "Q after CLK-to-Q");

        // Q holds through a write and an idle cycle; WE = RE = 1 is a write
        cycle(1, 1, 4'd6, 16'hbeef);
        expect_q(16'h5555, "write with RE high");
        expect_word(6, 16'hbeef, "write with RE high");
        cycle(0, 0, 4'd7, 16'h0000);
        expect_q(16'h5555, "idle");

        // setup violation on A: Q goes X
        cycle(0, 1, 4'd1, 16'h0000);
        expect_q(16'h1111, "read before setup");
        @(negedge clk);
        address = 4'd2;
        #4.9;
        address = 4'd4;
        @(posedge clk);
        #4;
        expect_q('x, "setup violation on A");

        // clean read, then a hold violation on RE
        cycle(0, 1, 4'd1, 16'h0000);
        expect_q(16'h1111, "read after a violation");
        @(negedge clk);
        address = 4'd2;
        @(posedge clk);
        #0.03;
        re = 0;
        #4;
        expect_q('x, "hold violation on RE");

        // a change just outside the window is no violation
        cycle(0, 1, 4'd1, 16'h0000);
        @(negedge clk);
        address = 4'd8;
        @(posedge clk);
        #0.06;
        address = 4'd9;
        #4;
        expect_q(16'h8888, "change after hold");

        // WE unknown at the edge: Q goes X, and the addressed word is X where D would change it
        cycle(1'bx, 0, 4'd10, 16'h0000);
        expect_q('x, "unknown WE");
        expect_word(10, 16'bx0x0_x0x0_x0x0_x0x0, "unknown WE");
        expect_word(11, 16'hbbbb, "unknown WE, other row");

        // write with an X on A: every word the address can reach becomes X in the bits that change
        cycle(1, 0, 4'b110x, 16'hcccc);
        expect_word(12, 16'hcccc, "write with A = 110x");
        expect_word(13, 16'b110x_110x_110x_110x, "write with A = 110x");
        expect_word(14, 16'heeee, "write with A = 110x, other row");

        // write with an X in D: those bits only
        cycle(1, 0, 4'd15, 16'h00xx);
        expect_word(15, 16'h00xx, "write with D = 00xx");

        // CLK unknown: Q goes X, and with WE low before and at the edge no word is touched
        cycle(0, 1, 4'd14, 16'h0000);
        expect_q(16'heeee, "read");
        @(negedge clk);
        clock_unknown = 1;
        #1;
        clock_unknown = 0;
        #1.5;
        expect_q('x, "unknown CLK");
        expect_word(14, 16'heeee, "unknown CLK with WE low");

        #5;
        expect_q(16'heeee, "read after an unknown CLK");

        // setup violation on A in a write: only the rows that either address reaches are touched
        @(negedge clk);
        we = 1;
        re = 0;
        address = 4'd9;
        data = 16'h8888;
        #4.9;
        address = 4'd8;
        @(posedge clk);
        #4;
        expect_word(8, 16'h8888, "write with a late A");
        expect_word(9, 16'b100x_100x_100x_100x, "write with a late A");
        expect_word(11, 16'hbbbb, "write with a late A, other row");

        $display("model_rule_errors = %0d", errors);
        $finish;
    end
endmodule
