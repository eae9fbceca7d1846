// dactap V-to-I, real-number model
`timescale 1ps/1fs
module dactap_vtoi_model import dactap_params::*; (
  input  real  vctrl,
  input  logic bias_ok,
  output real  drive
);
  // Element current relative to its value at mid-range, through one pole:
  //   n(v) = 1 + K1 x + K2 x^2 + K3 x^3 + K4 x^4,  x = v - VMID
  //   VTOI_TAU d(drive)/dt = n(v) - drive
  // The fit covers VLO to VHI; outside it the current is held at the end values,
  // as the sources and transconductors run out of headroom there. The pole is that
  // of vpb with the whole line's gates on it.
  real target, last;

  function automatic real level(input real v);
    real x;
    x = (v < VLO ? VLO : v > VHI ? VHI : v) - VMID;
    return 1.0 + x * (DRIVE_K1 + x * (DRIVE_K2 + x * (DRIVE_K3 + x * DRIVE_K4)));
  endfunction

  // move drive toward the old target, then take the new one
  task automatic update();
    drive = target + (drive - target) * $exp(-($realtime - last) / VTOI_TAU);
    last = $realtime;
    target = bias_ok ? level(vctrl) : 0.0;
    if (!bias_ok) drive = 0.0;
  endtask

  initial begin
    drive = 0.0;
    target = 0.0;
    last = 0.0;
  end

  always @(vctrl, bias_ok) update();

  always begin
    #5.0;
    update();
  end

  // preset from a bench, settled at the present vctrl
  task automatic settle();
    update();
    drive = target;
  endtask
endmodule
