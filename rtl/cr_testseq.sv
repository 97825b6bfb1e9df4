// -----------------------------------------------------------------------------
// cr_testseq.sv    Production test sequencer for the LDO
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module cr_testseq #(
    parameter int QUALIFY_CYCLES = 17,
    parameter int SRC_CYCLES     = 76,
    parameter int SNK_CYCLES     = 110,
    parameter int OFF_SRC_CYCLES = 136,
    parameter int OFF_CYCLES     = 205
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       above_lo,
    input  logic       below_hi,
    output logic       conv_en,
    output logic       src_en,
    output logic       snk_en,
    output logic       clk_cmp,
    output logic [2:0] state,
    output logic       done,
    output logic       pass,
    output logic [7:0] word
);

    // STATE steps one bit at a time around IDLE-SRC-SNK-OFF_SRC-OFF-END. An abort
    // from SNK or OFF hops through EXIT, and one from OFF_SRC, the code opposite
    // IDLE, through EXIT_OFF_SRC and END, so that the tester never reads a code
    // between two states.
    localparam logic [2:0] IDLE         = 3'b000;
    localparam logic [2:0] SRC          = 3'b001;
    localparam logic [2:0] SNK          = 3'b011;
    localparam logic [2:0] OFF_SRC      = 3'b111;
    localparam logic [2:0] OFF          = 3'b110;
    localparam logic [2:0] END          = 3'b100;
    localparam logic [2:0] EXIT         = 3'b010;
    localparam logic [2:0] EXIT_OFF_SRC = 3'b101;

    localparam logic [7:0] GOOD_WORD     = 8'b11_11_10_01;
    localparam int         QUALIFY_WIDTH = $clog2(QUALIFY_CYCLES);
    localparam logic [QUALIFY_WIDTH-1:0] QUALIFY_LAST = QUALIFY_WIDTH'(QUALIFY_CYCLES - 1);

    logic                     gclk;
    logic                     clock_on;
    logic                     idle_parked;
    logic                     end_parked;
    logic                     test_meta;
    logic                     test_sync;
    logic [QUALIFY_WIDTH-1:0] qualify_count;
    logic [8:0]               count;
    logic [8:0]               dwell;
    logic                     testing;
    logic                     stepping;
    logic                     finished;
    logic                     test_level;
    logic                     qualified;
    logic                     state_end;
    logic                     start;
    logic                     clear;
    logic [2:0]               next_state;

    assign testing  = (state == SRC) || (state == SNK) || (state == OFF_SRC) || (state == OFF);
    assign stepping = (state != IDLE) && (state != END);

    // END entered from OFF, as against END on the OFF_SRC abort route. The
    // counter holds 1 for END's first cycle, in which DONE is still low.
    assign finished = (state == END) && (done || (count != 9'd0));

    //---- Clock gate ----------------------------------------------------------
    // The raw test_en reaches the gate so that the synchroniser gets its first
    // edges. Whenever the gate is shut, every flop but test_meta already holds
    // its next value, so a runt edge from a late gate change can upset only the
    // synchroniser. The gate also opens while a held output or a counter
    // differs from its parked value, which rewrites an upset flop.
    assign idle_parked = !test_en && !test_meta && !test_sync
                      && (qualify_count == '0) && (count == 9'd0)
                      && ({conv_en, src_en, snk_en, clk_cmp} == 4'b1110);
    assign end_parked  = test_en && test_meta && test_sync && done
                      && (qualify_count == '0) && (count == 9'd0)
                      && ({conv_en, src_en, snk_en, clk_cmp} == 4'b0110);
    assign clock_on    = stepping
                      || ((state == IDLE) && !idle_parked)
                      || ((state == END) && !end_parked);

    sg13g2_lgcp_1 clock_gate (.GCLK(gclk), .CLK(clk), .GATE(clock_on));

    //---- Synchroniser --------------------------------------------------------
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) {test_sync, test_meta} <= 2'b00;
        else        {test_sync, test_meta} <= {test_meta, test_en};

    //---- Qualifier -----------------------------------------------------------
    // Each state stands for a TEST_EN level: high in a test state and in a
    // finished END, low elsewhere. qualify_count counts the samples in a row
    // that differ from it, and the last of QUALIFY_CYCLES such samples starts,
    // aborts or ends a test. A shorter pulse either way leaves the count at
    // zero again and changes nothing else.
    assign test_level = testing || finished;
    assign qualified  = (test_sync != test_level) && (qualify_count == QUALIFY_LAST);

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n)
            qualify_count <= '0;
        else if ((test_sync != test_level) && !qualified)
            qualify_count <= qualify_count + 1'b1;
        else
            qualify_count <= '0;

    //---- Next state ----------------------------------------------------------
    assign state_end = testing && (count == 9'd0);
    assign start     = (state == IDLE) && qualified;

    always_comb begin
        next_state = state;
        case (state)
            IDLE:         if (qualified)      next_state = SRC;
            SRC:          if (qualified)      next_state = IDLE;
                          else if (state_end) next_state = SNK;
            SNK:          if (qualified)      next_state = EXIT;
                          else if (state_end) next_state = OFF_SRC;
            OFF_SRC:      if (qualified)      next_state = EXIT_OFF_SRC;
                          else if (state_end) next_state = OFF;
            OFF:          if (qualified)      next_state = EXIT;
                          else if (state_end) next_state = END;
            END:          if (qualified || !finished) next_state = IDLE;
            EXIT:         next_state = IDLE;
            EXIT_OFF_SRC: next_state = END;
        endcase
    end

    //---- Dwell counter -------------------------------------------------------
    // Loaded on entry to a state and counted down to zero, which ends a test
    // state. END from OFF is given one cycle, so that DONE rises a clock after
    // PASS and the last verdict pair are stored.
    always_comb begin
        case (next_state)
            SRC:     dwell = 9'(SRC_CYCLES - 1);
            SNK:     dwell = 9'(SNK_CYCLES - 1);
            OFF_SRC: dwell = 9'(OFF_SRC_CYCLES - 1);
            OFF:     dwell = 9'(OFF_CYCLES - 1);
            END:     dwell = (state == OFF) ? 9'd1 : 9'd0;
            default: dwell = 9'd0;
        endcase
    end

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
        end else begin
            state <= next_state;
            count <= (next_state != state) ? dwell : testing ? count - 9'd1 : 9'd0;
        end

    //---- Enables -------------------------------------------------------------
    // Registered, so that the analog never sees a decode glitch of the state.
    // END keeps the converter stopped only when it follows OFF; an abort passing
    // through it already has the IDLE enables.
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            conv_en <= 1'b1;
            src_en  <= 1'b1;
            snk_en  <= 1'b1;
        end else begin
            conv_en <= (next_state == IDLE) || (next_state == EXIT) || (next_state == EXIT_OFF_SRC)
                    || (state == EXIT_OFF_SRC);
            src_en  <= (next_state != SNK) && (next_state != OFF_SRC) && (next_state != OFF);
            snk_en  <= (next_state != SRC) && (next_state != OFF_SRC) && (next_state != OFF);
        end

    //---- Strobe and verdicts -------------------------------------------------
    // The strobe is high for the second-last cycle of a state and the verdict
    // is taken at the state's last edge, one clk period after the strobe falls.
    // Every count must therefore be 3 to 512.
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) clk_cmp <= 1'b0;
        else        clk_cmp <= testing && !qualified && (count == 9'd2);

    // DONE falls on entering SRC and PASS and WORD are cleared a clock later, in
    // SRC's first cycle. At the end DONE rises a clock after PASS, so that a
    // tester reading DONE high at its own time reads the final PASS and WORD.
    assign clear = (state == SRC) && (count == 9'(SRC_CYCLES - 1));

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n)
            done <= 1'b0;
        else if (start)
            done <= 1'b0;
        else if ((state == END) && (count == 9'd1))
            done <= 1'b1;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            word <= '0;
            pass <= 1'b0;
        end else if (clear) begin
            word <= '0;
            pass <= 1'b0;
        end else if (state_end && !qualified) begin
            case (state)
                SRC:     word[7:6] <= {above_lo, below_hi};
                SNK:     word[5:4] <= {above_lo, below_hi};
                OFF_SRC: word[3:2] <= {above_lo, below_hi};
                OFF: begin
                    word[1:0] <= {above_lo, below_hi};
                    pass      <= ({word[7:2], above_lo, below_hi} == GOOD_WORD);
                end
                default: ;
            endcase
        end

endmodule
