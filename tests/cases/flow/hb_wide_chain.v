module hb_wide_chain (D, CLK, Q);
  input D;
  input CLK;
  output Q;

  wire clock_n;
  wire clock_buffered;
  wire q0, q1;

  hb_inv_x2 clock0 (.A(CLK), .Y(clock_n));
  hb_inv_x2 clock1 (.A(clock_n), .Y(clock_buffered));

  hb_dff_c2mos_x1 stage0 (.D(D), .CLK(clock_buffered), .Q(q0));
  hb_case wide0 (.A(q0), .Y(q1));
  hb_dff_c2mos_x1 stage1 (.D(q1), .CLK(clock_buffered), .Q(Q));
endmodule
