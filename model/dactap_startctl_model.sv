// dactap start control, real-number model
`timescale 1ps/1fs
module dactap_startctl_model import dactap_params::*; (
  input  logic ck,
  input  logic start,
  input  logic up,
  input  logic dn,
  output logic en_line,
  output logic en_ref,
  output logic clr,
  output logic late
);
  // Release and arm flip-flops take ck on its falling edge. The line opens
  // RELEASE_DELAY after the first falling edge with start high, the reference
  // ARM_DELAY after the next one, and both close together when start falls.
  // clr holds the PFD reset until release. The first PFD pulse after release
  // sets late when it is up; the result is cleared until the first rising ck
  // edge after release and then holds until the next flush.
  logic released, armed, clear, done;
  initial begin
    {released, armed, clear, done} = 4'b0010;
    {en_line, en_ref, late} = 3'b000;
    clr = 1'b1;
  end

  always @(negedge ck) begin
    armed <= released & start;
    released <= start;
  end
  always @(released) begin
    en_line <= #(RELEASE_DELAY) released;
    clr <= #(RELEASE_DELAY) !released;
  end
  always @(released, armed) en_ref <= #(ARM_DELAY) released & armed;

  // result window
  always @(posedge ck or negedge released)
    if (!released) clear <= 1'b1;
    else clear <= 1'b0;
  always @(posedge clear) begin
    late = 1'b0;
    done = 1'b0;
  end

  // first compare
  always @(posedge up)
    if (!clear && !done) begin
      late = 1'b1;
      done = 1'b1;
    end
  always @(posedge dn)
    if (!clear) done = 1'b1;
endmodule
