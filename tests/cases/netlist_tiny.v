/* A small netlist in the form that yosys writes, for the SPICE conversion tests */
module tiny(clk, rst_n, d, q, qb, one);
  input clk;
  wire clk;
  input rst_n;
  input d;
  output q;
  output qb;
  output one;
  wire _0_;
  wire [1:0] bus;
  // pins in another order than the cell's SPICE pins
  (* src = "tiny.sv:3.3" *)
  sg13g2_dfrbpq_1 \q$_DFF_PN0_  (
    .RESET_B(rst_n),
    .D(bus[1]),
    .CLK(clk),
    .Q(q)
  );
  sg13g2_nand2b_1 _1_ (.B(1'b1), .Y(bus[1]), .A_N(d));
  sg13g2_inv_1 _2_ (.Y(_0_), .A(q));
  sg13g2_tiehi _3_ (.L_HI(one));
  sg13g2_dfrbp_1 _4_ (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(bus[0]), .Q_N());
  assign qb = _0_;
endmodule
