// Reset test of the March C- controller: every output bit must be known while reset is held and after it is released
`timescale 1ns / 1ps

module march_c_reset_tb;

    logic        clk = 1'b0;
    logic        reset_n;
    logic        start;
    logic [15:0] Q;

    logic [3:0]  A;
    logic [15:0] D;
    logic        WE;
    logic        RE;
    logic        done;
    logic        pass;
    logic [3:0]  fail_addr;
    logic [3:0]  fail_bit;

    march_c dut (.*);

    always #5 clk = !clk;

    // outputs in a fixed order, so a bit index names one pin
    wire [31:0] outputs = {A, D, WE, RE, done, pass, fail_addr, fail_bit};
    logic [31:0] unknown_seen = '0;
    int samples = 0;

    task automatic sample_now;
        samples++;
        for (int position = 0; position < 32; position++)
            if ($isunknown(outputs[position])) unknown_seen[position] = 1'b1;
    endtask

    task automatic sample_outputs(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            sample_now();
        end
    endtask

    function automatic string pin_name(input int position);
        if (position >= 28) return $sformatf("A[%0d]", position - 28);
        if (position >= 12) return $sformatf("D[%0d]", position - 12);
        if (position == 11) return "WE";
        if (position == 10) return "RE";
        if (position == 9) return "done";
        if (position == 8) return "pass";
        if (position >= 4) return $sformatf("fail_addr[%0d]", position - 4);
        return $sformatf("fail_bit[%0d]", position);
    endfunction

    initial begin
        // held from time zero, with start and Q unknown
        reset_n = 1'b0;
        start   = 1'bx;
        Q       = 'x;
        #1 sample_now();
        sample_outputs(4);

        // released, idle, Q still unknown because nothing has been read
        start = 1'b0;
        @(negedge clk) reset_n = 1'b1;
        sample_outputs(8);

        // reset again in the middle of a run, between clock edges
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        Q = 16'h0000;
        repeat (40) @(negedge clk);
        #2 reset_n = 1'b0;
        Q = 'x;
        #1 sample_now();
        sample_outputs(3);
        @(negedge clk) reset_n = 1'b1;
        sample_outputs(8);

        for (int position = 0; position < 32; position++)
            if (unknown_seen[position]) $display("unknown after reset: %s", pin_name(position));
        $display("outputs sampled %0d times", samples);
        $display("unknowns = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
