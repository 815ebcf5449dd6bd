// gorkey flow test: routed netlist cut to four cells

module gorkey_sequencer(clk, rstn, az);
  input clk;
  input rstn;
  output az;
  wire net40;
  wire ended;
  sg13g2_inv_1 _39_ (.Y(net40),
    .A(ended));
  sg13g2_dfrbpq_1 \az$_DFF_PN1_  (.RESET_B(rstn),
    .D(net40),
    .Q(az),
    .CLK(clk));
  sg13g2_buf_4 clkbuf_0_clk (.A(clk),
    .X(clk_0));
  sg13g2_fill_1 FILLER_0_0 ();
endmodule
