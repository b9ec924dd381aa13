module block (a, out_t);
 input a;
 output out_t;

 wire a_in;
 wire and0_t;
 wire and1_t;
 wire maj_t;

 sg13g2_buf_1 in_a (.X(a_in),
    .A(a));
 th22_1 and0_gate (.X(and0_t),
    .A(a_in),
    .B(a_in));
 th22m_1 and1_gate (.X(and1_t),
    .A(a_in),
    .B(a_in),
    .SLEEP(a_in));
 th23m_1 maj_gate (.X(maj_t),
    .A(and0_t),
    .B(and1_t),
    .C(a_in),
    .SLEEP(a_in));
 sg13g2_buf_1 out_buf (.X(out_t),
    .A(maj_t));
endmodule
