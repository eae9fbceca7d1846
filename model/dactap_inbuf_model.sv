// dactap input receiver, real-number model
`timescale 1ps/1fs
module dactap_inbuf_model import dactap_params::*; (
  input  logic ck,
  input  logic en_line,
  input  logic en_ref,
  output logic lin,
  output logic ref_out
);
  // gated copies of ck, equal delays on both paths
  initial begin
    lin = 1'b0;
    ref_out = 1'b0;
  end
  always @(ck, en_line) lin <= #(INBUF_DELAY) ck & en_line;
  always @(ck, en_ref) ref_out <= #(INBUF_DELAY) ck & en_ref;
endmodule
