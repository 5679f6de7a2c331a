// inv31.v -- the yaqa block: the source thesis's 31-stage ring oscillator
// (Development of an Ultra-Low Voltage Digital Cell Library..., section 2.4.1,
// Figure 2.15a) opened into a chain: input port A, 31 yq_inv_1 in series,
// output port Y. A hand-written gate-level netlist (OpenROAD-flow-scripts
// SYNTH_NETLIST_FILES): synthesis would fold the chain into one inverter.
// Power is connected by the flow (global_connect VDD/VSS).
module inv31 (A, Y);
  input A;
  output Y;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10,
       n11, n12, n13, n14, n15, n16, n17, n18, n19, n20,
       n21, n22, n23, n24, n25, n26, n27, n28, n29, n30;
  yq_inv_1 u1 (.A(A), .Y(n1));
  yq_inv_1 u2 (.A(n1), .Y(n2));
  yq_inv_1 u3 (.A(n2), .Y(n3));
  yq_inv_1 u4 (.A(n3), .Y(n4));
  yq_inv_1 u5 (.A(n4), .Y(n5));
  yq_inv_1 u6 (.A(n5), .Y(n6));
  yq_inv_1 u7 (.A(n6), .Y(n7));
  yq_inv_1 u8 (.A(n7), .Y(n8));
  yq_inv_1 u9 (.A(n8), .Y(n9));
  yq_inv_1 u10 (.A(n9), .Y(n10));
  yq_inv_1 u11 (.A(n10), .Y(n11));
  yq_inv_1 u12 (.A(n11), .Y(n12));
  yq_inv_1 u13 (.A(n12), .Y(n13));
  yq_inv_1 u14 (.A(n13), .Y(n14));
  yq_inv_1 u15 (.A(n14), .Y(n15));
  yq_inv_1 u16 (.A(n15), .Y(n16));
  yq_inv_1 u17 (.A(n16), .Y(n17));
  yq_inv_1 u18 (.A(n17), .Y(n18));
  yq_inv_1 u19 (.A(n18), .Y(n19));
  yq_inv_1 u20 (.A(n19), .Y(n20));
  yq_inv_1 u21 (.A(n20), .Y(n21));
  yq_inv_1 u22 (.A(n21), .Y(n22));
  yq_inv_1 u23 (.A(n22), .Y(n23));
  yq_inv_1 u24 (.A(n23), .Y(n24));
  yq_inv_1 u25 (.A(n24), .Y(n25));
  yq_inv_1 u26 (.A(n25), .Y(n26));
  yq_inv_1 u27 (.A(n26), .Y(n27));
  yq_inv_1 u28 (.A(n27), .Y(n28));
  yq_inv_1 u29 (.A(n28), .Y(n29));
  yq_inv_1 u30 (.A(n29), .Y(n30));
  yq_inv_1 u31 (.A(n30), .Y(Y));
endmodule
