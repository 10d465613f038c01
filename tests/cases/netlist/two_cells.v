module pair(a, \q[1] , y);
  input a;
  wire a;
  output \q[1] ;
  wire \q[1] ;
  output y;
  wire y;
  wire _05_;
  sky130_fd_sc_hd__inv_1 _10_ (
    .A(a),
    .Y(_05_)
  );
  sky130_fd_sc_hd__nand2_1 _11_ (
    .B(_05_),
    .A(a),
    .Y(\q[1] )
  );
  sky130_fd_sc_hd__conb_1 _12_ (
    .HI(y)
  );
endmodule
