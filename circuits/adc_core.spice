* ----------------------------------------------------------------------------
* adc_core.spice    analog core of the annex-dial ADC
* ----------------------------------------------------------------------------

.include cdac.spice

.subckt adc_core vin VREFT VREFB VDD VSS ibias vcmt
+ sample clkc_req boost up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dec valid

* ----------------------------------------------------------------------------
* Reference and array
* ----------------------------------------------------------------------------

XVCM ibias vcmt VDD VSS vcm_buffer

XDAC vin vdacp vdacm vcmt top_on top_onb bottom_on drive_en drive_enb boost
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ VREFT VREFB VDD VSS cdac

* ----------------------------------------------------------------------------
* Sampling phases
* ----------------------------------------------------------------------------

* The top plates close first. The P drivers hold the bottom plates until the
* top plates have settled near VCMT, about 5 ns at 1.98 V, because a plate
* that floats while its top plate moves is pushed beyond a rail. The bottom
* switches close only once both enables are off. On opening the top plates set
* the sampling instant, the bottom plates follow a few ns later, and the
* drivers wake once the shared bootstrap has discharged its gates.
XSB  sample VSS VSS VDD VDD sample_buf sky130_fd_sc_hd__buf_2
XTON sample_buf VSS VSS VDD VDD top_on sky130_fd_sc_hd__buf_4
XTOB sample_buf VSS VSS VDD VDD top_onb sky130_fd_sc_hd__inv_4

* delay before the drivers let go
XSD1 sample_buf VSS VSS VDD VDD sample_slow sky130_fd_sc_hd__dlygate4sd3_1
XCD  sample_slow VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; drivers let go 4 ns (ff_hot) to 11 ns (ss_cold) after top_on
XSR  sample_slow VSS VSS VDD VDD sample_late1 sky130_fd_sc_hd__buf_1

* bottom switches, interlocked with both enables
XSD2 sample_late1 VSS VSS VDD VDD sample_late sky130_fd_sc_hd__dlygate4sd3_1
XBON drive_en sample_late drive_enb VSS VSS VDD VDD bottom_on sky130_fd_sc_hd__and3b_2

* delay before the drivers wake
XSD3 sample_late VSS VSS VDD VDD sample_wait sky130_fd_sc_hd__dlygate4sd3_1
XCE  sample_wait VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; covers the bootstrap's opening at ss_cold
XSW  sample_wait VSS VSS VDD VDD sample_later sky130_fd_sc_hd__buf_1

* P-driver enables
* Mid-sized cells on purpose. A buf_8 edge sent the channel charge of the
* enable devices onto the one-unit plates and pushed them 0.22 V beyond a
* rail, and with inv_1 the held enable dipped 0.12 V below VSS when tracking
* started, under the gate coupling of twenty drivers.
XENN sample_late1 sample_later VSS VSS VDD VDD enable sky130_fd_sc_hd__nor2_1
XENB enable VSS VSS VDD VDD drive_en sky130_fd_sc_hd__buf_4
XENI enable VSS VSS VDD VDD drive_enb sky130_fd_sc_hd__inv_4

CW1 top_on     VSS 20f ; estimated wiring
CW2 top_onb    VSS 20f ; estimated wiring
CW3 bottom_on  VSS 20f ; estimated wiring, one bootstrap
CW4 drive_en   VSS 60f ; estimated wiring, twenty drivers
CW5 drive_enb  VSS 60f ; estimated wiring, twenty drivers

* ----------------------------------------------------------------------------
* Comparator clock
* ----------------------------------------------------------------------------

* Rising-edge delay that gives the CDAC its settling time. Every stage is
* gated by the request, so the whole line clears within one gate delay when
* CLKC_REQ falls and a short reset can never leave a runt clock. The routed
* logic sets the capacitors 3.9 ns after it drops the request at the slow
* corner, and the loaded tenth stage leaves them about 12 ns to settle at
* ss_cold.
*
* The request also waits for drive_en. Started from CLKC_REQ alone, the MSB
* decision came while the P drivers were still pulling the top plate back
* from a 35 mV dip.
XRB  clkc_req drive_en VSS VSS VDD VDD request sky130_fd_sc_hd__and2_2
XL1  request VSS VSS VDD VDD late1 sky130_fd_sc_hd__clkdlybuf4s50_1
XA1  request late1 VSS VSS VDD VDD stage1 sky130_fd_sc_hd__and2_1
XL2  stage1 VSS VSS VDD VDD late2 sky130_fd_sc_hd__clkdlybuf4s50_1
XA2  request late2 VSS VSS VDD VDD stage2 sky130_fd_sc_hd__and2_1
XL3  stage2 VSS VSS VDD VDD late3 sky130_fd_sc_hd__clkdlybuf4s50_1
XA3  request late3 VSS VSS VDD VDD stage3 sky130_fd_sc_hd__and2_1
XL4  stage3 VSS VSS VDD VDD late4 sky130_fd_sc_hd__clkdlybuf4s50_1
XA4  request late4 VSS VSS VDD VDD stage4 sky130_fd_sc_hd__and2_1
XL5  stage4 VSS VSS VDD VDD late5 sky130_fd_sc_hd__clkdlybuf4s50_1
XA5  request late5 VSS VSS VDD VDD stage5 sky130_fd_sc_hd__and2_1
XL6  stage5 VSS VSS VDD VDD late6 sky130_fd_sc_hd__clkdlybuf4s50_1
XA6  request late6 VSS VSS VDD VDD stage6 sky130_fd_sc_hd__and2_1
XL7  stage6 VSS VSS VDD VDD late7 sky130_fd_sc_hd__clkdlybuf4s50_1
XA7  request late7 VSS VSS VDD VDD stage7 sky130_fd_sc_hd__and2_1
XL8  stage7 VSS VSS VDD VDD late8 sky130_fd_sc_hd__clkdlybuf4s50_1
XA8  request late8 VSS VSS VDD VDD stage8 sky130_fd_sc_hd__and2_1
XL9  stage8 VSS VSS VDD VDD late9 sky130_fd_sc_hd__clkdlybuf4s50_1
XA9  request late9 VSS VSS VDD VDD stage9 sky130_fd_sc_hd__and2_1
XL10 stage9 VSS VSS VDD VDD late10 sky130_fd_sc_hd__clkdlybuf4s50_1
XA10 request late10 VSS VSS VDD VDD stage10 sky130_fd_sc_hd__and2_1
XCL10 late10 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; slows the last delay cell, five stages' worth of delay at far less simulation cost
XCK  stage10 VSS VSS VDD VDD clk sky130_fd_sc_hd__buf_4

CW6 clk VSS 10f ; estimated wiring

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

* Inputs crossed: DEC is high when VDACP is below VDACM, which is when the
* input lies above the present threshold.
XCMP vdacm vdacp clk outp outn decision ready VDD VSS comparator
XDB  decision VSS VSS VDD VDD dec sky130_fd_sc_hd__buf_1

* VALID passes one delay cell that DEC does not. The comparator alone let
* DEC lead VALID by only 0.14 ns at ff_hot, too little for the logic's setup
* under mismatch and routing skew.
XVD  ready VSS VSS VDD VDD ready_late sky130_fd_sc_hd__clkdlybuf4s50_1
XVB  ready_late VSS VSS VDD VDD valid sky130_fd_sc_hd__buf_1

CW7 decision VSS 5f ; estimated wiring
CW8 ready    VSS 5f ; estimated wiring
CW9 outp     VSS 2f ; estimated wiring
CW10 outn    VSS 2f ; estimated wiring

.ends adc_core
