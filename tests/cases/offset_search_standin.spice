* ----------------------------------------------------------------------------
* offset_search_standin.spice    ADC stand-in with known offsets
* ----------------------------------------------------------------------------

* The top plates follow VIN through 1 MOhm, as a CDAC at TCODE with
* attenuation 0.5 and an input offset of cdac_lsb would. The comparator
* trips at comparator_mv and its decision is sampled on each rising EX_CLK edge.

.param vdd           = 1.8
.param lsb           = {vdd / 1024}
.param cdac_lsb      = 0
.param comparator_mv = 0
.param stuck         = 0
.param tcode         = 512
.param cycle         = 100n
.param first_edge    = 150n

VDD  vdd 0 {vdd}
VIN  vin 0 dc {vdd / 2}
VCLK ex_clk 0 pulse(0 {vdd} {first_edge} 100p 100p {cycle / 2} {cycle})

.func bit(code, n) {floor(code / pow(2, n)) - 2 * floor(code / pow(2, n + 1))}
VTC9 tc9 0 {bit(tcode, 9) * vdd}
VTC8 tc8 0 {bit(tcode, 8) * vdd}
VTC7 tc7 0 {bit(tcode, 7) * vdd}
VTC6 tc6 0 {bit(tcode, 6) * vdd}
VTC5 tc5 0 {bit(tcode, 5) * vdd}
VTC4 tc4 0 {bit(tcode, 4) * vdd}
VTC3 tc3 0 {bit(tcode, 3) * vdd}
VTC2 tc2 0 {bit(tcode, 2) * vdd}
VTC1 tc1 0 {bit(tcode, 1) * vdd}
VTC0 tc0 0 {bit(tcode, 0) * vdd}

.subckt standin vin vdd
BP plate_p 0 v = {vdd / 2 - 0.25 * (v(vin) - (tcode + cdac_lsb) * lsb)}
BM plate_m 0 v = {vdd / 2 + 0.25 * (v(vin) - (tcode + cdac_lsb) * lsb)}
RP plate_p vdacp 1e6
RM plate_m vdacm 1e6
BD trip 0 v = {stuck ? 0 : (v(vdacm) - v(vdacp) > comparator_mv * 1e-3 ? v(vdd) : 0)}
.ends standin

XCORE vin vdd standin

VDP drive_p 0 dc {vdd / 2}
VDM drive_m 0 dc {vdd / 2}
RDP drive_p xcore.vdacp 1e12
RDM drive_m xcore.vdacm 1e12

AIN [xcore.trip ex_clk] [trip_d clk_d] to_logic
ASAMPLE trip_d clk_d zero zero tdec_d tdecb_d sample
AOUT [tdec_d] [tdec] to_analog
AZERO zero pulldown

.model to_logic  adc_bridge in_low={vdd / 2} in_high={vdd / 2}
.model to_analog dac_bridge out_low=0 out_high={vdd}
.model sample    d_dff
.model pulldown  d_pulldown
