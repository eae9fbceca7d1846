// dactap phase-frequency detector, real-number model
`timescale 1ps/1fs
module dactap_pfd_model import dactap_params::*; (
  input  logic ref_in,
  input  logic fb,
  input  logic clr,
  output logic up,
  output logic dn
);
  // up rises PFD_DELAY_UP after ref, dn PFD_DELAY_DN after fb; both fall
  // PFD_RESET_DELAY after the later of the two has risen. The difference of
  // the two delays is the detector's offset; clr holds both flip-flops reset.
  logic up_set, dn_set;
  initial begin
    up_set = 1'b0;
    dn_set = 1'b0;
  end

  always @(posedge ref_in)
    if (!clr && !up_set) up_set <= #(PFD_DELAY_UP) 1'b1;
  always @(posedge fb)
    if (!clr && !dn_set) dn_set <= #(PFD_DELAY_DN) 1'b1;

  // reset path
  always @(posedge up_set or posedge dn_set)
    if (up_set && dn_set) begin
      up_set <= #(PFD_RESET_DELAY) 1'b0;
      dn_set <= #(PFD_RESET_DELAY) 1'b0;
    end
  always @(posedge clr) begin
    up_set = 1'b0;
    dn_set = 1'b0;
  end

  assign up = up_set;
  assign dn = dn_set;
endmodule
