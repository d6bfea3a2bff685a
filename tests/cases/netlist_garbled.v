module pair(in, out);
  input in;
  wire in;
  output out;
  wire out;
  sky130_fd_sc_hd__clkinv_1 _1_ (
    .A(in)
    .Y(out)
  );
endmodule
