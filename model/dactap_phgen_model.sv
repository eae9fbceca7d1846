// dactap phase combiner, real-number model
`timescale 1ps/1fs
module dactap_phgen_model import dactap_params::*; (
  input  logic set,
  input  logic rst,
  output logic ph
);
  // set-reset on rising edges only
  initial ph = 1'b0;
  always @(posedge set) ph <= #(PHGEN_DELAY) 1'b1;
  always @(posedge rst) ph <= #(PHGEN_DELAY) 1'b0;
endmodule
