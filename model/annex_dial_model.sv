// ----------------------------------------------------------------------------
// annex_dial_model.sv    real-number model of the annex-dial macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module annex_dial_model (
    input  real        vin,
    input  real        vdd,
    input  logic       ex_clk,
    input  logic       rst_n,
    input  logic       tm,
    input  logic [9:0] tcode,
    output logic [9:0] dout,
    output logic       done,
    output logic       tdec,
    output real        vcmt
);

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------

  localparam int MAX_PARAMETERS = 256;
  localparam int CAPACITORS     = 20;

  string names  [MAX_PARAMETERS];
  real   values [MAX_PARAMETERS];
  int    count;
  string source;
  bit    loaded;
  integer seed;

  function automatic real lookup(input string name);
    for (int index = 0; index < count; index++)
      if (names[index] == name) return values[index];
    $fatal(1, "annex_dial_model: %s gives no parameter %s", source, name);
    return 0.0;
  endfunction

  task automatic load_parameters();
    integer file;
    integer status;
    string  line;
    string  name;
    real    value;
    if (!$value$plusargs("params=%s", source))
      $fatal(1, "annex_dial_model: no +params=FILE given");
    if (!$value$plusargs("seed=%d", seed))
      $fatal(1, "annex_dial_model: no +seed=N given");
    file = $fopen(source, "r");
    if (file == 0) $fatal(1, "annex_dial_model: can't open %s", source);
    count = 0;
    while (!$feof(file)) begin
      line = "";
      status = $fgets(line, file);
      if (status == 0) continue;
      status = $sscanf(line, "%s %f", name, value);
      if (status <= 0 || name.substr(0, 0) == "#") continue;
      if (status != 2) $fatal(1, "annex_dial_model: %s holds an unread line: %s", source, line);
      if (count == MAX_PARAMETERS) $fatal(1, "annex_dial_model: %s holds too many parameters", source);
      names[count]  = name;
      values[count] = value;
      count++;
    end
    $fclose(file);
  endtask

  // Capacitor order, both sides: BOOST A and B, C8 A and B .. C1 A and B, C0A, C0B
  string cap_names [CAPACITORS] = '{"boosta", "boostb", "c8a", "c8b", "c7a", "c7b", "c6a", "c6b", "c5a", "c5b",
                                    "c4a", "c4b", "c3a", "c3b", "c2a", "c2b", "c1a", "c1b", "c0a", "c0b"};

  real cap_p [CAPACITORS];
  real cap_m [CAPACITORS];
  real cap_x_p, cap_x_m, parasitic_p, parasitic_m;
  real total_p, total_m;
  real track_frac [5] = '{0.05, 0.25, 0.5, 0.75, 0.95};
  real track_tau  [5];
  real offset_mid, offset_high, noise_mid, noise_high;
  real decision_half, decision_large, regeneration;
  real kick_up, kick_down, top_noise_p, top_noise_m;
  real logic_delay, drive_wake, clock_delay, reset_delay, valid_lag;

  initial begin
    load_parameters();
    total_p = 0.0;
    total_m = 0.0;
    for (int k = 0; k < CAPACITORS; k++) begin
      cap_p[k] = lookup({"cap_p_", cap_names[k], "_ff"});
      cap_m[k] = lookup({"cap_m_", cap_names[k], "_ff"});
      total_p += cap_p[k];
      total_m += cap_m[k];
    end
    cap_x_p     = lookup("cap_p_x_ff");
    cap_x_m     = lookup("cap_m_x_ff");
    parasitic_p = lookup("cap_p_parasitic_ff");
    parasitic_m = lookup("cap_m_parasitic_ff");
    total_p += cap_x_p + parasitic_p;
    total_m += cap_x_m + parasitic_m;

    track_tau[0] = lookup("track_tau_ns_05");
    track_tau[1] = lookup("track_tau_ns_25");
    track_tau[2] = lookup("track_tau_ns_50");
    track_tau[3] = lookup("track_tau_ns_75");
    track_tau[4] = lookup("track_tau_ns_95");

    offset_mid     = 1e-3 * lookup("offset_mid_mv");
    offset_high    = 1e-3 * lookup("offset_high_mv");
    noise_mid      = lookup("noise_estimate_mid_lsb");
    noise_high     = lookup("noise_estimate_high_lsb");
    decision_half  = lookup("decision_half_lsb_ns");
    decision_large = lookup("decision_large_ns");

    kick_up     = 1e-3 * lookup("vcmt_kick_up_mv");
    kick_down   = 1e-3 * lookup("vcmt_kick_down_mv");
    top_noise_p = 1e-6 * lookup("top_noise_p_uv");
    top_noise_m = 1e-6 * lookup("top_noise_m_uv");

    logic_delay = lookup("logic_delay_ns");
    drive_wake  = lookup("drive_wake_ns");
    clock_delay = lookup("clock_delay_ns");
    reset_delay = lookup("reset_ns");
    valid_lag   = lookup("valid_lag_ns");

    if (decision_half < decision_large)
      $fatal(1, "annex_dial_model: decision_half_lsb_ns is shorter than decision_large_ns");
    if (valid_lag >= decision_large)
      $fatal(1, "annex_dial_model: valid_lag_ns is not shorter than decision_large_ns");
    loaded = 1'b1;
  end

  // --------------------------------------------------------------------------
  // SAR logic
  // --------------------------------------------------------------------------

  logic       dec, valid;
  logic       sample, clkc_req, boost;
  logic [8:0] up, dn;
  logic [9:0] dout_logic;
  logic       done_logic, tdec_logic;

  sar_logic logic_block (
      .ex_clk  (ex_clk),
      .rst_n   (rst_n),
      .tm      (tm),
      .tcode   (tcode),
      .dec     (dec),
      .valid   (valid),
      .sample  (sample),
      .clkc_req(clkc_req),
      .boost   (boost),
      .up      (up),
      .dn      (dn),
      .dout    (dout_logic),
      .done    (done_logic),
      .tdec    (tdec_logic)
  );

  // The logic is zero-delay, so its outputs take the delay that the
  // transistor benches give them.
  logic       sample_late, clkc_req_late, boost_late;
  logic [8:0] up_late, dn_late;

  initial begin
    dec   = 1'b0;
    valid = 1'b0;
  end

  always @(sample)     sample_late   <= #(logic_delay) sample;
  always @(clkc_req)   clkc_req_late <= #(logic_delay) clkc_req;
  always @(boost)      boost_late    <= #(logic_delay) boost;
  always @(up)         up_late       <= #(logic_delay) up;
  always @(dn)         dn_late       <= #(logic_delay) dn;
  always @(dout_logic) dout          <= #(logic_delay) dout_logic;
  always @(done_logic) done          <= #(logic_delay) done_logic;
  always @(tdec_logic) tdec          <= #(logic_delay) tdec_logic;

  // --------------------------------------------------------------------------
  // Tracking
  // --------------------------------------------------------------------------

  // dvb/dt = (vin - vb) / tau(vin), solved exactly over each interval in
  // which the port holds its value
  real bottom;
  real vin_held;
  real held_since;
  bit  tracking;

  function automatic real track_time_constant(input real level, input real supply);
    real fraction;
    fraction = level / supply;
    if (fraction <= track_frac[0]) return track_tau[0];
    if (fraction >= track_frac[4]) return track_tau[4];
    for (int i = 0; i < 4; i++)
      if (fraction <= track_frac[i+1])
        return track_tau[i] + (track_tau[i+1] - track_tau[i]) * (fraction - track_frac[i]) / (track_frac[i+1] - track_frac[i]);
    return track_tau[4];
  endfunction

  task automatic advance_tracking();
    real span;
    span = $realtime - held_since;
    if (tracking && span > 0.0)
      bottom = vin_held + (bottom - vin_held) * $exp(-span / track_time_constant(vin_held, vdd));
    held_since = $realtime;
    vin_held   = vin;
  endtask

  initial begin
    bottom     = 0.0;
    vin_held   = 0.0;
    held_since = 0.0;
    tracking   = 1'b0;
  end

  always @(vin) if (loaded) advance_tracking();

  // --------------------------------------------------------------------------
  // CDAC
  // --------------------------------------------------------------------------

  real  array_p, array_m;
  real  sampled_bottom, sampled_reft_m;
  real  top_p, top_m;
  real  vin_previous;
  logic drive_en;

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Capacitance on VREFT after sampling. Each pair of halves of C8..C1 sits
  // at mid (A on VREFT, B on VREFB) until its decision, then both go to
  // VREFT on UP (P side) or DN (M side) and to VREFB otherwise. BOOST A is
  // on VREFT, BOOST B follows BOOST, C0A follows UP0 (P) or DN0 (M) and C0B
  // stays on VREFB.
  function real reft_p();
    int a;
    reft_p = cap_p[0] + (boost_late ? cap_p[1] : 0.0) + (up_late[0] ? cap_p[18] : 0.0);
    for (int j = 8; j >= 1; j--) begin
      a = 2 * (9 - j);
      if (up_late[j]) reft_p += cap_p[a] + cap_p[a+1];
      else if (!dn_late[j]) reft_p += cap_p[a];
    end
  endfunction

  function real reft_m();
    int a;
    reft_m = cap_m[0] + (boost_late ? cap_m[1] : 0.0) + (dn_late[0] ? cap_m[18] : 0.0);
    for (int j = 8; j >= 1; j--) begin
      a = 2 * (9 - j);
      if (dn_late[j]) reft_m += cap_m[a] + cap_m[a+1];
      else if (!up_late[j]) reft_m += cap_m[a];
    end
  endfunction

  initial begin
    wait (loaded);
    array_p = total_p - cap_x_p - parasitic_p;
    array_m = total_m - cap_x_m - parasitic_m;
  end

  // Top plates at the opening of the reset switches. The P bottom plates hold
  // the tracked input and the M side its mid state, with C0A on VREFT. VCMT
  // carries the error that the last charge kick leaves, which reaches both
  // plates as common mode, and each plate takes its own kT/C.
  always @(negedge sample_late) if (loaded) begin : sampling
    real step;
    advance_tracking();
    tracking = 1'b0;
    step = vin - vin_previous;
    vcmt = vdd / 2.0 + (step >= 0.0 ? kick_up : -kick_down) * step / (0.94 * vdd);
    vin_previous = vin;
    top_p = vcmt + top_noise_p * gauss();
    top_m = vcmt + top_noise_m * gauss();
    sampled_bottom = bottom;
    sampled_reft_m = cap_m[0] + cap_m[18];
    for (int j = 8; j >= 1; j--) sampled_reft_m += cap_m[2 * (9 - j)];
  end

  // Tracking starts from the charge-weighted level of the bottom plates
  always @(posedge sample_late) if (loaded) begin : tracking_start
    bottom     = vdd * reft_p() / array_p;
    held_since = $realtime;
    vin_held   = vin;
    tracking   = 1'b1;
  end

  function real plate_p();
    return top_p + (vdd * reft_p() - sampled_bottom * array_p) / total_p;
  endfunction

  function real plate_m();
    return top_m + vdd * (reft_m() - sampled_reft_m) / total_m;
  endfunction

  // --------------------------------------------------------------------------
  // Comparator
  // --------------------------------------------------------------------------

  // Offset and .noise-estimated noise at the common modes VDD/2 and
  // 0.625 VDD, linear between them and held beyond them
  function automatic real between(input real at_mid, input real at_high, input real common, input real supply);
    real fraction;
    fraction = (common / supply - 0.5) / 0.125;
    if (fraction < 0.0) fraction = 0.0;
    if (fraction > 1.0) fraction = 1.0;
    return at_mid + (at_high - at_mid) * fraction;
  endfunction

  // Regeneration: t = t_large + tau ln(0.45 V / |v|), with tau from the
  // decisions at 0.45 V and at half a comparator LSB
  function automatic real decision_time(input real overdrive, input real supply);
    real magnitude;
    magnitude = overdrive < 0.0 ? -overdrive : overdrive;
    if (magnitude < 1e-9) magnitude = 1e-9;
    if (magnitude > 0.45) magnitude = 0.45;
    return decision_large + (decision_half - decision_large) * $ln(0.45 / magnitude) / $ln(0.45 / (supply / 4096.0));
  endfunction

  always @(sample_late) drive_en <= #(sample_late ? 0.0 : drive_wake) ~sample_late;

  initial begin : comparator
    real inp, inn, common, overdrive, noise_volts;
    logic decision;
    wait (loaded);
    forever begin
      wait (clkc_req_late === 1'b1 && drive_en === 1'b1);
      #(clock_delay);
      if (clkc_req_late === 1'b1 && drive_en === 1'b1) begin
        inp = plate_m();
        inn = plate_p();
        common = (inp + inn) / 2.0;
        noise_volts = between(noise_mid, noise_high, common, vdd) * vdd / 2048.0;
        overdrive = inp - inn - between(offset_mid, offset_high, common, vdd) + noise_volts * gauss();
        decision = overdrive > 0.0;
        #(decision_time(overdrive, vdd) - valid_lag);
        dec = decision;
        #(valid_lag);
        valid = 1'b1;
        wait (clkc_req_late === 1'b0);
        #(reset_delay);
        valid = 1'b0;
      end
    end
  end

  initial begin
    vin_previous = 0.0;
    wait (loaded);
    vcmt = vdd / 2.0;
  end

endmodule
