// ---------------------------------------------------------------------------
// edris_ctrl.v -- scan-chain control of the Edris structures
// ---------------------------------------------------------------------------
`timescale 1ns/1ps
module edris_ctrl (
  input  wire SCAN_CLK,
  input  wire RESET_B,
  input  wire SCAN_IN,
  input  wire LOAD,
  output wire SCAN_OUT,
  output wire EN_RING_HV,
  output wire EN_SHIFT_64,
  inout  wire VIN_RING_LV,
  inout  wire VVDD_RING_LV,
  inout  wire VIN_XOR3_LV,
  inout  wire VVDD_XOR3_LV,
  inout  wire VIN_XOR3_HV,
  inout  wire VVDD_XOR3_HV
);

  // -------------------------------------------------------------------------
  // Register map
  // -------------------------------------------------------------------------

  localparam BIT_RING_LV  = 0;
  localparam BIT_XOR3_LV  = 1;
  localparam BIT_XOR3_HV  = 2;
  localparam BIT_RING_HV  = 3;
  localparam BIT_SHIFT_64 = 4;

  reg [4:0] shift_q;
  reg [4:0] update_q;
  reg       scan_out_q;

  // -------------------------------------------------------------------------
  // Scan chain
  // -------------------------------------------------------------------------

  always @(posedge SCAN_CLK or negedge RESET_B)
    if (!RESET_B) shift_q <= 5'b00000;
    else          shift_q <= {shift_q[3:0], SCAN_IN};

  always @(posedge SCAN_CLK or negedge RESET_B)
    if (!RESET_B) update_q <= 5'b00000;
    else          update_q <= LOAD ? shift_q : update_q;

  // Retimed on the falling edge, so that a tester sampling on the rising
  // edge sees half a period of hold.
  always @(negedge SCAN_CLK or negedge RESET_B)
    if (!RESET_B) scan_out_q <= 1'b0;
    else          scan_out_q <= shift_q[4];

  assign SCAN_OUT = scan_out_q;

  // -------------------------------------------------------------------------
  // Enables
  // -------------------------------------------------------------------------

  assign EN_RING_HV  = update_q[BIT_RING_HV];
  assign EN_SHIFT_64 = update_q[BIT_SHIFT_64];

  ed_hv_hdrsw_8 u_hdr_ring_lv (.EN(update_q[BIT_RING_LV]), .VIN(VIN_RING_LV), .VVDD(VVDD_RING_LV));
  ed_hv_hdrsw_8 u_hdr_xor3_lv (.EN(update_q[BIT_XOR3_LV]), .VIN(VIN_XOR3_LV), .VVDD(VVDD_XOR3_LV));
  ed_hv_hdrsw_8 u_hdr_xor3_hv (.EN(update_q[BIT_XOR3_HV]), .VIN(VIN_XOR3_HV), .VVDD(VVDD_XOR3_HV));

endmodule
