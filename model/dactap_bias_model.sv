// dactap bias, real-number model
`timescale 1ps/1fs
module dactap_bias_model import dactap_params::*; (
  input  logic en,
  output logic ok
);
  // vbn settles BIAS_ON after enable, drops at once
  initial ok = 1'b0;
  always @(en)
    if (en) ok <= #(BIAS_ON) 1'b1;
    else ok = 1'b0;
endmodule
