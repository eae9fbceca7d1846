// dactap register map, shared by the logic testbenches

  // register addresses
  localparam logic [1:0] ADDR_CTRL   = 2'd0;
  localparam logic [1:0] ADDR_BAND   = 2'd1;
  localparam logic [1:0] ADDR_PUMP   = 2'd2;
  localparam logic [1:0] ADDR_STATUS = 2'd3;

  // state codes in STATUS[7:5]
  localparam logic [2:0] IDLE    = 3'd0;
  localparam logic [2:0] PARK    = 3'd1;
  localparam logic [2:0] SEARCH  = 3'd2;
  localparam logic [2:0] CHECK   = 3'd3;
  localparam logic [2:0] START   = 3'd4;
  localparam logic [2:0] TRACK   = 3'd5;
  localparam logic [2:0] LOCKED  = 3'd6;
  localparam logic [2:0] NO_BAND = 3'd7;

  // STATUS bits
  localparam int LOCKED_BIT     = 0;
  localparam int LOSS_BIT       = 1;
  localparam int CLOCK_LOST_BIT = 2;
  localparam int NO_BAND_BIT    = 3;
  localparam int GUARD_BIT      = 4;
