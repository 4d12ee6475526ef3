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
  wire       SCAN_OUT, PARITY, EN_RING_HV, EN_SHIFT_64;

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
    .PARITY       (PARITY),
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

  localparam WIDTH  = 6;
  localparam ENABLE = 5;

  wire [2:0]       vvdd   = {VVDD_XOR3_HV, VVDD_XOR3_LV, VVDD_RING_LV};
  integer          errors = 0;
  reg  [WIDTH-1:0] loaded = {WIDTH{1'b0}};

  // the chain as shifted and the level SCAN_OUT must show at the next edge
  reg  [WIDTH-1:0] chain    = {WIDTH{1'bx}};
  reg              scan_out = 1'bx;

  function automatic string enable_name(input integer i);
    case (i)
      0:       enable_name = "header u_hdr_ring_lv";
      1:       enable_name = "header u_hdr_xor3_lv";
      2:       enable_name = "header u_hdr_xor3_hv";
      3:       enable_name = "EN_RING_HV";
      default: enable_name = "EN_SHIFT_64";
    endcase
  endfunction

  // a structure is on while its own bit and the master enable are both set
  function automatic [4:0] enables(input [WIDTH-1:0] pattern);
    enables = pattern[ENABLE] ? pattern[4:0] : 5'b00000;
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

  // PARITY is the XOR of every bit in the update register
  task automatic check_parity(input [WIDTH-1:0] pattern, input string stage);
    begin
      if (PARITY !== ^pattern)
        error($sformatf("PARITY is %b %0s, expected %b", PARITY, stage, ^pattern));
    end
  endtask

  // -------------------------------------------------------------------------
  // Tester cycles
  // -------------------------------------------------------------------------

  // Inputs change a quarter period before the rising edge and SCAN_OUT is
  // sampled on it; every cycle ends at the next such setup point. Each
  // sample is held to the model of the chain, which shifts in reset too.
  task automatic cycle(input scan_in, input load, output sampled);
    begin
      SCAN_IN = scan_in;
      LOAD    = load;
      @(posedge SCAN_CLK) sampled = SCAN_OUT;
      if (sampled !== scan_out)
        error($sformatf("SCAN_OUT is %b at a rising edge, expected %b", sampled, scan_out));
      chain = {chain[WIDTH-2:0], scan_in};

      @(negedge SCAN_CLK) #(PERIOD / 4);
      scan_out = RESET_B ? chain[WIDTH-1] : 1'b0;
    end
  endtask

  task automatic apply_reset;
    reg sampled;
    begin
      RESET_B  = 1'b0;
      scan_out = 1'b0;
      #1 check_enables(5'b00000, "as reset falls");
      check_parity({WIDTH{1'b0}}, "as reset falls");
      if (SCAN_OUT !== 1'b0)
        error($sformatf("SCAN_OUT is %b as reset falls, expected 0", SCAN_OUT));

      cycle(1'b1, 1'b1, sampled);
      check_enables(5'b00000, "after LOAD during reset");
      check_parity({WIDTH{1'b0}}, "after LOAD during reset");
      loaded = {WIDTH{1'b0}};

      RESET_B = 1'b1;
      check_enables(5'b00000, "after reset");
      check_parity(loaded, "after reset");
    end
  endtask

  // The LOAD edge shifts too, so the pattern's first bit is on SCAN_OUT at
  // that edge and the bit shifted in with LOAD follows the pattern out.
  task automatic run_pattern(input [WIDTH-1:0] pattern, input reset_first);
    reg [WIDTH:0] readback;
    reg           sampled, marker;
    integer       i;
    begin
      if (reset_first)
        apply_reset;
      marker = ~pattern[0];

      // shift in, most significant bit first
      for (i = WIDTH - 1; i >= 0; i = i - 1) begin
        cycle(pattern[i], 1'b0, sampled);
        check_enables(enables(loaded), $sformatf("before LOAD of %b", pattern));
        check_parity(loaded, $sformatf("before LOAD of %b", pattern));
      end

      // load
      cycle(marker, 1'b1, sampled);
      readback[WIDTH] = sampled;
      check_enables(enables(pattern), $sformatf("after LOAD of %b", pattern));
      check_parity(pattern, $sformatf("after LOAD of %b", pattern));
      loaded = pattern;

      // read back
      for (i = WIDTH - 1; i >= 0; i = i - 1) begin
        cycle(1'b1, 1'b0, sampled);
        readback[i] = sampled;
      end
      check_enables(enables(pattern), $sformatf("after reading back %b", pattern));
      check_parity(pattern, $sformatf("after reading back %b", pattern));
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

    run_pattern(6'b110110, RESET_FIRST);
    run_pattern(6'b101001, KEEP);

    // structure bits without the master enable
    run_pattern(6'b010110, KEEP);
    run_pattern(6'b011111, KEEP);

    // walking one under the master enable, then the master enable alone
    run_pattern(6'b100001, RESET_FIRST);
    run_pattern(6'b100010, KEEP);
    run_pattern(6'b100100, KEEP);
    run_pattern(6'b101000, KEEP);
    run_pattern(6'b110000, KEEP);
    run_pattern(6'b100000, KEEP);

    // walking zero under the master enable
    run_pattern(6'b111110, RESET_FIRST);
    run_pattern(6'b111101, KEEP);
    run_pattern(6'b111011, KEEP);
    run_pattern(6'b110111, KEEP);
    run_pattern(6'b101111, KEEP);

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
