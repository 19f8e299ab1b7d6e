// ----------------------------------------------------------------------------
// reset_tb.sv    unknown outputs of sar_logic around resets
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`ifndef RESET_DUT
`define RESET_DUT sar_logic
`endif

module reset_tb;

  localparam real PERIOD     = 500.0;
  localparam real HIGH_TIME  = 200.0;
  localparam real DECIDE     = 13.0;
  localparam real VALID_LAG  = 1.0;
  localparam real RELEASE    = 2.0;
  localparam int  RESET_GAP  = 40;
  localparam int  PERIODS    = 40;

  logic       ex_clk = 1'b0;
  logic       rst_n  = 1'b1;
  logic       tm     = 1'b0;
  logic [9:0] tcode  = '0;
  logic       dec    = 1'b0;
  logic       valid  = 1'b0;
  logic       sample;
  logic       clkc_req;
  logic       boost;
  logic [8:0] up;
  logic [8:0] dn;
  logic [9:0] dout;
  logic       done;
  logic       tdec;

  `RESET_DUT dut (.*);

  // --------------------------------------------------------------------------
  // Comparator and CDAC stand-in
  // --------------------------------------------------------------------------

  // The next decision is the bit below the lowest capacitor set, and the
  // input code is compared with the code that the set capacitors hold.
  int input_code = 0;

  function automatic logic decide(input logic [8:0] set_up, input logic [8:0] set_dn, input int code);
    int held     = 0;
    int position = 9;
    for (int j = 8; j >= 0; j--) begin
      if (set_up[j] | set_dn[j]) begin
        held     = held | (int'(set_up[j]) << (j + 1));
        position = j;
      end
    end
    return code >= (held | (1 << position));
  endfunction

  always begin
    wait (clkc_req === 1'b1);
    #(DECIDE);
    if (clkc_req === 1'b1) begin
      dec = decide(up, dn, input_code);
      #(VALID_LAG);
      if (clkc_req === 1'b1) valid = 1'b1;
    end
    wait (clkc_req !== 1'b1);
    #(RELEASE) valid = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Unknown-output checker
  // --------------------------------------------------------------------------

  // Every output is checked on each change and once a nanosecond from the
  // first reset to the end, so a glitch to x between samples is seen too.
  localparam int OUTPUTS = 8;
  string names[OUTPUTS] = '{"SAMPLE", "CLKC_REQ", "BOOST", "UP", "DN", "DOUT", "DONE", "TDEC"};
  bit    checking = 1'b0;
  bit    unknown[OUTPUTS];

  task automatic check_outputs();
    logic unknowns[OUTPUTS];
    if (!checking) return;
    unknowns = '{$isunknown(sample), $isunknown(clkc_req), $isunknown(boost), $isunknown(up),
                 $isunknown(dn), $isunknown(dout), $isunknown(done), $isunknown(tdec)};
    foreach (unknowns[index]) begin
      if (unknowns[index] && !unknown[index]) begin
        unknown[index] = 1'b1;
        $display("reset_tb: %s is unknown at %0.3f ns", names[index], $realtime);
      end
    end
  endtask

  function automatic int count_unknown();
    int count = 0;
    foreach (unknown[index]) count += int'(unknown[index]);
    return count;
  endfunction

  always @(sample or clkc_req or boost or up or dn or dout or done or tdec) check_outputs();

  always #1 check_outputs();

  // --------------------------------------------------------------------------
  // Function checks
  // --------------------------------------------------------------------------

  int failures = 0;

  task automatic expect_bit(input string what, input logic seen, input logic wanted);
    if (seen !== wanted) begin
      failures++;
      $display("reset_tb: %s is %b, not %b, at %0.3f ns", what, seen, wanted, $realtime);
    end
  endtask

  task automatic expect_code(input string what, input logic [9:0] seen, input int wanted);
    if (seen !== 10'(wanted)) begin
      failures++;
      $display("reset_tb: %s is %0d, not %0d, at %0.3f ns", what, seen, wanted, $realtime);
    end
  endtask

  task automatic reset_pulse(input string where);
    rst_n = 1'b0;
    #1;
    expect_bit({"SAMPLE in reset ", where}, sample, 1'b0);
    expect_bit({"CLKC_REQ in reset ", where}, clkc_req, 1'b0);
    expect_bit({"BOOST in reset ", where}, boost, 1'b0);
    expect_bit({"DONE in reset ", where}, done, 1'b0);
    expect_code({"UP in reset ", where}, {1'b0, up}, 0);
    expect_code({"DN in reset ", where}, {1'b0, dn}, 0);
    #(RESET_GAP - 1) rst_n = 1'b1;
    #1;
  endtask

  // --------------------------------------------------------------------------
  // Clock
  // --------------------------------------------------------------------------

  initial begin
    #(PERIOD);
    forever begin
      ex_clk = 1'b1;
      #(HIGH_TIME) ex_clk = 1'b0;
      #(PERIOD - HIGH_TIME);
    end
  end

  // One cycle from the next edge, its result read 10 ns before the edge after.
  task automatic cycle(input int code, input logic mode, input logic [9:0] test_code,
                       input string what, input int wanted);
    input_code = code;
    tm         = mode;
    tcode      = test_code;
    @(posedge ex_clk);
    #(PERIOD - 10.0);
    expect_bit({"DONE after ", what}, done, 1'b1);
    if (mode) expect_bit({"TDEC after ", what}, tdec, wanted[0]);
    else expect_code({"DOUT after ", what}, dout, wanted);
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  // A sequence stuck on the logic ends here and prints no figure.
  initial begin
    #(PERIODS * PERIOD);
    $display("reset_tb: the sequence did not finish within %0d periods", PERIODS);
    $finish;
  end

  initial begin
    // power-up reset
    #20 rst_n = 1'b0;
    #1 checking = 1'b1;
    #100 rst_n = 1'b1;

    cycle(683, 1'b0, '0, "first conversion", 683);

    // reset after the fourth decision of a conversion
    input_code = 341;
    @(posedge ex_clk);
    repeat (4) @(posedge valid);
    #3 reset_pulse("during a conversion");
    expect_bit("DONE after reset during a conversion", done, 1'b0);
    expect_bit("SAMPLE after reset during a conversion", sample, 1'b1);
    cycle(341, 1'b0, '0, "conversion after reset", 341);

    // reset while the comparator decides in test mode
    tm         = 1'b1;
    tcode      = 10'h1a0;
    input_code = 10'h1a0;
    @(posedge ex_clk);
    @(posedge clkc_req);
    #5 reset_pulse("during a test-mode cycle");
    expect_bit("DONE after reset in test mode", done, 1'b0);
    cycle(10'h1a0, 1'b1, 10'h1a0, "test-mode cycle after reset, at the transition", 1);
    cycle(10'h19f, 1'b1, 10'h1a0, "test-mode cycle after reset, below the transition", 0);
    cycle(1023, 1'b0, '0, "conversion after test mode", 1023);

    // reset held across an edge of EX_CLK
    rst_n = 1'b0;
    @(posedge ex_clk);
    #(RESET_GAP - 10) rst_n = 1'b1;
    cycle(0, 1'b0, '0, "conversion after a reset across an edge", 0);
    cycle(512, 1'b0, '0, "last conversion", 512);

    $display("reset_checks_failed = %0d", failures);
    $display("unknown_outputs = %0d", count_unknown());
    $finish;
  end

endmodule
