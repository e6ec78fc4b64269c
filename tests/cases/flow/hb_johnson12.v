module hb_johnson12 (CLK, Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7, Q8, Q9, Q10, Q11);
  input CLK;
  output Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7, Q8, Q9, Q10, Q11;

  wire clock_n;
  wire clock_buffered;
  wire q0, q1, q2, q3, q4, q5, q6, q7, q8, q9, q10, q11;
  wire q11_n;

  hb_inv_x2 clock0 (.A(CLK), .Y(clock_n));
  hb_inv_x2 clock1 (.A(clock_n), .Y(clock_buffered));

  hb_dff_c2mos_x1 stage0 (.D(q11_n), .CLK(clock_buffered), .Q(q0));
  hb_dff_c2mos_x1 stage1 (.D(q0), .CLK(clock_buffered), .Q(q1));
  hb_dff_c2mos_x1 stage2 (.D(q1), .CLK(clock_buffered), .Q(q2));
  hb_dff_c2mos_x1 stage3 (.D(q2), .CLK(clock_buffered), .Q(q3));
  hb_dff_c2mos_x1 stage4 (.D(q3), .CLK(clock_buffered), .Q(q4));
  hb_dff_c2mos_x1 stage5 (.D(q4), .CLK(clock_buffered), .Q(q5));
  hb_dff_c2mos_x1 stage6 (.D(q5), .CLK(clock_buffered), .Q(q6));
  hb_dff_c2mos_x1 stage7 (.D(q6), .CLK(clock_buffered), .Q(q7));
  hb_dff_c2mos_x1 stage8 (.D(q7), .CLK(clock_buffered), .Q(q8));
  hb_dff_c2mos_x1 stage9 (.D(q8), .CLK(clock_buffered), .Q(q9));
  hb_dff_c2mos_x1 stage10 (.D(q9), .CLK(clock_buffered), .Q(q10));
  hb_dff_c2mos_x1 stage11 (.D(q10), .CLK(clock_buffered), .Q(q11));
  hb_inv_x2 feedback (.A(q11), .Y(q11_n));

  assign Q0 = q0;
  assign Q1 = q1;
  assign Q2 = q2;
  assign Q3 = q3;
  assign Q4 = q4;
  assign Q5 = q5;
  assign Q6 = q6;
  assign Q7 = q7;
  assign Q8 = q8;
  assign Q9 = q9;
  assign Q10 = q10;
  assign Q11 = q11;
endmodule
