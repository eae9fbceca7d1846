// dactap charge pump and control capacitor, real-number model
`timescale 1ps/1fs
module dactap_cp_model import dactap_params::*; (
  input  logic       up,
  input  logic       dn,
  input  logic       en,
  input  logic       bias_ok,
  input  logic       park,
  input  logic       fast,
  input  logic       slow,
  input  logic [1:0] icp,
  output real        vctrl
);
  // dv/dt = (Iup(v, icp) up - Idn(v, icp) dn) / C_CTRL   while en
  //       + (Vpull - v) / (Rpull C_CTRL)                 while a pull is on
  // A pulse delivers its current for at most PUMP_CAP_UP (PUMP_CAP_DN) after it
  // rises, as the pump's own cap steers it back to the dummy node.
  // Currents are quadratics in x = v - VMID fitted per code; both fall to zero
  // at the rails, where the switches run out of headroom.
  // Near balance a compare's charge follows the small-signal gain Inear(v, icp)
  // measured there, and the stepped currents beyond:
  //   q(l) = Inear (l - lb)                       for |l - lb| <= NEAR_SPAN
  //   q0(l) = Iup (R + max(l, 0)) - Idn (R + max(-l, 0)),   q0(lb) = 0
  // with l the lag of dn's rise after up's and R = PFD_RESET_DELAY. When the
  // later pulse of a compare falls, vctrl takes the difference
  //   dq = Inear c - q0(lb + c),   c = l - lb held to +-NEAR_SPAN,
  // which leaves q0 alone more than NEAR_SPAN from balance. vctrl is integrated
  // exactly at every input change and in small steps between, finer while a
  // pulse is on, so that the line reads a fresh value at each of its edges.
  real level;
  real last;
  real up_since, dn_since;
  logic up_rose, dn_rose;
  logic up_q, dn_q, en_q, ok_q, park_q, fast_q, slow_q;
  logic [1:0] icp_q;

  function automatic real pump_up(input real v, input logic [1:0] code);
    real x;
    x = v - VMID;
    return rail_share(v) * (up_coef(code, 0) + up_coef(code, 1) * x + up_coef(code, 2) * x * x);
  endfunction

  function automatic real pump_dn(input real v, input logic [1:0] code);
    real x;
    x = v - VMID;
    return rail_share(v) * (dn_coef(code, 0) + dn_coef(code, 1) * x + dn_coef(code, 2) * x * x);
  endfunction

  function automatic real pump_near(input real v, input logic [1:0] code);
    real x;
    x = v - VMID;
    return rail_share(v) * (near_coef(code, 0) + near_coef(code, 1) * x + near_coef(code, 2) * x * x);
  endfunction

  // charge of a compare at lag l from the stepped currents alone
  function automatic real stepped_charge(input real l, input real i_up, input real i_dn);
    return i_up * (PFD_RESET_DELAY + (l > 0.0 ? l : 0.0))
           - i_dn * (PFD_RESET_DELAY + (l < 0.0 ? -l : 0.0));
  endfunction

  // near-balance difference of one compare, C, from its lag in ps
  function automatic real near_difference(input real l, input real v, input logic [1:0] code);
    real i_up, i_dn, balance, c;
    i_up = pump_up(v, code);
    i_dn = pump_dn(v, code);
    if (i_up <= 0.0 || i_dn <= 0.0) return 0.0;
    balance = i_up >= i_dn ? -(i_up - i_dn) * PFD_RESET_DELAY / i_dn
                           : (i_dn - i_up) * PFD_RESET_DELAY / i_up;
    c = l - balance;
    if (c > NEAR_SPAN) c = NEAR_SPAN;
    if (c < -NEAR_SPAN) c = -NEAR_SPAN;
    return (pump_near(v, code) * c - stepped_charge(balance + c, i_up, i_dn)) * 1.0e-12;
  endfunction

  // Currents fall linearly to zero over the last RAIL_MARGIN next to each rail.
  function automatic real rail_share(input real v);
    if (v < RAIL_MARGIN) return v < 0.0 ? 0.0 : v / RAIL_MARGIN;
    if (v > VDD - RAIL_MARGIN) return v > VDD ? 0.0 : (VDD - v) / RAIL_MARGIN;
    return 1.0;
  endfunction

  // time within [from, from + span) that a pulse risen at since still drives
  function automatic real capped(input real from, input real span, input real since,
                                 input real cap);
    real stop;
    stop = since + cap - from;
    if (stop <= 0.0) return 0.0;
    return stop < span ? stop : span;
  endfunction

  task automatic advance(input real stop_at);
    real step, dt, current, target, resistance;
    // steps shorter than a femtosecond are dropped, so rounding cannot stall the loop
    while (stop_at - last > 1.0e-3) begin
      dt = stop_at - last;
      step = (up_q || dn_q) ? 1.0 : 10.0;
      if (dt > step) dt = step;
      current = 0.0;
      if (en_q && ok_q) begin
        if (up_q) current += pump_up(level, icp_q) * capped(last, dt, up_since, PUMP_CAP_UP) / dt;
        if (dn_q) current -= pump_dn(level, icp_q) * capped(last, dt, dn_since, PUMP_CAP_DN) / dt;
      end
      level += current * dt * 1.0e-12 / C_CTRL;
      resistance = 0.0;
      if (park_q) begin target = PARK_V; resistance = PARK_R; end
      if (fast_q) begin target = FAST_V; resistance = FAST_R; end
      if (slow_q) begin target = SLOW_V; resistance = SLOW_R; end
      if (resistance > 0.0)
        level = target + (level - target) * $exp(-dt * 1.0e-12 / (resistance * C_CTRL));
      if (level < 0.0) level = 0.0;
      if (level > VDD) level = VDD;
      last += dt;
    end
    if (stop_at > last) last = stop_at;
    vctrl = level;
  endtask

  initial begin
    level = 0.0;
    vctrl = 0.0;
    last = 0.0;
    up_since = 0.0;
    dn_since = 0.0;
    up_rose = 1'b0;
    dn_rose = 1'b0;
    {up_q, dn_q, en_q, ok_q, park_q, fast_q, slow_q} = '0;
    icp_q = 2'd0;
  end

  // integrate with the old inputs, then take the new ones
  always @(up, dn, en, bias_ok, park, fast, slow, icp) begin
    advance($realtime);
    if (up && !up_q) begin up_since = $realtime; up_rose = 1'b1; end
    if (dn && !dn_q) begin dn_since = $realtime; dn_rose = 1'b1; end
    // a compare whose pulses both rose ends when the later falls
    if (up_rose && dn_rose && !up && !dn) begin
      if (en_q && ok_q) begin
        level += near_difference(dn_since - up_since, level, icp_q) / C_CTRL;
        if (level < 0.0) level = 0.0;
        if (level > VDD) level = VDD;
        vctrl = level;
      end
      up_rose = 1'b0;
      dn_rose = 1'b0;
    end
    {up_q, dn_q, en_q, ok_q, park_q, fast_q, slow_q} = {up, dn, en, bias_ok, park, fast, slow};
    icp_q = icp;
  end

  always begin
    #((up_q || dn_q) ? 1.0 : 10.0);
    advance($realtime);
  end

  // preset from a bench, as the transistor run's .ic
  task automatic preset(input real value);
    level = value;
    last = $realtime;
    vctrl = value;
  endtask
endmodule
