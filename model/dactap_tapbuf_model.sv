// dactap phase buffer, real-number model
`timescale 1ps/1fs
module dactap_tapbuf_model import dactap_params::*; (
  input  logic in,
  output logic out
);
  initial out = 1'b0;
  always @(in) out <= #(TAPBUF_DELAY) in;
endmodule
