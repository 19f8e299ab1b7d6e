// ----------------------------------------------------------------------------
// sar_logic_dout_unreset.sv    sar_logic with a DOUT register never reset
// ----------------------------------------------------------------------------

module sar_logic_dout_unreset (
    input  logic       ex_clk,
    input  logic       rst_n,
    input  logic       tm,
    input  logic [9:0] tcode,
    input  logic       dec,
    input  logic       valid,
    output logic       sample,
    output logic       clkc_req,
    output logic       boost,
    output logic [8:0] up,
    output logic [8:0] dn,
    output logic [9:0] dout,
    output logic       done,
    output logic       tdec
);

  logic [9:0] core_dout;

  sar_logic core (
      .ex_clk, .rst_n, .tm, .tcode, .dec, .valid,
      .sample, .clkc_req, .boost, .up, .dn, .done, .tdec,
      .dout(core_dout)
  );

  // DOUT is unknown from power-up until the first conversion ends.
  always_ff @(posedge done) dout <= core_dout;

endmodule
