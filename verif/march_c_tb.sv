// Self-checking testbench of the March C- controller against the timed model, with faults planted in its memory
`timescale 1ns / 1ps

module march_c_tb;

    // The controller's registers launch 0.3 ns after the clock, as a kit register does at tt, so that the
    // macro's inputs change after its hold window and long before its setup window.
    localparam realtime LAUNCH = 0.3ns;
    localparam int TIMEOUT_CYCLES = 400;
    localparam int WORD_ACCESSES = 80;

    typedef enum {NONE, STUCK_AT_0, STUCK_AT_1, RISE_FAILS, FALL_FAILS, COUPLING, ALIAS} fault_kind_t;

    // A coupling fault forces the victim (address, bit_index) to forced when the aggressor (other_address,
    // other_bit) rises, or falls if rises is 0. An alias makes address and other_address share one word.
    typedef struct packed {
        fault_kind_t kind;
        logic [3:0]  address;
        logic [3:0]  bit_index;
        logic [3:0]  other_address;
        logic [3:0]  other_bit;
        logic        rises;
        logic        forced;
    } fault_t;

    logic        clk = 1'b0;
    logic        reset_n = 1'b1;
    logic        start = 1'b0;
    logic [15:0] Q;

    logic [3:0]  A;
    logic [15:0] D;
    logic        WE;
    logic        RE;
    logic        done;
    logic        pass;
    logic [3:0]  fail_addr;
    logic [3:0]  fail_bit;

    wire [3:0]   macro_a;
    wire [15:0]  macro_d;
    wire         macro_we;
    wire         macro_re;

    march_c controller (.*);

    assign #(LAUNCH) macro_a  = A;
    assign #(LAUNCH) macro_d  = D;
    assign #(LAUNCH) macro_we = WE;
    assign #(LAUNCH) macro_re = RE;

    butwing macro (.CLK(clk), .WE(macro_we), .RE(macro_re), .A(macro_a), .D(macro_d), .Q(Q));

    always #5ns clk = !clk;

    // fault planting, after every write the model makes
    fault_t fault = '0;
    logic cell_before;

    always @(macro.write_done) begin
        case (fault.kind)
            STUCK_AT_0:
                if (macro.last_write_addr == fault.address) macro.mem[fault.address][fault.bit_index] = 1'b0;
            STUCK_AT_1:
                if (macro.last_write_addr == fault.address) macro.mem[fault.address][fault.bit_index] = 1'b1;
            RISE_FAILS:
                if (macro.last_write_addr == fault.address) begin
                    if (cell_before === 1'b0) macro.mem[fault.address][fault.bit_index] = 1'b0;
                    cell_before = macro.mem[fault.address][fault.bit_index];
                end
            FALL_FAILS:
                if (macro.last_write_addr == fault.address) begin
                    if (cell_before === 1'b1) macro.mem[fault.address][fault.bit_index] = 1'b1;
                    cell_before = macro.mem[fault.address][fault.bit_index];
                end
            COUPLING:
                if (macro.last_write_addr == fault.other_address) begin
                    if (cell_before === !fault.rises && macro.mem[fault.other_address][fault.other_bit] === fault.rises)
                        macro.mem[fault.address][fault.bit_index] = fault.forced;
                    cell_before = macro.mem[fault.other_address][fault.other_bit];
                end
            ALIAS:
                if (macro.last_write_addr == fault.address)
                    macro.mem[fault.other_address] = macro.mem[fault.address];
                else if (macro.last_write_addr == fault.other_address)
                    macro.mem[fault.address] = macro.mem[fault.other_address];
            default: ;
        endcase
    end

    // accesses seen at the macro's pins, and Q after every read
    int reads;
    int writes;
    int unknown_accesses;
    int unknown_reads;
    logic read_pending = 1'b0;

    always @(posedge clk) begin
        if (read_pending && $isunknown(Q)) unknown_reads++;
        read_pending = 1'b0;

        if ($isunknown(macro_we) || $isunknown(macro_re)) unknown_accesses++;
        else if (macro_we) writes++;
        else if (macro_re) begin
            reads++;
            read_pending = 1'b1;
        end
    end

    int failures = 0;

    task automatic run_case(input string name, input fault_t planted, input logic expect_pass,
                            input int expect_addr, input int expect_bit);
        int cycles;
        string verdict;
        string problem;

        // memory unknown before the run, the fault in place from the first write
        for (int word = 0; word < 16; word++) macro.mem[word] = 'x;
        fault = planted;
        cell_before = 1'bx;

        reset_n = 1'b0;
        start   = 1'b0;
        repeat (2) @(negedge clk);
        reset_n = 1'b1;
        reads = 0;
        writes = 0;
        unknown_accesses = 0;
        unknown_reads = 0;

        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 1;
        while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
            @(negedge clk);
            cycles++;
        end

        if (pass === 1'b1) verdict = "pass";
        else verdict = $sformatf("fail at word %0d bit %0d", fail_addr, fail_bit);

        problem = "";
        if (done !== 1'b1)
            problem = $sformatf("no done within %0d cycles", TIMEOUT_CYCLES);
        else if (pass !== expect_pass)
            problem = expect_pass ? "a clean memory failed" : "the fault was missed";
        else if (!expect_pass && (fail_addr !== expect_addr[3:0] || fail_bit !== expect_bit[3:0]))
            problem = $sformatf("expected word %0d bit %0d", expect_addr, expect_bit);
        else if (expect_pass && (fail_addr !== 4'd0 || fail_bit !== 4'd0))
            problem = "a passing run left a failing address or bit";
        else if (reads != WORD_ACCESSES || writes != WORD_ACCESSES)
            problem = $sformatf("%0d reads and %0d writes, expected %0d of each", reads, writes, WORD_ACCESSES);
        else if (unknown_accesses != 0)
            problem = $sformatf("WE or RE unknown at %0d clock edges", unknown_accesses);
        else if (unknown_reads != 0)
            problem = $sformatf("Q unknown after %0d reads", unknown_reads);

        if (problem == "") begin
            $display("%-44s %s after %0d cycles", name, verdict, cycles);
        end else begin
            failures++;
            $display("%-44s %s after %0d cycles: WRONG, %s", name, verdict, cycles, problem);
        end

        fault.kind = NONE;
    endtask

    initial begin
        // reset falls after time zero, so that the controller's registers see the edge
        #1ns;
        run_case("clean memory", '{NONE, 0, 0, 0, 0, 0, 0}, 1'b1, 0, 0);
        run_case("stuck-at 0, word 1 bit 15", '{STUCK_AT_0, 1, 15, 0, 0, 0, 0}, 1'b0, 1, 15);
        run_case("stuck-at 1, word 15 bit 2", '{STUCK_AT_1, 15, 2, 0, 0, 0, 0}, 1'b0, 15, 2);
        run_case("0 to 1 fails, word 6 bit 9", '{RISE_FAILS, 6, 9, 0, 0, 0, 0}, 1'b0, 6, 9);
        run_case("1 to 0 fails, word 11 bit 3", '{FALL_FAILS, 11, 3, 0, 0, 0, 0}, 1'b0, 11, 3);

        // the four idempotent couplings, each first seen in a different element
        run_case("rise of word 2 bit 5 sets word 9 bit 12", '{COUPLING, 9, 12, 2, 5, 1, 1}, 1'b0, 9, 12);
        run_case("rise of word 14 bit 0 clears word 7 bit 4", '{COUPLING, 7, 4, 14, 0, 1, 0}, 1'b0, 7, 4);
        run_case("fall of word 13 bit 1 clears word 4 bit 14", '{COUPLING, 4, 14, 13, 1, 0, 0}, 1'b0, 4, 14);
        run_case("fall of word 3 bit 7 sets word 12 bit 10", '{COUPLING, 12, 10, 3, 7, 0, 1}, 1'b0, 12, 10);

        run_case("words 5 and 10 aliased", '{ALIAS, 5, 0, 10, 0, 0, 0}, 1'b0, 10, 0);
        run_case("clean memory again", '{NONE, 0, 0, 0, 0, 0, 0}, 1'b1, 0, 0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
