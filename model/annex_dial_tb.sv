// ----------------------------------------------------------------------------
// annex_dial_tb.sv    conversion runner around the real-number model
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module annex_dial_tb;

  localparam real PERIOD     = 500.0;
  localparam real FIRST_EDGE = 150.0;
  localparam real SETTLE     = 120.0;
  localparam real WINDOW     = 8.0;
  localparam real STEP       = 0.2;

  real        vin, vdd, vcmt;
  logic       ex_clk, rst_n, tm;
  logic [9:0] tcode;
  logic [9:0] dout;
  logic       done, tdec;

  annex_dial_model dut (
      .vin   (vin),
      .vdd   (vdd),
      .ex_clk(ex_clk),
      .rst_n (rst_n),
      .tm    (tm),
      .tcode (tcode),
      .dout  (dout),
      .done  (done),
      .tdec  (tdec),
      .vcmt  (vcmt)
  );

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  string mode, levels_file, codes_file, times_file;
  real   last_edge;
  real   levels [$];
  int    conversions;
  real   offset, amplitude, cycles;

  function automatic real sine_at(input real when);
    return offset + amplitude * $sin(2.0 * 3.14159265358979 * cycles / conversions * (when - FIRST_EDGE) / PERIOD);
  endfunction

  task automatic read_levels();
    integer file, status;
    real    value;
    string  line;
    file = $fopen(levels_file, "r");
    if (file == 0) $fatal(1, "annex_dial_tb: can't open %s", levels_file);
    while (!$feof(file)) begin
      line = "";
      status = $fgets(line, file);
      if (status == 0) continue;
      status = $sscanf(line, "%f", value);
      if (status == 1) levels.push_back(value);
      else if (line != "\n") $fatal(1, "annex_dial_tb: %s holds an unread line: %s", levels_file, line);
    end
    $fclose(file);
    conversions = levels.size();
  endtask

  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "annex_dial_tb: no +vdd=V given");
    if (!$value$plusargs("codes=%s", codes_file)) $fatal(1, "annex_dial_tb: no +codes=FILE given");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "annex_dial_tb: no +mode=levels|sine given");
    if (mode == "levels") begin
      if (!$value$plusargs("levels=%s", levels_file)) $fatal(1, "annex_dial_tb: no +levels=FILE given");
      read_levels();
    end else if (mode == "sine") begin
      if (!$value$plusargs("points=%d", conversions) || !$value$plusargs("cycles=%f", cycles)
          || !$value$plusargs("offset=%f", offset) || !$value$plusargs("amplitude=%f", amplitude))
        $fatal(1, "annex_dial_tb: a sine needs +points, +cycles, +offset and +amplitude");
    end else
      $fatal(1, "annex_dial_tb: unknown mode %s", mode);
    if (conversions < 1) $fatal(1, "annex_dial_tb: no conversions asked for");
  end

  // VIN holds each level from SETTLE before its sampling edge. A sine is
  // stepped finely over the last WINDOW, which covers many tracking time
  // constants, so the model's tracking sees the input move.
  initial begin
    tm     = 1'b0;
    tcode  = '0;
    ex_clk = 1'b0;
    rst_n  = 1'b0;
    vin    = 0.0;
    #60 rst_n = 1'b1;
    for (int k = 0; k < conversions; k++) begin
      real edge_time;
      edge_time = FIRST_EDGE + k * PERIOD;
      #(edge_time - SETTLE - $realtime);
      vin = (mode == "levels") ? levels[k] : sine_at($realtime);
      if (mode == "sine") begin
        #(SETTLE - WINDOW);
        while ($realtime < edge_time - STEP / 2) begin
          vin = sine_at($realtime);
          #(STEP);
        end
      end
      #(edge_time - $realtime);
      last_edge = $realtime;
      ex_clk = 1'b1;
      #(PERIOD / 2) ex_clk = 1'b0;
    end
    #(PERIOD / 2);
    $fatal(1, "annex_dial_tb: the last conversion did not finish");
  end

  // --------------------------------------------------------------------------
  // Codes
  // --------------------------------------------------------------------------

  // Conversion times, sampling edge to DONE, go to +times=FILE if given
  integer codes, times, written;

  initial begin
    written = 0;
    times = 0;
    wait (codes_file != "");
    codes = $fopen(codes_file, "w");
    if (codes == 0) $fatal(1, "annex_dial_tb: can't write %s", codes_file);
    if ($value$plusargs("times=%s", times_file)) begin
      times = $fopen(times_file, "w");
      if (times == 0) $fatal(1, "annex_dial_tb: can't write %s", times_file);
    end
  end

  always @(posedge done) begin
    if ($isunknown(dout)) $fatal(1, "annex_dial_tb: DOUT unknown at DONE");
    $fdisplay(codes, "%0d", dout);
    if (times != 0) $fdisplay(times, "%.4f", $realtime - last_edge);
    written++;
    if (written == conversions) begin
      $fclose(codes);
      if (times != 0) $fclose(times);
      $finish;
    end
  end

endmodule
