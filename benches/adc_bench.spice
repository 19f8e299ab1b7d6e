* ----------------------------------------------------------------------------
* adc_bench.spice    whole ADC with its logic, for the benches
* ----------------------------------------------------------------------------

.include ../circuits/adc_core.spice

* Trapezoidal integration, because gear took 412 s of analysis against 281 s
* for the same convert run and code at ss_cold
.options method=trap

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

VDD  vdd_pin 0 {vdd}
RDD  vdd_pin vdd 0.5
VRT  vreft_pin 0 {vdd}
RRT  vreft_pin vreft 0.5
VSS  vss 0 0
VRB  vrefb 0 0
IB   ibias vss 10u

* ----------------------------------------------------------------------------
* Chip pins
* ----------------------------------------------------------------------------

.func bit(code, n) {floor(code / pow(2, n)) - 2 * floor(code / pow(2, n + 1))}

RIN  vin_src vin 100
CWV  vin vss 100f ; estimated input routing

XCB  clk_src vss vss vdd vdd ex_clk sky130_fd_sc_hd__buf_2
XRB  rst_src vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
VTM  tm  0 {tm * vdd}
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

* ----------------------------------------------------------------------------
* Analog core
* ----------------------------------------------------------------------------

XCORE vin vreft vrefb vdd vss ibias vcmt
+ sample clkc_req boost up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dec valid adc_core

* ----------------------------------------------------------------------------
* SAR logic
* ----------------------------------------------------------------------------

* The logic is zero-delay. Every output leaves d_cosim after the flow's
* slow-corner delay from the VALID pin to CLKC_REQ, and every output but
* CLKC_REQ then waits for the rest of the slowest control's delay, so the
* capacitors switch as late after the request as the routed logic makes
* them. The input bridges only sample the level.
.include logic_delay.spice

AIN [ex_clk rst_n tm tc9 tc8 tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0 dec valid]
+ [ex_clk_d rst_n_d tm_d tc9_d tc8_d tc7_d tc6_d tc5_d tc4_d tc3_d tc2_d tc1_d tc0_d dec_d valid_d] to_logic
ASAR [ex_clk_d rst_n_d tm_d tc9_d tc8_d tc7_d tc6_d tc5_d tc4_d tc3_d tc2_d tc1_d tc0_d dec_d valid_d]
+ [done_d tdec_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d
+ dout0_d sample_d clkc_req_d boost_d up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d
+ up0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d] sar_logic

* Rest of the slowest delay
ALAGDONE     done_d done_l lag
ALAGTDEC     tdec_d tdec_l lag
ALAGDOUT9    dout9_d dout9_l lag
ALAGDOUT8    dout8_d dout8_l lag
ALAGDOUT7    dout7_d dout7_l lag
ALAGDOUT6    dout6_d dout6_l lag
ALAGDOUT5    dout5_d dout5_l lag
ALAGDOUT4    dout4_d dout4_l lag
ALAGDOUT3    dout3_d dout3_l lag
ALAGDOUT2    dout2_d dout2_l lag
ALAGDOUT1    dout1_d dout1_l lag
ALAGDOUT0    dout0_d dout0_l lag
ALAGSAMPLE   sample_d sample_l lag
ALAGBOOST    boost_d boost_l lag
ALAGUP8      up8_d up8_l lag
ALAGUP7      up7_d up7_l lag
ALAGUP6      up6_d up6_l lag
ALAGUP5      up5_d up5_l lag
ALAGUP4      up4_d up4_l lag
ALAGUP3      up3_d up3_l lag
ALAGUP2      up2_d up2_l lag
ALAGUP1      up1_d up1_l lag
ALAGUP0      up0_d up0_l lag
ALAGDN8      dn8_d dn8_l lag
ALAGDN7      dn7_d dn7_l lag
ALAGDN6      dn6_d dn6_l lag
ALAGDN5      dn5_d dn5_l lag
ALAGDN4      dn4_d dn4_l lag
ALAGDN3      dn3_d dn3_l lag
ALAGDN2      dn2_d dn2_l lag
ALAGDN1      dn1_d dn1_l lag
ALAGDN0      dn0_d dn0_l lag

AOUT [done_l tdec_l dout9_l dout8_l dout7_l dout6_l dout5_l dout4_l dout3_l dout2_l
+ dout1_l dout0_l sample_l clkc_req_d boost_l up8_l up7_l up6_l up5_l up4_l up3_l up2_l
+ up1_l up0_l dn8_l dn7_l dn6_l dn5_l dn4_l dn3_l dn2_l dn1_l dn0_l]
+ [done tdec dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 sample clkc_req
+ boost up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+ dn0] to_analog

.model sar_logic d_cosim simulation="$ROOT/build/rtl/sar_logic.so" delay={request_delay}
.model lag       d_buffer rise_delay={logic_delay - request_delay} fall_delay={logic_delay - request_delay}
.model to_logic  adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p
