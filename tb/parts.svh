// -----------------------------------------------------------------------------
// parts.svh    Part numbers and STATE codes of the bench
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

localparam logic [2:0] IDLE         = 3'b000;
localparam logic [2:0] SRC          = 3'b001;
localparam logic [2:0] SNK          = 3'b011;
localparam logic [2:0] OFF_SRC      = 3'b111;
localparam logic [2:0] OFF          = 3'b110;
localparam logic [2:0] END          = 3'b100;
localparam logic [2:0] EXIT         = 3'b010;
localparam logic [2:0] EXIT_OFF_SRC = 3'b101;
