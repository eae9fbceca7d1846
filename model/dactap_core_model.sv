// dactap delay-locked loop, real-number model
`timescale 1ps/1fs
module dactap_core_model (
  input  logic       ck,
  input  logic       start,
  input  logic       bias_en,
  input  logic       pump_en,
  input  logic       park,
  input  logic       fast,
  input  logic       slow,
  input  logic [1:0] icp,
  input  logic [2:0] band,
  input  logic       div_rst,
  output logic [7:0] ph,
  output logic       ck4,
  output logic       late,
  output logic       inwin,
  output logic       ckok,
  output real        vctrl
);
  logic bias_ok, en_line, en_ref, lin, ref_out, fb, refd, clr, up, dn;
  real drive;

  // bias and control current
  dactap_bias_model bias (.en(bias_en), .ok(bias_ok));
  dactap_vtoi_model vtoi (.vctrl(vctrl), .bias_ok(bias_ok), .drive(drive));

  // input receiver and delay line
  dactap_inbuf_model inbuf (.ck(ck), .en_line(en_line), .en_ref(en_ref), .lin(lin),
                            .ref_out(ref_out));
  dactap_vcdl_model line (.lin(lin), .ref_in(ref_out), .drive(drive), .band(band), .ph(ph),
                          .t16(fb), .refd(refd));

  // phase detector and pump
  dactap_pfd_model pfd (.ref_in(refd), .fb(fb), .clr(clr), .up(up), .dn(dn));
  dactap_cp_model pump (.up(up), .dn(dn), .en(pump_en), .bias_ok(bias_ok), .park(park),
                        .fast(fast), .slow(slow), .icp(icp), .vctrl(vctrl));

  // start, lock and clock presence
  dactap_startctl_model startctl (.ck(ck), .start(start), .up(up), .dn(dn), .en_line(en_line),
                                  .en_ref(en_ref), .clr(clr), .late(late));
  dactap_lockdet_model lockdet (.ck(ck), .up(up), .dn(dn), .inwin(inwin), .ckok(ckok));

  // logic clock
  dactap_div4_model div4 (.ck(ck), .rst(div_rst), .ck4(ck4));
endmodule
