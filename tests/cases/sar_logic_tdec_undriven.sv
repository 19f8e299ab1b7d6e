// ----------------------------------------------------------------------------
// sar_logic_tdec_undriven.sv    sar_logic with TDEC left undriven
// ----------------------------------------------------------------------------

module sar_logic_tdec_undriven (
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
    output wire        tdec
);

  logic unused_tdec;

  sar_logic core (
      .ex_clk, .rst_n, .tm, .tcode, .dec, .valid,
      .sample, .clkc_req, .boost, .up, .dn, .dout, .done,
      .tdec(unused_tdec)
  );

endmodule
