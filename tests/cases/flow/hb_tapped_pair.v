module hb_tapped_pair (D, CLK, Q);
  input D;
  input CLK;
  output Q;

  hb_dff_c2mos_x1 stage0 (.D(D), .CLK(CLK), .Q(Q));
  hb_tapped_x1 tapped0 ();
  hb_tapped_x1 tapped1 ();
endmodule
