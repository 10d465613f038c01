module pair(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__nothere_1 _10_ (
    .A(a),
    .Y(y)
  );
endmodule
