// dactap divide-by-four, real-number model
`timescale 1ps/1fs
module dactap_div4_model import dactap_params::*; (
  input  logic ck,
  input  logic rst,
  output logic ck4
);
  logic [1:0] count;
  initial begin
    count = 2'd0;
    ck4 = 1'b0;
  end
  always @(posedge ck or posedge rst)
    if (rst) count <= 2'd0;
    else count <= count + 2'd1;
  always @(count) ck4 <= #(DIV_DELAY) count[1];
endmodule
