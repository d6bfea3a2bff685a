module tie(low);
  output low;
  wire low;
  sky130_fd_sc_hd__conb_1 _1_ (
    .LO(low)
  );
endmodule
