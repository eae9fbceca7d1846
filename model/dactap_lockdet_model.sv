// dactap lock detector, real-number model
`timescale 1ps/1fs
module dactap_lockdet_model import dactap_params::*; (
  input  logic ck,
  input  logic up,
  input  logic dn,
  output logic inwin,
  output logic ckok
);
  // inwin samples the OR of up and dn WINDOW after its leading edge: a pulse
  // still high then was too wide. ckok falls CKOK_FALL after the last edge of
  // the ungated ck and rises CKOK_RISE after the first edge of a returning one.
  logic pulse;
  real last_edge;
  assign pulse = up | dn;

  initial begin
    inwin = 1'b0;
    ckok = 1'b0;
    last_edge = -1.0e9;
  end

  always @(posedge pulse) begin
    #(WINDOW);
    inwin = !pulse;
  end

  always @(ck) begin
    if (!ckok && $realtime - last_edge > CKOK_FALL) ckok <= #(CKOK_RISE) 1'b1;
    last_edge = $realtime;
  end
  always begin
    #20.0;
    if ($realtime - last_edge > CKOK_FALL) ckok = 1'b0;
  end
endmodule
