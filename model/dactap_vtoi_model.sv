// dactap V-to-I, real-number model
`timescale 1ps/1fs
module dactap_vtoi_model import dactap_params::*; (
  input  real  vctrl,
  input  logic bias_ok,
  output real  drive
);
  // Element current relative to its value at mid-range, through one pole:
  //   n(v) = the monotone cubic through (drive_knot(k), drive_level(k)) with slopes
  //          drive_slope(k), k = 0 .. DRIVE_KNOTS - 1
  //   VTOI_TAU d(drive)/dt = n(v) - drive
  // On the interval from knot k to k + 1, of width h, with t = (v - drive_knot(k)) / h:
  //   n = (1 + 2t)(1 - t)^2 n_k + t (1 - t)^2 h s_k + t^2 (3 - 2t) n_k+1 - t^2 (1 - t) h s_k+1
  // The fit covers VLO to VHI; outside it the current is held at the end values,
  // as the sources and transconductors run out of headroom there. The pole is that
  // of vpb with the whole line's gates on it.
  real target, last;

  function automatic real level(input real v);
    real x, h, t;
    int k;
    x = v < VLO ? VLO : v > VHI ? VHI : v;
    k = 0;
    while (k < DRIVE_KNOTS - 2 && x > drive_knot(k + 1)) k++;
    h = drive_knot(k + 1) - drive_knot(k);
    t = (x - drive_knot(k)) / h;
    return (1.0 + 2.0 * t) * (1.0 - t) * (1.0 - t) * drive_level(k)
           + t * (1.0 - t) * (1.0 - t) * h * drive_slope(k)
           + t * t * (3.0 - 2.0 * t) * drive_level(k + 1)
           - t * t * (1.0 - t) * h * drive_slope(k + 1);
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
