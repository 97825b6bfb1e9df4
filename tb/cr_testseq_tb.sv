// -----------------------------------------------------------------------------
// cr_testseq_tb.sv    Self-checking bench for the test sequencer
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module cr_testseq_tb;

    `include "parts.svh"

    localparam real         PERIOD_NS     = 20.0;
    localparam int          SETTLE_MAX    = 1000;
    localparam int          REFRESH_EDGES = 3;
    localparam int          HOP_EDGES     = 2;
    localparam logic [7:0]  GOOD_WORD     = 8'b11_11_10_01;
    localparam logic [16:0] RESET_OUTPUTS = {3'b111, 1'b0, IDLE, 1'b0, 1'b0, 8'h00};
    localparam logic [11:0] TEST_STATES   = {SRC, SNK, OFF_SRC, OFF};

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
    always @(dut.state, dut.count, dut.qualify_count, dut.test_meta, dut.test_sync, conv_en,
             src_en, snk_en, clk_cmp, done, pass, word)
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

    //---- Order of DONE against PASS and WORD ---------------------------------
    // Zero-delay flops move on the same edge whatever their order in the chip,
    // so the order is judged in clock periods. PASS and WORD may move only after
    // DONE has been low for a full period, and DONE may rise only after PASS and
    // WORD have held for a full period. Each rise of DONE must also show the
    // part's own result. Judged 5 ns after every clk edge, when all has moved.
    realtime result_moved_at = 0.0;
    realtime done_moved_at   = 0.0;
    logic    done_before     = 1'b0;
    int      done_rises      = 0;
    string   order_errors    = "";

    always @(pass, word) if (rst_n === 1'b1) result_moved_at = $realtime;
    always @(done)       if (rst_n === 1'b1) done_moved_at = $realtime;

    always @(negedge rst_n) begin
        result_moved_at = $realtime;
        done_moved_at   = $realtime;
    end

    always @(posedge clk) begin
        realtime edge_at;
        edge_at = $realtime;
        #5;
        if (rst_n === 1'b1) begin
            if ((result_moved_at == edge_at) && ((done !== 1'b0) || (done_moved_at > edge_at - PERIOD_NS)))
                order_errors = {order_errors, $sformatf(" result moved at %0t with DONE %b since %0t",
                                                        edge_at, done, done_moved_at)};
            if ((done === 1'b1) && (done_before !== 1'b1)) begin
                done_rises++;
                if (result_moved_at > edge_at - PERIOD_NS)
                    order_errors = {order_errors, $sformatf(" DONE rose at %0t, result moved at %0t",
                                                            edge_at, result_moved_at)};
                if ({pass, word} !== {part == GOOD, expected_word(part)})
                    order_errors = {order_errors, $sformatf(" DONE rose at %0t with pass %b word %b",
                                                            edge_at, pass, word)};
            end
        end
        done_before = done;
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

    // Edges from a TEST_EN fall 3 ns after a falling clk edge to the one that acts on it
    function automatic int release_edges();
        return dut.QUALIFY_CYCLES + 2;
    endfunction

    // Halfway through a state, or the first cycle in which a low that fell in
    // the state can qualify
    function automatic int midway(input logic [2:0] s);
        if (dwell(s) / 2 > release_edges()) return dwell(s) / 2;
        return release_edges();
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

    // Quiet: both counters at zero, then no gated clock edge and no flop change
    // over 100 cycles
    task automatic quiet(inout string errors);
        int edges;
        int moves;
        repeat (5) @(negedge clk);
        if ((dut.count !== 9'd0) || (dut.qualify_count !== '0))
            errors = {errors, $sformatf(" parked with count %0d, qualify_count %0d", dut.count,
                                        dut.qualify_count)};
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

    // END after a finished test: converter stopped, LDO on, result held
    task automatic check_end(input logic [9:0] kept, input int n, inout string errors);
        if ({state, conv_en, src_en, snk_en, clk_cmp} !== {END, 4'b0110})
            errors = {errors, $sformatf(" cycle %0d state/enables/strobe %b", n,
                                        {state, conv_en, src_en, snk_en, clk_cmp})};
        if ({done, pass, word} !== kept)
            errors = {errors, $sformatf(" cycle %0d result %b not kept (%b)", n,
                                        {done, pass, word}, kept)};
    endtask

    // test_en falls, 3 ns after this falling edge when now is set, else after
    // the next one. The state it falls in holds with the result kept until the
    // qualifying edge, which restores normal mode; STATE reads IDLE at most
    // HOP_EDGES later.
    task automatic leave(input logic [9:0] kept, input logic [2:0] from, inout string errors,
                         input bit now = 1'b0);
        int n = 0;
        int normal_at = -1;
        if (now) #3 test_en = 1'b0;
        else     request(1'b0);
        while (((state !== IDLE) || (normal_at < 0)) && (n < SETTLE_MAX)) begin
            @(negedge clk);
            n++;
            if ({conv_en, src_en, snk_en, clk_cmp} === 4'b1110) begin
                if (normal_at < 0) normal_at = n;
            end else if (normal_at >= 0) begin
                errors = {errors, $sformatf(" edge %0d enables/strobe %b after normal mode", n,
                                            {conv_en, src_en, snk_en, clk_cmp})};
            end
            if ((n < release_edges()) && (state !== from))
                errors = {errors, $sformatf(" edge %0d state %b before the low qualified", n, state)};
            if ((normal_at < 0) && ({done, pass, word} !== kept))
                errors = {errors, $sformatf(" edge %0d result %b not kept (%b)", n,
                                            {done, pass, word}, kept)};
        end
        if (normal_at != release_edges())
            errors = {errors, $sformatf(" normal mode after %0d edges, not %0d", normal_at,
                                        release_edges())};
        if (n > release_edges() + HOP_EDGES)
            errors = {errors, $sformatf(" IDLE after %0d edges", n)};
        repeat (2) @(negedge clk);
        check_idle(kept, n, errors);
    endtask

    // TEST_EN rises; the result is kept until SRC, DONE falls on entering it and
    // PASS and WORD are cleared one edge later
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
        if ({done, pass, word} !== {1'b0, kept[8:0]})
            errors = {errors, $sformatf(" result %b on entering SRC, expected %b", {done, pass, word},
                                        {1'b0, kept[8:0]})};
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
            if ((done !== 1'b0) || ((pass !== 1'b0) && ((s != SRC) || (n > 0))))
                errors = {errors, $sformatf(" state %b cycle %0d done/pass %b%b", s, n, done, pass)};
            if ((s == SRC) && (n == 1) && (word !== 8'd0))
                errors = {errors, $sformatf(" word %b in SRC's second cycle", word)};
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

    // END's first cycle has DONE low, and DONE, PASS and WORD are final from the second on
    task automatic check_result(input int p, inout string errors);
        if (state !== END) begin
            errors = {errors, $sformatf(" state %b after OFF", state)};
            return;
        end
        if ({done, pass, word} !== {1'b0, p == GOOD, expected_word(p)})
            errors = {errors, $sformatf(" END's first cycle done %b pass %b word %b", done, pass, word)};
        repeat (3) @(negedge clk);
        if ({conv_en, src_en, snk_en, clk_cmp} !== {enables(END), 1'b0})
            errors = {errors, $sformatf(" END enables/strobe %b", {conv_en, src_en, snk_en, clk_cmp})};
        if (word !== expected_word(p))
            errors = {errors, $sformatf(" word %b, expected %b", word, expected_word(p))};
        if ((done !== 1'b1) || (pass !== (p == GOOD)))
            errors = {errors, $sformatf(" done %b pass %b", done, pass)};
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

        for (int i = 3; i >= 0; i--)
            step(TEST_STATES[3 * i +: 3], sequence_errors);
        report({name, ".sequence"}, sequence_errors);

        check_result(p, result_errors);
        report({name, ".result"}, result_errors);

        if (p == GOOD) check_quiet({name, ".end_quiet"});

        leave({done, pass, word}, END, exit_errors);
        report({name, ".exit"}, exit_errors);
    endtask

    // TEST_EN drops for a number of periods in each test state, so that the
    // synchronised low covers the edge that raises the strobe and, when it is
    // long enough, the verdict edge and the next state's start. Called on the
    // falling edge of SRC's first cycle.
    task automatic drop_in_states(input int cycles);
        int at = 0;
        int ends = 0;
        for (int i = 3; i >= 0; i--) begin
            ends += dwell(TEST_STATES[3 * i +: 3]);
            while (at < ends - 5) begin
                @(negedge clk);
                at++;
            end
            #3 test_en = 1'b0;
            repeat (cycles) begin
                @(negedge clk);
                at++;
            end
            #3 test_en = 1'b1;
        end
    endtask

    // A good test with a short TEST_EN low in each state runs as without it.
    // Each state's errors have a string of their own: Icarus 13 loses what a
    // task writes through an inout to an element of a string array.
    task automatic low_in_states(input int cycles, input string name);
        string start_errors   = "";
        string src_errors     = "";
        string snk_errors     = "";
        string off_src_errors = "";
        string off_errors     = "";
        string result_errors  = "";
        string exit_errors    = "";

        part = GOOD;
        begin_test(start_errors);
        report({name, ".start"}, start_errors);

        fork
            drop_in_states(cycles);
        join_none
        step(SRC, src_errors);
        step(SNK, snk_errors);
        step(OFF_SRC, off_src_errors);
        step(OFF, off_errors);
        check_result(GOOD, result_errors);
        wait fork;
        report({name, ".src"}, src_errors);
        report({name, ".snk"}, snk_errors);
        report({name, ".off_src"}, off_src_errors);
        report({name, ".off"}, off_errors);
        check_end({1'b1, 1'b1, GOOD_WORD}, 0, result_errors);
        quiet(result_errors);
        report({name, ".result"}, result_errors);

        leave({done, pass, word}, END, exit_errors);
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
        leave({1'b1, 1'b1, GOOD_WORD}, END, errors, 1'b1);
        quiet(errors);
        report(name, errors);
    endtask

    // The tester's view of DONE: the cycle before its edge already shows the
    // final PASS and WORD, and one clock after the edge all three read final
    task automatic done_edge(input string name);
        string errors = "";
        logic [9:0] prior;
        int n = 0;
        part = GOOD;
        begin_test(errors);
        while ((state !== END) && (n < 4 * SETTLE_MAX)) begin
            @(negedge clk);
            n++;
        end
        prior = {done, pass, word};
        @(negedge clk);
        if (prior !== {1'b0, 1'b1, GOOD_WORD})
            errors = {errors, $sformatf(" cycle before DONE's edge: result %b", prior)};
        if ({state, done} !== {END, 1'b1})
            errors = {errors, $sformatf(" state %b done %b one clock after END", state, done)};
        @(negedge clk);
        if ({state, done, pass, word} !== {END, 1'b1, 1'b1, GOOD_WORD})
            errors = {errors, $sformatf(" one clock after DONE's edge: state %b done %b pass %b word %b",
                                        state, done, pass, word)};
        leave({1'b1, 1'b1, GOOD_WORD}, END, errors);
        report(name, errors);
    endtask

    // test_en falls so that the low qualifies on the edge that ends the given
    // cycle of a state
    task automatic abort_test(input logic [2:0] s, input int cycle, input logic [7:0] partial,
                              input string name);
        string errors = "";
        int n = 0;
        part = GOOD;
        request(1'b1);
        while ((state !== s) && (n < 4 * SETTLE_MAX)) begin
            @(negedge clk);
            n++;
        end
        if (cycle < release_edges()) begin
            errors = {errors, $sformatf(" cycle %0d of %b is too early to qualify a low in", cycle, s)};
        end else begin
            repeat (cycle - release_edges()) @(negedge clk);
            leave({1'b0, 1'b0, partial}, s, errors);
        end
        report(name, errors);
        check_quiet({name, "_quiet"});
    endtask

    // The gate runs for the samples of a short TEST_EN pulse and three edges
    // more: two for the synchroniser and one to clear the qualifying counter
    task automatic gate_edges(input int cycles, input int first_edge, inout string errors);
        if (gclk_edges - first_edge != cycles + 3)
            errors = {errors, $sformatf(" %0d gated clock edges for a %0d-period pulse, not %0d",
                                        gclk_edges - first_edge, cycles, cycles + 3)};
    endtask

    // A test_en pulse of a number of clock periods changes nothing
    task automatic short_pulse(input int cycles, input string name);
        string errors = "";
        logic [9:0] kept;
        int first_strobe = strobes;
        int first_edge = gclk_edges;
        kept = {done, pass, word};
        request(1'b1);
        for (int n = 0; n < cycles + 30; n++) begin
            @(negedge clk);
            if (n == cycles - 1) #3 test_en = 1'b0;
            check_idle(kept, n, errors);
        end
        if (strobes != first_strobe)
            errors = {errors, " strobed"};
        gate_edges(cycles, first_edge, errors);
        quiet(errors);
        report(name, errors);
    endtask

    // A TEST_EN low of a number of periods in a finished END, then high again,
    // changes nothing and starts no new test
    task automatic end_low(input int cycles, input string name);
        string errors = "";
        logic [9:0] kept;
        int first_strobe = strobes;
        int first_edge = gclk_edges;
        kept = {done, pass, word};
        if (kept !== {1'b1, 1'b1, GOOD_WORD})
            errors = {errors, $sformatf(" not parked after a good test: result %b", kept)};
        request(1'b0);
        for (int n = 0; n < cycles + start_edges() + 30; n++) begin
            @(negedge clk);
            if (n == cycles - 1) #3 test_en = 1'b1;
            check_end(kept, n, errors);
        end
        if (strobes != first_strobe)
            errors = {errors, " strobed"};
        gate_edges(cycles, first_edge, errors);
        quiet(errors);
        report(name, errors);
    endtask

    // A low of exactly the qualifying length in END returns to IDLE with the
    // result kept, and the rise straight after it starts the next test
    task automatic end_low_exact(input string name);
        string errors = "";
        string sequence_errors = "";
        logic [9:0] kept;
        int n = 0;
        kept = {done, pass, word};
        request(1'b0);
        while ((state === END) && (n < SETTLE_MAX)) begin
            @(negedge clk);
            n++;
            if (n == dut.QUALIFY_CYCLES) #3 test_en = 1'b1;
        end
        if (n != release_edges())
            errors = {errors, $sformatf(" IDLE after %0d edges, not %0d", n, release_edges())};
        check_idle(kept, n, errors);
        while ((state === IDLE) && (n < SETTLE_MAX)) begin
            @(negedge clk);
            n++;
        end
        if (n != dut.QUALIFY_CYCLES + start_edges())
            errors = {errors, $sformatf(" SRC %0d edges after TEST_EN rose, not %0d",
                                        n - dut.QUALIFY_CYCLES, start_edges())};
        for (int i = 3; i >= 0; i--)
            step(TEST_STATES[3 * i +: 3], sequence_errors);
        errors = {errors, sequence_errors};
        check_result(GOOD, errors);
        report(name, errors);
    endtask

    // A pulse of exactly the qualifying length starts the test, whose SRC the
    // qualified low then aborts before the strobe
    task automatic qualify_edge(input string name);
        string errors = "";
        int src_at = -1;
        int src_cycles = 0;
        int first_strobe = strobes;
        request(1'b1);
        for (int n = 1; n <= start_edges() + dut.QUALIFY_CYCLES + 10; n++) begin
            @(negedge clk);
            if (n == dut.QUALIFY_CYCLES) #3 test_en = 1'b0;
            if (state === SRC) begin
                src_cycles++;
                if (src_at < 0) src_at = n;
                if ((n > src_at) && ({done, pass, word} !== 10'd0))
                    errors = {errors, $sformatf(" result %b in SRC", {done, pass, word})};
            end
        end
        if ((src_at != start_edges()) || (src_cycles != dut.QUALIFY_CYCLES))
            errors = {errors, $sformatf(" SRC from edge %0d for %0d cycles", src_at, src_cycles)};
        check_idle(10'd0, start_edges() + dut.QUALIFY_CYCLES + 10, errors);
        if (strobes != first_strobe)
            errors = {errors, " strobed"};
        quiet(errors);
        report(name, errors);
    endtask

    // A held flop of the parked sequencer upset, by force and release. Flops
    // are picked by number: Icarus 13 miscompiles a case on a string.
    localparam int CONV_EN_FLOP  = 0;
    localparam int SRC_EN_FLOP   = 1;
    localparam int SNK_EN_FLOP   = 2;
    localparam int CLK_CMP_FLOP  = 3;
    localparam int COUNT_FLOPS   = 4;
    localparam int QUALIFY_FLOPS = 5;

    task automatic upset(input int flop);
        case (flop)
            CONV_EN_FLOP:  if (conv_en) force dut.conv_en = 1'b0; else force dut.conv_en = 1'b1;
            SRC_EN_FLOP:   if (src_en)  force dut.src_en  = 1'b0; else force dut.src_en  = 1'b1;
            SNK_EN_FLOP:   if (snk_en)  force dut.snk_en  = 1'b0; else force dut.snk_en  = 1'b1;
            CLK_CMP_FLOP:  if (clk_cmp) force dut.clk_cmp = 1'b0; else force dut.clk_cmp = 1'b1;
            COUNT_FLOPS:   force dut.count = '1;
            QUALIFY_FLOPS: force dut.qualify_count = dut.QUALIFY_LAST;
            default:       ;
        endcase
        #1;
        case (flop)
            CONV_EN_FLOP:  release dut.conv_en;
            SRC_EN_FLOP:   release dut.src_en;
            SNK_EN_FLOP:   release dut.snk_en;
            CLK_CMP_FLOP:  release dut.clk_cmp;
            COUNT_FLOPS:   release dut.count;
            QUALIFY_FLOPS: release dut.qualify_count;
            default:       ;
        endcase
    endtask

    // The upset flop is rewritten within REFRESH_EDGES and the gate shuts again
    task automatic refresh(input int flop, input string name);
        string errors = "";
        logic [16:0] parked;
        logic [8:0]  parked_count;
        logic [15:0] parked_qualify;
        int n = 0;
        parked = outputs;
        parked_count = dut.count;
        parked_qualify = dut.qualify_count;
        @(negedge clk);
        #5 upset(flop);
        if ((outputs === parked) && (dut.count === parked_count) && (dut.qualify_count === parked_qualify))
            errors = {errors, " the upset changed nothing"};
        while (((outputs !== parked) || (dut.count !== parked_count)
                || (dut.qualify_count !== parked_qualify)) && (n < SETTLE_MAX)) begin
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

    task automatic check_order(input string name);
        string errors = order_errors;
        if (done_rises == 0)
            errors = {errors, " DONE never rose"};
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
        refresh(QUALIFY_FLOPS, "refresh.qualify_count");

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
        done_edge("done_edge");

        // Short lows of TEST_EN in each test state, then in a finished END
        low_in_states(1, "low_1");
        low_in_states(15, "low_15");
        low_in_states(dut.QUALIFY_CYCLES - 1, "low_longest");

        park_in_end();
        end_low(1, "end_low_1");
        end_low(15, "end_low_15");
        end_low(dut.QUALIFY_CYCLES - 1, "end_low_longest");
        end_low_exact("end_low_exact");

        // Upsets in END, where the gate is shut as in IDLE
        repeat (5) @(negedge clk);
        refresh(CONV_EN_FLOP, "refresh.end_conv_en");
        refresh(SRC_EN_FLOP, "refresh.end_src_en");
        refresh(COUNT_FLOPS, "refresh.end_count");
        refresh(QUALIFY_FLOPS, "refresh.end_qualify_count");
        begin : end_exit
            string errors;
            errors = "";
            leave({1'b1, 1'b1, GOOD_WORD}, END, errors);
            report("refresh.end_exit", errors);
        end

        abort_test(SRC, midway(SRC), 8'b00_00_00_00, "abort_src");
        abort_test(SNK, midway(SNK), 8'b11_00_00_00, "abort_snk");
        abort_test(OFF_SRC, midway(OFF_SRC), 8'b11_11_00_00, "abort_off_src");
        abort_test(OFF, midway(OFF), 8'b11_11_10_00, "abort_off");

        // The low qualifies on the edge that would raise the SNK strobe, and on
        // the edge that would store the OFF pair and enter END
        abort_test(SNK, dut.SNK_CYCLES - 3, 8'b11_00_00_00, "abort_strobe");
        abort_test(OFF, dut.OFF_CYCLES - 1, 8'b11_11_10_00, "abort_last_edge");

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
        check_order("done_order");

        $display("SUMMARY checks=%0d failures=%0d x_outputs=%0d", checks, failures, x_outputs);
        $finish(0);
    end

    initial begin
        #5ms;
        $display("FAIL watchdog: the bench did not finish");
        $finish(0);
    end

endmodule
