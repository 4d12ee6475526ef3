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
  output wire PARITY,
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
  localparam BIT_ENABLE   = 5;
  localparam WIDTH        = 6;

  reg [WIDTH-1:0] shift_q;
  reg [WIDTH-1:0] update_q;
  reg             scan_out_q;

  // -------------------------------------------------------------------------
  // Scan chain
  // -------------------------------------------------------------------------

  // The chain holds data only until LOAD, so it has no reset; its flip-flops
  // are mapped with RESET_B tied high.
  always @(posedge SCAN_CLK)
    shift_q <= {shift_q[WIDTH-2:0], SCAN_IN};

  always @(posedge SCAN_CLK or negedge RESET_B)
    if (!RESET_B) update_q <= {WIDTH{1'b0}};
    else          update_q <= LOAD ? shift_q : update_q;

  // Retimed on the falling edge, so that a tester sampling on the rising
  // edge sees half a period of hold.
  always @(negedge SCAN_CLK or negedge RESET_B)
    if (!RESET_B) scan_out_q <= 1'b0;
    else          scan_out_q <= shift_q[WIDTH-1];

  assign SCAN_OUT = scan_out_q;

  // -------------------------------------------------------------------------
  // Enables
  // -------------------------------------------------------------------------

  // Every structure enable is its own bit ANDed with the master enable.
  // A header gate takes a nand2 and an inv_4, and a logic enable a nor2 of
  // the two inverted bits, which synthesis takes from the flip-flops' Q_N.
  wire ring_lv_n, xor3_lv_n, xor3_hv_n;
  wire en_ring_lv, en_xor3_lv, en_xor3_hv;

  ed_hv_nand2_1 u_dec_ring_lv (.A(update_q[BIT_RING_LV]), .B(update_q[BIT_ENABLE]), .Y(ring_lv_n));
  ed_hv_nand2_1 u_dec_xor3_lv (.A(update_q[BIT_XOR3_LV]), .B(update_q[BIT_ENABLE]), .Y(xor3_lv_n));
  ed_hv_nand2_1 u_dec_xor3_hv (.A(update_q[BIT_XOR3_HV]), .B(update_q[BIT_ENABLE]), .Y(xor3_hv_n));

  ed_hv_inv_4   u_drv_ring_lv (.A(ring_lv_n), .Y(en_ring_lv));
  ed_hv_inv_4   u_drv_xor3_lv (.A(xor3_lv_n), .Y(en_xor3_lv));
  ed_hv_inv_4   u_drv_xor3_hv (.A(xor3_hv_n), .Y(en_xor3_hv));

  ed_hv_nor2_1  u_dec_ring_hv  (.A(~update_q[BIT_RING_HV]),  .B(~update_q[BIT_ENABLE]), .Y(EN_RING_HV));
  ed_hv_nor2_1  u_dec_shift_64 (.A(~update_q[BIT_SHIFT_64]), .B(~update_q[BIT_ENABLE]), .Y(EN_SHIFT_64));

  // -------------------------------------------------------------------------
  // Headers
  // -------------------------------------------------------------------------

  ed_hv_hdrsw_8 u_hdr_ring_lv (.EN(en_ring_lv), .VIN(VIN_RING_LV), .VVDD(VVDD_RING_LV));
  ed_hv_hdrsw_8 u_hdr_xor3_lv (.EN(en_xor3_lv), .VIN(VIN_XOR3_LV), .VVDD(VVDD_XOR3_LV));
  ed_hv_hdrsw_8 u_hdr_xor3_hv (.EN(en_xor3_hv), .VIN(VIN_XOR3_HV), .VVDD(VVDD_XOR3_HV));

  // -------------------------------------------------------------------------
  // Parity
  // -------------------------------------------------------------------------

  // ed_hv has no two-input XOR, so the root's spare C is tied low and
  // hilomap gives that constant an ed_hv_tie L_LO of its own.
  wire parity_low, parity_high;

  ed_hv_xor3_1  u_parity_low  (.A(update_q[0]), .B(update_q[1]), .C(update_q[2]), .X(parity_low));
  ed_hv_xor3_1  u_parity_high (.A(update_q[3]), .B(update_q[4]), .C(update_q[5]), .X(parity_high));
  ed_hv_xor3_1  u_parity_root (.A(parity_low),  .B(parity_high), .C(1'b0),        .X(PARITY));

endmodule
