// -----------------------------------------------------------------------------
// cr_testseq_tb.sv    Self-checking bench for the test sequencer
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module cr_testseq_tb;

    `include "parts.svh"

    localparam real        PERIOD_NS  = 20.0;
    localparam int         SETTLE_MAX = 1000;
    localparam logic [7:0] GOOD_WORD  = 8'b11_11_10_01;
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
            SRC:     return 69;
            SNK:     return 69;
            OFF_SRC: return 365;
            OFF:     return 205;
            default: return 0;
        endcase
    endfunction

    function automatic logic [2:0] enables(input logic [2:0] s);
        case (s)
            IDLE:    return 3'b111;
            SRC:     return 3'b010;
            SNK:     return 3'b001;
            END:     return 3'b011;
            default: return 3'b000;
        endcase
    endfunction

    function automatic logic [7:0] expected_word(input int p);
        case (p)
            LO_STUCK_0:  return 8'b01_01_00_01;
            LO_STUCK_1:  return 8'b11_11_10_11;
            HI_STUCK_0:  return 8'b10_10_10_00;
            HI_STUCK_1:  return 8'b11_11_11_01;
            LEAKY_SINK:  return 8'b11_11_01_01;
            DEAD_SOURCE: return 8'b01_01_11_01;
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
    task automatic check_quiet(input string name);
        string errors = "";
        int edges;
        int moves;
        repeat (5) @(negedge clk);
        edges = gclk_edges;
        moves = flop_moves;
        repeat (100) @(negedge clk);
        if ((gclk_edges != edges) || (flop_moves != moves))
            errors = $sformatf(" %0d gated clock edges, %0d flop changes in 100 cycles",
                               gclk_edges - edges, flop_moves - moves);
        report(name, errors);
    endtask

    // One state of the sequence, sampled on falling edges
    task automatic step(input logic [2:0] s, inout string errors);
        int n = 0;
        int high_at = -1;
        int highs = 0;
        int first_strobe = strobes;
        if (state !== s) begin
            errors = {errors, $sformatf(" state %0d where %0d was due", state, s)};
            return;
        end
        while ((state === s) && (n < SETTLE_MAX)) begin
            if ({conv_en, src_en, snk_en} !== enables(s))
                errors = {errors, $sformatf(" state %0d cycle %0d enables %b", s, n,
                                            {conv_en, src_en, snk_en})};
            if ((done !== 1'b0) || (pass !== 1'b0))
                errors = {errors, $sformatf(" state %0d done/pass %b%b", s, done, pass)};
            if (unknown_bits(outputs) != 0)
                errors = {errors, $sformatf(" state %0d cycle %0d outputs %b", s, n, outputs)};
            if (clk_cmp === 1'b1) begin
                highs++;
                high_at = n;
            end
            @(negedge clk);
            n++;
        end
        if (n != dwell(s))
            errors = {errors, $sformatf(" state %0d lasted %0d cycles, not %0d", s, n, dwell(s))};
        if ((strobes - first_strobe != 1) || (highs != 1))
            errors = {errors, $sformatf(" state %0d strobed %0d times, high %0d cycles", s,
                                        strobes - first_strobe, highs)};
        else if (high_at != n - 2)
            errors = {errors, $sformatf(" state %0d strobed in cycle %0d of %0d", s, high_at, n)};
    endtask

    // A whole test on one part, then test_en falls
    task automatic run_test(input int p, input string name);
        string sequence_errors = "";
        string result_errors   = "";
        string exit_errors     = "";
        int latency;
        int cycles;
        logic [9:0]  kept;

        part = p;
        request(1'b1);
        @(negedge clk);
        wait_leave(IDLE, latency);
        latency++;
        if ((latency < 2) || (latency > 3))
            sequence_errors = {sequence_errors, $sformatf(" SRC after %0d cycles", latency)};
        step(SRC, sequence_errors);
        step(SNK, sequence_errors);
        step(OFF_SRC, sequence_errors);
        step(OFF, sequence_errors);
        if (state !== END)
            sequence_errors = {sequence_errors, $sformatf(" state %0d after OFF", state)};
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

        kept = {done, pass, word};
        request(1'b0);
        @(negedge clk);
        wait_leave(state, cycles);
        if (cycles > 3)
            exit_errors = {exit_errors, $sformatf(" IDLE after %0d cycles", cycles)};
        repeat (2) @(negedge clk);
        if ({conv_en, src_en, snk_en, clk_cmp, state} !== {3'b111, 1'b0, IDLE})
            exit_errors = {exit_errors, $sformatf(" enables/strobe/state %b",
                                                  {conv_en, src_en, snk_en, clk_cmp, state})};
        if ({done, pass, word} !== kept)
            exit_errors = {exit_errors, $sformatf(" result %b not kept (%b)", {done, pass, word}, kept)};
        report({name, ".exit"}, exit_errors);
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
            errors = {errors, $sformatf(" state %0d, not %0d, when test_en fell", state, s)};
        request(1'b0);
        @(negedge clk);
        wait_leave(s, cycles);
        if (cycles > 3)
            errors = {errors, $sformatf(" IDLE after %0d cycles", cycles)};
        repeat (2) @(negedge clk);
        if ({conv_en, src_en, snk_en, clk_cmp, state, done, pass, word}
            !== {3'b111, 1'b0, IDLE, 1'b0, 1'b0, partial})
            errors = {errors, $sformatf(" outputs %b", outputs)};
        report(name, errors);
        check_quiet({name, "_quiet"});
    endtask

    //---- Sequence ------------------------------------------------------------
    initial begin
        repeat (4) @(negedge clk);
        check_reset("during");
        #7 rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_reset("after");
        check_quiet("idle_quiet");

        run_test(GOOD, "good");
        run_test(LO_STUCK_0, "lo_stuck_0");
        run_test(LO_STUCK_1, "lo_stuck_1");
        run_test(HI_STUCK_0, "hi_stuck_0");
        run_test(HI_STUCK_1, "hi_stuck_1");
        run_test(LEAKY_SINK, "leaky_sink");
        run_test(DEAD_SOURCE, "dead_source");
        run_test(DEAD_SINK, "dead_sink");
        run_test(GOOD, "good_again");

        abort_test(SNK, 20, 8'b11_00_00_00, "abort_snk");
        abort_test(OFF, 100, 8'b11_11_10_00, "abort_off");

        // test_sync falls on the edge before the one that would raise the strobe
        abort_test(SNK, 63, 8'b11_00_00_00, "abort_strobe");

        request(1'b1);
        repeat (30) @(negedge clk);
        #5 rst_n = 1'b0;
        #1 check_reset("in_test");
        test_en = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_reset("after_test");

        run_test(GOOD, "good_after_reset");

        $display("SUMMARY checks=%0d failures=%0d x_outputs=%0d", checks, failures, x_outputs);
        $finish(0);
    end

    initial begin
        #5ms;
        $display("FAIL watchdog: the bench did not finish");
        $finish(0);
    end

endmodule
