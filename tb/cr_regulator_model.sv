// -----------------------------------------------------------------------------
// cr_regulator_model.sv    Window verdicts of cr_top under test
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module cr_regulator_model #(
    parameter real SRC_SETTLE_NS     = 711.0,
    parameter real SNK_SETTLE_NS     = 1030.0,
    parameter real OFF_SRC_SETTLE_NS = 1330.0,
    parameter real OFF_SETTLE_NS     = 1991.0,
    parameter real DECIDE_NS         = 3.0
) (
    input  int         part,
    input  logic       conv_en,
    input  logic       src_en,
    input  logic       snk_en,
    input  logic       clk_cmp,
    input  logic [2:0] state,
    output logic       above_lo,
    output logic       below_hi
);

    `include "parts.svh"

    localparam real VREF_V      = 0.55;
    localparam real WIN_LO_V    = 0.525;
    localparam real WIN_HI_V    = 0.575;
    localparam real C_NODE_F    = 9.0e-9;
    localparam real LEAK_A      = 0.4e-3;
    localparam real DOMAIN_A    = 20.0e-6;
    localparam real LAG_NS      = 100.0;
    localparam real STEP_NS     = 1.0;
    localparam real HOLD_TAU_NS = 20.0;

    logic    source_on;
    logic    sink_on;
    real     vout = VREF_V;
    real     tester_a = 0.0;
    real     tester_next;
    real     settle_ns;
    realtime changed_at;

    //---- Tester's load and settling time of each state -----------------------
    always @* begin
        tester_next = 0.0;
        settle_ns   = 0.0;
        if (!conv_en) begin
            case (state)
                SRC:     begin tester_next = -1.0e-3;  settle_ns = SRC_SETTLE_NS;     end
                SNK:     begin tester_next =  0.5e-3;  settle_ns = SNK_SETTLE_NS;     end
                OFF_SRC: begin tester_next =  0.25e-3; settle_ns = OFF_SRC_SETTLE_NS; end
                OFF:     begin tester_next = -0.5e-3;  settle_ns = OFF_SETTLE_NS;     end
                default: ;
            endcase
        end
        source_on = src_en && (part != DEAD_SOURCE);
        sink_on   = snk_en && (part != DEAD_SINK);
    end

    // The tester follows STATE as late as it is allowed to
    always @(tester_next)
        tester_a <= #(LAG_NS) tester_next;

    //---- Output node ---------------------------------------------------------
    // VOUT integrates the tester's current into C_node. An enabled source only
    // pulls up and an enabled sink only pulls down, each towards VREF, so a
    // state starts from where the last one left VOUT. A leaky sink draws its
    // leak while it is meant to be off, and the always-on domain draws its 20 uA.
    always #(STEP_NS) begin
        real i_a;
        if (conv_en) begin
            vout = vout + (VREF_V - vout) * STEP_NS / HOLD_TAU_NS;
        end else begin
            i_a = tester_a - DOMAIN_A - ((part == LEAKY_SINK && !snk_en) ? LEAK_A : 0.0);
            vout = vout + i_a * STEP_NS * 1.0e-9 / C_NODE_F;
            if (source_on && vout < VREF_V) vout = vout + (VREF_V - vout) * STEP_NS / HOLD_TAU_NS;
            if (sink_on && vout > VREF_V)   vout = vout - (vout - VREF_V) * STEP_NS / HOLD_TAU_NS;
            if (vout < 0.0) vout = 0.0;
        end
    end

    always @(conv_en, src_en, snk_en, state)
        changed_at = $realtime;

    //---- Comparators ---------------------------------------------------------
    // Unknown until VOUT has settled in the state, so an early strobe shows.
    initial {above_lo, below_hi} = 2'bxx;

    always @(posedge clk_cmp) begin
        logic [1:0] verdict;
        verdict = ($realtime - changed_at >= settle_ns) ? {vout > WIN_LO_V, vout < WIN_HI_V} : 2'bxx;
        case (part)
            LO_STUCK_0: verdict[1] = 1'b0;
            LO_STUCK_1: verdict[1] = 1'b1;
            HI_STUCK_0: verdict[0] = 1'b0;
            HI_STUCK_1: verdict[0] = 1'b1;
            default: ;
        endcase
        {above_lo, below_hi} <= #(DECIDE_NS) verdict;
    end

endmodule
