module pair(clk, in, out);
  input clk;
  wire clk;
  input in;
  wire in;
  output out;
  wire out;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(clk),
    .D(in),
    .Q(out)
  );
endmodule
