// -----------------------------------------------------------------------------
// cr_testseq_tb.sv    Self-checking bench for the test sequencer
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module cr_testseq_tb;

    `include "parts.svh"

    localparam real         PERIOD_NS     = 20.0;
    localparam int          SETTLE_MAX    = 1000;
    localparam int          NORMAL_EDGES  = 3;
    localparam int          IDLE_EDGES    = 5;
    localparam int          REFRESH_EDGES = 3;
    localparam logic [7:0]  GOOD_WORD     = 8'b11_11_10_01;
    localparam logic [16:0] RESET_OUTPUTS = {3'b111, 1'b0, IDLE, 1'b0, 1'b0, 8'h00};

    logic clk     = 1'b0;
    logic rst_n   = 1'b0;
    logic test_en = 1'b0;
    int   part    = GOOD;

    logic       above_lo;
    logic       below_hi;
    logic       conv_en;
    logic       src_en;
    logic       snk_en;
    logic       clk_cmp;
    logic [2:0] state;
    logic       done;
    logic       pass;
    logic [7:0] word;

    int checks     = 0;
    int failures   = 0;
    int x_outputs  = 0;
    int gclk_edges = 0;
    int flop_moves = 0;
    int strobes    = 0;

    wire [16:0] outputs = {conv_en, src_en, snk_en, clk_cmp, state, done, pass, word};

    //---- Device and model ----------------------------------------------------
    cr_testseq dut (
        .clk(clk), .rst_n(rst_n), .test_en(test_en),
        .above_lo(above_lo), .below_hi(below_hi),
        .conv_en(conv_en), .src_en(src_en), .snk_en(snk_en), .clk_cmp(clk_cmp),
        .state(state), .done(done), .pass(pass), .word(word)
    );

    cr_regulator_model model (
        .part(part), .conv_en(conv_en), .src_en(src_en), .snk_en(snk_en),
        .clk_cmp(clk_cmp), .state(state), .above_lo(above_lo), .below_hi(below_hi)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    //---- Activity counters ---------------------------------------------------
    always @(posedge dut.gclk) gclk_edges++;
    always @(posedge clk_cmp)  strobes++;
    always @(dut.state, dut.count, dut.test_meta, dut.test_sync, conv_en, src_en, snk_en,
             clk_cmp, done, pass, word)
        flop_moves++;

    //---- STATE transitions ---------------------------------------------------
    // Every change of STATE outside reset is logged by its from and to codes,
    // and any that moves more than one bit is kept for the state_steps check.
    logic [2:0] last_state;
    bit         seen_step [64];
    int         state_changes = 0;
    string      state_jumps   = "";

    always @(state) begin
        if ((rst_n === 1'b1) && !$isunknown(last_state) && !$isunknown(state)) begin
            state_changes++;
            seen_step[{last_state, state}] = 1'b1;
            if ($countones(state ^ last_state) != 1)
                state_jumps = {state_jumps, $sformatf(" %b->%b at %0t", last_state, state, $time)};
        end
        last_state = state;
    end

    //---- Reporting -----------------------------------------------------------
    function automatic void report(input string name, input string errors);
        checks++;
        if (errors == "") begin
            $display("PASS %s", name);
        end else begin
            failures++;
            $display("FAIL %s:%s", name, errors);
        end
    endfunction

    function automatic int unknown_bits(input logic [16:0] value);
        int n = 0;
        for (int i = 0; i < 17; i++)
            if ((value[i] !== 1'b0) && (value[i] !== 1'b1)) n++;
        return n;
    endfunction

    function automatic int dwell(input logic [2:0] s);
        case (s)
            SRC:     return dut.SRC_CYCLES;
            SNK:     return dut.SNK_CYCLES;
            OFF_SRC: return dut.OFF_SRC_CYCLES;
            OFF:     return dut.OFF_CYCLES;
            default: return 0;
        endcase
    endfunction

    // Edges from a TEST_EN rise 3 ns after a falling clk edge to the one entering SRC
    function automatic int start_edges();
        return dut.QUALIFY_CYCLES + 2;
    endfunction

    function automatic logic [2:0] enables(input logic [2:0] s);
        case (s)
            SRC:     return 3'b010;
            SNK:     return 3'b001;
            OFF_SRC: return 3'b000;
            OFF:     return 3'b000;
            END:     return 3'b011;
            default: return 3'b111;
        endcase
    endfunction

    function automatic logic [7:0] expected_word(input int p);
        case (p)
            LO_STUCK_0:  return 8'b01_01_00_01;
            LO_STUCK_1:  return 8'b11_11_10_11;
            HI_STUCK_0:  return 8'b10_10_10_00;
            HI_STUCK_1:  return 8'b11_11_11_01;
            LEAKY_SINK:  return 8'b11_11_01_01;
            DEAD_SOURCE: return 8'b01_11_10_01;
            DEAD_SINK:   return 8'b11_10_10_01;
            default:     return GOOD_WORD;
        endcase
    endfunction

    // Reset check: unknown outputs go to x_outputs, wrong values to failures.
    // Strings are built with if, not with ?:, because Icarus 13 returns an
    // empty string from a ?: whose other arm is a literal "".
    task automatic check_reset(input string name);
        string errors = "";
        int unknown;
        unknown = unknown_bits(outputs);
        x_outputs += unknown;
        $display("RESET %s unknown=%0d", name, unknown);
        if (outputs !== RESET_OUTPUTS)
            errors = $sformatf(" outputs %b, expected %b", outputs, RESET_OUTPUTS);
        report({"reset.", name}, errors);
    endtask

    //---- Test steps ----------------------------------------------------------
    // test_en moves 3 ns after a falling clk edge, as an asynchronous tester would
    task automatic request(input logic level);
        @(negedge clk);
        #3 test_en = level;
    endtask

    task automatic wait_leave(input logic [2:0] s, output int cycles);
        cycles = 0;
        while ((state === s) && (cycles < SETTLE_MAX)) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    // Quiet: no gated clock edge and no flop change over 100 cycles
    task automatic quiet(inout string errors);
        int edges;
        int moves;
        repeat (5) @(negedge clk);
        edges = gclk_edges;
        moves = flop_moves;
        repeat (100) @(negedge clk);
        if ((gclk_edges != edges) || (flop_moves != moves))
            errors = {errors, $sformatf(" %0d gated clock edges, %0d flop changes in 100 cycles",
                                        gclk_edges - edges, flop_moves - moves)};
    endtask

    task automatic check_quiet(input string name);
        string errors = "";
        quiet(errors);
        report(name, errors);
    endtask

    // IDLE with the converter, source and sink on, no strobe and the result kept
    task automatic check_idle(input logic [9:0] kept, input int n, inout string errors);
        if ({state, conv_en, src_en, snk_en, clk_cmp} !== {IDLE, 4'b1110})
            errors = {errors, $sformatf(" cycle %0d state/enables/strobe %b", n,
                                        {state, conv_en, src_en, snk_en, clk_cmp})};
        if ({done, pass, word} !== kept)
            errors = {errors, $sformatf(" cycle %0d result %b not kept (%b)", n,
                                        {done, pass, word}, kept)};
    endtask

    // test_en falls; normal mode within NORMAL_EDGES edges, IDLE within IDLE_EDGES
    task automatic leave(input logic [9:0] kept, inout string errors);
        int n = 0;
        int normal_at = -1;
        int first_strobe = strobes;
        request(1'b0);
        while (((state !== IDLE) || (normal_at < 0)) && (n < SETTLE_MAX)) begin
            @(negedge clk);
            n++;
            if ({conv_en, src_en, snk_en, clk_cmp} === 4'b1110) begin
                if (normal_at < 0) normal_at = n;
            end else if (normal_at >= 0) begin
                errors = {errors, $sformatf(" edge %0d enables/strobe %b after normal mode", n,
                                            {conv_en, src_en, snk_en, clk_cmp})};
            end
        end
        if ((normal_at < 0) || (normal_at > NORMAL_EDGES))
            errors = {errors, $sformatf(" normal mode after %0d edges", normal_at)};
        if (n > IDLE_EDGES)
            errors = {errors, $sformatf(" IDLE after %0d edges", n)};
        if (strobes != first_strobe)
            errors = {errors, " strobed while leaving"};
        repeat (2) @(negedge clk);
        check_idle(kept, n, errors);
    endtask

    // TEST_EN rises; the result is kept until SRC and cleared on entering it
    task automatic begin_test(inout string errors);
        int n = 0;
        logic [9:0] kept;
        kept = {done, pass, word};
        request(1'b1);
        while ((state === IDLE) && (n < SETTLE_MAX)) begin
            if ({done, pass, word, conv_en, src_en, snk_en, clk_cmp} !== {kept, 4'b1110})
                errors = {errors, $sformatf(" qualifying cycle %0d outputs %b", n, outputs)};
            @(negedge clk);
            n++;
        end
        if (n != start_edges())
            errors = {errors, $sformatf(" SRC after %0d edges, not %0d", n, start_edges())};
        if ({done, pass, word} !== 10'd0)
            errors = {errors, $sformatf(" result %b on entering SRC", {done, pass, word})};
    endtask

    // One state of the sequence, sampled on falling edges
    task automatic step(input logic [2:0] s, inout string errors);
        int n = 0;
        int high_at = -1;
        int highs = 0;
        int first_strobe = strobes;
        if (state !== s) begin
            errors = {errors, $sformatf(" state %b where %b was due", state, s)};
            return;
        end
        while ((state === s) && (n < SETTLE_MAX)) begin
            if ({conv_en, src_en, snk_en} !== enables(s))
                errors = {errors, $sformatf(" state %b cycle %0d enables %b", s, n,
                                            {conv_en, src_en, snk_en})};
            if ((done !== 1'b0) || (pass !== 1'b0))
                errors = {errors, $sformatf(" state %b done/pass %b%b", s, done, pass)};
            if (unknown_bits(outputs) != 0)
                errors = {errors, $sformatf(" state %b cycle %0d outputs %b", s, n, outputs)};
            if (clk_cmp === 1'b1) begin
                highs++;
                high_at = n;
            end
            @(negedge clk);
            n++;
        end
        if (n != dwell(s))
            errors = {errors, $sformatf(" state %b lasted %0d cycles, not %0d", s, n, dwell(s))};
        if ((strobes - first_strobe != 1) || (highs != 1))
            errors = {errors, $sformatf(" state %b strobed %0d times, high %0d cycles", s,
                                        strobes - first_strobe, highs)};
        else if (high_at != n - 2)
            errors = {errors, $sformatf(" state %b strobed in cycle %0d of %0d", s, high_at, n)};
    endtask

    // A whole test on one part, then test_en falls
    task automatic run_test(input int p, input string name);
        string start_errors    = "";
        string sequence_errors = "";
        string result_errors   = "";
        string exit_errors     = "";

        part = p;
        begin_test(start_errors);
        report({name, ".start"}, start_errors);

        step(SRC, sequence_errors);
        step(SNK, sequence_errors);
        step(OFF_SRC, sequence_errors);
        step(OFF, sequence_errors);
        if (state !== END)
            sequence_errors = {sequence_errors, $sformatf(" state %b after OFF", state)};
        report({name, ".sequence"}, sequence_errors);

        repeat (3) @(negedge clk);
        if ({conv_en, src_en, snk_en, clk_cmp} !== {enables(END), 1'b0})
            result_errors = {result_errors, $sformatf(" END enables/strobe %b",
                                                      {conv_en, src_en, snk_en, clk_cmp})};
        if (word !== expected_word(p))
            result_errors = {result_errors, $sformatf(" word %b, expected %b", word, expected_word(p))};
        if ((done !== 1'b1) || (pass !== (p == GOOD)))
            result_errors = {result_errors, $sformatf(" done %b pass %b", done, pass)};
        report({name, ".result"}, result_errors);

        if (p == GOOD) check_quiet({name, ".end_quiet"});

        leave({done, pass, word}, exit_errors);
        report({name, ".exit"}, exit_errors);
    endtask

    // TEST_EN falls on the first falling edge that sees DONE
    task automatic release_at_done(input string name);
        string errors = "";
        int n = 0;
        part = GOOD;
        begin_test(errors);
        while ((done !== 1'b1) && (n < 4 * SETTLE_MAX)) begin
            @(negedge clk);
            n++;
        end
        if ({state, done, pass, word} !== {END, 1'b1, 1'b1, GOOD_WORD})
            errors = {errors, $sformatf(" state %b done %b pass %b word %b at DONE", state, done,
                                        pass, word)};
        #3 test_en = 1'b0;
        leave({1'b1, 1'b1, GOOD_WORD}, errors);
        quiet(errors);
        report(name, errors);
    endtask

    // test_en falls partway through a state
    task automatic abort_test(input logic [2:0] s, input int after, input logic [7:0] partial,
                              input string name);
        string errors = "";
        int cycles;
        part = GOOD;
        request(1'b1);
        cycles = 0;
        while ((state !== s) && (cycles < 2000)) begin
            @(negedge clk);
            cycles++;
        end
        repeat (after) @(negedge clk);
        if (state !== s)
            errors = {errors, $sformatf(" state %b, not %b, when test_en fell", state, s)};
        leave({1'b0, 1'b0, partial}, errors);
        report(name, errors);
        check_quiet({name, "_quiet"});
    endtask

    // A test_en pulse of a number of clock periods changes nothing
    task automatic short_pulse(input int cycles, input string name);
        string errors = "";
        logic [9:0] kept;
        int first_strobe = strobes;
        kept = {done, pass, word};
        request(1'b1);
        for (int n = 0; n < cycles + 30; n++) begin
            @(negedge clk);
            if (n == cycles - 1) #3 test_en = 1'b0;
            check_idle(kept, n, errors);
        end
        if (strobes != first_strobe)
            errors = {errors, " strobed"};
        quiet(errors);
        report(name, errors);
    endtask

    // A pulse of exactly the qualifying length starts the test for one cycle
    task automatic qualify_edge(input string name);
        string errors = "";
        int src_at = -1;
        int src_cycles = 0;
        int first_strobe = strobes;
        request(1'b1);
        for (int n = 1; n <= start_edges() + 10; n++) begin
            @(negedge clk);
            if (n == dut.QUALIFY_CYCLES) #3 test_en = 1'b0;
            if (state === SRC) begin
                src_cycles++;
                if (src_at < 0) src_at = n;
                if ({done, pass, word} !== 10'd0)
                    errors = {errors, $sformatf(" result %b in SRC", {done, pass, word})};
            end
        end
        if ((src_at != start_edges()) || (src_cycles != 1))
            errors = {errors, $sformatf(" SRC from edge %0d for %0d cycles", src_at, src_cycles)};
        check_idle(10'd0, start_edges() + 10, errors);
        if (strobes != first_strobe)
            errors = {errors, " strobed"};
        quiet(errors);
        report(name, errors);
    endtask

    // A held flop of the parked sequencer upset, by force and release. Flops
    // are picked by number: Icarus 13 miscompiles a case on a string.
    localparam int CONV_EN_FLOP = 0;
    localparam int SRC_EN_FLOP  = 1;
    localparam int SNK_EN_FLOP  = 2;
    localparam int CLK_CMP_FLOP = 3;
    localparam int COUNT_FLOPS  = 4;

    task automatic upset(input int flop);
        case (flop)
            CONV_EN_FLOP: if (conv_en) force dut.conv_en = 1'b0; else force dut.conv_en = 1'b1;
            SRC_EN_FLOP:  if (src_en)  force dut.src_en  = 1'b0; else force dut.src_en  = 1'b1;
            SNK_EN_FLOP:  if (snk_en)  force dut.snk_en  = 1'b0; else force dut.snk_en  = 1'b1;
            CLK_CMP_FLOP: if (clk_cmp) force dut.clk_cmp = 1'b0; else force dut.clk_cmp = 1'b1;
            COUNT_FLOPS:  force dut.count = dut.QUALIFIED;
            default:      ;
        endcase
        #1;
        case (flop)
            CONV_EN_FLOP: release dut.conv_en;
            SRC_EN_FLOP:  release dut.src_en;
            SNK_EN_FLOP:  release dut.snk_en;
            CLK_CMP_FLOP: release dut.clk_cmp;
            COUNT_FLOPS:  release dut.count;
            default:      ;
        endcase
    endtask

    // The upset flop is rewritten within REFRESH_EDGES and the gate shuts again
    task automatic refresh(input int flop, input string name);
        string errors = "";
        logic [16:0] parked;
        logic [8:0]  parked_count;
        int n = 0;
        parked = outputs;
        parked_count = dut.count;
        @(negedge clk);
        #5 upset(flop);
        if ((outputs === parked) && (dut.count === parked_count))
            errors = {errors, " the upset changed nothing"};
        while (((outputs !== parked) || (dut.count !== parked_count)) && (n < SETTLE_MAX)) begin
            @(negedge clk);
            n++;
        end
        if (n > REFRESH_EDGES)
            errors = {errors, $sformatf(" back after %0d edges", n)};
        quiet(errors);
        report(name, errors);
    endtask

    // A good test left parked in END
    task automatic park_in_end();
        int n = 0;
        part = GOOD;
        request(1'b1);
        @(negedge clk);
        while (((state !== END) || (done !== 1'b1)) && (n < 4 * SETTLE_MAX)) begin
            @(negedge clk);
            n++;
        end
        repeat (5) @(negedge clk);
    endtask

    // Every transition of the sequence and of each abort route, one bit each
    task automatic check_steps(input string name);
        localparam int ROUTES = 12;
        localparam logic [6 * ROUTES - 1:0] ROUTE = {
            IDLE, SRC,   SRC, SNK,   SNK, OFF_SRC,   OFF_SRC, OFF,   OFF, END,   END, IDLE,
            SRC, IDLE,   SNK, EXIT,   OFF, EXIT,   EXIT, IDLE,   OFF_SRC, EXIT_OFF_SRC,
            EXIT_OFF_SRC, END};
        string errors = state_jumps;
        logic [5:0] route;
        for (int i = 0; i < ROUTES; i++) begin
            route = ROUTE[6 * i +: 6];
            if (!seen_step[route])
                errors = {errors, $sformatf(" %b->%b never made", route[5:3], route[2:0])};
        end
        report(name, errors);
    endtask

    //---- Sequence ------------------------------------------------------------
    initial begin
        repeat (4) @(negedge clk);
        check_reset("during");
        #7 rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_reset("after");
        check_quiet("idle_quiet");

        refresh(CONV_EN_FLOP, "refresh.conv_en");
        refresh(SRC_EN_FLOP, "refresh.src_en");
        refresh(SNK_EN_FLOP, "refresh.snk_en");
        refresh(CLK_CMP_FLOP, "refresh.clk_cmp");
        refresh(COUNT_FLOPS, "refresh.count");

        run_test(GOOD, "good");
        short_pulse(1, "pulse_1");
        short_pulse(15, "pulse_15");
        short_pulse(dut.QUALIFY_CYCLES - 1, "pulse_longest");
        qualify_edge("qualify_edge");

        run_test(LO_STUCK_0, "lo_stuck_0");
        run_test(LO_STUCK_1, "lo_stuck_1");
        run_test(HI_STUCK_0, "hi_stuck_0");
        run_test(HI_STUCK_1, "hi_stuck_1");
        run_test(LEAKY_SINK, "leaky_sink");
        run_test(DEAD_SOURCE, "dead_source");
        run_test(DEAD_SINK, "dead_sink");
        run_test(GOOD, "good_again");

        release_at_done("release_at_done");

        // Upsets in END, where the gate is shut as in IDLE
        park_in_end();
        refresh(CONV_EN_FLOP, "refresh.end_conv_en");
        refresh(SRC_EN_FLOP, "refresh.end_src_en");
        begin
            string errors = "";
            leave({1'b1, 1'b1, GOOD_WORD}, errors);
            report("refresh.end_exit", errors);
        end

        abort_test(SRC, dut.SRC_CYCLES / 2, 8'b00_00_00_00, "abort_src");
        abort_test(SNK, dut.SNK_CYCLES / 2, 8'b11_00_00_00, "abort_snk");
        abort_test(OFF_SRC, dut.OFF_SRC_CYCLES / 2, 8'b11_11_00_00, "abort_off_src");
        abort_test(OFF, dut.OFF_CYCLES / 2, 8'b11_11_10_00, "abort_off");

        // test_sync falls on the edge before the one that would raise the strobe
        abort_test(SNK, dut.SNK_CYCLES - 6, 8'b11_00_00_00, "abort_strobe");

        request(1'b1);
        repeat (start_edges() + 10) @(negedge clk);
        #5 rst_n = 1'b0;
        #1 check_reset("in_test");
        test_en = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_reset("after_test");

        run_test(GOOD, "good_after_reset");

        check_steps("state_steps");

        $display("SUMMARY checks=%0d failures=%0d x_outputs=%0d", checks, failures, x_outputs);
        $finish(0);
    end

    initial begin
        #5ms;
        $display("FAIL watchdog: the bench did not finish");
        $finish(0);
    end

endmodule
