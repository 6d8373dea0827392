`timescale 1ns / 1ps

module pulse_sequencer_tb;

    localparam int PERIOD = 1000;
    localparam int MAX_CYCLES = 1200;
    localparam int WATCHDOG_CYCLES = 400000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       abort = 1'b0;
    logic [4:0] code = 5'd0;
    logic [7:0] cathodic_width = 8'd0;
    logic [7:0] interphase_width = 8'd0;
    logic [7:0] anodic_width = 8'd0;
    logic [7:0] short_width = 8'd0;
    logic [4:0] bits;
    logic       cathodic, anodic, short, busy, refused;

    int failures = 0;
    int reset_unknowns = 0;
    int checks = 0;
    bit reset_seen = 1'b0;

    pulse_sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // recorded pulse, one entry per clock edge after the start
    byte        trace_phase[MAX_CYCLES];
    logic [4:0] trace_bits[MAX_CYCLES];
    logic       trace_refused[MAX_CYCLES];
    int         trace_length;

    // expected phase runs
    byte expect_phase[8];
    int  expect_cycles[8];
    int  expect_runs;

    // states in which a reset was asserted, indexed by state letter
    bit [255:0] reset_covered = '0;

    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    // Icarus 13 gives $isunknown of a concatenation as 1, so every output bit
    // is tested on its own.
    function automatic int unknown_outputs();
        int count = 0;
        for (int i = 0; i < 5; i++) begin
            if (!known(bits[i])) count++;
        end
        if (!known(cathodic)) count++;
        if (!known(anodic)) count++;
        if (!known(short)) count++;
        if (!known(busy)) count++;
        if (!known(refused)) count++;
        return count;
    endfunction

    function automatic byte phase_of();
        if (cathodic) return "C";
        if (anodic) return "A";
        if (short && busy) return "H";
        if (busy) return "N";
        return "-";
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t: %s", $time, what);
    endtask

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) fail(what);
    endtask

    task automatic check_idle(input string where);
        check(bits == 5'd0 && !cathodic && !anodic && short && !busy,
              $sformatf("%s: outputs not idle (bits %0d cath %b anod %b short %b busy %b)",
                        where, bits, cathodic, anodic, short, busy));
    endtask

    // rules that hold on every cycle once reset has been asserted
    task automatic check_outputs(input string where);
        int unknown;
        unknown = unknown_outputs();
        reset_unknowns += unknown;
        check(unknown == 0, $sformatf("%s: %0d unknown output bits", where, unknown));
        check(!(cathodic && anodic), {where, ": cathodic and anodic together"});
        check(!(short && (cathodic || anodic)), {where, ": short with a phase enable"});
        check(bits == 5'd0 || (busy && !short), {where, ": bits driven outside a pulse"});
        check(busy || short, {where, ": idle and not shorted"});
    endtask

    always @(posedge clk) begin
        #1;
        if (reset_seen) check_outputs("after the clock edge");
    end

    always @(negedge clk) begin
        if (reset_seen) check_outputs("mid-cycle");
    end

    always @(negedge rst_n) reset_seen = 1'b1;

    task automatic add_run(input byte phase, input int cycles);
        if (cycles > 0) begin
            expect_phase[expect_runs]  = phase;
            expect_cycles[expect_runs] = cycles;
            expect_runs++;
        end
    endtask

    // Expected runs for an abort first sampled on edge abort_edge after the
    // start (0 for none). The phase in force before that edge, set on edge
    // abort_edge - 1, decides the outcome, and a held abort changes nothing
    // after that.
    task automatic expect_pulse(input int cw, input int iw, input int sw,
                                input int abort_edge);
        int position, elapsed;
        expect_runs = 0;
        position = abort_edge - 1;
        if (abort_edge == 0 || position >= 4 + cw + iw) begin
            add_run("N", 4);
            add_run("C", cw);
            add_run("N", iw);
            add_run("A", cw);
            add_run("H", sw);
        end else if (position < 4) begin
            add_run("N", abort_edge);
        end else if (position < 4 + cw) begin
            elapsed = position - 4 + 1;
            add_run("N", 4);
            add_run("C", elapsed);
            add_run("A", elapsed);
            add_run("H", sw);
        end else begin
            add_run("N", 4);
            add_run("C", cw);
            add_run("N", position - 4 - cw + 1);
            add_run("A", cw);
            add_run("H", sw);
        end
    endtask

    // state after edge edge_index of a pulse with no abort (S for SETUP, I for INTERPHASE)
    function automatic byte nominal_state(input int cw, input int iw, input int sw,
                                          input int edge_index);
        if (edge_index < 4) return "S";
        edge_index -= 4;
        if (edge_index < cw) return "C";
        edge_index -= cw;
        if (edge_index < iw) return "I";
        edge_index -= iw;
        if (edge_index < cw) return "A";
        edge_index -= cw;
        if (edge_index < sw) return "H";
        return "-";
    endfunction

    function automatic byte shown_phase(input byte state);
        return (state == "S" || state == "I") ? "N" : state;
    endfunction

    // Runs one pulse. abort_edge and busy_start_edge name the edge, counted
    // from the accepting edge, that samples an abort or a start. A held abort
    // stays high from that edge until the pulse ends.
    task automatic run_pulse(input logic [4:0] pulse_code, input int cw, input int iw,
                             input int aw, input int sw, input int abort_edge,
                             input bit abort_held, input int busy_start_edge,
                             input string name);
        int index, run, length, cycle;
        byte phase;
        int run_start;
        logic [4:0] expect_bits;

        @(negedge clk);
        code             = pulse_code;
        cathodic_width   = cw[7:0];
        interphase_width = iw[7:0];
        anodic_width     = aw[7:0];
        short_width      = sw[7:0];
        start            = 1'b1;

        // record until busy falls
        trace_length = 0;
        index = 0;
        forever begin
            @(posedge clk);
            #1;
            trace_phase[index]   = phase_of();
            trace_bits[index]    = bits;
            trace_refused[index] = refused;
            trace_length = index + 1;
            if (!busy || index == MAX_CYCLES - 1) break;
            @(negedge clk);
            start = (index + 1 == busy_start_edge);
            abort = abort_edge != 0
                    && (abort_held ? index + 1 >= abort_edge : index + 1 == abort_edge);

            // inputs are sampled at the start only
            code             = ~pulse_code;
            cathodic_width   = 8'd3;
            interphase_width = 8'd7;
            anodic_width     = 8'd3;
            short_width      = 8'd1;
            index++;
        end
        @(negedge clk);
        start = 1'b0;
        abort = 1'b0;

        expect_pulse(cw, iw, sw, abort_edge);

        // compare phase runs
        run = 0;
        cycle = 0;
        while (cycle < trace_length - 1) begin
            phase = trace_phase[cycle];
            run_start = cycle;
            while (cycle < trace_length - 1 && trace_phase[cycle] == phase) cycle++;
            length = cycle - run_start;
            if (run >= expect_runs) begin
                fail($sformatf("%s: extra run %c of %0d cycles", name, phase, length));
            end else if (phase != expect_phase[run] || length != expect_cycles[run]) begin
                fail($sformatf("%s: run %0d is %c for %0d cycles, expected %c for %0d",
                               name, run, phase, length, expect_phase[run],
                               expect_cycles[run]));
            end
            run++;
        end
        if (run < expect_runs) fail($sformatf("%s: %0d runs, expected %0d", name, run, expect_runs));
        check(trace_phase[trace_length - 1] == "-", {name, ": still busy"});

        // bits follow the sampled code until the short
        for (cycle = 0; cycle < trace_length; cycle++) begin
            phase = trace_phase[cycle];
            expect_bits = (phase == "N" || phase == "C" || phase == "A") ? pulse_code : 5'd0;
            check(trace_bits[cycle] == expect_bits,
                  $sformatf("%s: bits %0d at cycle %0d, expected %0d", name,
                            trace_bits[cycle], cycle, expect_bits));
            check(trace_refused[cycle] == (busy_start_edge != 0 && cycle == busy_start_edge),
                  $sformatf("%s: refused %b at cycle %0d", name, trace_refused[cycle], cycle));
        end
        check_idle(name);
    endtask

    task automatic refuse_case(input int cw, input int aw, input string name);
        @(negedge clk);
        code             = 5'd31;
        cathodic_width   = cw[7:0];
        anodic_width     = aw[7:0];
        interphase_width = 8'd2;
        short_width      = 8'd2;
        start            = 1'b1;
        @(posedge clk);
        #1;
        check(refused, {name, ": not refused"});
        check_idle(name);
        @(negedge clk);
        start = 1'b0;
        repeat (3) begin
            @(posedge clk);
            #1;
            check(!refused, {name, ": refused longer than one cycle"});
            check_idle(name);
        end
    endtask

    task automatic inputs_unknown();
        start            = 1'bx;
        abort            = 1'bx;
        code             = 5'bx;
        cathodic_width   = 8'bx;
        interphase_width = 8'bx;
        anodic_width     = 8'bx;
        short_width      = 8'bx;
    endtask

    task automatic inputs_cleared();
        start            = 1'b0;
        abort            = 1'b0;
        code             = 5'd0;
        cathodic_width   = 8'd0;
        interphase_width = 8'd0;
        anodic_width     = 8'd0;
        short_width      = 8'd0;
    endtask

    // Asserts rst_n offset ns after edge reset_edge of a 10/5/10/10 pulse,
    // holds it for three cycles with every input unknown, releases it and
    // runs a whole pulse.
    task automatic reset_case(input int reset_edge, input int offset);
        string name;
        byte state;

        name = $sformatf("reset %0d ns after edge %0d", offset, reset_edge);
        state = nominal_state(10, 5, 10, reset_edge);

        @(negedge clk);
        code             = 5'd21;
        cathodic_width   = 8'd10;
        interphase_width = 8'd5;
        anodic_width     = 8'd10;
        short_width      = 8'd10;
        start            = 1'b1;
        @(posedge clk);
        start <= 1'b0;
        repeat (reset_edge) @(posedge clk);
        #(offset);
        check(phase_of() == shown_phase(state),
              $sformatf("%s: phase %c before the reset, expected %c", name, phase_of(),
                        shown_phase(state)));
        reset_covered[state] = 1'b1;

        rst_n = 1'b0;
        #1;
        check_outputs(name);
        check_idle(name);
        check(!refused, {name, ": refused in reset"});
        inputs_unknown();
        repeat (3) begin
            @(posedge clk);
            #1;
            check_idle({name, ", held"});
            check(!refused, {name, ": refused in reset"});
        end

        @(negedge clk);
        inputs_cleared();
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        check_idle({name, ", released"});
        run_pulse(5'd21, 10, 5, 10, 10, 0, 1'b0, 0, {name, ", next pulse"});
    endtask

    int position;

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // power-on reset with every input unknown
        inputs_unknown();
        #10;
        rst_n = 1'b0;
        #1;
        check_outputs("power-on reset");
        check_idle("power-on reset");
        repeat (3) @(posedge clk);
        #1;
        check_idle("reset held");
        @(negedge clk);
        inputs_cleared();
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        check_idle("after reset");

        // nominal pulse
        run_pulse(5'd21, 10, 5, 10, 10, 0, 1'b0, 0, "nominal 21 10/5/10/10");
        run_pulse(5'd31, 20, 20, 20, 20, 0, 1'b0, 0, "full scale 20 us");
        run_pulse(5'd0, 3, 1, 3, 1, 0, 1'b0, 0, "code 0");

        // widths 1, 20 and 255
        run_pulse(5'd1, 1, 0, 1, 0, 0, 1'b0, 0, "width 1");
        run_pulse(5'd2, 1, 1, 1, 1, 0, 1'b0, 0, "all widths 1");
        run_pulse(5'd16, 20, 0, 20, 0, 0, 1'b0, 0, "width 20");
        run_pulse(5'd31, 255, 0, 255, 0, 0, 1'b0, 0, "width 255");
        run_pulse(5'd7, 255, 255, 255, 255, 0, 1'b0, 0, "all widths 255");

        // one phase skipped at a time
        run_pulse(5'd9, 6, 0, 6, 4, 0, 1'b0, 0, "no interphase");
        run_pulse(5'd9, 6, 3, 6, 0, 0, 1'b0, 0, "no short");

        // refused starts
        refuse_case(10, 11, "anodic longer");
        refuse_case(11, 10, "cathodic longer");
        refuse_case(1, 2, "anodic longer by one at width 1");
        refuse_case(2, 1, "cathodic longer by one at width 1");
        refuse_case(254, 255, "anodic longer by one at width 255");
        refuse_case(255, 254, "cathodic longer by one at width 255");
        refuse_case(0, 10, "zero cathodic");
        refuse_case(10, 0, "zero anodic");
        refuse_case(0, 0, "both zero");

        // start while busy, on every busy edge of a 10/5/10/10 pulse (0 to 38)
        for (position = 1; position <= 38; position++) begin
            run_pulse(5'd21, 10, 5, 10, 10, 0, 1'b0, position,
                      $sformatf("start while busy at edge %0d", position));
        end

        // abort on every edge of the pulse and just after it
        for (position = 1; position <= 42; position++) begin
            run_pulse(5'd21, 10, 5, 10, 10, position, 1'b0, 0,
                      $sformatf("abort at edge %0d", position));
        end
        for (position = 1; position <= 42; position += 3) begin
            run_pulse(5'd21, 10, 5, 10, 10, position, 1'b1, 0,
                      $sformatf("abort held from edge %0d", position));
        end
        run_pulse(5'd31, 1, 0, 1, 0, 5, 1'b0, 0, "abort in one-cycle cathodic");
        run_pulse(5'd31, 255, 0, 255, 0, 5, 1'b0, 0, "abort in the first cycle of width 255");
        run_pulse(5'd31, 255, 0, 255, 0, 200, 1'b0, 0, "abort deep in width 255");
        run_pulse(5'd31, 255, 0, 255, 0, 258, 1'b0, 0, "abort in the last cycle of width 255");
        run_pulse(5'd31, 8, 0, 8, 3, 8, 1'b0, 0, "abort with no interphase");

        // abort while idle, and abort with the start
        @(negedge clk);
        abort = 1'b1;
        @(negedge clk);
        abort = 1'b0;
        repeat (2) @(posedge clk);
        #1;
        check_idle("abort while idle");
        check(!refused, "abort while idle: refused");
        @(negedge clk);
        abort = 1'b1;
        run_pulse(5'd5, 2, 1, 2, 1, 0, 1'b0, 0, "abort with the start");

        // back-to-back pulses
        run_pulse(5'd3, 2, 0, 2, 0, 0, 1'b0, 0, "back to back 1");
        run_pulse(5'd4, 2, 0, 2, 0, 0, 1'b0, 0, "back to back 2");

        // reset in every state, just after an edge and late in the cycle
        for (position = 0; position <= 41; position++) begin
            reset_case(position, 1);
            reset_case(position, 700);
        end
        check(reset_covered["S"] && reset_covered["C"] && reset_covered["I"]
              && reset_covered["A"] && reset_covered["H"] && reset_covered["-"],
              "reset not asserted in every state");

        // start held through a reset
        @(negedge clk);
        rst_n = 1'b0;
        code             = 5'd31;
        cathodic_width   = 8'd2;
        interphase_width = 8'd1;
        anodic_width     = 8'd2;
        short_width      = 8'd1;
        start            = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check_idle("start during reset");
        check(!refused, "start during reset: refused");
        @(negedge clk);
        start = 1'b0;
        rst_n = 1'b1;
        run_pulse(5'd21, 10, 5, 10, 10, 0, 1'b0, 0, "pulse on the first edge after reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("bench finished");
        $finish;
    end

    initial begin
        #(PERIOD * WATCHDOG_CYCLES);
        $display("bench stopped by its watchdog after %0d cycles", WATCHDOG_CYCLES);
        $finish;
    end

endmodule
