// -----------------------------------------------------------------------------
// parts.svh    Part numbers shared by the bench and its model
// -----------------------------------------------------------------------------
localparam int GOOD        = 0;
localparam int LO_STUCK_0  = 1;
localparam int LO_STUCK_1  = 2;
localparam int HI_STUCK_0  = 3;
localparam int HI_STUCK_1  = 4;
localparam int LEAKY_SINK  = 5;
localparam int DEAD_SOURCE = 6;
localparam int DEAD_SINK   = 7;
localparam int PARTS       = 8;

localparam logic [2:0] IDLE    = 3'd0;
localparam logic [2:0] SRC     = 3'd1;
localparam logic [2:0] SNK     = 3'd2;
localparam logic [2:0] OFF_SRC = 3'd3;
localparam logic [2:0] OFF     = 3'd4;
localparam logic [2:0] END     = 3'd5;
