// ---------------------------------------------------------------------------
// edris_ctrl_tb.v -- self-checking bench of the edris_ctrl scan chain
// ---------------------------------------------------------------------------
`timescale 1ns/1ps
module edris_ctrl_tb;

  localparam PERIOD      = 100;
  localparam RESET_FIRST = 1'b1;
  localparam KEEP        = 1'b0;
  localparam VIN_FIRST   = 3'b010;
  localparam VIN_SECOND  = 3'b101;

  // -------------------------------------------------------------------------
  // Block and stimulus
  // -------------------------------------------------------------------------

  reg        SCAN_CLK = 1'b0;
  reg        RESET_B  = 1'b1;
  reg        SCAN_IN  = 1'b0;
  reg        LOAD     = 1'b0;
  wire       SCAN_OUT, EN_RING_HV, EN_SHIFT_64;

  reg  [2:0] vin_level = 3'b000;
  wire       VIN_RING_LV  = vin_level[0];
  wire       VIN_XOR3_LV  = vin_level[1];
  wire       VIN_XOR3_HV  = vin_level[2];
  wire       VVDD_RING_LV, VVDD_XOR3_LV, VVDD_XOR3_HV;

  edris_ctrl dut (
    .SCAN_CLK     (SCAN_CLK),
    .RESET_B      (RESET_B),
    .SCAN_IN      (SCAN_IN),
    .LOAD         (LOAD),
    .SCAN_OUT     (SCAN_OUT),
    .EN_RING_HV   (EN_RING_HV),
    .EN_SHIFT_64  (EN_SHIFT_64),
    .VIN_RING_LV  (VIN_RING_LV),
    .VVDD_RING_LV (VVDD_RING_LV),
    .VIN_XOR3_LV  (VIN_XOR3_LV),
    .VVDD_XOR3_LV (VVDD_XOR3_LV),
    .VIN_XOR3_HV  (VIN_XOR3_HV),
    .VVDD_XOR3_HV (VVDD_XOR3_HV)
  );

  always #(PERIOD / 2) SCAN_CLK = ~SCAN_CLK;

  // -------------------------------------------------------------------------
  // Register map as the tester sees it
  // -------------------------------------------------------------------------

  wire [2:0] vvdd   = {VVDD_XOR3_HV, VVDD_XOR3_LV, VVDD_RING_LV};
  integer    errors = 0;
  reg  [4:0] loaded = 5'b00000;

  function automatic string enable_name(input integer i);
    case (i)
      0:       enable_name = "header u_hdr_ring_lv";
      1:       enable_name = "header u_hdr_xor3_lv";
      2:       enable_name = "header u_hdr_xor3_hv";
      3:       enable_name = "EN_RING_HV";
      default: enable_name = "EN_SHIFT_64";
    endcase
  endfunction

  task automatic error(input string message);
    begin
      errors = errors + 1;
      $display("error: %t: %0s", $time, message);
    end
  endtask

  function automatic string state_name(input state);
    case (state)
      1'b0:    state_name = "off";
      1'b1:    state_name = "on";
      default: state_name = "unknown";
    endcase
  endfunction

  // Each header sees both levels on VIN while its neighbours carry the
  // opposite one, so a header wired to another's VIN or VVDD shows up.
  task automatic observe(output [4:0] state);
    reg [2:0] seen_first, seen_second;
    integer   h;
    begin
      vin_level = VIN_FIRST;
      #1 seen_first = vvdd;
      vin_level = VIN_SECOND;
      #1 seen_second = vvdd;

      for (h = 0; h < 3; h = h + 1) begin
        if (seen_first[h] === VIN_FIRST[h] && seen_second[h] === VIN_SECOND[h])
          state[h] = 1'b1;
        else if (seen_first[h] === 1'bz && seen_second[h] === 1'bz)
          state[h] = 1'b0;
        else
          state[h] = 1'bx;
      end
      state[3] = EN_RING_HV;
      state[4] = EN_SHIFT_64;
    end
  endtask

  task automatic check_enables(input [4:0] expected, input string stage);
    reg [4:0] state;
    integer   i;
    begin
      observe(state);
      for (i = 0; i < 5; i = i + 1)
        if (state[i] !== expected[i])
          error($sformatf("%0s is %0s %0s, expected %0s", enable_name(i), state_name(state[i]),
                          stage, state_name(expected[i])));
    end
  endtask

  // -------------------------------------------------------------------------
  // Tester cycles
  // -------------------------------------------------------------------------

  // Inputs change a quarter period before the rising edge and SCAN_OUT is
  // sampled on it; every cycle ends at the next such setup point.
  task automatic cycle(input scan_in, input load, output sampled);
    begin
      SCAN_IN = scan_in;
      LOAD    = load;
      @(posedge SCAN_CLK) sampled = SCAN_OUT;
      @(negedge SCAN_CLK) #(PERIOD / 4);
    end
  endtask

  task automatic apply_reset;
    reg sampled;
    begin
      RESET_B = 1'b0;
      #1 check_enables(5'b00000, "as reset falls");
      if (SCAN_OUT !== 1'b0)
        error($sformatf("SCAN_OUT is %b as reset falls, expected 0", SCAN_OUT));

      cycle(1'b1, 1'b1, sampled);
      check_enables(5'b00000, "after LOAD during reset");

      RESET_B = 1'b1;
      check_enables(5'b00000, "after reset");
    end
  endtask

  // The LOAD edge shifts too, so the pattern's first bit is on SCAN_OUT at
  // that edge and the bit shifted in with LOAD follows the pattern out.
  // Reading back fills the chain with ones, which only a reset clears.
  task automatic run_pattern(input [4:0] pattern, input reset_first);
    reg [4:0] held, left, flushed;
    reg [5:0] readback;
    reg       sampled, marker;
    integer   i;
    begin
      if (reset_first)
        apply_reset;
      held   = reset_first ? 5'b00000 : loaded;
      left   = reset_first ? 5'b00000 : 5'b11111;
      marker = ~pattern[0];

      // shift in, most significant bit first
      for (i = 4; i >= 0; i = i - 1) begin
        cycle(pattern[i], 1'b0, sampled);
        flushed[i] = sampled;
        check_enables(held, $sformatf("before LOAD of %b", pattern));
      end
      if (flushed !== left)
        error($sformatf("SCAN_OUT gave %b while %b went in, expected %b", flushed, pattern, left));

      // load
      cycle(marker, 1'b1, sampled);
      readback[5] = sampled;
      check_enables(pattern, $sformatf("after LOAD of %b", pattern));
      loaded = pattern;

      // read back
      for (i = 4; i >= 0; i = i - 1) begin
        cycle(1'b1, 1'b0, sampled);
        readback[i] = sampled;
      end
      check_enables(pattern, $sformatf("after reading back %b", pattern));
      if (readback !== {pattern, marker})
        error($sformatf("SCAN_OUT read back %b after loading %b, expected %b",
                        readback, pattern, {pattern, marker}));
    end
  endtask

  // -------------------------------------------------------------------------
  // Patterns
  // -------------------------------------------------------------------------

  initial begin
    $timeformat(-9, 0, " ns", 0);
    #(PERIOD / 4);

    run_pattern(5'b10110, RESET_FIRST);
    run_pattern(5'b01001, KEEP);

    // walking one
    run_pattern(5'b00001, RESET_FIRST);
    run_pattern(5'b00010, KEEP);
    run_pattern(5'b00100, KEEP);
    run_pattern(5'b01000, KEEP);
    run_pattern(5'b10000, KEEP);

    // walking zero
    run_pattern(5'b11110, RESET_FIRST);
    run_pattern(5'b11101, KEEP);
    run_pattern(5'b11011, KEEP);
    run_pattern(5'b10111, KEEP);
    run_pattern(5'b01111, KEEP);

    apply_reset;

    if (errors == 0) begin
      $display("edris_ctrl_tb: PASS");
      $finish(0);
    end
    else begin
      $display("edris_ctrl_tb: FAIL (%0d errors)", errors);
      $fatal(1);
    end
  end

endmodule
