// ---------------------------------------------------------------------------
// gates_map.v -- yosys gates onto ed_hv cells, one to one
// ---------------------------------------------------------------------------

module \$_NOT_ (input A, output Y);
  ed_hv_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

// Y = S ? B : A
module \$_MUX_ (input A, input B, input S, output Y);
  ed_hv_mux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule
