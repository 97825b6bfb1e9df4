// -----------------------------------------------------------------------------
// cr_testseq.sv    Production test sequencer for the LDO
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module cr_testseq #(
    parameter int SRC_CYCLES     = 69,
    parameter int SNK_CYCLES     = 69,
    parameter int OFF_SRC_CYCLES = 365,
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

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] SRC     = 3'd1;
    localparam logic [2:0] SNK     = 3'd2;
    localparam logic [2:0] OFF_SRC = 3'd3;
    localparam logic [2:0] OFF     = 3'd4;
    localparam logic [2:0] END     = 3'd5;

    localparam logic [7:0] GOOD_WORD = 8'b11_11_10_01;

    logic       gclk;
    logic       clock_on;
    logic       test_meta;
    logic       test_sync;
    logic [8:0] count;
    logic [8:0] dwell;
    logic       stepping;
    logic       state_end;
    logic       start;
    logic [2:0] next_state;

    //---- Clock gate ----------------------------------------------------------
    // The raw test_en reaches the gate so that the synchroniser gets its first
    // edges. Whenever test_en moves, every flop but test_meta already holds its
    // next value, so a runt edge from a late gate change can upset only the
    // synchroniser.
    assign stepping = (state != IDLE) && (state != END);
    assign clock_on = stepping
                   || ((state == IDLE) && (test_en || test_meta || test_sync))
                   || ((state == END) && !(test_en && test_meta && test_sync));

    sg13g2_lgcp_1 clock_gate (.GCLK(gclk), .CLK(clk), .GATE(clock_on));

    //---- Synchroniser --------------------------------------------------------
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) {test_sync, test_meta} <= 2'b00;
        else        {test_sync, test_meta} <= {test_meta, test_en};

    //---- Next state ----------------------------------------------------------
    assign state_end = stepping && (count == 9'd0);
    assign start     = (state == IDLE) && test_sync;

    always_comb begin
        next_state = state;
        case (state)
            IDLE:    if (test_sync) next_state = SRC;
            SRC:     if (state_end) next_state = SNK;
            SNK:     if (state_end) next_state = OFF_SRC;
            OFF_SRC: if (state_end) next_state = OFF;
            OFF:     if (state_end) next_state = END;
            END:     next_state = END;
            default: next_state = IDLE;
        endcase
        if (!test_sync) next_state = IDLE;
    end

    //---- State and dwell counter ---------------------------------------------
    // The counter is loaded on entry and counts down to zero on the state's
    // last cycle.
    always_comb begin
        case (next_state)
            SRC:     dwell = 9'(SRC_CYCLES - 1);
            SNK:     dwell = 9'(SNK_CYCLES - 1);
            OFF_SRC: dwell = 9'(OFF_SRC_CYCLES - 1);
            OFF:     dwell = 9'(OFF_CYCLES - 1);
            default: dwell = 9'd0;
        endcase
    end

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
        end else begin
            state <= next_state;
            count <= (next_state != state) ? dwell : count - (stepping ? 9'd1 : 9'd0);
        end

    //---- Enables -------------------------------------------------------------
    // Registered, so that the analog never sees a decode glitch of the state.
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            conv_en <= 1'b1;
            src_en  <= 1'b1;
            snk_en  <= 1'b1;
        end else begin
            conv_en <= (next_state == IDLE);
            src_en  <= (next_state == IDLE) || (next_state == SRC) || (next_state == END);
            snk_en  <= (next_state == IDLE) || (next_state == SNK) || (next_state == END);
        end

    //---- Strobe and verdicts -------------------------------------------------
    // The strobe is high for the second-last cycle of a state and the verdict
    // is taken at the state's last edge, one clk period after the strobe falls.
    // Every count must therefore be 3 to 512.
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) clk_cmp <= 1'b0;
        else        clk_cmp <= stepping && test_sync && (count == 9'd2);

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            word <= '0;
            done <= 1'b0;
            pass <= 1'b0;
        end else if (start) begin
            word <= '0;
            done <= 1'b0;
            pass <= 1'b0;
        end else if (state_end && test_sync) begin
            case (state)
                SRC:     word[7:6] <= {above_lo, below_hi};
                SNK:     word[5:4] <= {above_lo, below_hi};
                OFF_SRC: word[3:2] <= {above_lo, below_hi};
                OFF: begin
                    word[1:0] <= {above_lo, below_hi};
                    done      <= 1'b1;
                    pass      <= ({word[7:2], above_lo, below_hi} == GOOD_WORD);
                end
                default: ;
            endcase
        end

endmodule
