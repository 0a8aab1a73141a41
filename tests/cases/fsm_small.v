/* A hand-written netlist in the form Yosys writes: two kit cells and a bus. */
module tiny(CLK, D, Q);
  input CLK;
  wire CLK;
  input [1:0] D;
  wire [1:0] D;
  output [1:0] Q;
  wire [1:0] Q;
  wire n1;
  sg13g2_inv_1 u1 (
    .A(D[0]),
    .Y(n1)
  );
  sg13g2_dfrbpq_1 u2 (
    .CLK(CLK),
    .D(n1),
    .Q(Q[1]),
    .RESET_B(D[1])
  );
  sg13g2_tielo u3 (
    .L_LO(Q[0])
  );
endmodule
