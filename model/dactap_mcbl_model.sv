// dactap MCBL element, real-number model
`timescale 1ps/1fs
module dactap_mcbl_model import dactap_params::*; (
  input  logic       in,
  input  real        drive,
  input  logic [2:0] band,
  input  real        scale,
  output logic       out
);
  // Rising and falling delays are equal by design:
  //   d = T0(band) + Q(band) / n + P(band) / n^2,  n = n(vctrl)
  // T0 is the intrinsic part, Q the band's charge over the mid-range current, and
  // P the small bend by which a band's curve departs from the shared n(v).
  // Each edge takes the delay of the moment it enters, and is carried through
  // (transport delay), so edges never overtake one another while drive is steady.
  // scale stands for a drift of supply or temperature after lock, 1.0 otherwise.
  real delay;
  initial out = 1'b0;
  always @(in)
    if (drive > 0.0) begin
      delay = (band_intrinsic(band) + band_charge(band) / drive
               + band_quadratic(band) / (drive * drive)) * scale;
      out <= #(delay) in;
    end
endmodule
