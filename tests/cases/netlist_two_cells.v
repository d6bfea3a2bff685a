/* two kit cells, flat, as Yosys writes them */
module pair(clk, rst_n, in, \out[0] , \out[1] );
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input in;
  wire in;
  output \out[0] ;
  wire \out[0] ;
  output \out[1] ;
  wire \out[1] ;
  sky130_fd_sc_hd__clkinv_1 _1_ (
    .A(in),
    .Y(\out[0] )
  );
  sky130_fd_sc_hd__dfrtp_1 \stage[0] (
    .CLK(clk),
    .D(\out[0] ),
    .Q(\out[1] ),
    .RESET_B(rst_n)
  );
endmodule
