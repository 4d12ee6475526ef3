// ---------------------------------------------------------------------------
// ed_hv_inv_1.v -- functional model of the thick-oxide inverter
// ---------------------------------------------------------------------------
// Written by hand until the characteriser's Liberty gives specify delays.
`timescale 1ns/10ps
`celldefine
module ed_hv_inv_1 (Y, A);
  output Y;
  input  A;

  not (Y, A);
endmodule
`endcelldefine
