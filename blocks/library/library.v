// Two-bit dual-rail carry stage with propagate, operand match and completion rails, built from static and from sleep-gated threshold gates.
module library_block (
  input  a0_t, a0_f, a1_t, a1_f,
  input  b0_t, b0_f, b1_t, b1_f,
  input  ci_t, ci_f,
  input  sleep,
  output static_carry_t, static_carry_f,
  output static_generate0, static_generate1, static_kill0, static_kill1,
  output static_match0, static_match1, static_match2, static_match3,
  output static_propagate0_t, static_propagate0_f, static_propagate1_t, static_propagate1_f,
  output static_done0, static_done1, static_done2,
  output gated_carry_t, gated_carry_f,
  output gated_generate0, gated_generate1, gated_kill0, gated_kill1,
  output gated_match0, gated_match1, gated_match2, gated_match3,
  output gated_propagate0_t, gated_propagate0_f, gated_propagate1_t, gated_propagate1_f,
  output gated_done0, gated_done1, gated_done2
);

  wire a0_t_in, a0_f_in, a1_t_in, a1_f_in;
  wire b0_t_in, b0_f_in, b1_t_in, b1_f_in;
  wire ci_t_in, ci_f_in, sleep_in;

  wire static_carry1_t, static_carry1_f, static_carry2_t, static_carry2_f;
  wire static_and0_t, static_and1_t, static_nor0_t, static_nor1_t;
  wire static_equal0_t, static_equal1_t, static_equal2_t, static_equal3_t;
  wire static_xor0_t, static_xor0_f, static_xor1_t, static_xor1_f;
  wire static_complete0, static_complete1, static_complete2;
  wire gated_carry1_t, gated_carry1_f, gated_carry2_t, gated_carry2_f;
  wire gated_and0_t, gated_and1_t, gated_nor0_t, gated_nor1_t;
  wire gated_equal0_t, gated_equal1_t, gated_equal2_t, gated_equal3_t;
  wire gated_xor0_t, gated_xor0_f, gated_xor1_t, gated_xor1_f;
  wire gated_complete0, gated_complete1, gated_complete2;

  // INPUT BUFFERS

  sg13g2_buf_1 in_a0_t (.A(a0_t), .X(a0_t_in));
  sg13g2_buf_1 in_a0_f (.A(a0_f), .X(a0_f_in));
  sg13g2_buf_1 in_a1_t (.A(a1_t), .X(a1_t_in));
  sg13g2_buf_1 in_a1_f (.A(a1_f), .X(a1_f_in));
  sg13g2_buf_1 in_b0_t (.A(b0_t), .X(b0_t_in));
  sg13g2_buf_1 in_b0_f (.A(b0_f), .X(b0_f_in));
  sg13g2_buf_1 in_b1_t (.A(b1_t), .X(b1_t_in));
  sg13g2_buf_1 in_b1_f (.A(b1_f), .X(b1_f_in));
  sg13g2_buf_1 in_ci_t (.A(ci_t), .X(ci_t_in));
  sg13g2_buf_1 in_ci_f (.A(ci_f), .X(ci_f_in));
  sg13g2_buf_4 in_sleep (.A(sleep), .X(sleep_in));  // nineteen SLEEP loads

  // STATIC CARRY CHAIN

  th23_1 static_carry1_t_gate (.A(a0_t_in), .B(b0_t_in), .C(ci_t_in), .X(static_carry1_t));
  th23_1 static_carry1_f_gate (.A(a0_f_in), .B(b0_f_in), .C(ci_f_in), .X(static_carry1_f));
  th23_1 static_carry2_t_gate (.A(a1_t_in), .B(b1_t_in), .C(static_carry1_t), .X(static_carry2_t));
  th23_1 static_carry2_f_gate (.A(a1_f_in), .B(b1_f_in), .C(static_carry1_f), .X(static_carry2_f));

  // STATIC GENERATE AND KILL

  th22_1 static_and0_gate (.A(a0_t_in), .B(b0_t_in), .X(static_and0_t));
  th22_1 static_and1_gate (.A(a1_t_in), .B(b1_t_in), .X(static_and1_t));
  th22_1 static_nor0_gate (.A(a0_f_in), .B(b0_f_in), .X(static_nor0_t));
  th22_1 static_nor1_gate (.A(a1_f_in), .B(b1_f_in), .X(static_nor1_t));

  // STATIC OPERAND MATCH

  // A match rail is asserted when both operands hold its value. No rail is
  // asserted when the operands differ, so completion is taken from the carry rails.
  th44_1 static_equal0_gate (.A(a0_f_in), .B(b0_f_in), .C(a1_f_in), .D(b1_f_in), .X(static_equal0_t));
  th44_1 static_equal1_gate (.A(a0_t_in), .B(b0_t_in), .C(a1_f_in), .D(b1_f_in), .X(static_equal1_t));
  th44_1 static_equal2_gate (.A(a0_f_in), .B(b0_f_in), .C(a1_t_in), .D(b1_t_in), .X(static_equal2_t));
  th44_1 static_equal3_gate (.A(a0_t_in), .B(b0_t_in), .C(a1_t_in), .D(b1_t_in), .X(static_equal3_t));

  // STATIC PROPAGATE

  thxor0_1 static_xor0_t_gate (.A(a0_t_in), .B(b0_f_in), .C(a0_f_in), .D(b0_t_in), .X(static_xor0_t));
  thxor0_1 static_xor0_f_gate (.A(a0_t_in), .B(b0_t_in), .C(a0_f_in), .D(b0_f_in), .X(static_xor0_f));
  thxor0_1 static_xor1_t_gate (.A(a1_t_in), .B(b1_f_in), .C(a1_f_in), .D(b1_t_in), .X(static_xor1_t));
  thxor0_1 static_xor1_f_gate (.A(a1_t_in), .B(b1_t_in), .C(a1_f_in), .D(b1_f_in), .X(static_xor1_f));

  // STATIC COMPLETION

  // Early completion of two dual-rail bits: asserted once one rail of each is.
  th24comp_1 static_complete0_gate (.A(a0_t_in), .B(a0_f_in), .C(b0_t_in), .D(b0_f_in), .X(static_complete0));
  th24comp_1 static_complete1_gate (.A(a1_t_in), .B(a1_f_in), .C(b1_t_in), .D(b1_f_in), .X(static_complete1));
  th24comp_1 static_complete2_gate (.A(static_xor0_t), .B(static_xor0_f), .C(static_xor1_t), .D(static_xor1_f),
                                    .X(static_complete2));

  // SLEEP-GATED CARRY CHAIN

  th23m_1 gated_carry1_t_gate (.A(a0_t_in), .B(b0_t_in), .C(ci_t_in), .SLEEP(sleep_in), .X(gated_carry1_t));
  th23m_1 gated_carry1_f_gate (.A(a0_f_in), .B(b0_f_in), .C(ci_f_in), .SLEEP(sleep_in), .X(gated_carry1_f));
  th23m_1 gated_carry2_t_gate (.A(a1_t_in), .B(b1_t_in), .C(gated_carry1_t), .SLEEP(sleep_in), .X(gated_carry2_t));
  th23m_1 gated_carry2_f_gate (.A(a1_f_in), .B(b1_f_in), .C(gated_carry1_f), .SLEEP(sleep_in), .X(gated_carry2_f));

  // SLEEP-GATED GENERATE AND KILL

  th22m_1 gated_and0_gate (.A(a0_t_in), .B(b0_t_in), .SLEEP(sleep_in), .X(gated_and0_t));
  th22m_1 gated_and1_gate (.A(a1_t_in), .B(b1_t_in), .SLEEP(sleep_in), .X(gated_and1_t));
  th22m_1 gated_nor0_gate (.A(a0_f_in), .B(b0_f_in), .SLEEP(sleep_in), .X(gated_nor0_t));
  th22m_1 gated_nor1_gate (.A(a1_f_in), .B(b1_f_in), .SLEEP(sleep_in), .X(gated_nor1_t));

  // SLEEP-GATED OPERAND MATCH

  th44m_1 gated_equal0_gate (.A(a0_f_in), .B(b0_f_in), .C(a1_f_in), .D(b1_f_in), .SLEEP(sleep_in), .X(gated_equal0_t));
  th44m_1 gated_equal1_gate (.A(a0_t_in), .B(b0_t_in), .C(a1_f_in), .D(b1_f_in), .SLEEP(sleep_in), .X(gated_equal1_t));
  th44m_1 gated_equal2_gate (.A(a0_f_in), .B(b0_f_in), .C(a1_t_in), .D(b1_t_in), .SLEEP(sleep_in), .X(gated_equal2_t));
  th44m_1 gated_equal3_gate (.A(a0_t_in), .B(b0_t_in), .C(a1_t_in), .D(b1_t_in), .SLEEP(sleep_in), .X(gated_equal3_t));

  // SLEEP-GATED PROPAGATE

  thxor0m_1 gated_xor0_t_gate (.A(a0_t_in), .B(b0_f_in), .C(a0_f_in), .D(b0_t_in), .SLEEP(sleep_in), .X(gated_xor0_t));
  thxor0m_1 gated_xor0_f_gate (.A(a0_t_in), .B(b0_t_in), .C(a0_f_in), .D(b0_f_in), .SLEEP(sleep_in), .X(gated_xor0_f));
  thxor0m_1 gated_xor1_t_gate (.A(a1_t_in), .B(b1_f_in), .C(a1_f_in), .D(b1_t_in), .SLEEP(sleep_in), .X(gated_xor1_t));
  thxor0m_1 gated_xor1_f_gate (.A(a1_t_in), .B(b1_t_in), .C(a1_f_in), .D(b1_f_in), .SLEEP(sleep_in), .X(gated_xor1_f));

  // SLEEP-GATED COMPLETION

  th24compm_1 gated_complete0_gate (.A(a0_t_in), .B(a0_f_in), .C(b0_t_in), .D(b0_f_in), .SLEEP(sleep_in),
                                    .X(gated_complete0));
  th24compm_1 gated_complete1_gate (.A(a1_t_in), .B(a1_f_in), .C(b1_t_in), .D(b1_f_in), .SLEEP(sleep_in),
                                    .X(gated_complete1));
  th24compm_1 gated_complete2_gate (.A(gated_xor0_t), .B(gated_xor0_f), .C(gated_xor1_t), .D(gated_xor1_f),
                                    .SLEEP(sleep_in), .X(gated_complete2));

  // OUTPUT BUFFERS

  sg13g2_buf_1 out_static_carry_t (.A(static_carry2_t), .X(static_carry_t));
  sg13g2_buf_1 out_static_carry_f (.A(static_carry2_f), .X(static_carry_f));
  sg13g2_buf_1 out_static_generate0 (.A(static_and0_t), .X(static_generate0));
  sg13g2_buf_1 out_static_generate1 (.A(static_and1_t), .X(static_generate1));
  sg13g2_buf_1 out_static_kill0 (.A(static_nor0_t), .X(static_kill0));
  sg13g2_buf_1 out_static_kill1 (.A(static_nor1_t), .X(static_kill1));
  sg13g2_buf_1 out_static_match0 (.A(static_equal0_t), .X(static_match0));
  sg13g2_buf_1 out_static_match1 (.A(static_equal1_t), .X(static_match1));
  sg13g2_buf_1 out_static_match2 (.A(static_equal2_t), .X(static_match2));
  sg13g2_buf_1 out_static_match3 (.A(static_equal3_t), .X(static_match3));
  sg13g2_buf_1 out_static_propagate0_t (.A(static_xor0_t), .X(static_propagate0_t));
  sg13g2_buf_1 out_static_propagate0_f (.A(static_xor0_f), .X(static_propagate0_f));
  sg13g2_buf_1 out_static_propagate1_t (.A(static_xor1_t), .X(static_propagate1_t));
  sg13g2_buf_1 out_static_propagate1_f (.A(static_xor1_f), .X(static_propagate1_f));
  sg13g2_buf_1 out_static_done0 (.A(static_complete0), .X(static_done0));
  sg13g2_buf_1 out_static_done1 (.A(static_complete1), .X(static_done1));
  sg13g2_buf_1 out_static_done2 (.A(static_complete2), .X(static_done2));
  sg13g2_buf_1 out_gated_carry_t (.A(gated_carry2_t), .X(gated_carry_t));
  sg13g2_buf_1 out_gated_carry_f (.A(gated_carry2_f), .X(gated_carry_f));
  sg13g2_buf_1 out_gated_generate0 (.A(gated_and0_t), .X(gated_generate0));
  sg13g2_buf_1 out_gated_generate1 (.A(gated_and1_t), .X(gated_generate1));
  sg13g2_buf_1 out_gated_kill0 (.A(gated_nor0_t), .X(gated_kill0));
  sg13g2_buf_1 out_gated_kill1 (.A(gated_nor1_t), .X(gated_kill1));
  sg13g2_buf_1 out_gated_match0 (.A(gated_equal0_t), .X(gated_match0));
  sg13g2_buf_1 out_gated_match1 (.A(gated_equal1_t), .X(gated_match1));
  sg13g2_buf_1 out_gated_match2 (.A(gated_equal2_t), .X(gated_match2));
  sg13g2_buf_1 out_gated_match3 (.A(gated_equal3_t), .X(gated_match3));
  sg13g2_buf_1 out_gated_propagate0_t (.A(gated_xor0_t), .X(gated_propagate0_t));
  sg13g2_buf_1 out_gated_propagate0_f (.A(gated_xor0_f), .X(gated_propagate0_f));
  sg13g2_buf_1 out_gated_propagate1_t (.A(gated_xor1_t), .X(gated_propagate1_t));
  sg13g2_buf_1 out_gated_propagate1_f (.A(gated_xor1_f), .X(gated_propagate1_f));
  sg13g2_buf_1 out_gated_done0 (.A(gated_complete0), .X(gated_done0));
  sg13g2_buf_1 out_gated_done1 (.A(gated_complete1), .X(gated_done1));
  sg13g2_buf_1 out_gated_done2 (.A(gated_complete2), .X(gated_done2));

endmodule
