// dactap delay line with phase outputs, real-number model
`timescale 1ps/1fs
module dactap_vcdl_model (
  input  logic       lin,
  input  logic       ref_in,
  input  real        drive,
  input  logic [2:0] band,
  output logic [7:0] ph,
  output logic       t16,
  output logic       refd
);
  logic [16:0] tap;

  // Delay scale of every element, which a bench may move to drift the line.
  real scale = 1.0;

  // dummy element, then sixteen
  dactap_mcbl_model dummy (.in(lin), .drive(drive), .band(band), .scale(scale), .out(tap[0]));
  for (genvar k = 1; k <= 16; k++) begin : element
    dactap_mcbl_model element (.in(tap[k-1]), .drive(drive), .band(band), .scale(scale),
                               .out(tap[k]));
  end
  assign t16 = tap[16];

  // reference path
  dactap_mcbl_model reference (.in(ref_in), .drive(drive), .band(band), .scale(scale),
                               .out(refd));

  // phase k set by tap 2k+2, reset eight elements later
  for (genvar k = 0; k < 8; k++) begin : phase
    logic combined;
    dactap_phgen_model combiner (.set(tap[2 * k + 2]), .rst(tap[(2 * k + 10 - 1) % 16 + 1]),
                                 .ph(combined));
    dactap_tapbuf_model buffer (.in(combined), .out(ph[k]));
  end
endmodule
