// dactap V-to-I, real-number model
`timescale 1ps/1fs
module dactap_vtoi_model import dactap_params::*; (
  input  real  vctrl,
  input  logic bias_ok,
  output real  drive
);
  // Element current relative to its value at mid-range:
  //   n(v) = 1 + K1 x + K2 x^2 + K3 x^3 + K4 x^4,  x = v - VMID
  // The fit covers VLO to VHI; outside it the current is held at the end values,
  // as the sources and transconductors run out of headroom there.
  real x;
  always @(vctrl, bias_ok) begin
    x = (vctrl < VLO ? VLO : vctrl > VHI ? VHI : vctrl) - VMID;
    drive = bias_ok ? 1.0 + x * (DRIVE_K1 + x * (DRIVE_K2 + x * (DRIVE_K3 + x * DRIVE_K4))) : 0.0;
  end
endmodule
