// Timed real-number model of the Butwing 16x16 register-file SRAM.
// One access per clock: CLK's rise registers A, D, WE and RE; a write (WE has priority) flips the
// row write_ns after its write wordline, and a read moves Q once, when the replica's sense enable
// opens the output latch. Every delay is computed from a corner table named by +butwing_table=PATH.
// Timing violations and unknown controls give X on Q and corrupt whatever a write could reach.

`timescale 1ns/1ps

module butwing (
    input         CLK,
    input         WE,
    input         RE,
    input  [3:0]  A,
    input  [15:0] D,
    output [15:0] Q
);

    logic [15:0] mem [0:15];

    // raised once mem holds the written word, for testbenches that plant faults in mem
    event        write_done;
    logic [3:0]  last_write_addr;

    // internal wordline events, 50% points at the far-end cell
    // Both wordlines of a row come from one wl_driver with equal drivers and loads, so they share
    // the measured CLK-to-wordline delay.
    event        rwl_rise;
    event        wwl_rise;
    realtime     rwl_time;
    realtime     wwl_time;

    // corner table
    real vdd_v;
    real clk_to_wordline_ns;
    real wordline_lag_ns;
    real rbl_cap_f;
    real read_current_a;
    real trip_v;
    real sense_ns;
    real enable_ns;
    real latch_one_ns;
    real latch_zero_ns;
    real write_ns;
    real setup_ns;
    real hold_ns;

    // derived read and write times
    real bitline_ns;
    real access_one_ns;
    real access_zero_ns;
    real access_ns;
    real clk_to_q_ns;

    logic [15:0] q_out = 'x;
    assign Q = q_out;

    // table reader
    localparam int PARAMETERS = 13;
    string parameter_names [PARAMETERS] = '{
        "vdd_v", "clk_to_wordline_ns", "wordline_lag_ns", "rbl_cap_f", "read_current_a", "trip_v",
        "sense_ns", "enable_ns", "latch_one_ns", "latch_zero_ns", "write_ns", "setup_ns", "hold_ns"
    };

    task automatic read_table();
        string path;
        string line;
        string name;
        string rest;
        real   value;
        int    handle;
        int    count;
        int    line_number;
        int    index;
        real   values [PARAMETERS];
        bit    found [PARAMETERS];

        if (!$value$plusargs("butwing_table=%s", path))
            $fatal(1, "butwing: no corner table, give +butwing_table=PATH");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "butwing: cannot open corner table %s", path);

        line_number = 0;
        while ($fgets(line, handle) > 0) begin
            line_number++;
            count = $sscanf(line, "%s", name);
            if (count <= 0 || name.substr(0, 0) == "#")
                continue;
            rest = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count != 2)
                $fatal(1, "butwing: %s line %0d is not 'name value': %s", path, line_number, line);
            index = -1;
            for (int i = 0; i < PARAMETERS; i++)
                if (name == parameter_names[i])
                    index = i;
            if (index < 0)
                $fatal(1, "butwing: %s line %0d has unknown parameter %s", path, line_number, name);
            values[index] = value;
            found[index] = 1;
        end
        $fclose(handle);

        for (int i = 0; i < PARAMETERS; i++)
            if (!found[i])
                $fatal(1, "butwing: %s has no %s", path, parameter_names[i]);
        vdd_v = values[0];
        clk_to_wordline_ns = values[1];
        wordline_lag_ns = values[2];
        rbl_cap_f = values[3];
        read_current_a = values[4];
        trip_v = values[5];
        sense_ns = values[6];
        enable_ns = values[7];
        latch_one_ns = values[8];
        latch_zero_ns = values[9];
        write_ns = values[10];
        setup_ns = values[11];
        hold_ns = values[12];
        if (read_current_a <= 0.0 || rbl_cap_f <= 0.0 || trip_v <= 0.0 || trip_v >= vdd_v)
            $fatal(1, "butwing: %s gives no bitline swing (vdd_v %g, trip_v %g, rbl_cap_f %g, read_current_a %g)",
                   path, vdd_v, trip_v, rbl_cap_f, read_current_a);
    endtask

    // read access from RWL 50%: the bitline falls to the sense trip, the replica's sense output
    // follows, sense_enable raises SE, and the latch passes the bit to Q
    // The read stack's gate is the wordline, which is still rising at its 50% point, so the
    // bitline starts its fall wordline_lag_ns later than a step on the gate would start it.
    initial begin
        read_table();
        bitline_ns = wordline_lag_ns + rbl_cap_f * (vdd_v - trip_v) / read_current_a * 1.0e9;
        access_one_ns = bitline_ns + sense_ns + enable_ns + latch_one_ns;
        access_zero_ns = bitline_ns + sense_ns + enable_ns + latch_zero_ns;
        access_ns = access_one_ns > access_zero_ns ? access_one_ns : access_zero_ns;
        clk_to_q_ns = clk_to_wordline_ns + access_ns;
        $display("butwing: vdd %.3f V, bitline %.4f ns, access_ns %.4f (one %.4f, zero %.4f), write_ns %.4f, clk_to_q_ns %.4f",
                 vdd_v, bitline_ns, access_ns, access_one_ns, access_zero_ns, write_ns, clk_to_q_ns);
    end

    // input timing
    // A change at time t violates the window around an edge at e when -setup_ns < t - e < hold_ns.
    // Either figure may be negative, so both sides are checked at the edge and at the change.
    realtime edge_time = -1.0e9;
    realtime a_changed = -1.0e9, d_changed = -1.0e9, we_changed = -1.0e9, re_changed = -1.0e9;

    function automatic bit in_window(real change, real clock_edge);
        return (change - clock_edge > -setup_ns) && (change - clock_edge < hold_ns);
    endfunction

    // registered inputs of the access in flight
    logic [3:0]  a_reg;
    logic [15:0] d_reg;
    logic        we_reg;
    logic        re_reg;
    logic        violation;

    // A change inside the window leaves the register bits that moved unknown, since either value
    // can be caught. a_moved and d_moved gather the bits moved by changes close enough together to
    // fall in one window.
    logic [3:0]  a_seen = 'x, a_moved = 0;
    logic [15:0] d_seen = 'x, d_moved = 0;

    always @(A) begin
        if (in_window($realtime, edge_time)) begin
            a_reg = unknown_where_moved({12'b0, a_reg}, {12'b0, A});
            violation = 1;
            $display("butwing: %t hold violation on A", $realtime);
        end
        a_moved = ($realtime - a_changed < setup_ns + hold_ns ? a_moved : 4'b0) | moved(a_seen, A);
        a_seen = A;
        a_changed = $realtime;
    end
    always @(D) begin
        if (in_window($realtime, edge_time)) begin
            d_reg = unknown_where_moved(d_reg, D);
            violation = 1;
            $display("butwing: %t hold violation on D", $realtime);
        end
        d_moved = ($realtime - d_changed < setup_ns + hold_ns ? d_moved : 16'b0) | moved(d_seen, D);
        d_seen = D;
        d_changed = $realtime;
    end
    always @(WE) begin
        if (in_window($realtime, edge_time)) begin
            we_reg = 1'bx;
            violation = 1;
            $display("butwing: %t hold violation on WE", $realtime);
        end
        we_changed = $realtime;
    end
    always @(RE) begin
        if (in_window($realtime, edge_time)) begin
            re_reg = 1'bx;
            violation = 1;
            $display("butwing: %t hold violation on RE", $realtime);
        end
        re_changed = $realtime;
    end

    // X or Z in any bit (Icarus 13 gets $isunknown wrong on a concatenation)
    function automatic bit unknown(logic [15:0] value);
        return ^value === 1'bx;
    endfunction

    function automatic logic [15:0] moved(logic [15:0] earlier, logic [15:0] later);
        logic [15:0] mask;
        for (int i = 0; i < 16; i++)
            mask[i] = earlier[i] !== later[i];
        return mask;
    endfunction

    function automatic logic [15:0] unknown_where_moved(logic [15:0] held, logic [15:0] now);
        for (int i = 0; i < 16; i++)
            if (held[i] !== now[i])
                held[i] = 1'bx;
        return held;
    endfunction

    function automatic logic [15:0] unknown_in(logic [15:0] value, logic [15:0] mask);
        for (int i = 0; i < 16; i++)
            if (mask[i])
                value[i] = 1'bx;
        return value;
    endfunction

    // word read through an address that may hold X: bits on which every reachable word agrees
    function automatic logic [15:0] read_word(logic [3:0] address);
        logic [15:0] word;
        bit          first = 1;
        for (int row = 0; row < 16; row++)
            if (reachable(address, row[3:0])) begin
                if (first)
                    word = mem[row];
                else
                    word = unknown_where_moved(word, mem[row]);
                first = 0;
            end
        return word;
    endfunction

    function automatic bit reachable(logic [3:0] address, logic [3:0] row);
        for (int i = 0; i < 4; i++)
            if (address[i] !== 1'bx && address[i] !== 1'bz && address[i] !== row[i])
                return 0;
        return 1;
    endfunction

    // clock edges
    // A rise from 0 to 1 starts an access. A move from 0 into X or Z, or from X or Z to 1, may or
    // may not be an edge.
    logic    clk_last = 1'b0;
    realtime fall_time = -1.0e9;

    always @(CLK) begin
        if (clk_last === 1'b0 && CLK === 1'b1)
            start_access(0);
        else if ((clk_last === 1'b0 && CLK !== 1'b0) || (clk_last !== 1'b0 && clk_last !== 1'b1 && CLK === 1'b1))
            start_access(1);
        if (CLK !== 1'b1)
            fall_time = $realtime;
        clk_last = CLK;
    end

    task automatic start_access(bit clock_unknown);
        edge_time = $realtime;
        violation = 0;

        // On an unknown clock each register may have kept its value or taken its input, so it is X
        // where the two differ, and Q is X because no one can tell whether a read took place.
        if (clock_unknown) begin
            a_reg = unknown_where_moved({12'b0, a_reg}, {12'b0, A});
            d_reg = unknown_where_moved(d_reg, D);
            we_reg = unknown_where_moved({15'b0, we_reg}, {15'b0, WE});
            re_reg = unknown_where_moved({15'b0, re_reg}, {15'b0, RE});
            violation = 1;
            $display("butwing: %t CLK is %b at an edge", $realtime, CLK);
        end else begin
            a_reg = A;
            d_reg = D;
            we_reg = WE;
            re_reg = RE;
        end

        if (in_window(a_changed, edge_time)) begin
            a_reg = unknown_in({12'b0, a_reg}, {12'b0, a_moved});
            violation = 1;
            $display("butwing: %t setup violation on A", $realtime);
        end
        if (in_window(d_changed, edge_time)) begin
            d_reg = unknown_in(d_reg, d_moved);
            violation = 1;
            $display("butwing: %t setup violation on D", $realtime);
        end
        if (in_window(we_changed, edge_time)) begin
            we_reg = 1'bx;
            violation = 1;
            $display("butwing: %t setup violation on WE", $realtime);
        end
        if (in_window(re_changed, edge_time)) begin
            re_reg = 1'bx;
            violation = 1;
            $display("butwing: %t setup violation on RE", $realtime);
        end
        if (unknown({WE, RE}))
            $display("butwing: %t WE or RE is unknown at the clock edge", $realtime);

        fork
            write_cycle(edge_time);
            read_cycle(edge_time);
        join_none
    endtask

    // write
    // The registers are read at the wordline, after the hold window has closed. When the write may
    // or may not reach a word (WE or an address bit unknown, or CLK falling before the cell has
    // flipped), that word keeps its bits where D agrees with it and is X where D would change it.
    // X bits of D are written as X.
    task automatic write_cycle(realtime started);
        logic [3:0]  address;
        logic [15:0] data;
        logic        enable;

        #(clk_to_wordline_ns);
        if (we_reg === 1'b0)
            return;
        address = a_reg;
        data = d_reg;
        enable = we_reg;
        wwl_time = $realtime;
        -> wwl_rise;

        #(write_ns);
        if (fall_time > started) begin
            enable = 1'bx;
            $display("butwing: %t CLK fell before the write completed", $realtime);
        end
        for (int row = 0; row < 16; row++)
            if (reachable(address, row[3:0])) begin
                if (enable === 1'b1 && !unknown(address))
                    mem[row] = data;
                else
                    mem[row] = unknown_where_moved(mem[row], data);
            end
        last_write_addr = address;
        -> write_done;
    endtask

    // read
    // Q moves once a read cycle, each bit when its own latch edge arrives. WE has priority, so Q
    // holds in a write and in an idle cycle. After a timing violation, with an unknown WE or RE, or
    // when CLK falls before SE has opened the latch, Q is X from the time it would move.
    task automatic read_cycle(realtime started);
        logic [15:0] word;
        bit          reading;
        bit          spoiled;

        #(clk_to_wordline_ns);
        reading = we_reg === 1'b0 && re_reg === 1'b1;
        spoiled = violation || unknown({we_reg, re_reg});
        if (!reading && !spoiled)
            return;
        rwl_time = $realtime;
        -> rwl_rise;
        word = spoiled ? 16'bx : read_word(a_reg);

        fork
            begin
                #(access_one_ns);
                q_out = settle(q_out, word, 1'b1, fall_time > started);
            end
            begin
                #(access_zero_ns);
                q_out = settle(q_out, word, 1'b0, fall_time > started);
            end
        join
    endtask

    // Bits that read as level move at that level's latch delay, unknown bits at both.
    function automatic logic [15:0] settle(logic [15:0] held, logic [15:0] word, logic level, bit late);
        for (int i = 0; i < 16; i++)
            if (word[i] === level || unknown(word[i]) || late)
                held[i] = late || unknown(word[i]) ? 1'bx : level;
        return held;
    endfunction

endmodule
