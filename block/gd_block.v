// guidedot block: every row cell once or more, with sg13g2_stdcell glue.
// Address flops and inverters feed the four ME-NAND decoder slices and the CMOS NAND4 slice;
// each ME dot is restored to a CMOS wordline by gd_wldrv_1/_2 or, clocked by the access window
// SE, by gd_wldrvclk_1/_2. A 2:4 decode of a[1:0] drives the
// 4:1 column mux (gd_colmux4p, PMOS, active-low selects, DL precharge) between four precharged
// bitlines and the sense amp; the output latch is
// re-timed by a flop. Read-path supply VCC and the biases VB/VCL/VG/IREF are block pins of
// their own, never VDD/VSS (VDD/VSS are joined by the flow's global_connect).
module gd_block (clk, rst_n, a, pch_n, sae, se, en, ref_in, iref, vcc, vb, vcl, vg, wl, dout);
  input clk, rst_n, pch_n, sae, se, en;
  input [3:0] a;
  inout ref_in, iref, vcc, vb, vcl, vg;
  output [4:0] wl;
  output dout;

  wire [3:0] aq, aqn, aqn_unused, bl, selb;
  wire [3:0] dot;
  wire y4, pchb, sae_b, se_b, en_b, dl, q, qb, lat, dout_n;

  // address flops and complements
  sg13g2_dfrbp_1 a_ff0 (.CLK(clk), .D(a[0]), .RESET_B(rst_n), .Q(aq[0]), .Q_N(aqn_unused[0]));
  sg13g2_dfrbp_1 a_ff1 (.CLK(clk), .D(a[1]), .RESET_B(rst_n), .Q(aq[1]), .Q_N(aqn_unused[1]));
  sg13g2_dfrbp_1 a_ff2 (.CLK(clk), .D(a[2]), .RESET_B(rst_n), .Q(aq[2]), .Q_N(aqn_unused[2]));
  sg13g2_dfrbp_1 a_ff3 (.CLK(clk), .D(a[3]), .RESET_B(rst_n), .Q(aq[3]), .Q_N(aqn_unused[3]));
  sg13g2_inv_1 a_inv0 (.A(aq[0]), .Y(aqn[0]));
  sg13g2_inv_1 a_inv1 (.A(aq[1]), .Y(aqn[1]));
  sg13g2_inv_1 a_inv2 (.A(aq[2]), .Y(aqn[2]));
  sg13g2_inv_1 a_inv3 (.A(aq[3]), .Y(aqn[3]));

  // bias generators of the read path
  sg13g2_buf_1 en_buf (.A(en), .X(en_b));
  gd_febias febias (.IREF(iref), .EN(en_b), .VB(vb));
  gd_clamp clamp (.VCL(vcl));
  gd_vgref vgref (.VB(vb), .VG(vg), .VCC(vcc));

  // row decoder slices and wordline drivers
  gd_menand2 me2 (.A0(aq[0]), .A1(aq[1]), .DOT(dot[0]), .VCC(vcc), .VB(vb), .VCL(vcl));
  gd_menand3 me3 (.A0(aqn[0]), .A1(aq[1]), .A2(aq[2]), .DOT(dot[1]), .VCC(vcc), .VB(vb), .VCL(vcl));
  gd_menand4_n1 me4a (.A0(aq[0]), .A1(aq[1]), .A2(aq[2]), .A3(aq[3]), .DOT(dot[2]), .VCC(vcc), .VB(vb), .VCL(vcl));
  gd_menand4_n2 me4b (.A0(aqn[0]), .A1(aqn[1]), .A2(aqn[2]), .A3(aqn[3]), .DOT(dot[3]), .VCC(vcc), .VB(vb), .VCL(vcl));
  gd_wldrv_1 wld0 (.DOT(dot[0]), .VG(vg), .WL(wl[0]));
  gd_wldrv_2 wld1 (.DOT(dot[1]), .VG(vg), .WL(wl[1]));
  sg13g2_buf_1 se_buf (.A(se), .X(se_b));
  gd_wldrvclk_1 wld2 (.DOT(dot[2]), .VG(vg), .SE(se_b), .WL(wl[2]));
  gd_wldrvclk_2 wld3 (.DOT(dot[3]), .VG(vg), .SE(se_b), .WL(wl[3]));
  gd_nand4_cmos nand4 (.A(aq[0]), .B(aqn[1]), .C(aq[2]), .D(aqn[3]), .Y(y4));
  gd_wldrv_cmos wld4 (.A(y4), .WL(wl[4]));

  // column: precharge, 2:4 select, mux, sense amp, latch, output flop
  sg13g2_buf_1 pch_buf (.A(pch_n), .X(pchb));
  gd_precharge pch0 (.BL(bl[0]), .PCHB(pchb));
  gd_precharge pch1 (.BL(bl[1]), .PCHB(pchb));
  gd_precharge pch2 (.BL(bl[2]), .PCHB(pchb));
  gd_precharge pch3 (.BL(bl[3]), .PCHB(pchb));
  sg13g2_or2_1 sel_d0 (.A(aq[0]), .B(aq[1]), .X(selb[0]));
  sg13g2_nand2_1 sel_d1 (.A(aq[0]), .B(aqn[1]), .Y(selb[1]));
  sg13g2_nand2_1 sel_d2 (.A(aqn[0]), .B(aq[1]), .Y(selb[2]));
  sg13g2_nand2_1 sel_d3 (.A(aq[0]), .B(aq[1]), .Y(selb[3]));
  gd_colmux4p cmux (.BL0(bl[0]), .BL1(bl[1]), .BL2(bl[2]), .BL3(bl[3]), .DL(dl),
                    .SELB0(selb[0]), .SELB1(selb[1]), .SELB2(selb[2]), .SELB3(selb[3]), .PCHB(pchb));
  sg13g2_buf_1 sae_buf (.A(sae), .X(sae_b));
  gd_senseamp sa (.DL(dl), .REF(ref_in), .SAE(sae_b), .Q(q), .QB(qb));
  gd_outlatch olat (.S(q), .R(qb), .DOUT(lat));
  sg13g2_dfrbp_1 dout_ff (.CLK(clk), .D(lat), .RESET_B(rst_n), .Q(dout), .Q_N(dout_n));
endmodule
