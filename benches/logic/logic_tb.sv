// ----------------------------------------------------------------------------
// logic_tb.sv    self-checking testbench around the real-number model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD     = 500.0;
  localparam real HIGH_TIME  = 200.0;
  localparam real DONE_LIMIT = 350.0;
  localparam real VDD        = 1.8;
  localparam real LSB        = VDD / 1024.0;
  localparam int  CODES      = 1024;
  localparam int  REPORTED   = 20;

  // DONE falls at the sampling edge, late by no more than the logic's own
  // output delay.
  localparam real FALL_LIMIT = 10.0;

  real        vin = 0.0;
  real        vdd = VDD;
  real        vcmt;
  logic       ex_clk = 1'b0;
  logic       rst_n  = 1'b1;
  logic       tm     = 1'b0;
  logic [9:0] tcode  = '0;
  logic [9:0] dout;
  logic       done;
  logic       tdec;

  annex_dial_model dut (.*);

  // --------------------------------------------------------------------------
  // DONE monitor
  // --------------------------------------------------------------------------

  int         rises = 0;
  real        rise_time;
  real        fall_time = -1.0;
  logic [9:0] dout_at_done;
  logic       tdec_at_done;

  always @(posedge done) begin
    rises++;
    rise_time = $realtime;
    #0.01;
    dout_at_done = dout;
    tdec_at_done = tdec;
  end

  always @(negedge done) fall_time = $realtime;

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  int  failures            = 0;
  int  conversions_checked = 0;
  int  testmode_checked    = 0;
  bit  covered[CODES];
  real done_delay_max      = 0.0;

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORTED) $display("logic_tb: %s at %0.3f ns", message, $realtime);
    if (failures == REPORTED + 1) $display("logic_tb: further failures are counted only");
  endtask

  function automatic int ideal_code(input real level);
    int code;
    code = $rtoi($floor(1024.0 * level / VDD));
    return code < 0 ? 0 : (code > CODES - 1 ? CODES - 1 : code);
  endfunction

  // --------------------------------------------------------------------------
  // One cycle
  // --------------------------------------------------------------------------

  // The inputs change just after the previous conversion's DONE deadline, so
  // the model tracks for 150 ns, the shortest tracking phase at 2 MS/s.
  real        next_edge     = PERIOD;
  bit         result_held   = 1'b0;
  bit         code_held     = 1'b0;
  logic [9:0] held_code;

  task automatic cycle(input real level, input logic mode, input logic [9:0] test_code);
    real  edge_time;
    logic done_before;
    int   wanted;
    vin   = level;
    tm    = mode;
    tcode = test_code;

    #(next_edge - 1.0 - $realtime);
    done_before = done;
    if (result_held && done_before !== 1'b1) fail("DONE fell before the sampling edge");
    if (!result_held && done_before !== 1'b0) fail($sformatf("DONE is %b before the first conversion", done_before));
    if (code_held && dout !== held_code) fail($sformatf("DOUT %0d did not hold %0d through tracking", dout, held_code));

    #1.0;
    ex_clk    = 1'b1;
    edge_time = $realtime;
    rises     = 0;
    next_edge += PERIOD;
    #(HIGH_TIME) ex_clk = 1'b0;
    #(DONE_LIMIT - HIGH_TIME);
    #0.001;

    // DONE timing
    if (result_held && !(fall_time >= edge_time && fall_time <= edge_time + FALL_LIMIT))
      fail($sformatf("DONE did not fall within %0.1f ns of the sampling edge", FALL_LIMIT));
    if (rises != 1) begin
      fail($sformatf("DONE rose %0d times within %0.0f ns of the sampling edge", rises, DONE_LIMIT));
      dout_at_done = dout;
      tdec_at_done = tdec;
    end else begin
      if (rise_time - edge_time > done_delay_max) done_delay_max = rise_time - edge_time;
      if (!(rise_time > edge_time)) fail("DONE rose at the sampling edge itself");
    end

    // Result
    if (mode) begin
      wanted = (test_code == '0) || level >= test_code * LSB;
      if (tdec_at_done !== 1'(wanted))
        fail($sformatf("TCODE 0x%03h, VIN %+0.2f LSB from its transition: TDEC %b, not %0d",
                       test_code, level / LSB - test_code, tdec_at_done, wanted));
      testmode_checked++;
      code_held = 1'b0;
    end else begin
      wanted = ideal_code(level);
      if (dout_at_done !== 10'(wanted))
        fail($sformatf("VIN %0.6f V: DOUT %0d, not %0d", level, dout_at_done, wanted));
      conversions_checked++;
      covered[wanted] = 1'b1;
      held_code       = dout_at_done;
      code_held       = 1'b1;
    end
    result_held = 1'b1;
  endtask

  task automatic test_pair(input logic [9:0] test_code, input real distance);
    cycle((test_code + distance) * LSB, 1'b1, test_code);
    cycle((test_code - distance) * LSB, 1'b1, test_code);
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  logic [9:0] spread[] = '{10'h3ff, 10'h3fe, 10'h201, 10'h1ff, 10'h300, 10'h2aa, 10'h155, 10'h0ff,
                           10'h301, 10'h17f, 10'h280, 10'h003, 10'h3c0, 10'h0a5, 10'h35a, 10'h1e1};
  int         covered_codes;

  initial begin
    #10 rst_n = 1'b0;
    #90 rst_n = 1'b1;

    // every code at its centre, in an order that jumps across the range
    for (int k = 0; k < CODES; k++) cycle(((k * 397 + 263) % CODES + 0.5) * LSB, 1'b0, '0);
    cycle(0.0, 1'b0, '0);
    cycle(VDD, 1'b0, '0);

    // test mode
    test_pair(10'h200, 0.5);
    test_pair(10'h200, 0.25);
    for (int bit_index = 0; bit_index < 10; bit_index++) test_pair(10'(1 << bit_index), 0.5);
    foreach (spread[index]) test_pair(spread[index], 0.5);
    for (int k = 0; k < 16; k++) test_pair(10'((k * 613 + 91) % (CODES - 1) + 1), 0.5);
    cycle(0.0, 1'b1, '0);
    cycle(VDD / 2.0, 1'b1, '0);
    cycle(VDD, 1'b1, '0);

    // normal conversions after test mode
    cycle(512.5 * LSB, 1'b0, '0);
    cycle(511.5 * LSB, 1'b0, '0);
    cycle(0.5 * LSB, 1'b0, '0);
    cycle(1023.5 * LSB, 1'b0, '0);

    covered_codes = 0;
    foreach (covered[code]) covered_codes += int'(covered[code]);
    $display("failures = %0d", failures);
    $display("conversions_checked = %0d", conversions_checked);
    $display("testmode_checked = %0d", testmode_checked);
    $display("codes_covered = %0d", covered_codes);
    $display("done_delay_max_ns = %0.3f", done_delay_max);
    $finish;
  end

endmodule
