// Element delay of the model at one band and vctrl
`timescale 1ps/1fs
module fit_element_tb;
  import dactap_params::*;
  real vctrl, drive, started;
  logic bias_ok, in, out;
  logic [2:0] band;
  int code;

  dactap_vtoi_model vtoi (.vctrl(vctrl), .bias_ok(bias_ok), .drive(drive));
  dactap_mcbl_model element (.in(in), .drive(drive), .band(band), .scale(1.0), .out(out));

  initial begin
    if (!$value$plusargs("vctrl=%f", vctrl) || !$value$plusargs("band=%d", code))
      $fatal(1, "FATAL: need +vctrl and +band");
    band = code[2:0];
    bias_ok = 1'b1;
    in = 1'b0;

    // settle the drive, then time one rising edge
    vtoi.settle();
    #100;
    $display("model: level = %.9e", drive);
    started = $realtime;
    in = 1'b1;
    @(posedge out);
    $display("model: delay = %.9e", $realtime - started);
    $finish;
  end
endmodule
