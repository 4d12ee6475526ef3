// ---------------------------------------------------------------------------
// ed_hv_tap.v -- empty model of the well tap
// ---------------------------------------------------------------------------
`timescale 1ns/10ps
`celldefine
module ed_hv_tap ();
endmodule
`endcelldefine
