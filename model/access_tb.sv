// Read of each polarity and one write through the model, timed from its internal wordline events

`timescale 1ns/1ps

module access_tb;
    logic        clk = 0;
    logic        we = 0;
    logic        re = 0;
    logic [3:0]  address = 0;
    logic [15:0] data = 0;
    wire  [15:0] q;

    butwing dut (.CLK(clk), .WE(we), .RE(re), .A(address), .D(data), .Q(q));

    // 100 MHz
    always #5 clk = ~clk;

    real     access_one;
    real     access_zero;
    real     write;
    int      errors = 0;

    task automatic cycle(logic write_enable, logic read_enable, logic [3:0] row, logic [15:0] word);
        @(negedge clk);
        we = write_enable;
        re = read_enable;
        address = row;
        data = word;
        @(posedge clk);
    endtask

    // Q moves on bit 15, the far-end column, from the other value
    task automatic timed_read(logic [3:0] row, logic expected, output real access);
        cycle(0, 1, row, 16'h0000);
        @(dut.rwl_rise);
        @(q[15]);
        access = $realtime - dut.rwl_time;
        if (q[15] !== expected) begin
            $display("Error: Q[15] reads %b from row %0d, not %b", q[15], row, expected);
            errors++;
        end
    endtask

    initial begin
        // row 15 holds ones, row 14 zeros
        cycle(1, 0, 4'd14, 16'h0000);
        cycle(1, 0, 4'd15, 16'hffff);
        @(dut.wwl_rise);
        @(dut.write_done);
        write = $realtime - dut.wwl_time;
        if (dut.mem[15] !== 16'hffff) begin
            $display("Error: row 15 holds %h after the write", dut.mem[15]);
            errors++;
        end

        cycle(0, 1, 4'd14, 16'h0000);
        timed_read(4'd15, 1'b1, access_one);
        timed_read(4'd14, 1'b0, access_zero);
        cycle(0, 0, 4'd0, 16'h0000);
        if (q !== 16'h0000) begin
            $display("Error: Q is %h after an idle cycle, not 0000", q);
            errors++;
        end

        $display("model_access_one_ns = %.6f", access_one);
        $display("model_access_zero_ns = %.6f", access_zero);
        $display("model_write_ns = %.6f", write);
        $display("model_clk_to_q_ns = %.6f", dut.clk_to_q_ns);
        $display("model_errors = %0d", errors);
        $finish;
    end
endmodule
